* snowline-pix analog top

.subckt pixel vdd vss ibias vcal pad inj rst_n code2 code1 code0 hit

xbias vdd vss ibias nb pb pf pt pcas ncas vfr vlk vhi vlo bias
* the core's two loops close here (cfb on pad, fbs on sfo)
xcore vdd vss pad pad sfo sfo rsti nb pb pf pt pcas ncas vfr vlk vhi vlo core
xacc vdd vss sfo din dtop acc
xtrim vdd vss dtop code2i code1i code0i dref rsti nb trtop trtop trim
xdisc vdd vss din dref hit nb disc
xinj vdd vss vcal inji pad inj

* buffers on the logic's lines: two minimum inverters each, so the logic sees a small gate
* load and the blocks get clean local edges
xbc2n code2b code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc2p code2b code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbc2nn code2i code2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc2pp code2i code2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbc1n code1b code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc1p code1b code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbc1nn code1i code1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc1pp code1i code1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbc0n code0b code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc0p code0b code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbc0nn code0i code0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbc0pp code0i code0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbrstn rstb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbrstp rstb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbrstnn rsti rstb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbrstpp rsti rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbinjn injb inj vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbinjp injb inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbinjnn inji injb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbinjpp inji injb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire estimates: bump pad and input route, follower route to the coupling capacitor
cwpad pad vss 20f
cwsfo sfo vss 5f
cwdin din vss 3f
cwdref dref vss 3f
cwinj inji vss 3f
cwrst rsti vss 3f

.ends pixel
