# Design failures

Each entry is a failure met in simulation while the first cut was built, with its cause and
the fix that went in. Figures are from scratch runs of the core with the bias block, a 200 fF
detector and a stand-in load at sfo, unless the entry names a bench; bench figures are from
signoff runs of the channel configuration at the revision that fixed them. A later entry can
replace the fix of an earlier one (the feedback pair and the trim were both redesigned).

## Follower collapsed at ff and 70 C
The feedback reference vfr was one NMOS gate-source voltage (0.25 uA into W/L 8u/1u). At ff and
70 C it fell to 82 mV, so sfo had to sit near 50 mV and the follower's 1 uA sink dropped out of
saturation. The amplifier output went to ground and the loop lost control. vfr is now 0.4 uA
from the PMOS line into a 500 kohm rppd, about 0.24 V at every corner.

## Integrator capacitor leaked at ff
The leakage integrator first used a 25 um^2 thin-oxide NMOS as its capacitor. Its gate current
is 2 nA at tt and 11 nA at ff (0.9 V across it), as large as the currents the integrator
compares, so at ff the integrator ran to a rail and the amplifier saturated. The capacitor is
now a cap_cmim.

## Slow mirror gave an undershoot after large hits
The mirror that returns the sense current to the input had W/L 1u/4u devices, about 100 fF on
its gate node. During a 20000 e hit the sense side turns off and that node decays slowly, and
after the hit it recharged in about 1 us, so the sink lagged and sfo went 57 mV below its
baseline. Minimum devices (0.15u/0.5u) bring that node's pole to about 8 MHz at 5 nA.

## Feedback loop phase margin of 52 degrees
With a 15 nA tail, a 2:1 idle split and the large mirror, the feedback loop crossed at 4.5 MHz,
close to the mirror pole and the amplifier's own closed-loop pole. The tail is now about 7.5 nA,
the integrator holds the pair at a 4:1 split (which lowers the pair's transconductance for the
same return current) and the mirror is minimum size. The loop bench's stand-in run gave 72 to 84
degrees at tt.

## Open-loop gain near 250
With a plain NMOS sink as the load, its output resistance (1.6 Mohm at 1 uA, L = 4u) set the
charge amplifier's gain, and the Cf loop's return ratio was only 4.5. The load is now cascoded
from a new bias line ncas, which raised the return ratio to about 20 and the peak at din for
1500 e from 26 mV to 29 mV.

## Integrator latched the input high under mismatch
The first integrator compared a copy of the sense current, taken from the minimum-size mirror,
with a reference of 0.8 Ifb. In weak inversion those devices mismatch by about 37 % (one sigma),
so a low copy asked for more sense current than the tail gives. On mismatch seeds the loop
settled with the input 0.2 V high and the amplifier at its lower rail. The integrator is now a
1 nA transconductor that holds sfo at vlk, a tap 47 mV under vfr on the same resistor, with
2u/4u input devices; its offset only shifts the pair's split.

## Integrator moved during large hits
With a 5.6 nA tail the integrator node rose 26 mV during a 20000 e hit, the leakage source
gained 75 % and sfo sagged below its baseline for microseconds, so the 3500 e hit 1 us later did
not fire (pileup bench, tt). The tail is now 1 nA (2 mV per such hit), and a start-up flag adds
20 nA only while the input sits far below its working point.

## Bias line noise dominated the ENC
The first noise run gave 238 e rms at tt. The largest terms at din were the PMOS reference diode
and its NMOS feed: the fold source copies that line seven times. Long-PMOS resistors with 300 fF
now filter pb, pcas and ncas (about 1 Mohm each, near 500 kHz); ENC is 186 e at tt. A first
filter of 3 Mohm held every PMOS source off for microseconds after a supply ramp.

## Operating point failed at ss with leakage
At ss_cold with 20 nA the pixel's operating point first failed, and ngspice's transient fallback
left the integrator far from home, so the leakage bench read 1182 e of shift. The option
noopiter lets the operating point converge at 20 nA. At 50 nA it still fails at ss_cold, so that
case is kept out of the leakage bench.

## Code sweep disagreed with the search
The first sweep ran its injections 1 us apart on a fixed grid that drifted against the code
windows, and later used a different slot timing from the logic. Because an injection pair
leaves din about 1.7 mV closer to dref for a while (design review, N1), the first injection of
a step sees a higher threshold than the others, and the sweep and the search disagreed by one
code. The sweep now uses the search's own timing. The memory comes from the reverse edge: its
holes return at only about 3 nA, and sfo's slow recovery holds din above its baseline at the
next slot (memtest scratch run at tt, code 2). It is open.

## Follower pole in the feedback loop
With the 0.52 pF coupling capacitor, the 1 uA follower put a pole near 8 MHz inside the
feedback loop and the margin at ff_hot fell to 56 degrees; 1.5 uA gave only 57. The rest came
from the pair: its tail, a single 0.3u/20u device on pb, ran 40 % above typical at ff, and its
1u/2u devices loaded the mirror node. The tail is now sixteen 0.5u/2u units in series (5.6 nA
at tt, 7.2 nA at ff) and the pair is 0.5u/1u; the loop bench gives 63 degrees at ff_hot.

## Start-up slower than 10 us at ss and with leakage
The leakage integrator starts from zero and can only move at nA into 150 fF, and the input node
charges at nA into 200 fF. Three attempts are recorded:
1. A start-up device from the input to vfr: it conducted in normal operation at ff (in - vfr was
   large there) and unbalanced the integrator. Replaced.
2. A scaled copy of the input device against 2 nA, driving a limited source into the input while
   the input sits 80 mV or more below its working point. This brought the input up within about
   1 us, but the integrator then wound up while the amplifier was still saturated, so the input
   overshot and the slow discharge of the input node set the settling time.
3. The same flag pre-charging the integrator node at 15 nA. At tt without leakage the core
   settled in 4.4 us; at ss it took 14 us without leakage and 20 us with 20 nA.
4. The flag adding 20 nA to the integrator's tail instead (the present circuit), and the
   divider's decoupling cut from 1.5 pF to 0.3 pF, which had kept din moving for 11 us after
   the amplifier started. The startup bench gives 12.9 us at tt and 12.7 us at ff_hot; at
   ss_cold with 20 nA the closing 2000 e injection does not fire.
5. A slow-release copy of the flag for the boost (about 1 us after each flag pulse). With
   20 nA at ss_cold the channel then fired at the end, but without leakage the boost carried
   z past its working point and the input went high; from there the channel needs about
   30 us, because z falls at 1 nA and the input discharges on nA (a scratch run with z kicked
   up for 0.5 us showed the same). A mirror flag for a high input, with a sink, was tried
   next; its copy-to-reference ratio moved by a factor of seven over the corners, so it was
   dropped. Both are reverted.
The limit of 10 us is not met; the row stays open with the startup bench's figure.

