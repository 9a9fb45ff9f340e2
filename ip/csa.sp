* snowline-pix charge amplifier: nmos-input folded cascode with an nmos source follower

.subckt csa vdd vss in out sfo cf nb pf pcas ncas

* input pair side: 6 uA in weak inversion for gm near I/(n*UT)
xmin x in vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* fold: 7.5 uA in strong inversion, so its gm is a fifth of the input device's
xmfold x pf vdd vdd sg13_lv_pmos w=10u l=8u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
* cascode carries the 0.5 uA folded branch; 1 um for output resistance
xmcas out pcas x vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* load: cascoded 0.5 uA sink, two nb units in series, so its noise current is half that of one;
* a plain sink gave 1.6 Mohm and an open-loop gain near 250
xmlcas out ncas y vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload y nb y2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmload2 y2 nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback capacitor, bottom plate towards the input where its substrate capacitance is harmless.
* The pixel ties cf to in; it is a port of its own so the loop bench can open the Cf loop.
xcf out cf cap_cmim w=1.78u l=1.78u

* follower, 1.5 uA: it drives the 0.5 pF coupling capacitor, and its output pole sits inside
* the feedback loop, whose margin at ff came to 56 degrees with 1 uA
xmsf vdd out sfo vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsfb sfo nb vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends csa
