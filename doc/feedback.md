# Feedback with a split return

The dc feedback returns the charge of every hit at a constant current, supplies the detector
leakage and brings the amplifier up after power-on. The second revision did all of that with
one balanced pair at Ifb = ibias/120 (8.3 nA). Drawn, that pair left the loop 37 to 40 degrees
of margin, its idle shot noise (about 2q times 2 Ifb at the input) was the largest noise term,
and pile-up would not let Ifb fall. This revision splits the return so that small signals and
large ones are handled by different devices.

The section was first written as a plan with one small pair, a sense mirror and two large
pairs, and reviewed before it was built (design review, rows S1 to S8). Two things changed on
the way to the circuit below. The review found that the large pairs' idle current sets part
of the loop's transconductance (S2). The first schematic runs then showed that every lv nmos
diode at a few nA sits at a few mV at ff_hot, out of saturation, so an 8:1 sense mirror copied
0.46 of its input instead of 0.125 and the hole pair's 1:1 mirror copied 21 times its idle
current. Both mirrors are gone from the loop.

Figures are first-order arithmetic at tt unless a corner or a run is named (n UT = 33.7 mV at
tt, 30.6 mV at ss_cold and 38.5 mV at ff_hot, follower gain A = 0.8, Cf = 5.7 fF, so 1500 e is
33.7 mV at sfo).

## Circuit

| part | devices | what it does | current at tt |
|---|---|---|---|
| small pair | tail xmst1, xmst2 (two pt units in series); xmsn on fbs, xmret and xmdump on vlk | the vlk side is six equal units, one drains into in and five into vss; the fbs side drains into vss | 25 nA tail, 2.1 nA at the input at rest, 0 to 4.2 nA |
| constant sink | xmcs (a pt unit 16 times longer) into the stacked diode xmcd1, xmcd2; copy xmco1, xmco2; MIM xckg on kd | sinks about 3 nA from in, the return unit's rest current plus margin | 3 nA |
| electron pair L+ | tail xmpt1 to xmpt5; xmps on fbs into vss, xmpr on vhi into in | off at rest, sources its tail into in once sfo passes vhi | 10 nA tail |
| hole pair L- | tail xmmt1 to xmmt5; xmms on fbs into kd, xmmr on vlo into vss | off at rest, adds its tail to the constant sink's diode once sfo falls below vlo | 10 nA tail |
| leakage integrator | as before, holds sfo at vlk | its output z drives the leakage source | 1 nA tail |
| leakage source | z on the stack xmgm, xmgm2, 1:1 pmos mirror xmpd, xmleak | sources the detector leakage, 0 to 50 nA | |
| start-up path | booster pair xmbe, xmbt, xmbs, xmbr; integrator boost xmbcn, xmbsw, xmbpd, xmobst, with the pull-up xmbl on bp | while su is high, sources up to 150 nA into in when the amplifier is stuck high, and adds about 12 nA to the integrator's tail; after the path bp rises within a few us | off at rest |
| path enable | xmrin, xmrip (rstb); NAND xmsp1, xmsp2, xmsn1, xmsn2 (sub); xmsui, xmsup (su) | su is high while rst_n is low and the power-on timer runs | no static current |
| power-on timer | xmtc (a pt unit 10 times longer) charging the MIM xctm (ton); pmos pair xmkp, xmkr with tail xmkt and mirror xmkd, xmkm (twice the diode) against vhi; inverter xmtn, xmtu on kb (porb) | porb follows the supply ramp and falls once ton passes vhi, 11 to 14 us after the supply ramp | about 20 nA |
| knees | vhi and vlo on the bias block's reference chain with vfr and vlk | vhi = vlk + 180 mV, vlo = vlk - 150 mV | 0.4 uA |

Every pmos device of the feedback has its body on vdd. Without the old pair's diodes the small
pair needs only one vgs above fbs, so the body effect costs no headroom (cs at 0.47 V at ff_hot
and about 0.69 V at ss_cold against 1.08 V), and no internal node carries a well.