## Holes returned at a quarter of the electrons' current
With the feedback pair idling at 4:1, a hit of electrons returned at about 9 nA but the holes of
an injection's reverse edge at only 2 to 3 nA. The AC coupling turned that slow tail into an
offset at din, which was still 1.3 to 2 mV above its baseline 0.6 us after the reverse edge (the
leakage bench's whole-slot run), so the next slot saw a higher threshold. The pair is now
balanced: each side is a diode over its input device, the integrator holds sfo at vlk, and both
gates sit on vlk, so each side idles at Ifb/2 and a hit of either sign returns at Ifb. A pair
alone returns 9.7 and 9.5 nA at tt. A plain integrator still moved z during a slot (din 1.0 to
1.25 mV off at 20 nA); degenerating its inputs halves its gm and brings tt and ss_cold to 0.7 mV.

## Feedback tail drifted over the corners
The first balanced tail was a narrow 0.5u copy from pb into a 2u NMOS diode. It gave 13.7, 20 and
30 nA at ss_cold, tt and ff_hot instead of about 9 nA, because at ff_hot the diode sat at 90 mV
and the copy's larger drain voltage added 30 %. The tail is now copied with pb's own 4u units and
8u-long NMOS units: 7.5, 9.6 and 12.4 nA.

## Leakage source topped out at 43 nA at ff
The integrator's 1u/4u NMOS mirror leaked 2 nA at zero gate voltage at ff_hot, more than the
integrator's 1 nA tail, so z could not rise far enough. A 0.15u/10u mirror reaches 50 nA at every
corner in operating points of the pixel, including ss_cold, where the 50 nA point did not
converge before.

## Operating point lost at 20 nA
Feeding the integrator's tail from the new feedback tail line made the pixel's operating point
fail at 20 nA at tt (both gmin and source stepping), and the transient fallback left the channel
railed. The integrator tail is back on pb.

## Start-up with a reset
The architecture's reset port now drives a start-up path. While rst_n is low, a second PMOS pair
compares sfo with vfr and sources up to 150 nA into the input only while the amplifier is stuck
high; a quarter of its current boosts the integrator's tail, so z moves fast only once the
amplifier has left the rail. Seven variants were run (startup bench, tt, ss_cold and ff_hot):
1. The old input-copy flag gated by reset, with a 15 nA integrator boost: 11.6 us at tt and no
   fire at ss_cold, because the boost wound z up while the amplifier was still railed.
2. A 16:1 booster pair with a fixed boost during reset: a 3 nA step at release and no fire at
   ss_cold with 20 nA (scratch run).
3. A 100:1 booster with the boost taken from its sfo side, 1u tail: no fire at ss_cold with
   20 nA, because pb settles about 2 us after the ramp at ss_cold and z starts late.
4. The same with a 1.5u tail and a quarter boost: 10.4, 11.7 and 9.1 us.
5. A current comparator in series with the booster output latched, and nothing fired at ss_cold.
6. A booster tail not on pb: 12.7 us at tt and no fire at ss_cold.
7. A 1.25u tail, a quarter boost and a MIM on the boost line so the boost fades at release
   (present circuit): 9.0, 11.4 and 8.9 us.
The limit of 10 us is still missed at ss_cold; the row stays open with this figure. At release
din moves a few mV for about 2 us, and at ss_cold the input overshoots by about 30 mV.

## Strobe reached the sequencer unsynchronised
The asynchronous strobe drove the edge detect and the next-state logic of several flops at once,
so an edge close to the clock could be taken by some of them and missed by others (a lost test
slot). Strobe is now registered once before the edge detect, which leaves one clock period for
that flop to resolve. This was found by reading the logic; the testbench cannot show it.

## Trim step from a diode-biased string
The first trim set its step with a PMOS string biased by a diode at the trim current, and took
Itr from a stack of NMOS units. Its step was 48 to 57 e over the corners, under the 75 to 95 e
the range needs against drift and mismatch. The trim is now one chain of nineteen like PMOS
units at full gate drive, held by a loop at a reference drop, so a step is that drop over
nineteen. The problems met on the way:
1. With a fixed tail in the replica loop's amplifier, its two load nodes differed by up to
   19 mV over the corners, which gave 0.4 mV of loop error. The tail is now a copy of Itr
   plus 24 nA of start current, with loads sized to match (0.22 mV at most).
2. A four-unit stack for the Itr sink was 7 % off its diode (its drain sits 0.3 V higher), and
   a single 1u/8u device 20 %. A twelve-unit stack is within 2 %.
3. With 2u units for the reference copy the step spanned 79 to 91 e and the mid-code drift was
   +221 and -166 e, because rppd moves 9.5 % over the corners. Narrow 1u units move the copy
   the other way (-13 and +14 %): 81.6 to 82.5 e, drift +84 and -57 e.
4. With a 6 nA tail and the loop's capacitor split to both rails, the loop overshot and took
   11 to 13 us after a ramp. A 24 nA start current and the capacitor to vdd fixed it.
5. Three larger loop amplifiers (for less offset) either oscillated or rang for more than
   10 us after a ramp, and were reverted.
6. 0.3u/0.2u tap switches with their wells on vdd barely conducted at ss_cold. They are 1u/0.13u
   in the chain's well.
7. With the first cut's feedback, the new trim failed the pileup bench at tt: after 20000 e
   dtop dips 39 mV through the din feed, the chain's resistance follows its common mode, and
   dref lags dtop by 9 mV while the loop recovers. Five changes to the trim did not help. With
   the balanced feedback the undershoot at din is 15 mV instead of 55 mV and the 3500 e hit
   fires at every corner.

## Start-up at ss_cold held by the trim
With the balanced feedback and the new trim, the startup bench still gives 10.6 us at ss_cold.
A scratch run of the startup bench with more nodes saved (0 nA) shows that sfo is within 3 mV of
its final level by 8 us, but dtop, and din with it, is still 13 mV off and settles with a time
constant of about 1.1 us. At the same time the trim's replica loop is still coming up (its gate
node pg moves by 11 mV), so the imbalance between the chain's current source and its sink
reaches dtop through the coarse resistor. Cutting the dref to dtop capacitor from 0.86 to
0.22 pF made it worse (11.2 us at 0 nA), so that capacitor's coupling is not the cause. A start
current four times larger in the replica loop's amplifier brought the 0 nA case to 9.0 us but
the 20 nA case to 11.2 us, and moved the threshold between codes 3 and 4 by 27 e at tt, so it
was reverted. The fix to try next is a start-up path for the replica loop held by reset.

## Noise of the second revision
The first cut gave 164, 156 and 188 e rms at tt, ss_cold and ff_hot (noise bench). Scratch
runs at ff_hot that silenced one group of devices at a time (a copy of the kit's model card with
its thermal and flicker coefficients at zero) put the largest terms in the fold source (95 e),
the input device (83 e), the sense mirror (73 e), the leakage source (61 e), the pair (58 e) and
the cascoded load (47 e). The variants below failed on the way to the present core.
1. Fold source as a 10u/8u strong-inversion device with its cascode gate on the fold gate: the
   fold kept only 0.26 V at ss_cold and sat in triode (4.5 uA instead of 6.7 uA), and its term
   was still 58 e. An rppd under the fold diode now puts the cascode gate 0.12 V lower, and
   the fold keeps 0.36 to 0.40 V.
2. The pmos filter of the pb line, copied for the new fold line, did not conduct at ss_cold,
   where the fold gate sits only 0.35 V above vss. The fold line's filters are nmos devices
   with their gates on vdd.
3. A feedback tail of ibias/125 from unit stacks gave 7.2 nA at ss_cold, because a stack of
   five 2u/2u units carries 8 % less than a fifth of the reference there (3 % more at
   ff_hot). The ratio is now 1/120: 7.5, 8.0 and 8.7 nA.
