snowline-pix pileup: 3500 e injected 1 us after a 20000 e detector hit, code 0

.param ileak=1n qinj=3500 qbig=20000
.include benches/charge.sp
.param vcal={qinj/epv}

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

vsup vdd 0 {vdd}
ib vdd ibias 1u
vcalsrc vcals 0 {vcal}
rcal vcals vcal 1k

* detector: 200 fF, leakage and hits both draw current out of the pad
cdet pad 0 200f
ileak pad 0 {ileak}
ihit pad 0 pwl(0 0 1u 0 1.001u {qbig*1.602e-19/10n} 1.01u {qbig*1.602e-19/10n} 1.011u 0)

* code 0, the highest threshold; injection at 2 us
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
vinj injs 0 pwl(0 0 2u 0 2.001u {vdd} 2.6u {vdd} 2.601u 0)
rinj injs inj 1k
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel
chit hit 0 5f

.control
set num_threads=1
tran 0.5n 2.5u
meas tran vdd_v find v(vdd) at=0.5u
meas tran sfo_base find v(xpix.sfo) at=0.99u
meas tran sfo_peak max v(xpix.sfo) from=1u to=1.2u
meas tran din_base find v(xpix.din) at=0.99u
meas tran din_pre find v(xpix.din) at=1.99u
meas tran hit_big max v(hit) from=1u to=1.5u
meas tran hit_pre max v(hit) from=1.9u to=2u
meas tran hit_late max v(hit) from=2u to=2.45u
let sfo_rise_mv = 1000*(sfo_peak - sfo_base)
let undershoot_mv = 1000*(din_base - din_pre)
let fire_20000 = hit_big gt vdd_v/2
let fire_3500 = (hit_late gt vdd_v/2) and (hit_pre lt vdd_v/2)
print sfo_rise_mv undershoot_mv fire_20000 fire_3500
.endc
.end
