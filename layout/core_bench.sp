snowline-pix core alone: supply current at rest and the return of a 20000 e hit

.param ileak=1n qbig=20000
.include ip/bias.sp
.include ip/acc.sp

vsup vdd 0 {vdd}
* the core draws through its own 0 V source
vcore vdd vddc 0
ib vdd ibias 1u
vrst rsts 0 {vdd}
rrst rsts rst_n 1k

xbias vdd 0 ibias nb pb pf pt pcas ncas vfr vlk vhi vlo bias
xcore vddc 0 in in sfo sfo rst_n nb pb pf pt pcas ncas vfr vlk vhi vlo core
xacc vdd 0 sfo din dtop acc

* detector: 200 fF, leakage and the hit both draw current out of the input
cdet in 0 200f
ileak in 0 {ileak}
ihit in 0 pwl(0 0 2u 0 2.001u {qbig*1.602e-19/10n} 2.01u {qbig*1.602e-19/10n} 2.011u 0)

.control
set num_threads=1
tran 1n 3u
meas tran idd avg i(vcore) from=1.5u to=1.99u
meas tran sfo_rest find v(sfo) at=1.99u
meas tran sfo_peak max v(sfo) from=2u to=2.2u
let sfo_half = sfo_rest + (sfo_peak - sfo_rest)/2
meas tran t_half when v(sfo)=sfo_half fall=1 td=2.02u
let idd_ua = 1e6*idd
let rise_mv = 1000*(sfo_peak - sfo_rest)
let return_ns = 1e9*(t_half - 2u)
print idd_ua rise_mv return_ns
.endc
.end