4. At ff_hot every lv nmos at 4 nA sits at 20 to 60 mV, below 4 UT, so the sense mirror's
   diode was out of saturation and its copy returned 1.40 (0.5u length), 1.58 (1u) and 1.54
   (1.5u) times the sense current. A longer gate lowers the current density and makes it
   worse. A 0.2u length raises the threshold enough for 1.11 at ff_hot and 0.97 at ss_cold;
   0.13u gave 1.00 and 0.90.
5. The leakage source has a floor at ff_hot: the long nmos on z still passes about 1 nA at
   40 mV, so with the doubled copy the source could not fall below 4 nA and the pair sank
   the rest. Longer gates (24u, 40u) do not remove it, because the ratio of its current at
   ss_cold with z at 0.45 V (the integrator's ceiling) to that at ff_hot with z at 40 mV is
   about 31 for every length, while 50 nA over 1 nA needs 50. A 20u gate with a 1:1 copy
   leaves 1.9 nA at ff_hot with 1 nA of detector leakage and reaches 48.7 nA at ss_cold
   when 50 nA are asked for (sfo 19 mV above vlk there).
6. A 1 pF coupling capacitor with a 148 kohm feed (same tau_HP) raised the gain at din by
   6 % but left ENC unchanged (137.0 against 137.2 e at tt, scratch). It is kept: with the
   0.52 pF coupling the calibrate bench at tt found code 2 against the sweep's code 3, while
   the 1 pF coupling gives equal codes at every corner. It costs start-up at tt, where din
   settles in 10.7 us instead of 9.8 us (startup bench).
7. A half-current load (two nb units in series) took the load term from 38 to 17 e at ff_hot
   and is kept.

## Shaping for ENC below 100 e
The aim was 100 e at every corner. With the core above the noise bench gives 130, 125 and
144 e, and its terms at ff_hot split into about 100 e of series noise and 98 e of parallel
noise, so the shaping already sits near the series-parallel optimum. Each added pole takes
more gain than noise. Three shaping variants were run (noise bench, scratch, tt and ff_hot):
1. Capacitance at the amplifier output, so its own rise time shapes the band: 10 fF gave
   127.5 and 143.3 e with 16.5 and 16.8 uV/e, 20 fF 131.7 and 148.1 e with 14.4 uV/e, 40 fF
   132.6 and 151.2 e, 70 fF 137.0 and 158.7 e with 11.9 uV/e (the last three on the core
   before the half-current load).
2. A pole in the follower path, an rppd in series between the coupling capacitor and din
   with din's own capacitance: 100 kohm gave 129.0 and 144.9 e at 12.0 uV/e, 200 kohm
   132.3 and 148.9 e at 9.1 uV/e.
3. More of the signal at din instead of a pole (item 6 above): no change in ENC.
With the 1 pF coupling kept, 10 fF at the output would leave the gain at din near 16.5 uV/e
at tt for about 2 % less ENC, so no pole is added.
The remaining terms at ff_hot are the input device (78 e), the sense mirror (65 e), the pair
(58 e), the fold source (52 e) and the leakage source (45 e). The mirror and the pair carry
the return current's shot noise, about 2q times 2 Ifb, which Ifb of at least 7.5 nA at
ss_cold fixes, and a CR-RC optimum with that current and the input device's 9.5 nV/rtHz
on 260 fF is already near 115 e at ff_hot. ENC at most 100 e is out of reach with this
feedback; the best figures are the noise bench's above.

## Baseline after a slot with 20 nA at ff_hot
The leakage bench's whole-slot run leaves din 1.80 mV above rest 0.6 us after the reverse edge
at ff_hot with 20 nA (1.20 mV with the first cut, 1 mV aimed at). At that point sfo sits
22 mV above vlk: the integrator's nmos mirror has its diode at 40 mV and its output at z near
0.2 V, so it copies 1.3 times and the pair runs 3.7 against 4.9 nA. Shorter mirror gates
(0.2u: 1.91 mV; 0.5u and 1u worse), a doubled leakage copy (2.13 mV) and the first cut's
leakage source (2.98 mV) did not help (scratch runs of the whole slot). It stays open.
## Slot memory in the new train
The search now runs as one train of 400 ns slots, each code change followed by an uncounted
lead-in slot. On the first-cut trim the memory bench at tt (threshold of the first counted slot
after a four-step code change, 7 to 3, against the fourth) gave 1213 e against 1345 e, 132 e
apart, and the calibrate bench found code 2 where the sweep found code 1 (3 of 4 fires). The
trial waveforms show the cause: dref is still 2 mV below its final level 400 ns after the code
change, so the first counted slot sees a threshold about 120 e low. dref also moves by 2 to
3 mV with every slot, because the din feed pulls dtop and the 0.86 pF dref capacitor couples
dref to it. The trim's output must settle within 0.1 mV in 400 ns.

## Layout: generator contacts too close on narrow devices
The first drawing used the generator's drain vias and its joined gate contacts. On the
0.15 um devices the via pad left the drain metal 0.12 um from the gate contact (M1.b needs
0.18 um), and on single-finger devices the generator still widened the gate metal across the
contacts, so KLayout found 26 and then 16 M1.b errors. The script now turns the generator's
vias and gate joining off, drops every drain via on the far side of the contact, and draws its
own gate bar at least 0.2 um clear of the contacts.

## Layout: one drain left open on even finger counts
With 4 and 10 fingers the generator labels every contact but the last, and the script placed
its straps at the labels, so one drain each of xmbdn and the old tail diode stayed open (netgen:
42 nets against 37). The script now reads the contacts from their geometry and alternates drain
and source from the left.

## Layout: wiring on the input and output
With one track a net in the order of the device table, the extraction (signoff extract of the
core) gave 26.4 fF on in, 7.0 fF of it to the vdd track next to it, and 6.1 fF from out to the nb
bias track. The noise bench on that extraction (tt) gave 11.9 uV/e at din against 16.7 uV/e on
the schematic. Shared tracks, free neighbour tracks for in and out, and in five tracks from out
bring in to 15.9 fF and out to 13.1 fF on the settled netlists. Removing parasitics one net at a
time in scratch copies of the noise bench showed that in and out each cost about 13 % of the
gain, and the 0.6 to 0.7 fF between in and out (mostly the fringe of Cf's top plate over its
own bottom plate, which the kit's extraction counts as wiring) about 8 %.

## Threshold spread before trim
The threshold halfway between codes 3 and 4 spread by 140 e rms over 40 samples at tt. In scratch
operating points under mismatch (trim bench deck, 40 samples at tt), the discriminator's static
offset was 1.28 mV rms and dref at code 3 moved by 1.18 mV rms. Runs with mismatch left on one
group of devices at a time split the trim's part into 0.91 mV from the replica loop's amplifier,
0.51 mV from the bias block's nb reference and less than 0.15 mV from the rest. The loop held the
whole chain at the reference drop and the chain hung from its foot, so the loop's offset moved the
middle code by half its value. The chain is now pinned at t4 and the loop holds only the ten units
above t4, so the offset scales the steps about the middle code: dref at code 3 now moves by
0.47 to 0.76 mV rms, of which 0.50 mV is nb, which this block cannot reach.

The discriminator was tried on a scratch bench that drives it alone with the din pulse of a 1500 e
threshold trial at tt, scaled and bisected over 20 to 30 samples. Its threshold spreads by 88 e
rms there, against 60 e from its static offset, because a short pulse needs overdrive that
depends on the tail current and on the second stage's trip point. Variants, all at tt:
1. Pair 12u/6u with the load 2u/8u: 71 e at the same pulse, but 222 fF on din instead of 80 fF,
   which costs about a fifth of the gain at din, so it is worse in electrons.
2. Load in strong inversion (1u/8u and 2u/16u, second stage scaled to match): 102 and 139 e.
   The larger mirror and second-stage gates slowed the stage and raised the overdrive.
3. Clamp device two and four times wider, to start o2 closer to its trip point: 100 e, and at
   four times the clamp's current moved the trip point out of range.
4. More tail current taken from the second stage (1.5 and 0.3 uA): 85 e.
5. Longer tail and second-stage sink at the same currents (3u/4u and 1.4u/5u): 79 e, with
   76 fF on din. This is the present circuit. Note that a 4u-long copy from nb runs at 1.6 times
   the current density of a 2u one, so the widths were cut to keep the currents.
The disc stays the largest contributor. Its offset in electrons falls only with more gain at
din or a longer pulse there. With all of the above, the threshold bench over 40 samples at tt
(schematic) gives 130 e rms between codes 3 and 4 (1146 to 1765 e), against 75 e, and the step
spreads by 10 e rms (69 to 116 e). The target is not met.

## Code change settling
dref had 0.86 pF to dtop. A four-step code change pushed its charge into dtop, and din, which
follows dtop through the feed, took microseconds to catch up: dref minus din was still 1.8 mV off
400 ns after the change (trim bench, tt). Without the capacitor it is 0.06 mV at tt and 0.12 mV
at ss_cold, where the rest came from the replica loop: the switches' gate charge kicks the chain
and the loop, crossing at 0.15 MHz, pulled t4 back over a microsecond. Tap switches of 2u width
made it 0.14 mV. Halving the pole capacitor on pg gives 0.095 mV at ss_cold and a loop margin of
64 degrees at ff_hot (loop bench).

## Start-up with the trim's reset path
The trim now gets rst_n. A first start-up path lifted sd with a limited PMOS current while reset
was low. The replica loop then came up within 2 us, but the sink pulled 134 mV off dtop during
reset, and dtop with din recovers with a time constant of about 1.2 us, so din was still 7 mV off
at 11 us (startup bench scratch run, ss_cold, 0 nA). The present path adds 60 nA to the loop's
tail while reset is low and leaves the sink alone, and the sd node was made lighter (0.3u units):
pg and sd are within 1 mV of their final values before the release. The startup bench gives
7.5 and 9.4 us at tt and 9.1 and 11.1 us at ss_cold for 0 and 20 nA. At ss_cold with 20 nA, sfo
steps by about 130 mV at the release of reset, din and dtop follow it down by 35 to 100 mV, and
their recovery at 1.2 us sets the figure, so this case is held by the core's own start-up path
and the acc divider's time constant, not by the trim.

## Time reversal in the logic's co-simulation
On the extracted core every calibrate run stopped with "time reversal in Icarus Shim VPI" (15
times at tt), where the analog solver rejected a step just after an inj edge and went back 1 to
3 ns. The Verilog side advances in ticks of its time precision, and calib.sv had 1 ps, so any
step back was past a time it had already simulated. A 10 ns unit and precision lets the
analog side go back by up to one tick. The logic has no delays, and the clock edges lie on that
grid; a hit is still latched by its own edge and read at the next clock. Calibrate then ran clean
at all three corners.

## Coarse threshold on the extracted core
The extraction lowers the gain at din from 17.6 to 14.6 uV/e for a detector pulse (noise bench,
tt) and from 18.5 to 17.2 uV/e for an injection in the train (spread bench). With Rc at the
schematic's 343 um the point halfway between codes 3 and 4 fell to 1368 e at tt. 396 um put it
at 1537 e and 385 um at 1499 e (spread bench, tt), so one um of Rc moves it by about 3.2 e.

## Estimate against bisection away from the bisected code
The spread bench bisects code 3 and takes the other codes from the tap offsets divided by the
pulse gain at din. A bisection of the whole pixel at the searched code, in a train that arrives
there from four codes away, agrees within 9 e at code 3 (ff_hot) but differs by 41 and 53 e at
code 5 (tt and ss_cold, spread bench corner runs, extracted core). About 11 e of that is the
first-slot memory at code 3 (memory bench); the rest suggests that the effective gain for a
change of dref is not the pulse's peak gain. Bisecting a second code to fit the slope would
double the CPU of a sample and is not done yet.

With the threshold centred again and the 0.3u/4u mirror (clean-clone run), the check gives 21.9,
78.1 and 15.6 e at tt, ss_cold and ff_hot, at codes 4, 5 and 3. At ff_hot the searched code is
the bisected one, yet the two bisections differ by 15.6 e, while the memory bench puts the first
and fourth slots after the same four-step change within its 4.7 e step of each other. So part of
the error is the train's history itself: the steady train holds one code from its first slot,
while the search's trains follow slots at other codes, some of which fired. The mismatch run
shows the same bias, with the bench's noiseless code above the sweep's in 20 of 40 samples. Only
this analysis is recorded so far, not three attempts.

## Threshold spread from the sense mirror
Over 40 samples the spread bench gave 404 e rms on the extracted core (34 samples, 6 fired at
every trial down to 500 e), three times the 130 e that the threshold bench had shown on the
schematic. The static offsets were not the cause: the tap offset at code 3 varied by only
0.6 mV over the first 8 samples (spread bench, tt). In the slot train, din minus dref at the
counted slot's peak for a 1500 e train varied from -1.4 to 42 mV over those samples. With the
mismatch of the core's devices switched off (scratch copies of the extracted netlist with
mm_ok=0, same seeds), it varied from 1.6 to 3.4 mV. Turning the mismatch back on one group at a
time showed the sense mirror alone (xmdiode and xmsink, 0.15u/0.2u) to give -0.5 to 11.6 mV over
4 samples, while the feedback pair, its tail, the leakage integrator and the amplifier each gave
less than 1 mV of spread. A pair of minimum devices has 32 mV of offset (one sigma), so in weak
inversion the copy moves by a factor of 2.5 either way, and the pulse's return for one sign
changes with it. Devices of 0.4u/5u cut that spread to -1.0 to 0.6 mV over 8 samples, but took
the feedback loop's margin at ff_hot with 20 nA to 58 degrees (loop bench, schematic), so the
mirror is now 0.3u/4u (5 mV of offset, 62.6 degrees). The mid-range threshold then rose by about
180 e at tt, and Rc went from 385 to 329 um to centre it again.

## Feedback loop margin on the drawn core
The loop bench opens the dc feedback loop inside the core, so it runs csa and fbk as schematics,
which carried no wiring. The extraction puts 8 to 33 fF on the loop's internal nodes (cs 33 fF,
na 13 fF, ss 10 fF, rs 7.8 fF), against a Cf of 5.7 fF. These nodes run at a few nA, so their
poles fall near the loop's 1.3 MHz crossover. With the extraction's capacitances as wire
estimates in scratch copies of csa and fbk, the feedback loop's margin is 36.9, 39.7 and 38.0 degrees at tt,
ss_cold and ff_hot with 20 nA (loop bench). With the earlier minimum mirror it is 48.9, 52.8 and
45.7 degrees. On the extracted core, the closed-loop transimpedance from the input to sfo peaks
by 4.3 dB at 1.26 MHz at tt, where the schematic without wiring is flat to 0.1 dB (scratch ac run
of the spread bench's deck). Lumping single groups at ff_hot with 20 nA took the margin from 62.6
to 49.3 degrees for cs, to 54.5 for na, to 57.1 for ss and rs, and to 59.3 for the amplifier's
out and x. Because the node poles and the crossover both scale with the pair's current in weak
inversion, more Ifb does not help. A scratch variant ran the pair at twice the tail current and
dumped half of each side's current to vss, so the input saw the same gm and the same return
current. It gave 38.4 and 41.6 degrees at ff_hot and ss_cold (loop bench with the estimates),
against 38.0 and 39.7, because only ss, rs and cs got faster while the mirror's node na, which
still carries the same current, and the crossover stayed where they were (1.1 to 1.3 MHz). Two
more scratch variants gave the mirror its share. With twice the tail current, half the return
side dumped and the whole sense current into a 2:1 mirror (two diode units, one sink), the margin
was 47.5 and 50.4 degrees. With four times the tail current (six 2u/2u units in series), three
quarters of the return side dumped and a 4:1 mirror (1.2u/4u diode, 0.3u/4u sink), it was 63.9
degrees at ss_cold but 43.1 at ff_hot, where the crossover rose from 1.3 to 1.7 MHz, which is not
traced yet. So the input's gm has to stay put while the internal nodes get more current, and at
ff_hot something else moves the crossover. These variants change the feedback's architecture, so
the next one must be reviewed before it is built and drawn. None is built. The estimates could not
stay in csa and fbk either: the core's LVS refuses ideal elements in a drawn cell's schematic, so
the loop bench again runs those two without wiring and the stability row passes there (64.9, 67.0
and 62.4 degrees), while the drawn loop's margin stands open in the pending list.

## Loop bench on the extracted core
With the feedback's sense input (fbs) and Cf's bottom plate (cfb) brought out as pins, the loop
bench opens both amplifier loops at ports of the extracted core (signoff sim of the loop bench at
tt, ss_cold and ff_hot on b398be3). The dc feedback loop has 44.9, 47.1 and 44.6 degrees with
0 nA and 41.2, 43.4 and 43.1 degrees with 20 nA, crossing over at 1.1 to 1.2 MHz. That is a few
degrees above the lumped estimates (36.9 to 39.6 degrees), and still short of 60 for the reasons
of the section above.

Two things came up on the way. First, at ss_cold with 20 nA the operating point failed and the
transient fallback left in at -0.14 V and sfo at 0.67 V, a stuck amplifier with a loop gain under
1e-3. The start-up pair that would pull it out is off while rst_n is high. A nodeset of in and
sfo near the working point in the deck fixed it, and it leaves the other corners unchanged.

Second, the loop script stops at every corner, because two return ratios start outside 0 to -180
degrees. The dc feedback loop with 20 nA starts at +94 degrees at 1 kHz at tt. Removing the
extraction's couplings in halves found one capacitor that does this, 1.1 fF between out and the
integrator's mirror node on (out's metal4 from xmcas crosses the on track). At low frequency out
swings about a thousand times more than fbs in this measurement, so that coupling feeds the
slow loop through a path that the fbs break does not open. Without it the scratch run starts at
-113 degrees and gives 41.1 degrees, the same as the reading from 100 kHz. The Cf loop with 20 nA
starts at +17 degrees at 100 kHz at ss_cold, where the script reads it from, so it needs 300 kHz
there. The margins above are read by the script's own routine from 100 kHz (300 kHz for that Cf
loop) in a scratch copy. Proposed fixes: keep out's route clear of on when the feedback is drawn
again (layout), and read the dc loop from above the slow loop's corner (scripts).

