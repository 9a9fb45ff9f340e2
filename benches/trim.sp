snowline-pix trim: reference imbalance into dtop, dref at the middle codes, step, settling, disc offset

* The trim hangs from the acc divider as in the pixel, with vimb in series at dtop to read what
* the trim leaves there. A second disc, driven from sources, gives the static offset: din is
* swept around a fixed dref and the offset is where hit crosses half the supply.

.param rdrv=1k

vsup vdd 0 {vdd}
vsupt vddt 0 {vdd}
vsupd vddd 0 {vdd}
ib vdd ibias 1u
xbias vdd 0 ibias nb pb pf pt pcas ncas vfr vlk vhi vlo bias

* follower stand-in at its resting level
vsfo sfos 0 0.25
rsfo sfos sfo 10k
xacc vdd 0 sfo din dtop acc
vimb dtop dtopt 0
xtrim vddt 0 dtopt code2 code1 code0 dref vddt nb top top trim
xdisc vddd 0 din dref hit nb disc
chit hit 0 5f

* code 3, then 7, 3, 0, 4, 0: four-step changes every 3 us
vc2 c2s 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0 12u 0 12.001u {vdd} 15u {vdd} 15.001u 0)
vc1 c1s 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
vc0 c0s 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
rc2 c2s code2 {rdrv}
rc1 c1s code1 {rdrv}
rc0 c0s code0 {rdrv}

* static offset of a second disc
vref refs 0 {vdd/2}
rref refs oref {rdrv}
vsweep sws refs 0
rsw sws oin {rdrv}
xdoff vdd 0 oin oref ohit nb disc
cohit ohit 0 5f

.control
set num_threads=1
set numdgt=8

* dref above dtop at every code, and the imbalance
op
let imb_na = 1e9*i(vimb)
print imb_na
let trim_ua = -1e6*i(vsupt)
let disc_ua = -1e6*i(vsupd)
print trim_ua disc_ua
let dref_c3_mv = 1000*(v(xtrim.t3) - v(dtop))
let dref_c4_mv = 1000*(v(xtrim.t4) - v(dtop))
let step_mv = 1000*(v(xtrim.t0) - v(xtrim.t7))/7
print dref_c3_mv dref_c4_mv step_mv

* disc offset
dc vsweep -8m 8m 0.02m
meas dc trip when v(ohit)={vdd/2} rise=1
let disc_offset_mv = 1000*trip
print disc_offset_mv

* dref settling after four-step code changes
tran 1n 18u
let err = v(dref) - v(din)
meas tran e3_end find err at=5.9u
meas tran e3_at find err at=3.4u
meas tran e7_end find err at=8.9u
meas tran e7_at find err at=6.4u
meas tran e4_end find err at=14.9u
meas tran e4_at find err at=12.4u
meas tran e0_end find err at=17.9u
meas tran e0_at find err at=15.4u
let s1 = abs(e3_at - e3_end)
let s2 = abs(e7_at - e7_end)
let s3 = abs(e4_at - e4_end)
let s4 = abs(e0_at - e0_end)
let s12 = s1*(s1 ge s2) + s2*(s2 gt s1)
let s34 = s3*(s3 ge s4) + s4*(s4 gt s3)
let settle_mv = 1000*(s12*(s12 ge s34) + s34*(s34 gt s12))
print settle_mv
.endc
.end
