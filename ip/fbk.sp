* snowline-pix dc feedback: constant-current return and a slow loop that sources the leakage

.subckt fbk vdd vss in sfo rst_n vfr vlk vhi vlo nb pb pt

* small pair tail: two pt units in series, 25 nA
xmst1 st1 pt vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst2 cs pt st1 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* small pair
* The input gets one sixth of the vlk side and nothing of the sfo side, so no mirror node sits
* in the loop and cs is driven by about twenty times the loop's transconductance. Bodies on
* vdd keep wells off cs.
xmsn vss sfo cs vdd sg13_lv_pmos w=3u l=1u ng=6 as=0.7p ad=0.6p ps=7.7u pd=6.6u
xmret in vlk cs vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdump vss vlk cs vdd sg13_lv_pmos w=2.5u l=1u ng=5 as=0.6p ad=0.5p ps=6.6u pd=5.5u

* constant sink, about 3 nA against the return unit's 2.1 nA at rest
* A pt unit 16 times longer feeds a stacked nmos mirror, long enough to stay saturated at
* ff_hot, where a short lv nmos at nA sits at a few mV and copies several times its current.
* The MIM on the gate filters the diode's and the source's noise above about 250 kHz, well
* under the shaping band. A larger one held the sink's gate for 10 us after a supply ramp.
xmcs kd pt vdd vdd sg13_lv_pmos w=0.5u l=33u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcd1 kd kd kd1 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmcd2 kd1 kd vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmco1 in kd ko1 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmco2 ko1 kd vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xckg kd vss cap_cmim w=3u l=3u

* electron pair: off until sfo passes vhi, then sources its 10 nA tail into the input.
* Small devices keep cp near 3 fF, so the node climbs to the knee within about 60 ns.
xmpt1 pt1 pt vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt2 pt2 pt pt1 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt3 pt3 pt pt2 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt4 pt4 pt pt3 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpt5 cp pt pt4 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmps vss sfo cp vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpr in vhi cp vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hole pair: off until sfo falls below vlo, then adds its tail to the constant sink's diode.
* Through that filtered mirror it acts within about 0.5 us, which the events it serves (the
* input's overshoot at start-up, the step at reset release) allow.
xmmt1 mt1 pt vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmt2 mt2 pt mt1 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmt3 mt3 pt mt2 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmt4 mt4 pt mt3 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmt5 cm pt mt4 vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmms kd sfo cm vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmr vss vlo cm vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
xmgm npd z gm1 vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmgm2 gm1 z vss vss sg13_lv_nmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpd npd npd vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmleak in npd vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* start-up path enable
* The path runs while rst_n is low and the power-on timer runs (su high, sub low). It ends at
* whichever of the two ends first, and the later one finds su already low, so it moves nothing.
xmrin rstb rst_n vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmrip rstb rst_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsp1 sub rstb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsp2 sub porb vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsn1 sub rstb sx vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn2 sx porb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsui su sub vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsup su sub vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* start-up pair
* While the path runs, a second pair sources current into the input whenever sfo sits above
* vfr, which happens only while the amplifier is stuck high with its input below the working
* point. Its sfo side is a hundred times wider and vfr sits about 45 mV above vlk, so at the
* working point little of its tail reaches the input.
xmbe be sub vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbt bs pb be vdd sg13_lv_pmos w=1.25u l=2u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmbs vss sfo bs bs sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmbr in vfr bs bs sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* integrator boost
* While the path runs, the integrator's tail gets about 12 nA more, so z can walk to its 20 nA
* level before the path ends.
xmbcn bp nb bq vss sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbsw bq su vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbpd bp bp vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmobst os bp vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 3 nA pull-up on bp: the diode alone let the boost fade as 1/t, and its tail still moved the
* threshold by a few electrons during the search 30 us after the path ended
xmbl bp pt vdd vdd sg13_lv_pmos w=0.5u l=33u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-on timer
* Ending the path at the reset release knocked z off its level, and the integrator took longer
* to return than the logic waits before its search. The timer ends the path 11 to 14 us after
* the supply ramp instead, so a reset held past that is released on a settled channel. A pt
* unit 10 times longer charges ton, which a pmos pair compares with vhi.
xmtc ton pt vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctm ton vss cap_cmim w=9u l=9u
xmkt kcs pt vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkp ka ton kcs vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkr kb vhi kcs vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkd ka ka vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* mirror twice the diode, so kb stays low while ton and vhi both come up from zero
xmkm kb ka vss vss sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=2.28u pd=2.28u

* timer output, porb high while the timer runs
* An inverter on kb, so porb follows the supply ramp. A pt-biased load held it below the NAND's
* threshold until 3 to 4 us after the ramp at ss_cold, and the path started that late. xmtn
* stays long: against that load, a short one leaked enough at ff_hot to hold porb at 0.7 V.
xmtn porb kb vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtu porb kb vdd vdd sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends fbk