The split feedback's drawing (eff1c0a) keeps on at the far right of the core, away from out, and
the loop script reads every return ratio at every corner: the dc feedback loop has 81.9 to 86.6
degrees and the Cf loop 78.6 to 82.1 degrees with 0 and 20 nA (loop bench at tt, ss_cold and
ff_hot).

## Crossings: coarse threshold with the passives against the transistors
At ff_hot_rc_wcs (ff, 1.32 V, 70 C, rppd and MIM wcs) the startup bench's closing 2000 e
injection at code 3 stays quiet with 0 and 20 nA, so the run counts as never settled (99 us),
although din and sfo settle in 11.6 and 9.6 us as at the other corners. The leakage bench puts
the isolated code-0 threshold there at 2504 e and at ss_cold_rc_bcs (ss, 1.08 V, 0 C, bcs) at
1696 e, against 2023 to 2087 e at the three sign-off corners. The trim bench shows why: dref at
code 3 sits 22.5 and 14.1 mV above dtop at those two crossings, against 17.2 to 18.4 mV at the
sign-off corners. The reference current is copied by narrow nmos units that run 13 % low at ss
and 14 % high at ff, which cancels the rppd corner only as the sign-off corners pair them. At
the crossings the two add, and the MIM corner adds its 10 % through Cf. The calibrate bench at
ff_hot_rc_wcs still works (search and sweep at code 6, 2000 e fires, 1000 e quiet), but with
one code of reach left. Proposed fix in the trim: copy the reference with units of exact ratio,
so that only the rppd and MIM spread is left, and cover that with the trim range or take the
reference from a voltage over an rppd. Open.

