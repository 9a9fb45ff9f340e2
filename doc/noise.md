# Noise of the amplifier core

The channel's noise is set in the core and its bias lines. The input device is a 16u/0.5u
nmos at 6.5 uA (tt) in weak inversion. It folds into a 10u/8u pmos source (ten 1u/8u fingers)
at 7 to 7.4 uA in strong inversion, so the fold's gm is 38 uS against the input device's
170 uS. The fold has its own gate line pf, a quarter of ibias from four reference units in
series into three fold units in series, and an rppd under that diode sets the cascode gate
0.12 V lower so the fold stays in saturation at ss_cold. The cascoded load is two nb units in
series at 0.45 uA, which halves its noise current against one unit.

The feedback's tail is ibias/120 (8 nA): five reference units in series give ibias/5 into four
pmos units in parallel (line pt), and the tail is six such units in series. The pair is the
first cut's balanced pair. Its sense mirror had 0.15u/0.2u gates when the tables below were
made, because at ff_hot an lv nmos at 4 nA sits at only 20 to 60 mV and a longer gate copied
1.4 times the sense current there. Those gates later turned out to set most of the threshold
spread, and the mirror is now 0.3u/4u. With it the sink carries 4.23, 3.93 and 5.43 nA and the
leakage source 1.19, 1.16 and 2.19 nA at tt, ss_cold and ff_hot with 1 nA of detector leakage
(operating point of the loop bench's circuit, scratch run), so at ff_hot the source carries
1.2 nA beyond the leakage instead of 0.96 nA. The leakage source is a 1:1 pmos copy of a 0.15u/20u nmos on the integrator output z,
so with 1 nA of detector leakage it carries about 1 nA at tt and ss_cold.

The coupling capacitor is 1 pF with a 148 kohm feed (tau_HP about 0.17 us, as before), which
puts 6 % more of the signal on din. No shaping pole is added: the band is shaped by the
amplifier's own rise and the feedback's decay, as explained below.

## Operating point

Currents with 200 fF and 1 nA of leakage (noise bench's circuit, operating point, scratch run
of the schematic):

| current (nA) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ifb (both pair sides) | 8.05 | 7.51 | 8.66 |
| return side into the input | 4.04 | 3.77 | 4.09 |
| sense mirror out of the input | 4.07 | 3.63 | 5.06 |
| leakage source | 1.03 | 0.86 | 1.96 |
| input device (uA) | 6.52 | 6.03 | 6.97 |
| fold source (uA) | 6.94 | 6.44 | 7.42 |

The pair is balanced at tt and ss_cold. At ff_hot the mirror copies 1.11 times the sense
current and the leakage source cannot fall below about 1.9 nA, because the long nmos on z still
conducts with z at 40 mV. There the source carries 0.96 nA beyond the detector's leakage and
the pair sits 0.5 nA out of balance (the first cut: 4.1 nA and 3 nA).

## Noise terms

Each term is the quadrature difference between the noise bench's ENC and a scratch run of the
same deck at ff_hot in which one group of devices uses a copy of the kit's model card with its
thermal and flicker coefficients at zero. Figures are in e rms at ff_hot, schematic. The terms
above the detector's were taken with the 0.15u/0.2u sense mirror (gain 18.05 uV/e) and have not
been taken again since. The detector's term and the total come from the runs in Results below
(gain 18.43 uV/e).

| term | devices | ENC (e) | first cut (e) |
|---|---|---|---|
| series white, input device | xmin | 77 | 82 |
| fold source | xmfold | 52 | 95 |
| cascode and load | xmcas, xmlcas, xmload | 29 | 47 |
| follower | xmsf, xmsfb | 11 | 11 |
| feedback return shot noise | pair, sense mirror, tail | 87 | 104 |
| leakage source | xmgm, xmpd, xmleak | 45 | 61 |
| 1/f, every device of bias, csa and fbk | flicker coefficients only | 18 | 14 (csa only) |
| bias lines | every device of bias | 23 | 44 |
| slow loop | integrator | 7 | 22 |
| start-up path | booster pair | 2 | 2 |
| detector leakage shot noise, 1 nA | ddet (bench) | 21.6 | not modelled |
| total | noise bench, ff_hot | 149.1 | 188 |

The input device's own 1/f is 12 e of its 78 e. About 100 e of the total is series noise and
98 e parallel noise, so the shaping sits near the optimum for these sources. The return current's
shot noise, about 2q times 2 Ifb at the input, is fixed by the Ifb that pile-up needs.

The detector's leakage is a reverse-biased diode in the bench, from the pad to a sensor bias of
-1 V, with the leakage as its saturation current and its temperature dependence switched off
(xti=0, eg=0). The bench prints its current as leak_na, 1.001 nA at every corner, where the
1 pA above the saturation current is the simulator's gmin across the diode. That is the dc
current of the ideal source it replaces, so the operating point, din's rest and the gain are
unchanged. Its shot noise was checked two ways at ff_hot. The quadrature difference against the
same deck with the ideal source is 21.6 e on the schematic and 28.6 e on the extracted core. The
integral of 2q times 1.001 nA times the squared transfer from the pad to din (onoise over
inoise, since the bench's input source sits on the pad) gives 21.6 e and 28.7 e. The term is
larger on the extracted core mostly because its gain at din is lower.

## Shaping

The chosen shaping is the amplifier's own rise (no added capacitance) with the feedback's small
signal decay and the coupling's high-pass. Scratch runs of the noise bench decided it:

| variant | ENC tt (e) | ENC ff_hot (e) | gain tt (uV/e) |
|---|---|---|---|
| chosen | 130 | 144 | 17.6 |
| 10 fF at the amplifier output | 127.5 | 143.3 | 16.5 |
| 100 kohm in series with din (pole on din's capacitance) | 129.0 | 144.9 | 12.0 |
| 200 kohm in series with din | 132.3 | 148.9 | 9.1 |

A pole costs more gain than noise, and the gain sets the discriminator offset in electrons: the
pair's 1.27 mV rms (77 e at 16.5 uV/e in the first cut's mismatch runs) is 72 e at 17.6 uV/e.
The pileup bench fires at every corner, and the closed-form sweep (pile-up sweep document) gives a
3500 e hit 1 us after 20000 e an apparent charge of 3164 e at 7.5 nA without a pole, against
about 1830 e at code 0.

At tt a 1500 e hit from the detector source (a 10 ns current pulse) peaks at din 26.4 mV above
rest 36.9 ns after the pulse starts, is above half height from 15.9 to 98.3 ns (82 ns wide) and
undershoots by 2.6 mV (noise bench's transient with waveforms, scratch). In a 400 ns slot
(forward edge at 0, reverse edge at 200 ns, 1500 e, no leakage) din is 1.33 mV below rest at
400 ns at tt, about 76 e.

## Results

Noise bench with the diode leakage, `signoff sim signoff/channel.toml noise --corner CORNER`, one
corner at a time, with the core extracted as in the channel's sign-off, and the same runs with
`--schematic`. The last column is the detector's shot noise on the extracted core, the
quadrature difference against the same runs with the ideal leakage source, which gave 145.2,
140.1 and 161.8 e.

| corner | ENC, extracted (e rms) | gain at din, extracted (uV/e) | ENC, schematic (e rms) | gain at din, schematic (uV/e) | din at rest (V) | leakage (nA) | detector term, extracted (e) |
|---|---|---|---|---|---|---|---|
| tt | 148.0 | 14.38 | 135.5 | 17.74 | 0.6000 | 1.0012 | 28.5 |
| ss_cold | 142.9 | 13.84 | 132.0 | 16.83 | 0.5400 | 1.0013 | 28.3 |
| ff_hot | 164.3 | 14.70 | 149.1 | 18.43 | 0.6598 | 1.0011 | 28.6 |

The earlier table here, from the schematic with the 0.15u/0.2u sense mirror and an ideal
leakage source, had 130.0, 125.1 and 144.1 e. ENC at most 100 e at every corner is not reached.
The attempts are in the design failures document (shaping for ENC below 100 e).
