snowline-pix loop: return ratio of the Cf loop, the dc feedback loop and the trim's replica loop, 0 and 20 nA

* Each loop is opened by a Tian probe (series vt, shunt it), T = (Tv*Ti - 1)/(Tv + Ti + 2) with
* Tv = -v(d)/v(l) from vt and Ti = i(vt)/(1 - i(vt)) from it. Both amplifier loops are opened
* outside the drawn core, the Cf loop between cfb and in and the dc feedback loop between sfo
* and fbs. The feedback loop is measured with Cf in place. For the Cf loop the feedback's input
* is held at ac ground by lbrk and cbrk, which pass its dc operating point.

.param ileak=0 vac_cf=0 iac_cf=0 vac_fb=0 iac_fb=0 vac_tr=0 iac_tr=0 lbrk=1p cbrk=1e-18

vsup vdd 0 {vdd}
ib vdd ibias 1u

* Start the operating point near the working point. Without it the extracted core at ss_cold
* with 20 nA lands with in below ground and sfo stuck high, because the start-up pair is off.
.nodeset v(in)=0.25 v(sfo)=0.19
xbias vdd 0 ibias nb pb pf pt pcas ncas vfr vlk vhi vlo bias

* detector
cdet in 0 200f
ileak in 0 {ileak}

* amplifier core with both loops opened at probes on its ports
xcore vdd 0 in cfd sfo sfol vdd nb pb pf pt pcas ncas vfr vlk vhi vlo core
vtcf in cfd dc 0 ac {vac_cf}
itcf 0 in dc 0 ac {iac_cf}
vtfb sfol sfom dc 0 ac {vac_fb}
lbrk sfom sfo {lbrk}
cbrk sfol 0 {cbrk}
itfb 0 sfol dc 0 ac {iac_fb}

* next stage on the follower
xacc vdd 0 sfo din dtop acc
xdisc vdd 0 din dref hit nb disc

* trim with its replica loop opened between top and the amplifier's sense input
xtrim vdd 0 dtop c2 c1 c0 dref vdd nb top tsense trim
vttr tsense top dc 0 ac {vac_tr}
ittr 0 tsense dc 0 ac {iac_tr}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
chit hit 0 5f

.control
set num_threads=1
set wr_singlescale

* cf loop, 0  leakage
alterparam ileak=0
alterparam lbrk=1e6
alterparam cbrk=1
alterparam vac_cf=1
reset
ac dec 20 1k 10g
alterparam vac_cf=0
alterparam iac_cf=1
reset
ac dec 20 1k 10g
alterparam iac_cf=0
let tv = -ac1.v(cfd)/ac1.v(in)
let ti = ac2.i(vtcf)/(1 - ac2.i(vtcf))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_cf_0.dat real(t) imag(t)

* fb loop, 0  leakage
alterparam ileak=0
alterparam lbrk=1p
alterparam cbrk=1e-18
alterparam vac_fb=1
reset
ac dec 20 1k 10g
alterparam vac_fb=0
alterparam iac_fb=1
reset
ac dec 20 1k 10g
alterparam iac_fb=0
let tv = -ac3.v(sfo)/ac3.v(sfol)
let ti = ac4.i(vtfb)/(1 - ac4.i(vtfb))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_fb_0.dat real(t) imag(t)

* trim loop, 0  leakage
alterparam ileak=0
alterparam vac_tr=1
reset
ac dec 20 1k 10g
alterparam vac_tr=0
alterparam iac_tr=1
reset
ac dec 20 1k 10g
alterparam iac_tr=0
let tv = -ac5.v(top)/ac5.v(tsense)
let ti = ac6.i(vttr)/(1 - ac6.i(vttr))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_tr_0.dat real(t) imag(t)

* cf loop, 20n leakage
alterparam ileak=20n
alterparam lbrk=1e6
alterparam cbrk=1
alterparam vac_cf=1
reset
ac dec 20 1k 10g
alterparam vac_cf=0
alterparam iac_cf=1
reset
ac dec 20 1k 10g
alterparam iac_cf=0
let tv = -ac7.v(cfd)/ac7.v(in)
let ti = ac8.i(vtcf)/(1 - ac8.i(vtcf))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_cf_20.dat real(t) imag(t)

* fb loop, 20n leakage
alterparam ileak=20n
alterparam lbrk=1p
alterparam cbrk=1e-18
alterparam vac_fb=1
reset
ac dec 20 1k 10g
alterparam vac_fb=0
alterparam iac_fb=1
reset
ac dec 20 1k 10g
alterparam iac_fb=0
let tv = -ac9.v(sfo)/ac9.v(sfol)
let ti = ac10.i(vtfb)/(1 - ac10.i(vtfb))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_fb_20.dat real(t) imag(t)

* trim loop, 20n leakage
alterparam ileak=20n
alterparam vac_tr=1
reset
ac dec 20 1k 10g
alterparam vac_tr=0
alterparam iac_tr=1
reset
ac dec 20 1k 10g
alterparam iac_tr=0
let tv = -ac11.v(top)/ac11.v(tsense)
let ti = ac12.i(vttr)/(1 - ac12.i(vttr))
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_tr_20.dat real(t) imag(t)
.endc
.end