## Crossings: loop bench at ff_cold_high
At ff_cold_high (ff, 1.32 V, 0 C) the loop bench's post script stops with "return ratio is not a
negative-feedback one at the lowest frequency", so the stability row has no figure. The feedback
loop at 20 nA falls at 40 dB a decade below 10 kHz and its phase at 1 kHz is -186 degrees, while
at the other corners it stays between -128 and -175 degrees. The trim's replica loop rises from
|T| = 14 to a peak of 101 near 40 kHz with its phase turning up by 180 degrees, a pole pair in
the right half plane of the opened loop, and the script unwraps through it to 421.8 degrees for
pm_tr_0. Read from 10 kHz and 100 kHz in a scratch copy of the script, the margins are 75.1 and
61.8 degrees. A scratch copy of the run with the gates of the replica amplifier's tail held at
ac ground (dc unchanged) moves the pair into the left half plane and gives 74.8 degrees, so the
pair comes from the inner loop pg, sd, tail, pg, in which the tail follows the chain's current.
The trim bench settles within 0.034 mV at the same corner, so the closed loop is stable.
Proposed fixes: filter the tail's copy of Itr below the loop's crossover (trim), and let the
loop script read a phase that starts past -180 degrees or turns through a right-half-plane pair
(scripts). Open.

