* snowline-pix bias: every branch mirrors the bench's 1 uA

.subckt bias vdd vss ibias nb pb pf pt pcas ncas vfr vlk vhi vlo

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

* fold line: a quarter of ibias from four reference units in series into three fold units in
* series, so the fold source (ten units in parallel) carries 7.5 uA at every corner. The rppd
* below the diode puts the cascode gate 0.12 V under the fold gate, so the fold keeps 0.35 V
* at ss_cold and stays out of triode, where its noise was 1.6 times that in saturation.
xmfs1 fs1 nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfs2 fs2 nb fs1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfs3 fs3 nb fs2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfs4 pcd nb fs3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfd1 fd1 pfd vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfd2 fd2 pfd fd1 vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfd3 pfd pfd fd2 vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrfc pfd pcd vss rppd w=0.5u l=945u
xmrpf pf vdd pfd vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcpf vdd pf cap_cmim w=14u l=14u

* feedback tail line: ibias over five from reference units in series, into four tail units in
* parallel; the tail is six such units in series, so Ifb is ibias/120
xmts1 ts1 nb vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmts2 ts2 nb ts1 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmts3 ts3 nb ts2 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmts4 ts4 nb ts3 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmts5 pt nb ts4 vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtd pt pt vdd vdd sg13_lv_pmos w=2u l=2u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u

* cascode gate for the folded branch
xmrpc pcas vdd pcd vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcpc vdd pcas cap_cmim w=14u l=14u

* cascode gate for the csa load: 0.1 uA into a weak diode, about 0.2 V above the load's vgs
xmngen ncd pb vdd vdd sg13_lv_pmos w=0.8u l=2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmnref ncd ncd vss vss sg13_lv_nmos w=0.2u l=4u as=0.068p ad=0.068p ps=1.08u pd=1.08u
xmrnc ncas vdd ncd vss sg13_lv_nmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcnc ncas vss cap_cmim w=14u l=14u

* feedback references: 0.4 uA into one rppd chain. vfr (0.24 V) keeps the follower sink's
* headroom at ff and hot and sets the start-up booster's trip, vlk is where the leakage
* integrator holds sfo, and vhi and vlo, 180 and 150 mV either side of it, are the knees of
* the feedback's two large pairs.
xmfgen vhi pb vdd vdd sg13_lv_pmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xrfh vhi vfr vss rppd w=0.5u l=577u
xrfr1 vfr vlk vss rppd w=0.5u l=192u
xrfr2 vlk vlo vss rppd w=0.5u l=576u
xrfl vlo vss vss rppd w=0.5u l=192u

* wire estimates
cw1 nb vss 5f
cw2 pb vss 5f

.ends bias
