* snowline-pix dc feedback: constant-current return and a slow loop that sources the leakage

.subckt fbk vdd vss in sfo rst_n vfr vlk pb

* pair tail Ifb, about 5.6 nA at tt: sixteen 0.5u/2u units in series on pb. Units of the
* reference's length keep the ratio over the corners (a single 0.3u/20u device gave 40 %
* more at ff), and this current keeps the loop's crossing near 2 MHz even at ff.
xmtail1 ct1 pb vdd vdd sg13_lv_pmos w=0.5u l=2u
xmtail2 ct2 pb ct1 vdd sg13_lv_pmos w=0.5u l=2u
xmtail3 ct3 pb ct2 vdd sg13_lv_pmos w=0.5u l=2u
xmtail4 ct4 pb ct3 vdd sg13_lv_pmos w=0.5u l=2u
xmtail5 ct5 pb ct4 vdd sg13_lv_pmos w=0.5u l=2u
xmtail6 ct6 pb ct5 vdd sg13_lv_pmos w=0.5u l=2u
xmtail7 ct7 pb ct6 vdd sg13_lv_pmos w=0.5u l=2u
xmtail8 ct8 pb ct7 vdd sg13_lv_pmos w=0.5u l=2u
xmtail9 ct9 pb ct8 vdd sg13_lv_pmos w=0.5u l=2u
xmtail10 ct10 pb ct9 vdd sg13_lv_pmos w=0.5u l=2u
xmtail11 ct11 pb ct10 vdd sg13_lv_pmos w=0.5u l=2u
xmtail12 ct12 pb ct11 vdd sg13_lv_pmos w=0.5u l=2u
xmtail13 ct13 pb ct12 vdd sg13_lv_pmos w=0.5u l=2u
xmtail14 ct14 pb ct13 vdd sg13_lv_pmos w=0.5u l=2u
xmtail15 ct15 pb ct14 vdd sg13_lv_pmos w=0.5u l=2u
xmtail16 cs pb ct15 vdd sg13_lv_pmos w=0.5u l=2u
* pair in its own well; the sfo side feeds the mirror, the vfr side feeds the input
xmsense na sfo cs cs sg13_lv_pmos w=0.5u l=1u
xmret in vfr cs cs sg13_lv_pmos w=0.5u l=1u

* fast mirror takes the sense current back out of the input. Minimum gates keep its pole
* near 8 MHz at 5 nA, well above the loop's crossing.
xmdiode na na vss vss sg13_lv_nmos w=0.15u l=0.5u
xmsink in na vss vss sg13_lv_nmos w=0.15u l=0.5u

* leakage integrator: a slow transconductor holds sfo at vlk, about 47 mV under vfr, so the
* pair idles near 4:1 whatever the leakage and mismatch. A hit then returns at about 1.6 Ifb.
* The 1 nA tail lets a 20000 e hit, which drives the pair hard for 0.3 us, move z only 2 mV.
xmotail os pb vdd vdd sg13_lv_pmos w=0.15u l=40u
xmoin on sfo os os sg13_lv_pmos w=2u l=4u
xmoref z vlk os os sg13_lv_pmos w=2u l=4u
xmomd on on vss vss sg13_lv_nmos w=1u l=4u
xmomo z on vss vss sg13_lv_nmos w=1u l=4u
* MIM: a thin-oxide gate of this size leaks nA at ff, as much as the loop's currents
xcz z vss cap_cmim w=10u l=10u

* leakage source: z sits near one nmos vgs, so it starts at 0 with the source off and
* has little to travel at power-up
xmgm npd z vss vss sg13_lv_nmos w=0.15u l=12u
xmpd npd npd vdd vdd sg13_lv_pmos w=0.5u l=2u
xmleak in npd vdd vdd sg13_lv_pmos w=1u l=2u

* start-up: while the input sits far below its working point (supply ramp, leakage), a
* scaled copy of the input device starves, nh falls and a limited source charges the input.
* The copy runs at 1/53 of the input device's density (about 110 nA) against 9 nA, so it
* trips about 80 mV below the working point; a hit moves the input by under 20 mV. ny idles
* at 0, so the inverter draws nothing.
xmcmp ny in vss vss sg13_lv_nmos w=0.6u l=1u
xmcmpl ny pb vdd vdd sg13_lv_pmos w=0.15u l=4u
xminvn nh ny vss vss sg13_lv_nmos w=0.15u l=0.5u
xminvp nh ny vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xmhelp in nh vdd vdd sg13_lv_pmos w=0.15u l=20u
* the same flag adds about 20 nA to the integrator's tail, so z walks to its working point
* at about 130 mV/us while the input is held low (supply ramp, a step of leakage)
xmobst osb pb vdd vdd sg13_lv_pmos w=0.3u l=4u
xmobsw os nh osb vdd sg13_lv_pmos w=0.3u l=0.5u

* wire estimates
cwz z vss 2f
cwna na vss 1f

.ends fbk
