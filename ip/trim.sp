* snowline-pix threshold trim: dref = dtop + Voff(code), code 0 highest

.subckt trim vdd vss dtop code2 code1 code0 dref rst_n nb top sense

* Reference copy, 85 nA from four stacks of twenty 1u/2u units on nb. The narrow units run
* 13 % low at ss_cold and 14 % high at ff_hot, which offsets the rppd corner in the
* reference drop. With 2u units (5 %) the step spanned 79 to 91 e over the corners. A
* single stack of five had 2.7 % rms mismatch in the drop.
xcopy1_1 pd nb cp1_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_2 cp1_1 nb cp1_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_3 cp1_2 nb cp1_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_4 cp1_3 nb cp1_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_5 cp1_4 nb cp1_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_6 cp1_5 nb cp1_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_7 cp1_6 nb cp1_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_8 cp1_7 nb cp1_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_9 cp1_8 nb cp1_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_10 cp1_9 nb cp1_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_11 cp1_10 nb cp1_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_12 cp1_11 nb cp1_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_13 cp1_12 nb cp1_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_14 cp1_13 nb cp1_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_15 cp1_14 nb cp1_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_16 cp1_15 nb cp1_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_17 cp1_16 nb cp1_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_18 cp1_17 nb cp1_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_19 cp1_18 nb cp1_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy1_20 cp1_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_1 pd nb cp2_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_2 cp2_1 nb cp2_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_3 cp2_2 nb cp2_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_4 cp2_3 nb cp2_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_5 cp2_4 nb cp2_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_6 cp2_5 nb cp2_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_7 cp2_6 nb cp2_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_8 cp2_7 nb cp2_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_9 cp2_8 nb cp2_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_10 cp2_9 nb cp2_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_11 cp2_10 nb cp2_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_12 cp2_11 nb cp2_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_13 cp2_12 nb cp2_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_14 cp2_13 nb cp2_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_15 cp2_14 nb cp2_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_16 cp2_15 nb cp2_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_17 cp2_16 nb cp2_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_18 cp2_17 nb cp2_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_19 cp2_18 nb cp2_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy2_20 cp2_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_1 pd nb cp3_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_2 cp3_1 nb cp3_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_3 cp3_2 nb cp3_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_4 cp3_3 nb cp3_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_5 cp3_4 nb cp3_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_6 cp3_5 nb cp3_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_7 cp3_6 nb cp3_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_8 cp3_7 nb cp3_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_9 cp3_8 nb cp3_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_10 cp3_9 nb cp3_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_11 cp3_10 nb cp3_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_12 cp3_11 nb cp3_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_13 cp3_12 nb cp3_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_14 cp3_13 nb cp3_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_15 cp3_14 nb cp3_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_16 cp3_15 nb cp3_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_17 cp3_16 nb cp3_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_18 cp3_17 nb cp3_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_19 cp3_18 nb cp3_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy3_20 cp3_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_1 pd nb cp4_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_2 cp4_1 nb cp4_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_3 cp4_2 nb cp4_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_4 cp4_3 nb cp4_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_5 cp4_4 nb cp4_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_6 cp4_5 nb cp4_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_7 cp4_6 nb cp4_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_8 cp4_7 nb cp4_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_9 cp4_8 nb cp4_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_10 cp4_9 nb cp4_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_11 cp4_10 nb cp4_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_12 cp4_11 nb cp4_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_13 cp4_12 nb cp4_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_14 cp4_13 nb cp4_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_15 cp4_14 nb cp4_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_16 cp4_15 nb cp4_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_17 cp4_16 nb cp4_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_18 cp4_17 nb cp4_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_19 cp4_18 nb cp4_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy4_20 cp4_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror to the reference drop, long for a small drain-voltage error
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpr ref pd vdd vdd sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Reference drop over ten units, 11.4 mV at tt, hung from t4, for a step of about 85 e in
* the slot train. Iref then leaves t4 through Rc into dtop, so Rc alone sets the coarse
* offset: 1 um of it moves the threshold in the train by about 3.5 e at tt.
xrref ref t4 vss rppd w=0.5u l=256u
xrc t4 dtop vss rppd w=0.5u l=335u