## Spread bench: the train's gain
The found check missed by 78 e at ss_cold at code 5. A steady train bisected at code 5 put that
code at 1318 e, within 5 e of the whole-pixel check (scratch configuration of the spread
command, ss_cold), so the train's history was not the cause and the estimate's slope was. The
bench divided the tap offsets by din's rise per electron above its level just before the
counted slot (16 to 18 uV/e). In a train every slot carries the trial's charge, and the slots
before leave din lower by an amount that grows with that charge, while dref follows din by about
a tenth of the pulse through the discriminator's pair. Measured from rest, din minus dref rises
11.2 uV/e at ss_cold and 12.3 uV/e at tt, and a tap offset moves the train's threshold by the
offset over that. The bench now takes that gain, and the noise of din minus dref for the search's
noise (ENC in the train 152 to 162 e instead of 120 to 134 e). The found check then gives 9.4,
3.1 and 15.6 e at tt, ss_cold and ff_hot, but the step came out at 121 e at ss_cold (and near
113 e at tt by the same gain), above the 95 e limit, so the reference drop went from 14 to 10.5 mV (Rref 313 to 236 um): 84.6, 91.6 and
80.6 e. Rc went from 329 to 343 um to bring the midpoint of codes 3 and 4 back to about 1500 e at tt.

## Model: isolated hits and time over threshold
The model matches the transistors in the slot train, where its trip levels are set (9.4 e between
the model's trimmed threshold and the whole pixel bisected at the same code, model bench, tt), but
not for pulses of another shape. An isolated 1500 e injection at code 4 fires from 1410 e in the
model and from 1482 e on transistors, and the model's time over threshold is 61 to 109 ns short
at 5000 to 40000 e (tot bench, three corners). The model steps sfo at once and has no
discriminator delay and no lag of dref, while the transistor pixel takes 40 to 100 ns to rise,
about 25 ns to fire and 50 ns to release. The fix is a rise time and the discriminator's two
delays as model parameters, each measured in the pulse run. Open.

## Time over threshold compresses
On transistors the hit ends through din's high-pass while sfo is still far up (about 260 mV at
tt for 20000 e), and dref rides up on dtop, so 40000 e gives only 6 ns more than 20000 e at
ff_hot. The model shows the same and gives 1.6 to 2.3 bits from 2000 to 40000 e against the
4-bit stretch row. A longer high-pass costs pile-up, so the fix is a comparison on sfo or a
second discriminator for time over threshold. Open.

## Spread bench: CPU per sample
A mismatch sample takes 136 to 221 s of CPU against the 20 s that the plan aimed at, and the 40
samples set most of CI's CPU time. Nearly all of it is the eight bisection transients of 2.2 us
on the extracted core, about 15 s each, since .noise and the operating point take a few seconds.
A scratch copy of one sample's search run with a 5 ns time step limit in place of 2 ns saved 18 %
and moved the bisected threshold by 10 e, so it was not taken. Open.

## Calibration with 20 nA of leakage
The calibrate_leak bench runs the calibrate bench's start-up, search and sweep with 20 nA of
detector leakage. The search ends one code above the sweep at tt (3 against 2) and ss_cold (4
against 3), and matches it at ff_hot (2). Before the first slot din sits 2.33, 6.40 and 3.28 mV
below rest at tt, ss_cold and ff_hot (calibrate_leak runs on this branch, extracted core). We
traced it in scratch copies of those runs with more nodes saved, with 0 V sources in series with
Cac and in the trim's dtop port, and with single changes described below. The first slot comes
4.1 us after the reset release.

| at the first slot | tt | ss_cold | ff_hot |
|---|---|---|---|
| sfo above its rest (mV) | 20.4 | 19.3 | 2.5 |
| sfo's slope (mV/us) | -4.7 | -2.4 | -3.1 |
| z below its rest (mV) | 4.5 | 4.1 | 0.25 |
| time constant of z and sfo, quiet channel (us) | 5.5 | 7.8 | 1.2 to 1.4 |
| dtop below rest (mV) | 1.76 | 5.22 | 2.69 |
| din minus dtop, off its rest (mV) | -0.53 | -0.94 | -0.50 |
| input node below rest, settling at 1.5 us (mV) | 0.43 | 0.62 | 0.36 |

The leakage integrator is what is still moving. After the release z sits 4 to 6 mV below its
final level, so the leakage source falls short and the pair makes up the rest with sfo about
20 mV high. z then returns at the integrator's own slow pace, and at tt and ss_cold it is still
doing so through the first two searches. In the train, sfo minus vlk before each slot drifts
from +3 to -12 mV over the search at tt, while in the sweep it holds within 0.5 mV, so the
search's first steps see another train offset than the sweep does. At ff_hot z returns in
1.2 us and the search equals the sweep. sfo's slope also drives 3.6 nA (tt) and 5.5 nA
(ss_cold) through Cac into din, the feed and the divider, and 0.64 to 1.1 Mohm turn it into
din's offset. Most of that offset lies on dtop and therefore on dref too, which is why din minus
dtop is only 0.5 to 0.9 mV off.

The trim is not the cause with 20 nA. At ss_cold its replica loop is within 1 mV of its final
state before the release, and then the 44 mV dip of dtop that sfo's release step pushes through
Cac knocks it off. It settles again in about 1.7 us and puts only 0.4 to 0.5 nA into dtop at the
first slot, about 0.3 mV. Cancelling that current with a controlled source moved din at ss_cold
from -6.1 to -5.3 mV only. Over a whole run with that current cancelled, the search at ss_cold
did end at the sweep's code 3 with the baseline at 5.5 mV, so the trim's part sits at the margin
of that corner's code, but that run also removes the trim's currents at every code change. A
start-up path held by reset, as the earlier entry proposed, cannot help because the disturbance
comes after the release.

With the logic's reset released 20 us after the pixel's, so that the search starts on a settled
channel, the search equals the sweep at tt (2) and ss_cold (3), and din is 0.12 and 0.31 mV from
rest before the first slot. So the channel calibrates correctly with 20 nA once it has settled.
With z held at its final value from the start, din at ss_cold is still 3.95 mV off, because the
input node and sfo with it settle at 1.5 us at every corner and the acc network turns that slope
into an offset as well. A held z also moves the sweep's code (3 instead of 2 at tt, 4 instead of
3 at ss_cold), since the integrator follows the train a little, so those runs say nothing about
the code.

No fix was tried, because the cause lies in the feedback, which is being redesigned. With 20 nA
at every corner, the feedback must bring sfo within about 3 mV of its final level by the first
slot (z within about 0.6 mV) and leave it moving by less than about 0.8 mV/us. That means either
an integrator that returns from the release with a time constant near 0.6 us or less, or one that
comes out of reset already that close, together with a smaller step of sfo at the release. Open.

## Split return: mirrors at ff_hot
The first schematic of the split return (feedback document) had an 8:1 nmos sense mirror in
the small pair and a 1:1 nmos mirror behind the hole pair. At ff_hot an lv nmos diode at a few
nA sits at 2 to 10 mV, far out of saturation, while its copy has 0.3 V across it. The sense
mirror then copied 0.46 of its input instead of 0.125, and the hole pair's mirror copied 21
times its 0.1 nA idle current, so the leakage source carried 4 to 5 nA at rest and the ENC at
ff_hot rose from 149 to 172 e (noise bench, schematic, scratch). The small pair's return is
now single-ended (one of six vlk units into the input) against a constant sink built from
stacks of 0.15u/20u nmos, which stay saturated at ff_hot, and the hole pair feeds that sink's
diode.

