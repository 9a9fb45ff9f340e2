snowline-pix startup: supply ramp from 0 with no operating point, 0 and 20 nA of leakage

* vdd ramps in 1 us. A 2000 e injection at 14 us must fire, since the divider alone holds din
* even with the amplifier stuck. The post script takes the settling of din (1 mV) and of sfo
* from the end of the ramp.

.param ileak=0 qinj=2000
.include benches/charge.sp
.param vcal={qinj/epv}

* levels above the leaf cells
.include ip/core.sp
.include ip/pixel.sp

vsup vdd 0 pwl(0 0 1u {vdd})
ib vdd ibias 1u
vcalsrc vcals 0 {vcal}
rcal vcals vcal 1k

cdet pad 0 200f
ileak pad 0 {ileak}

* code 3; code and injection lines follow the supply, as the logic's drivers would
vc2 c2s 0 0
vc1 c1s 0 pwl(0 0 1u {vdd})
vc0 c0s 0 pwl(0 0 1u {vdd})
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k
vinj injs 0 pwl(0 0 14u 0 14.001u {vdd} 14.6u {vdd} 14.601u 0)
rinj injs inj 1k
* reset released 6 us after the ramp, before the power-on timer would end the start-up path
vrst rsts 0 pwl(0 0 7u 0 7.001u {vdd})
rrst rsts rst_n 1k

xpix vdd 0 ibias vcal pad inj rst_n code2 code1 code0 hit pixel
chit hit 0 5f

.control
set num_threads=1
set wr_singlescale
foreach leak 0 20n
  alterparam ileak=$leak
  reset
  tran 2n 14.5u uic
  meas tran vdd_v find v(vdd) at=13u
  meas tran hit_2000 max v(hit) from=14u to=14.45u
  let fire = hit_2000 gt vdd_v/2
  echo "fire_2000_$leak = $&fire"
  wrdata startup_$leak v(xpix.din) v(xpix.sfo)
end
.endc
.end
