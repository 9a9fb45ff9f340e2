* snowline-pix discriminator: hit rises when din exceeds dref

.subckt disc vdd vss din dref hit nb

* input pair, 30 um2 each for about 1 mV offset, wide for weak inversion and less gate charge
xtail tail nb vss vss sg13_lv_nmos w=2.4u l=2u
xin1 o2 din tail vss sg13_lv_nmos w=10u l=3u
xin2 o1 dref tail vss sg13_lv_nmos w=10u l=3u

* mirror load
xld1 o1 o1 vdd vdd sg13_lv_pmos w=1u l=4u
xld2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=4u

* At rest din sits 15 to 20 mV under dref, and o2 would run up to vdd and take tens of ns
* to come back. The clamp xclp starts to conduct about 0.1 V above o1 and holds o2 close
* to its trip point, while near balance it carries only a few nA and leaves the gain alone.
* xcbd is its gate reference, one vsg below o1.
xcbd cg cg o1 vdd sg13_lv_pmos w=1u l=1u
xcbi cg nb vss vss sg13_lv_nmos w=0.15u l=15u
xclp vss cg o2 vdd sg13_lv_pmos w=0.5u l=1u

* Second stage, current limited. The W/L is two thirds of the load's against a 0.4 uA sink,
* so it trips where o2 meets o1 and stays off at rest.
xcs o3 o2 vdd vdd sg13_lv_pmos w=0.5u l=3u
xsk o3 nb vss vss sg13_lv_nmos w=1u l=2.5u

* Output inverters. The first one is skewed to trip near 0.3 V, so o3 needs little swing.
xi1p o4 o3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xi1n o4 o3 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p hit o4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n hit o4 vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends disc
