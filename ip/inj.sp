* snowline-pix inj: test charge through a compensated switch chopping vcal

.subckt inj vdd vss vcal inj in

* injection capacitor, top plate on the amplifier input
* This is the smallest MIM the rules allow (width 1.14u, area 1.30 um2), so
* Cinj is 2.14 fF at typical rather than 2 fF and 1500 e needs vcal = 0.112 V.
xcinj in plate cap_cmim w=1.14u l=1.145u

* phase generator
* Two cross-coupled NOR gates, each fed back through two inverters, so the
* plate is never tied to vcal and vss at once.
xmi1n injb inj vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1p injb inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* hold phase: phc high keeps the plate at vcal
xmc1p nc1 inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc2p phc gdel nc1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc1n phc inj vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc2n phc gdel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc3n phcb phc vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc3p phcb phc vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc4n cdel phcb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmc4p cdel phcb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* inject phase: phg high pulls the plate to vss
xmg1p ng1 injb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg2p phg cdel ng1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg1n phg injb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg2n phg cdel vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg3n phgb phg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg3p phgb phg vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmg4n gdel phgb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmg4p gdel phgb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* vcal transmission gate
xmsn vcal phc plate vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ twice minimum so each dummy is exactly half
xmsp vcal phcb plate vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* vss switch
xmsg plate phg vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* dummies, half width with drain and source on the plate
* Each takes back the channel charge and overlap kick that its switch leaves
* on the plate while the plate floats between the two phases.
xmdn plate phcb plate vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdp plate phc plate vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmdg plate phgb plate vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire estimate
cwplate plate vss 0.5f

.ends inj