* sink of Iref at dtop, a copy of the reference stack
xsink1_1 dtop nb dk1_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_2 dk1_1 nb dk1_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_3 dk1_2 nb dk1_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_4 dk1_3 nb dk1_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_5 dk1_4 nb dk1_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_6 dk1_5 nb dk1_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_7 dk1_6 nb dk1_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_8 dk1_7 nb dk1_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_9 dk1_8 nb dk1_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_10 dk1_9 nb dk1_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_11 dk1_10 nb dk1_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_12 dk1_11 nb dk1_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_13 dk1_12 nb dk1_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_14 dk1_13 nb dk1_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_15 dk1_14 nb dk1_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_16 dk1_15 nb dk1_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_17 dk1_16 nb dk1_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_18 dk1_17 nb dk1_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_19 dk1_18 nb dk1_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1_20 dk1_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_1 dtop nb dk2_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_2 dk2_1 nb dk2_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_3 dk2_2 nb dk2_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_4 dk2_3 nb dk2_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_5 dk2_4 nb dk2_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_6 dk2_5 nb dk2_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_7 dk2_6 nb dk2_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_8 dk2_7 nb dk2_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_9 dk2_8 nb dk2_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_10 dk2_9 nb dk2_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_11 dk2_10 nb dk2_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_12 dk2_11 nb dk2_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_13 dk2_12 nb dk2_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_14 dk2_13 nb dk2_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_15 dk2_14 nb dk2_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_16 dk2_15 nb dk2_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_17 dk2_16 nb dk2_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_18 dk2_17 nb dk2_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_19 dk2_18 nb dk2_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2_20 dk2_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_1 dtop nb dk3_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_2 dk3_1 nb dk3_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_3 dk3_2 nb dk3_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_4 dk3_3 nb dk3_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_5 dk3_4 nb dk3_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_6 dk3_5 nb dk3_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_7 dk3_6 nb dk3_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_8 dk3_7 nb dk3_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_9 dk3_8 nb dk3_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_10 dk3_9 nb dk3_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_11 dk3_10 nb dk3_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_12 dk3_11 nb dk3_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_13 dk3_12 nb dk3_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_14 dk3_13 nb dk3_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_15 dk3_14 nb dk3_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_16 dk3_15 nb dk3_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_17 dk3_16 nb dk3_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_18 dk3_17 nb dk3_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_19 dk3_18 nb dk3_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3_20 dk3_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_1 dtop nb dk4_1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_2 dk4_1 nb dk4_2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_3 dk4_2 nb dk4_3 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_4 dk4_3 nb dk4_4 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_5 dk4_4 nb dk4_5 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_6 dk4_5 nb dk4_6 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_7 dk4_6 nb dk4_7 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_8 dk4_7 nb dk4_8 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_9 dk4_8 nb dk4_9 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_10 dk4_9 nb dk4_10 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_11 dk4_10 nb dk4_11 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_12 dk4_11 nb dk4_12 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_13 dk4_12 nb dk4_13 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_14 dk4_13 nb dk4_14 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_15 dk4_14 nb dk4_15 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_16 dk4_15 nb dk4_16 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_17 dk4_16 nb dk4_17 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_18 dk4_17 nb dk4_18 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_19 dk4_18 nb dk4_19 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4_20 dk4_19 nb vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS chain at full gate drive, 1u/1u units in one well on t7, the lowest chain node.
* The ten units from top to t4 are the replica: the loop holds them at the reference drop,
* so a step is Iref Rref / 10 whatever the PMOS corner and supply. The chain is pinned at
* t4, so the loop's offset scales the steps about the middle code instead of moving it.
* With the whole chain as replica and pinned at its foot, the offset moved the middle
* code by half its value (0.9 mV rms under mismatch).
xu1 top vss u1 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu2 u1 vss u2 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3 u2 vss u3 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4 u3 vss u4 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu5 u4 vss u5 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu6 u5 vss t0 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 t0 vss t1 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 t1 vss t2 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 t2 vss t3 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 t3 vss t4 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 t4 vss t5 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 t5 vss t6 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs7 t6 vss t7 t7 sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* chain source and its copy for the sink
xptr top pg vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpcp sd pg vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sink of Itr at t7. A twelve-unit stack keeps the copy within 2 % although its drain
* sits 0.3 V above the diode's; a four-unit stack was 7 % off. What it misses flows
* through Rc, about 11 e a nA. The units are narrow so that sd, which lags pg after a
* ramp, charges fast.
xnsd1 sd sd sd1 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd2 sd1 sd sd2 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd3 sd2 sd sd3 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd4 sd3 sd sd4 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd5 sd4 sd sd5 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd6 sd5 sd sd6 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd7 sd6 sd sd7 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd8 sd7 sd sd8 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd9 sd8 sd sd9 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd10 sd9 sd sd10 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd11 sd10 sd sd11 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsd12 sd11 sd vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk1 t7 sd sk1 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk2 sk1 sd sk2 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk3 sk2 sd sk3 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk4 sk3 sd sk4 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk5 sk4 sd sk5 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk6 sk5 sd sk6 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk7 sk6 sd sk7 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk8 sk7 sd sk8 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk9 sk8 sd sk9 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk10 sk9 sd sk10 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk11 sk10 sd sk11 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsk12 sk11 sd vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Replica loop, top against ref
* The tail is a copy of Itr plus a small start current from nb, and the loads are sized
* so pg sits on od at balance at every corner. With a fixed tail the two differed by up
* to 19 mV, and the loads' low output resistance turned that into 0.4 mV of loop error.
* Larger inputs and loads cut the offset but put the mirror and input poles near the
* crossover, and the loop rang for 10 us after a supply ramp, so these stay small.
xots oa nb vss vss sg13_lv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota1 oa sd ta1 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota2 ta1 sd ta2 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota3 ta2 sd ta3 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota4 ta3 sd ta4 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota5 ta4 sd ta5 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota6 ta5 sd ta6 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota7 ta6 sd ta7 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota8 ta7 sd ta8 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota9 ta8 sd ta9 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota10 ta9 sd ta10 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota11 ta10 sd ta11 vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xota12 ta11 sd vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoi1 od sense oa vss sg13_lv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xoi2 pg ref oa vss sg13_lv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xold od od vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xolo pg od vdd vdd sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* start-up: while rst_n is low, 60 nA more tail lets pg come down fast
xsui rstb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsup rstb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsus oa rstb sub vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsuc sub nb vss vss sg13_lv_nmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Dominant pole on pg, ahead of the chain's distributed pole. Tied to vdd so pg starts
* high and the loop comes up from zero current instead of overshooting. 10u x 10u put the
* crossover at 0.15 MHz, and a code change kicked the loop for longer than a slot.
xcpg vdd pg cap_cmim w=7u l=7u

