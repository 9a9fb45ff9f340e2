* snowline-pix dc feedback: constant-current return and a slow loop that sources the leakage

.subckt fbk vdd vss in sfo rst_n vfr vlk pb pt

* tail: six units in series on pt
xmt1 t1 pt vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt2 t2 pt t1 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt3 t3 pt t2 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 t4 pt t3 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt5 t5 pt t4 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt6 cs pt t5 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* balanced pair
* Each side is a diode over its input device, each in its own well, so the pair needs twice
* the swing of a plain one and its gm is Ifb/(4 n UT). The integrator holds sfo at vlk, so
* each side idles at Ifb/2 and a hit of either sign returns at Ifb.
xmsd ss ss cs cs sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsense na sfo ss ss sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrd rs rs cs cs sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmret in vlk rs rs sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sense mirror
* 0.3u/4u for matching. The minimum devices it replaces had 32 mV of offset (one sigma) between
* them, which in weak inversion moves the copy by a factor of 2.5 either way, and they set most
* of the threshold spread in the slot train; these have 5 mV. The diode sits at 59 mV at ff_hot,
* short of saturation, so the copy runs a little above the sense current there.
xmdiode na na vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsink in na vss vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* leakage integrator
* The tail is small (1.4 nA at tt), so a 20000 e hit, which drives the pair hard for 0.3 us,
* moves z little.
* It hangs on pb: fed from the pair's own tail line, the operating point failed at 20 nA.
* Diodes over the inputs halve gm, so an injection slot leaves z half the step, while the
* slew from the tail, which start-up needs, stays the same.
xmotail os pb vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmoid oa oa os os sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoin on sfo oa oa sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmord ob ob os os sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoref z vlk ob ob sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* narrow and long: a 1u/4u load leaked 2 nA at zero vgs at ff, more than the tail, and held
* z low
xmomd on on vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmomo z on vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* MIM: a thin-oxide gate of this size leaks nA at ff, as much as the loop's currents
xcz z vss cap_cmim w=10u l=10u

* leakage source
* A 1:1 copy: at ff_hot the long nmos still passes about 1 nA with z at 40 mV, and a doubled
* copy held the leakage source at 4 nA, which the pair then had to sink.
xmgm npd z vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpd npd npd vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmleak in npd vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* start-up, held by reset
* While rst_n is low, a second pair sources current into the input whenever sfo sits above
* vfr, which happens only while the amplifier is stuck high with its input below the working
* point. Its sfo side is a hundred times wider and vfr sits about 45 mV above vlk, so at the
* working point little of its tail reaches the input.
xmbe be rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbt bs pb be vdd sg13_lv_pmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmbs bd sfo bs bs sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmbr in vfr bs bs sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* A quarter of the sfo side's current boosts the integrator, so z walks fast only once the
* amplifier has left the rail and cannot wind up while the input is still low. The MIM on bp
* lets the boost fade at release instead of dropping at once, which kicked z by several mV.
xmbdn bd bd vss vss sg13_lv_nmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xmbcn bp bd vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbpd bp bp vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmobst os bp vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcbp vdd bp cap_cmim w=5u l=5u

.ends fbk
