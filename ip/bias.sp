* snowline-pix bias: every branch mirrors the bench's 1 uA

.subckt bias vdd vss ibias nb pb pcas ncas vfr vlk

* nmos reference, 1 uA in W/L 2u/2u
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* line filter against coupling from the wide mirror gates downstream
xrnb ibias nb vss rppd w=0.5u l=10u
xcnb nb vss cap_cmim w=6u l=6u

* pmos line: 0.5 uA into a W/L 4u/2u diode, so W/L 8u/2u gives 1 uA
xmpgen pbd nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpref pbd pbd vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The fold source copies this line seven times, so its noise was the largest at din.
* A long pmos (about 1 Mohm) and 300 fF filter it from 500 kHz; a slower filter held every
* pmos source off for microseconds after a supply ramp.
xmrpb pb vss pbd vdd sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcpb vdd pb cap_cmim w=14u l=14u

* cascode gate for the folded branch: weak diode leaves about 0.2 V on the csa source
xmcgen pcd nb vss vss sg13_lv_nmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmcref pcd pcd vdd vdd sg13_lv_pmos w=0.2u l=6u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmrpc pcas vss pcd vdd sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcpc vdd pcas cap_cmim w=14u l=14u

* cascode gate for the csa load: 0.1 uA into a weak diode, about 0.2 V above the load's vgs
xmngen ncd pb vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnref ncd ncd vss vss sg13_lv_nmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmrnc ncas vdd ncd vss sg13_lv_nmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcnc ncas vss cap_cmim w=14u l=14u

* feedback reference sets the follower output: 0.4 uA into 500 kohm gives 0.2 V, so the
* follower sink keeps its headroom at ff and hot, where an nmos vgs would fall to 80 mV.
* vlk, a fifth of the way down, is where the leakage integrator holds sfo (pair split 4:1).
xmfgen vfr pb vdd vdd sg13_lv_pmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xrfr1 vfr vlk vss rppd w=0.5u l=192u
xrfr2 vlk vss vss rppd w=0.5u l=768u

* wire estimates
cw1 nb vss 5f
cw2 pb vss 5f

.ends bias
