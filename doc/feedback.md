# Feedback with a split return

The dc feedback returns the charge of every hit at a constant current, supplies the detector
leakage and brings the amplifier up after power-on. The second revision did all of that with
one balanced pair at Ifb = ibias/120 (8.3 nA). Drawn, that pair left the loop 37 to 40 degrees
of margin, its idle shot noise (about 2q times 2 Ifb at the input) was the largest noise term,
and pile-up would not let Ifb fall. This revision splits the return in two so that the small
signals and the large ones are handled by different devices. The figures below are first-order
arithmetic at tt unless a corner is named (n UT = 33.7 mV at tt, 30.6 mV at ss_cold, 38.5 mV
at ff_hot, follower gain A = 0.8, Cf = 5.7 fF). The benches confirm or correct them.

## Circuit

| part | what it is | current at tt |
|---|---|---|
| small pair | plain pmos pair, gates fbs and vlk, tail of four pt units in series | 12.5 nA tail, 1.56 nA out of it at most (I_s) |
| return split | the vlk side is eight equal units: one drain into in, seven into vss | |
| sense mirror | the fbs side (one device of the same total width) into an nmos diode of eight units, copied by one unit out of in | |
| electron pair L+ | pmos pair, gates fbs and vhi = vlk + 180 mV, tail of five pt units; vhi side drains into in, fbs side into vss | 10 nA tail (I_L), off at rest |
| hole pair L- | pmos pair, gates fbs and vlo = vlk - 150 mV, tail of five pt units; fbs side into a 1:1 nmos mirror out of in, vlo side into vss | 10 nA tail, off at rest |
| leakage integrator | as before, holds sfo at vlk; its output z drives the leakage source | 1 nA tail |
| leakage source | z on a stack of two long nmos in series, 1:1 pmos mirror into in | 0 to 50 nA |
| start-up booster | as before, held by rst_n | |
| bias taps | vhi, vfr, vlk and vlo on one rppd chain fed by 0.4 uA from pb | |

All pmos devices of the feedback sit in the vdd well. Without the diodes of the old pair the
small pair needs only one vgs above fbs, so the body effect costs no headroom (cs near 0.69 V at
ss_cold against 1.08 V), and no internal node carries a well.

A hit of electrons raises sfo. Within about 2 n UT (67 mV) of rest the small pair returns it
linearly, with gm_s = I_s/(2 n UT) = 23 nS and tau_f = Cf/(A gm_s) = 308 ns. A threshold-size
hit (1500 e, 38 mV at sfo) and the opposite edge of every injection stay in this range. Larger
hits saturate the small pair at I_s and drive sfo up to the knee of L+, which then adds its
10 nA. Charge of the other sign that is larger than a few thousand electrons (the input
overshoot of start-up, the step at reset release) brings in L- the same way.

## Loop poles

The small pair's devices carry eight times the current that reaches the input, so each
internal node is driven by a conductance about eight times the loop's transconductance, while
its capacitance is that of devices sized for the current at the input. The crossover is
f_c = A gm_s/(2 pi Cf) = 514 kHz at tt (490 kHz at ff_hot, where I_s is 7 % higher and gm_s
falls with n UT, as does every node's conductance).

| node | conductance | capacitance with wiring (target) | pole | ratio to f_c | phase at f_c |
|---|---|---|---|---|---|
| na, sense mirror diode (6.25 nA) | 185 nS | 10 fF | 2.9 MHz | 5.7 | 10 deg |
| cs, pair common source (two sides at 6.25 nA) | 371 nS | 8 fF | 7.4 MHz | 14 | 2 deg (the return side sees half of cs) |
| follower with the coupling capacitor | | | 8 MHz | 16 | 4 deg |
| amplifier's own Cf loop | | | about 20 MHz | 40 | 1 deg |

The return split's seven dumped drains and the L pairs add no node to the small-signal path,
since L+ and L- are off at rest. The margin is then about 90 - 17 = 73 degrees, less a few
degrees from the leakage integrator's zero near 20 kHz. Every node stays at least three times
above the crossover as long as na carries under 19 fF and cs under 38 fF. With the old pair's
drawn capacitances (na 13 fF, cs 33 fF) the margin would be about 64 degrees, so the floor plan
must keep both nodes short to leave room for what this arithmetic leaves out.

## Noise at rest

Parallel noise at the input at ff_hot with 1 nA of detector leakage, in units of 2q times a
current:

| source | current |
|---|---|
| small pair: return unit 0.83 nA, sense copy 0.83 nA and the diode's share | 1.9 nA |
| L+ idle (e^-4.2 of its tail) | 0.16 nA |
| L- idle through its mirror (e^-3.5 of its tail, twice) | 0.64 nA |
| leakage source, 1 nA with its mirror and control device | 3 nA |
| detector leakage | 1 nA |
| total | about 6.7 nA |

The feedback's decay and the coupling's high-pass, with tau_f = 327 ns at ff_hot and
tau_HP = 0.1 us, integrate white parallel noise over tau_f tau_HP/(tau_f + tau_HP) = 77 ns, so
ENC^2 = q I T/2 over the peak factor squared. With the amplifier's rise taking the peak to about
0.85, the parallel terms come to about 48 e, against 87 e for the return alone today. The series
terms stay near the noise document's figures (input device 77 e, fold 52 e, cascode and load
29 e, bias lines 23 e, follower 11 e, 1/f 18 e), because the integration time hardly changes
(73 ns today). Filtering the bias lines at the gates and 1.5 uA more in the input device bring
them to about 95 e, so we expect about 106 e at ff_hot on the schematic: close to the 100 e
target but not under it.