* code complements
xc2p c2n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc2n c2n code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1p c1n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc1n c1n code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc0p c0n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc0n c0n code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap select, one nand3 a tap, low selects
xd0p0 s0 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0p1 s0 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0p2 s0 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0n0 s0 c2n d0a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd0n1 d0a c1n d0b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd0n2 d0b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd1p0 s1 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1p1 s1 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1p2 s1 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1n0 s1 c2n d1a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd1n1 d1a c1n d1b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd1n2 d1b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd2p0 s2 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p1 s2 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p2 s2 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2n0 s2 c2n d2a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd2n1 d2a code1 d2b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd2n2 d2b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd3p0 s3 c2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3p1 s3 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3p2 s3 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3n0 s3 c2n d3a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd3n1 d3a code1 d3b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd3n2 d3b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd4p0 s4 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd4p1 s4 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd4p2 s4 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd4n0 s4 code2 d4a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd4n1 d4a c1n d4b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd4n2 d4b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd5p0 s5 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd5p1 s5 c1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd5p2 s5 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd5n0 s5 code2 d5a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd5n1 d5a c1n d5b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd5n2 d5b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd6p0 s6 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd6p1 s6 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd6p2 s6 c0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd6n0 s6 code2 d6a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd6n1 d6a code1 d6b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd6n2 d6b c0n vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd7p0 s7 code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd7p1 s7 code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd7p2 s7 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd7n0 s7 code2 d7a vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd7n1 d7a code1 d7b vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xd7n2 d7b code0 vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* Tap switches, in the chain's well: with their wells on vdd they barely conducted at
* ss_cold, 1.08 V.
xw0 dref s0 t0 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 dref s1 t1 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2 dref s2 t2 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3 dref s3 t3 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw4 dref s4 t4 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw5 dref s5 t5 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw6 dref s6 t6 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw7 dref s7 t7 t7 sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* No capacitor from dref to dtop: one of 0.86 pF kicked dtop on every code change, and
* din, which follows dtop through the feed, took microseconds to catch up.

* wire estimates
cwref ref vss 2f
cwtop top vss 2f
cwt7 t7 vss 2f
cwpg pg vss 2f
cwdref dref vss 1f

.ends trim