A hit of electrons raises sfo. Within about 2 n UT (67 mV) of rest the small pair returns it
linearly. Its transconductance to the input is one sixth of the vlk side's, gm_s = I_t/(24 n UT)
= 31 nS with I_t = 25 nA, so tau_f = Cf/(A gm_s) = 230 ns. A threshold-size hit and the opposite
edge of every injection stay in this range. Larger hits saturate the small pair at 4.2 nA of
return and drive sfo to the knee of L+, which adds its 10 nA. Charge of the other sign larger
than a few thousand electrons (the input's overshoot at start-up, the step at reset release)
brings in L- the same way.

## Loop poles

The loop's only internal node is cs. It is driven by both sides of the small pair, I_t/(n UT)
= 740 nS, which is 24 times gm_s, while its capacitance is that of seven small sources and the
tail's drain. With 10 fF the cs pole sits at 11.8 MHz, 17 times the crossover. The seven dumped
drains and the L pairs add no node, since L+ and L- are off at rest and L- reaches the input
only through kd, which the 3u x 3u MIM holds below about 250 kHz. L+'s idle current adds its
own transconductance (0.02 to 0.06 nA at rest, under 2 nS, against gm_s of 31 nS).

The leakage integrator sets the loop's low end. Its zero moves up with the leakage, because the
source's transconductance grows with its current (S7): with 20 nA at ff_hot the loop lost 25
degrees against 0 nA in the plan's circuit. The small pair's crossover at about 0.7 to 0.9 MHz
keeps the integrator's effect under 12 degrees.

Loop bench on the schematic (`signoff sim signoff/channel.toml loop --schematic`, scratch
runs of the first built split, before the start-up changes):

| corner | dc loop, 0 nA | dc loop, 20 nA | Cf loop | trim loop |
|---|---|---|---|---|
| tt | 82.9 deg at 0.85 MHz | 82.5 deg at 0.81 MHz | 80.2 deg | 71.9 deg |
| ss_cold | 83.4 deg at 0.79 MHz | 83.4 deg at 0.75 MHz | 78.7 deg | 73.3 deg |
| ff_hot | 82.4 deg at 0.88 MHz | 71.3 deg at 0.67 MHz | 81.8 deg | 71.2 deg |

The crossover is above the 0.51 MHz of the arithmetic because the return unit carries 2.1 nA at
rest, not the 1.56 nA of an exact split. On the drawn and extracted core the worst loop has
77.95 degrees (clean-clone CI run of 5e8530a, stability row), with the dc loop at 81 to 85
degrees and the trim's replica loop the worst (scratch runs of the same revision).

## Noise at rest

Parallel noise at the input at ff_hot with 1 nA of detector leakage, in units of 2q times a
current (operating point of the noise bench's circuit on the schematic, scratch run):

| source | current |
|---|---|
| return unit, including the partition of the split | 1.9 nA |
| constant sink's copy (the diode's and xmcs's noise are filtered at kd) | 2.8 nA |
| L+ idle | 0.06 nA |
| leakage source, about 1.9 nA with its mirror and the control stack | about 4 nA |
| detector leakage | 1 nA |
| total | about 9.8 nA |

That is about 0.6 of the old return's 2q times 16 nA plus its leakage source. The
feedback's decay and the high-pass (tau_f about 230 ns, tau_HP = 0.1 us) integrate white
parallel noise over tau_f tau_HP/(tau_f + tau_HP), about 70 ns, so ENC^2 = q I T/2 over the
peak factor squared. The peak factor is taken from the noise bench's transient (S5) rather than
assumed. The series terms hardly move, because the integration time is close to the old one
(73 ns).

Noise bench on the schematic (scratch runs of the first built split): 136.2, 134.6 and 141.5 e rms at
tt, ss_cold and ff_hot, against 135.5, 132.0 and 149.1 e for the second revision. The split
return brings ff_hot down by 8 e and leaves tt and ss_cold where they were, so the series terms
and the leakage source now lead. On the extracted core the clean-clone CI run of 5e8530a gives
129.0, 127.2 and 134.0 e, against 148.0, 142.9 and 164.3 e for the second revision drawn. The 100 e target is not reached. The reviewer's estimate of
about 95 e for the series terms alone at ff_hot (S5) agrees with that.

The high-pass moves to tau_HP = 0.1 us by a shorter din feed (four rppd pieces of 43 um in
place of 74 um), with no static current added.

## Large signals

Return of a 1500 e injection. sfo steps 33.7 mV and decays with tau_f. The small pair is 7.6 %
compressed at that height. L+ rises from about 0.5 % of its tail at rest to 1.5 % at the peak
at tt. The reviewer's model put the raw threshold spread that mismatch of the L pairs adds at
0.3 to 1.5 e rms (S-rows, what holds).

The opposite edge puts the same charge of the other sign on sfo 200 ns later. The small pair
returns it linearly, down to the constant sink's 3 nA of reach.

A 20000 e hit drives sfo to the amplifier's limit (230 mV above rest at ss_cold and 400 mV at
ff_hot, pileup bench on the schematic). L+'s common node first climbs from fbs's level to
vhi's, 180 mV (198 mV at ss_cold) on its 10 nA into about 3 fF, which takes 54 ns at tt and
64 ns at ss_cold. Below the knee the small pair returns the rest at 4.2 nA.

Time over threshold is not linear in charge at din (S1). With tau_HP at 0.1 us the pulse at
din decays with the high-pass while sfo is still returning, and a 20000 e hit at ss_cold sits
at the amplifier's limit. Linear time over threshold needs either a long high-pass or a return
driven from a node of higher gain, which conflicts with the short high-pass that pile-up and
the parallel noise want. It stays open with the stretch row tot_bits.

## Pile-up

The 20000 e hit at ss_cold: 64 ns of slew, about 1.8 fC at about 13 nA, then the tail below
the knee at 4.2 nA. The reviewer's first-order model puts the 3500 e hit 1 us later at 2865 e
at ss_cold against about 1830 e at code 0, and 2145 e with the knee 48 mV high and 50 nA of
leakage (S-rows, what holds). The pileup bench on the schematic fires at every corner, with
din 23.9, 21.0 and 25.1 mV under its rest before the 3500 e hit at tt, ss_cold and ff_hot.

## Leakage, the floor and start-up

The constant sink keeps the leakage source in control at 0 nA. The old source could not go
below 1.77 nA at ff_hot, and the control stack alone passes 0.80 nA there (S3). Now the sink
takes about 3 nA, more than the return unit's 2.1 nA plus the floor, so the source always has
current to give up. At ff_hot with 0 nA sfo rests 4 mV above vlk (leakage bench). The
threshold moves by 4.3, 8.6 and 12.9 e between 0 and 20 nA at tt, ss_cold and ff_hot
(leakage bench on the schematic, against 38.7, 34.4 and 38.7 e on the extracted second
revision).

At power-on the input sits near 0 V and sfo at its upper limit. The booster and L+ bring the
input up, and the boost lets z walk to its leakage level. Both run while su is high, that is
while rst_n is low and the power-on timer has not ended. Whichever ends first switches the path
off, and the other then changes nothing. This matters for the calibration: ending the path drops
the integrator's mirror node on as its boosted tail stops, which pulls z down by several mV, and
the bare integrator returns from that with time constants of 5 to 17 us. When the path ended at
the reset release, the search began 4.2 us later on a channel still settling, and its first
steps ended a code high. With rst_n held until 21 us after the supply ramp, the timer ends the
path 8 us or more before the release, and the release itself moves nothing in the core. The
lines that switch while the channel settles (rst_n's inverse rstb, sub, porb, and the timer's ka
and kb) are kept off the tracks beside bp, fbs and the integrator, since bp is held only by a
3 nA pull-up once the boost is off, and a few fF from a switching line turned the boost back on
for a moment. su switches only when the path ends and keeps rstb's old track beside bp and fbs.

The integrator still sets the end of start-up with 20 nA (S4): after reset release it must walk
z on its 1 nA tail. The kd MIM was first 10u x 10u, and the sink's gate then needed more than 10
us to charge from the 3 nA source. The startup bench on the schematic gives 11.9, 12.3 and 10.6
us at tt, ss_cold and ff_hot (the later of 0 and 20 nA), against 11.1 to 11.3 us for the second
revision, so start-up stays open.

## Idle current of the large pairs

| pair | knee at ff_hot | idle, operating point at ff_hot | path |
|---|---|---|---|
| L+ | 162 mV | 0.06 nA | into in |
| L- | 135 mV | 0.12 nA | into kd, filtered, and so into the sink's dc current |

The knees come from rppd times a copy of ibias, so they are highest at ss_cold, where n UT is
smallest, and lowest at ff_hot. A chain fed from a current proportional to absolute
temperature would hold them near 5.3 n UT (S2). That is not built.
