* snowline-pix threshold trim: dref = dtop + Voff(code), code 0 highest

.subckt trim vdd vss dtop code2 code1 code0 dref nb

* Trim current, near 60 nA. A stack of sixteen 2u/2u units holds its ratio to nb within
* about 5 % over the corners, where a single long or narrow device here moves by 20 %.
xra1 ref nb ra1 vss sg13_lv_nmos w=2u l=2u
xra2 ra1 nb ra2 vss sg13_lv_nmos w=2u l=2u
xra3 ra2 nb ra3 vss sg13_lv_nmos w=2u l=2u
xra4 ra3 nb ra4 vss sg13_lv_nmos w=2u l=2u
xra5 ra4 nb ra5 vss sg13_lv_nmos w=2u l=2u
xra6 ra5 nb ra6 vss sg13_lv_nmos w=2u l=2u
xra7 ra6 nb ra7 vss sg13_lv_nmos w=2u l=2u
xra8 ra7 nb ra8 vss sg13_lv_nmos w=2u l=2u
xra9 ra8 nb ra9 vss sg13_lv_nmos w=2u l=2u
xra10 ra9 nb ra10 vss sg13_lv_nmos w=2u l=2u
xra11 ra10 nb ra11 vss sg13_lv_nmos w=2u l=2u
xra12 ra11 nb ra12 vss sg13_lv_nmos w=2u l=2u
xra13 ra12 nb ra13 vss sg13_lv_nmos w=2u l=2u
xra14 ra13 nb ra14 vss sg13_lv_nmos w=2u l=2u
xra15 ra14 nb ra15 vss sg13_lv_nmos w=2u l=2u
xra16 ra15 nb vss vss sg13_lv_nmos w=2u l=2u
xpr ref ref vdd vdd sg13_lv_pmos w=1u l=4u
xitr t0 ref vdd vdd sg13_lv_pmos w=1u l=4u

* Step string. Every tap sits on one chain that carries Itr, and dref draws no current
* through its switch, so Voff falls with code whatever the step values are. About 0.8 mV
* a step at tt. The string has its own well on t0 to keep the body effect out of the steps.
xs1 t0 sg t1 t0 sg13_lv_pmos w=54u l=2u ng=27
xs2 t1 sg t2 t0 sg13_lv_pmos w=54u l=2u ng=27
xs3 t2 sg t3 t0 sg13_lv_pmos w=54u l=2u ng=27
xs4 t3 sg t4 t0 sg13_lv_pmos w=54u l=2u ng=27
xs5 t4 sg t5 t0 sg13_lv_pmos w=54u l=2u ng=27
xs6 t5 sg t6 t0 sg13_lv_pmos w=54u l=2u ng=27
xs7 t6 sg t7 t0 sg13_lv_pmos w=54u l=2u ng=27

* Step gate bias. One 2u finger on dtop at the same current sets the vsg of the 27-finger
* steps, so a step is Itr over a fixed multiple of that finger's conductance and the supply
* does not enter. The diode also takes back from dtop the current the string puts in.
xsr sg sg dtop t0 sg13_lv_pmos w=2u l=2u
xrb1 sg nb rb1 vss sg13_lv_nmos w=2u l=2u
xrb2 rb1 nb rb2 vss sg13_lv_nmos w=2u l=2u
xrb3 rb2 nb rb3 vss sg13_lv_nmos w=2u l=2u
xrb4 rb3 nb rb4 vss sg13_lv_nmos w=2u l=2u
xrb5 rb4 nb rb5 vss sg13_lv_nmos w=2u l=2u
xrb6 rb5 nb rb6 vss sg13_lv_nmos w=2u l=2u
xrb7 rb6 nb rb7 vss sg13_lv_nmos w=2u l=2u
xrb8 rb7 nb rb8 vss sg13_lv_nmos w=2u l=2u
xrb9 rb8 nb rb9 vss sg13_lv_nmos w=2u l=2u
xrb10 rb9 nb rb10 vss sg13_lv_nmos w=2u l=2u
xrb11 rb10 nb rb11 vss sg13_lv_nmos w=2u l=2u
xrb12 rb11 nb rb12 vss sg13_lv_nmos w=2u l=2u
xrb13 rb12 nb rb13 vss sg13_lv_nmos w=2u l=2u
xrb14 rb13 nb rb14 vss sg13_lv_nmos w=2u l=2u
xrb15 rb14 nb rb15 vss sg13_lv_nmos w=2u l=2u
xrb16 rb15 nb vss vss sg13_lv_nmos w=2u l=2u