The high-pass moves to tau_HP = 0.1 us by a shorter din feed (four rppd pieces of 43 um in
place of 74 um), with no static current added.

## Large signals

Return of a 1500 e injection. sfo steps 38 mV and decays with tau_f = 308 ns. The small pair is
10 % compressed at that height (tanh(0.57) against 0.57). L+ rises from e^-5.3 to e^-4.2 of its
tail at the peak, about 0.1 nA against the small pair's 0.8 nA at tt. At ff_hot its knee is
162 mV (the rppd corner moves vhi) and it adds 0.3 nA. With tau_HP = 0.1 us the pulse at din
peaks near 50 ns at about 0.8 of its undecayed height.

The opposite edge puts the same 38 mV of the other sign on sfo 200 ns later. The small pair
returns it linearly, and L- adds 0.2 nA at tt and 0.5 nA at ff_hot at its peak.

A 20000 e hit drives sfo to the amplifier's limit (235 mV above rest at ss_cold, 420 mV at
ff_hot, pileup bench on the second revision's schematic). L+'s common node must first climb
from fbs's level to vhi's, 180 mV (198 mV at ss_cold) on I_L into about 3 fF, which takes
54 ns at tt and 64 ns at ss_cold. The pair is then 77 % steered at ss_cold (35 mV past the
knee) and returns about 7.2 + 1.5 = 8.7 nA. Below the knee only the small pair is left. It
stays saturated down to about 67 mV above rest, so the charge between the knee and that point
(about 5800 e) returns at I_s in about 640 ns, and the rest decays with tau_f.

## Pile-up at ss_cold

The 20000 e hit at ss_cold: 64 ns of slew, about 3.2 - 0.93 - 0.48 = 1.8 fC at 8.7 nA
(210 ns), then the knee-to-linear part, 0.93 fC at I_s = 1.45 nA (640 ns). So at 1 us sfo is
about 52 mV above rest and falling with tau_f = 300 ns. The high-pass turns that slope into an
offset at din of tau_HP times the slope, 0.1 us x 0.17 mV/ns = 17 mV at sfo, about 15 mV at din
or some 950 e. The 3500 e hit then looks like about 2550 e against 1830 e at code 0. The pile-up sweep is run with the
knee, the node slew and the I_s tail before the sizes are fixed.

## Leakage and start-up

The leakage source's control is a stack of two 0.15u/20u nmos. With z at vss the stack must
pass under I_s/3 (0.5 nA) at ff_hot, so that the small pair never has to sink the floor. The
old single device passed 1.77 nA with z at 38.7 mV. If the stack does not get there, a sink of
the same devices with its gate at vss cancels the floor.

At power-on the input sits near 0 V and sfo at its upper limit. The booster (held by rst_n)
and L+ bring the input up. Its overshoot, and the sfo step at reset release, are returned by L-
at 10 nA rather than by the small pair, so start-up and release do not recover at I_s.

## Idle current of the large pairs at ff_hot

| pair | knee | idle fraction | idle current | with 3 sigma of pair offset (16 mV rms) |
|---|---|---|---|---|
| L+ | 162 mV | e^-4.2 = 1.5 % | 0.16 nA | 0.54 nA |
| L- | 135 mV | e^-3.5 = 3.0 % | 0.32 nA | 1.1 nA |

L+'s idle current is sourced and L-'s sunk, so the leakage integrator takes up the difference.