## Split return: the slow loop at 20 nA
With the small pair's crossover near 0.55 MHz the leakage integrator came close to it at 20 nA
and ff_hot, where the control stack's gm is several times that at 1 nA: 54 degrees (loop
bench, schematic). A four times larger integrator capacitor gave 75 degrees but made start-up
with 20 nA at ss_cold fail, since z then walks four times slower. A one-in-six split in place
of one-in-eight raised the crossover to 0.67 MHz at that corner and gave 71 degrees with the
original capacitor.

## Split return: start-up
1. The constant sink's gate first had a 10u x 10u MIM. Its 3 nA source needed more than 10 us
   to charge it after a supply ramp, and start-up took 12.3 us at ss_cold. The MIM is now
   3u x 3u, which still filters the sink's noise above about 250 kHz.
2. The old integrator boost followed the booster's sfo side and faded through a MIM as 1/t. A
   boost held by rst_n alone, of about 7 nA, was too slow to walk z to its 20 nA level at
   ss_cold within reset, and the 2000 e hit after start-up stayed quiet there. At about 30 nA
   the integrator rang with the amplifier during reset. About 15 nA settles it.
3. din then still lagged sfo by 2 to 3 us, because every move of sfo reaches dtop through Cac
   and decays with the divider's 667 kohm and about 1.3 pF. The divider now runs at 1.8 uA
   (167 kohm), and din follows sfo within about 1 us. With both changes the startup bench on
   the schematic gives 9.1, 10.5 and 8.7 us at tt, ss_cold and ff_hot.

## Layout: input coupled to the feedback's common nodes
The first drawing of the split feedback grouped every device on in within 22 um above xmin, and
the gain at din came to 10.4 uV/e on the extracted core against 16.5 uV/e on the schematic
(noise bench, tt). In scratch copies of the noise deck (transient only, tt), grounding one
coupling at a time gave 11.9 uV/e for in to bs (0.72 fF), 11.1 for in to cp (0.43 fF), 10.8 for
in to cs (0.53 fF) and 10.8 for in to fbs (0.11 fF), and grounding every coupling of in and cfb
gave 15.6. On the schematic, 10 fF from in to ground costs 0.6 % of the gain and 0.5 fF from in
to out 7 %. cp, cs and bs follow sfo, because their pairs have a gate on fbs (bs floats at rest
and follows fbs through xmbs's gate), so capacitance to them adds to Cf. The fix keeps these
nodes away from in: cp and cs leave the input devices at the outer ends, on the track above in,
bs joins its wells over the PMOS row on metal3, fbs has no pin within in's span, and every
device's channel-side edge is on one line. in's coupling to cp, bs, cs and fbs fell to 0.22,
0.20, 0.15 and 0.09 fF.

## Layout: well tie over a device
The first rule for well ties put a tie at the island's right end when a pin of the well's net
was nearer there. At xmpd the tie's metal2 crossed the drain contact, and LVS found npd shorted
to vdd (34 PMOS devices against 35). A tie now goes to the right end only as the source column
of a mirrored device whose source is the well's net (xmbr), and to the left end otherwise.

## Layout: notches between landing pads
Two pins of vss landed 0.58 um apart on the vss track, a metal2 pin from below and a metal4 pin
from above, and their pads left two M3.b notches (KLayout DRC of signoff run). The script now
fills metal3 between landing pads of one net closer than 0.7 um.

## Layout: the plate fault did not build
With cfb and out on one track, the cf_plates_swapped patch moved cfb's pin into out's span and
the script stopped on the overlap, so signoff counted no catch. cfb now has a track of its own
below out's, and the swapped drawing builds and fails LVS.

## Layout: gain at din against the 0.95 target
After the input was cleaned up, the gain at din on the extracted core stayed near 0.9 of the
schematic's 16.52 uV/e at tt. Figures below are from scratch copies of the noise deck (transient
only, tt) on each drawing's extraction. The last equals the noise bench on eff1c0a.

| attempt | change | gain at din | ratio |
|---|---|---|---|
| 1 | floor plan around the input (previous entry), 13 tracks | 14.89 uV/e | 0.901 |
| 2 | sfo on both tracks beside out's, as a bootstrapped shield | 14.97 uV/e | 0.906 |
| 3 | Cf's top plate pad 4.6 um clear of the bottom plate (0.31 to 0.26 fF between the plates' wiring) | 15.04 uV/e | 0.910 |

Two more variants were dropped: the follower with its pins the other way round (sfo beside Cf's
top pin) gave 15.02 uV/e, and xmcas drawn as two 4 um fingers with out on the middle contact
gave 15.08 uV/e but needs a finger count the schematic does not have. With every coupling of out removed from the extraction of attempt 1 the deck
gives the schematic's 16.52 uV/e, and with only the coupling between Cf's plates' wiring removed
15.53 uV/e. So what is left is out's wiring: 0.26 fF between Cf's plates' wiring, of which the
generated cell alone has 0.13 fF in Magic's extraction, and 8.4 fF to everything else, about
2 fF of it on xmcas's 8 um drain. The target is missed and stands in the open list.

