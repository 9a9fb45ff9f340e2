* snowline-pix charge amplifier: nmos-input folded cascode with an nmos source follower

.subckt csa vdd vss in out sfo cf nb pb pcas ncas

* input pair side: 6 uA in weak inversion for gm near I/(n*UT)
xmin x in vss vss sg13_lv_nmos w=16u l=0.5u ng=4

* fold: 7 uA source, long so its noise stays small beside the input device
xmfold x pb vdd vdd sg13_lv_pmos w=56u l=2u ng=8
* cascode carries the 1 uA folded branch; 1 um for output resistance
xmcas out pcas x vdd sg13_lv_pmos w=8u l=1u
* load: cascoded 1 uA sink; a plain one gave 1.6 Mohm and an open-loop gain near 250
xmlcas out ncas y vss sg13_lv_nmos w=4u l=0.5u
xmload y nb vss vss sg13_lv_nmos w=2u l=2u

* feedback capacitor, bottom plate towards the input where its substrate capacitance is harmless.
* The core ties cf to in; it is a port of its own so the loop bench can open the Cf loop.
xcf out cf cap_cmim w=1.78u l=1.78u

* follower, 1.5 uA: it drives the 0.5 pF coupling capacitor, and its output pole sits inside
* the feedback loop, whose margin at ff came to 56 degrees with 1 uA
xmsf vdd out sfo vss sg13_lv_nmos w=4u l=0.5u
xmsfb sfo nb vss vss sg13_lv_nmos w=3u l=2u

* wire estimates
cwin in vss 10f
cwx x vss 3f
cwy y vss 1f
cwout out vss 3f
cwsfo sfo vss 3f

.ends csa
