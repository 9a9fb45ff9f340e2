* snowline-pix discriminator: hit rises when din exceeds dref

.subckt disc vdd vss din dref hit nb

* Input pair, 30 um2 each for about 1 mV offset, wide for weak inversion and less gate charge.
* A larger pair costs more gain at din than it saves in offset (72 um2 put 220 fF on din).
* The tail is long because its current sets how much overdrive a short pulse needs, so its
* mismatch shows in the threshold. At L = 4u the copy runs 1.6 times the 2u one's density.
xtail tail nb vss vss sg13_lv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xin1 o2 din tail vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xin2 o1 dref tail vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* mirror load
xld1 o1 o1 vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld2 o2 o1 vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* At rest din sits 15 to 20 mV under dref, and o2 would run up to vdd and take tens of ns
* to come back. The clamp xclp starts to conduct about 0.1 V above o1 and holds o2 close
* to its trip point, while near balance it carries only a few nA and leaves the gain alone.
* xcbd is its gate reference, one vsg below o1.
xcbd cg cg o1 vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbi cg nb vss vss sg13_lv_nmos w=0.15u l=15u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xclp vss cg o2 vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Second stage, current limited. The W/L is two thirds of the load's against a 0.4 uA sink,
* so it trips where o2 meets o1 and stays off at rest.
xcs o3 o2 vdd vdd sg13_lv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk o3 nb vss vss sg13_lv_nmos w=1.4u l=5u as=0.476p ad=0.476p ps=3.36u pd=3.36u

* Output inverters. The first one is skewed to trip near 0.3 V, so o3 needs little swing.
xi1p o4 o3 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xi1n o4 o3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p hit o4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n hit o4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
cwtail tail vss 1f
cwo1 o1 vss 1f
cwo2 o2 vss 1f
cwo3 o3 vss 1f
cwo4 o4 vss 1f

.ends disc