* coarse offset, Itr x 225 kohm; set from the transient thresholds so codes 3 and 4 straddle 1500 e at tt
xrc t7 dtop vss rppd w=0.5u l=438u

* code complements
xc2p c2n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc2n c2n code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1p c1n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc1n c1n code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc0p c0n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc0n c0n code0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* tap select, one nand3 a tap, low selects
xd0p0 s0 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd0p1 s0 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd0p2 s0 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd0n0 s0 c2n d0a vss sg13_lv_nmos w=0.45u l=0.13u
xd0n1 d0a c1n d0b vss sg13_lv_nmos w=0.45u l=0.13u
xd0n2 d0b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u
xd1p0 s1 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd1p1 s1 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd1p2 s1 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd1n0 s1 c2n d1a vss sg13_lv_nmos w=0.45u l=0.13u
xd1n1 d1a c1n d1b vss sg13_lv_nmos w=0.45u l=0.13u
xd1n2 d1b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xd2p0 s2 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2p1 s2 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2p2 s2 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd2n0 s2 c2n d2a vss sg13_lv_nmos w=0.45u l=0.13u
xd2n1 d2a code1 d2b vss sg13_lv_nmos w=0.45u l=0.13u
xd2n2 d2b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u
xd3p0 s3 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd3p1 s3 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd3p2 s3 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd3n0 s3 c2n d3a vss sg13_lv_nmos w=0.45u l=0.13u
xd3n1 d3a code1 d3b vss sg13_lv_nmos w=0.45u l=0.13u
xd3n2 d3b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xd4p0 s4 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd4p1 s4 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd4p2 s4 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd4n0 s4 code2 d4a vss sg13_lv_nmos w=0.45u l=0.13u
xd4n1 d4a c1n d4b vss sg13_lv_nmos w=0.45u l=0.13u
xd4n2 d4b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u
xd5p0 s5 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd5p1 s5 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd5p2 s5 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd5n0 s5 code2 d5a vss sg13_lv_nmos w=0.45u l=0.13u
xd5n1 d5a c1n d5b vss sg13_lv_nmos w=0.45u l=0.13u
xd5n2 d5b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xd6p0 s6 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd6p1 s6 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd6p2 s6 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd6n0 s6 code2 d6a vss sg13_lv_nmos w=0.45u l=0.13u
xd6n1 d6a code1 d6b vss sg13_lv_nmos w=0.45u l=0.13u
xd6n2 d6b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u
xd7p0 s7 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd7p1 s7 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd7p2 s7 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xd7n0 s7 code2 d7a vss sg13_lv_nmos w=0.45u l=0.13u
xd7n1 d7a code1 d7b vss sg13_lv_nmos w=0.45u l=0.13u
xd7n2 d7b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u

* tap switches
xw0 dref s0 t0 vdd sg13_lv_pmos w=0.3u l=0.2u
xw1 dref s1 t1 vdd sg13_lv_pmos w=0.3u l=0.2u
xw2 dref s2 t2 vdd sg13_lv_pmos w=0.3u l=0.2u
xw3 dref s3 t3 vdd sg13_lv_pmos w=0.3u l=0.2u
xw4 dref s4 t4 vdd sg13_lv_pmos w=0.3u l=0.2u
xw5 dref s5 t5 vdd sg13_lv_pmos w=0.3u l=0.2u
xw6 dref s6 t6 vdd sg13_lv_pmos w=0.3u l=0.2u
xw7 dref s7 t7 vdd sg13_lv_pmos w=0.3u l=0.2u

* dref held to dtop against the pair's kick, kT/C near 0.1 mV, code steps settle in 0.5 us
xcdr dref dtop cap_cmim w=16u l=16u

.ends trim
