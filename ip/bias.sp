* snowline-pix bias: every branch mirrors the bench's 1 uA

.subckt bias vdd vss ibias nb pb pcas vfr

* nmos reference, 1 uA in W/L 2u/2u
xmref ibias ibias vss vss sg13_lv_nmos w=2u l=2u
* line filter against coupling from the wide mirror gates downstream
xrnb ibias nb vss rppd w=0.5u l=10u
xcnb nb vss cap_cmim w=6u l=6u

* pmos line: 0.5 uA into a W/L 4u/2u diode, so W/L 8u/2u gives 1 uA
xmpgen pb nb vss vss sg13_lv_nmos w=1u l=2u
xmpref pb pb vdd vdd sg13_lv_pmos w=4u l=2u
xcpb vdd pb cap_cmim w=6u l=6u

* cascode gate for the folded branch: weak diode leaves about 0.2 V on the csa source
xmcgen pcas nb vss vss sg13_lv_nmos w=0.5u l=2u
xmcref pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=6u

* feedback reference, one nmos vgs so sfo tracks the input device
xmfgen vfr pb vdd vdd sg13_lv_pmos w=2u l=2u
xmfref vfr vfr vss vss sg13_lv_nmos w=8u l=1u

* wire estimates
cw1 nb vss 5f
cw2 pb vss 5f

.ends bias