## Search during the settling after reset release
With a 1 ns maximum time step in the calibrate bench, the search at tt with 1 nA ended at codes
5, 5 and 4 and applied 5, where the sweep found 4. The start-up path (the booster pair and the
integrator's boost) was switched off by the reset release. As the boosted tail stopped, the
integrator's mirror node on fell by about 170 mV, which pulled z down, and the bare integrator
returned from that with time constants of 5 to 17 us. The first counted slot comes 4.2 us after
the release, so sfo was still 63 mV above its rest there. The runs below are scratch copies of
the calibrate_leak deck on the extracted core of ad18981 with the 1 ns step, at 1 and 20 nA and
the three corners, unless they name a signoff sim run.

| attempt | change | result |
|---|---|---|
| 1 | vfr 80 mV above vlk, so the booster's rest current falls, and rst_n released at 17 us | 0 and 1 nA right at every corner, 20 nA right at ss_cold and ff_hot; at tt with 20 nA the first search one code high. Start-up slower by construction |
| 2 | boost into os through a reset switch, with sinks of half the boost at on and z | at ff_hot on sits at 15 to 60 mV, the sinks leave saturation and z drifts; the sweep's codes moved |
| 3 | a scaled mirror for the integrator during reset | the large nmos leaked at ff_hot, the sweep's codes moved, ss_cold with 20 nA unsettled |
| 4 | a separate boost transconductor with an output switch | overshoot, and the main integrator's tail starved |
| 5 | the boost faded over about 1 us after the release through an RC on its cascode's gate, and vfr raised | 8 of 9 cases right, tt with 20 nA one code high; start-up at ff_hot 12.4 us |
| 6 | half the boost | ss_cold with 20 nA ends at code 7 |
| 7 | a smaller MIM on pcas | the gain moved, and with it the sweep's codes |
| 8 | the start-up path driven by an ideal signal at 12 us, rst_n released at 20 us | every search right at the three corners with 1 and 20 nA, din within 0.23 mV of rest before the first slot |
| 9 | a power-on timer: ton charged by a long pt unit, tripping an nmos | the trip followed the nmos threshold: 5.5 us at tt, and at ff_hot porb never rose, so the path never ran and z was still walking at 26 us with 20 nA |
| 10 | the timer's ton compared with vhi by a pmos pair; series switches gated by the timer; rst_n at 22 us | trips at 9.7, 10.7 and 8.5 us at tt, ss_cold and ff_hot; 1 nA right, 20 nA one code high in the first search at tt and ss_cold, and din 2 mV from rest at ss_cold and ff_hot. rst_n at 26 or 30 us or a slower timer changed nothing |
| 11 | as 10, with rst_n's and rstb's wiring capacitances taken out of the extraction | every case right, din within 0.14 mV of rest. rstb's track ran beside bp (5.6 fF) and fbs (7.1 fF), and bp floats once the boost is off, so rstb's fall at the release turned the boost back on for a moment |
| 12 | rstb and the timer's lines moved beside vss, and bp clamped to vdd by the timer and by rstb (signoff sim, extracted) | 20 nA right at every corner, but 1 nA one code high in the first search at tt and ss_cold, and the startup bench at ff_hot 10.8 us: the clamp removed the off switch's leakage that had held the integrator's tail up at ff_hot, and the timer's end after an early release still changed the path |

The fix is attempt 12 without the clamps, with a single enable: su is high while rst_n is low
and the timer runs (a NAND of rstb and porb and an inverter), and it drives the old single
switches of the booster and the boost. Whichever of the two ends first ends the path, and the
later one finds su already low and changes nothing. The timer's comparator output kb had 3 fF
to bp and its mirror node ka 1.3 fF, and each moved the integrator at the trip, so both now run
beside vss. su, which switches once, keeps the track beside bp and fbs that rstb had, so the
path ends at an early release with the same wiring kick as before. rst_n is now held until
21 us after the supply ramp in the calibrate benches, which the datasheet asks. Results of the
final revision are in the open list and the README (calibrate, calibrate_leak and startup
benches). Scratch copies of the calibrate_leak deck on the layout two track changes before the
final one (ka and su moved since) gave every search at the sweep's code at tt, ss_cold and ff_hot
with 0 and 1 nA, with ibias rising over the supply ramp at 1 nA, and with ibias rising and 20 nA
flowing before the supply (a transient from the operating point with vdd at 0), with din 0.01
to 0.44 mV from rest.

The startup bench, which releases rst_n at 7 us before the timer ends, moved from 11.6, 12.4 and
9.9 us to 10.1, 10.9 and 11.7 us at tt, ss_cold and ff_hot (signoff sim of the final layout), so
ff_hot no longer meets 10 us. With su on a track beside vss in place of rstb's old one, ff_hot
gave 11.2 us and tt 11.6 us. With the timer held off in a scratch copy of the final layout,
ff_hot still gives 11.2 us, so the timer's trip is not the cause; the new enable and its wiring
change how the path ends at the release. That is open.

In the clean-clone CI run of f4fb46a the third search at ss_cold with 20 nA ended at code 4
against the sweep's 5 (its code-4 step fired 4 of 4, the sweep's none), while on the layout two
track changes before all three had ended at 5. The applied code is right, but each search is meant
to end at the sweep's code, and this one did not. The next section traces the cause.


## Start-up path after the timer
Scratch copies of the startup and calibrate_leak decks on the extracted core of the timer
revision showed three more faults of the start-up path.

porb rose late. Its load was a pt unit four times longer, and during the supply ramp kb sat at
160 to 200 mV while ton and vhi both came up from zero, so porb passed the NAND's threshold only
2.5 us (ff_hot) to 4 us (ss_cold) after the ramp, and the path started that late. porb now comes
from an inverter on kb, and the comparator's mirror is twice its diode, so kb stays low until
ton passes vhi by about 25 mV. su rises 0.5 to 0.7 us into the ramp, and the timer trips at 12.0,
13.3 and 10.9 us at tt, ss_cold and ff_hot. A first try kept the 0.5/8 pmos as the inverter's
load; its gate coupled kb up with the ramp, and the path started only at 1.3 to 2.5 us.

The integrator's boost faded as 1/t after the path, because bp charged through the diode alone.
xmobst kept a fraction of a nA in the integrator's tail for tens of us (bp still rose at 68 us
at ss_cold), and the threshold crept up through the calibration. With 20 nA at ss_cold, where
1500 e sits on the code-4 boundary, the pulse's peak above dref in the code-4 step was 4.74 mV in
the first search, 4.87 mV in the third and 4.84 mV in the sweep, and hit peaked at 0.60 to
0.76 V in the third search against 0.23 to 0.53 V in the sweep, so the third search ended at 4.
A 3 nA pull-up on bp (xmbl, sized like the constant sink's pt unit) now ends the boost within a
few us. It also removes the off switch's leakage that held the tail up at ff_hot, and the ff_hot
sweep's code moved from 3 to 4 with it.

The startup bench, which releases rst_n at 7 us, is not mended. The table gives the slower of
din and sfo, worst of 0 and 20 nA (scratch copies, extracted core of the timer revision, where
the bench gave 10.1, 10.9 and 11.7 us).

| change | tt | ss_cold | ff_hot |
|---|---|---|---|
| porb from an inverter on kb (the first try above), 20 nA only | 12.1 | 12.6 | 11.1 |
| an inverter with a 0.15/1 load, and xmtc half as long (trip at 6.8 us at tt) | 12.1 | 12.6 | 11.4 |
| the same with twice the integrator's boost | 12.6 | 12.7 | 12.6 |
| vfr 100 mV above vlk instead of 45 mV | 11.4 | 12.5 | 12.8 |
| vfr 140 mV above vlk | 11.7 | 12.7 | 12.8 |
| bp clamped to vdd when su falls, 20 nA only | 12.7 | 12.5 | 11.4 |
| the integrator's boost into a pair that feeds z while sfo is above vhi, three variants | 12.4, 12.7 or no hit | no hit | 11.2 to 12.9, or no hit |
| a third device on the booster's tail into the integrator's tail or into z, six variants | no hit | no hit | 10.8 to 12.7 |
| the final change (inverter, mirror and pull-up), signoff sim of its layout | 12.1 | 12.5 | 11.4 |

"No hit" means the bench's closing 2000 e injection did not fire with 20 nA. The two runs below
trace the cause. With the integrator's boost left on and the booster ended at the release, the
loop went into a limit cycle (sfo from 10 to 500 mV, period about 2 us), also with a third or a
half of the boost. With the booster left on and only the boost ended, din settled in 7.6 to
8.3 us with 20 nA at every corner. So the boosted loop rings while the path runs, held down only
by the booster's current near the working point (about 0.5 nA with vfr 45 mV above vlk), and
ending the path removes that current at whatever phase the ringing has reached. The unboosted
loop then needs 4 to 5 us, and the figure follows the phase at the release more than any one
change. A boost that keeps the loop damped is still to be found, and the row stays open.

In the clean-clone CI run of 7c73755 each of the three searches ends at the sweep's code at
every corner with 1 and 20 nA (codes 4, 5 and 4). Scratch copies of that layout's calibrate and
calibrate_leak decks gave the same with 0 nA, with 1 nA and ibias rising over the supply ramp,
and with 20 nA flowing before the supply and ibias rising, the last two also with every logic
line through an sg13g2_buf_1 cell. The spread rows moved in that run (raw spread 111.2 to
128.9 e rms, trimmed spread 52.0 to 48.6 e rms). The extracted netlist gained a device, which
reorders the fixed-seed mismatch draws, and no run separates that from the circuit's change.
