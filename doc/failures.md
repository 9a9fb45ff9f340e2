# Design failures

Each entry is a failure met in simulation while the first cut was built, with its cause and
the fix that went in. Figures are from scratch runs of the core with the bias block, a 200 fF
detector and a stand-in load at sfo, unless the entry names a bench; bench figures are from
signoff runs of the channel configuration at the revision that fixed them.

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
