# snowline-pix

snowline-pix is one photon-counting pixel channel for a hybrid X-ray imaging sensor in IHP
SG13G2, 1.2 V core devices. A detector hit lands on the input pad, a folded-cascode charge
amplifier integrates it on a 5 fF MIM capacitor, and a constant-current DC feedback (our take on
the enhanced Beer and Pastis scheme) returns the output to baseline linearly while it sources the
detector leakage. The follower output is AC coupled into an NMOS-pair discriminator whose
reference is trimmed by a 3-bit string of PMOS resistors. After reset, the calibration logic
injects 1500 e through a 2 fF MIM and a compensated switch, and searches the trim code by
successive approximation. The IP is delivered as hand-written SPICE subcircuits, SystemVerilog
logic and ngspice benches; the hard macro layout comes later.

```
 vcal --[inj: switch + Cinj 2.14f]--+
                                    |        +------------ core ------------+
 pad (200 fF det, leak) ------------+-- in --| csa: folded cascode, Cf 5f   |-- sfo --[acc: Cac + rppd]-- din --+
                                             | fbk: constant-current return |                                   [disc]-- hit --> calib
                                             |      + leakage integrator    |   [trim: 8 taps, Itr] -- dref ----+       |
                                             +------------------------------+                                           |
 ibias --[bias]--> nb pb pcas ncas vfr vlk              code[2:0] <------------------------------------------------------+
 clk, rst_n, strobe --> calib.sv (d_cosim in ngspice) --> inj, code[2:0], done, range
```

## Results

All figures below are from the schematic (no layout is extracted yet) and come from the
`signoff run signoff/channel.toml` run that `make test` made in a clean clone of this revision,
corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). Power at the other
corners is printed in brackets; its limit applies at tt. Rows not met are listed in
signoff/pending.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trim search length (cycles) | at most 256 | 186 | 186 | 186 | met |
| search code minus sweep code | 0 | 0 (code 3) | 0 (code 4) | 0 (code 3) | met |
| 2000 e hit fires after trim | fires | fires | fires | fires | met |
| 1000 e hit stays quiet after trim | quiet | quiet | quiet | quiet | met |
| power after trim, clock stopped (uW) | at most 20 | 17.4 | (13.4) | (21.7) | met |
| works at typical | 1 | 1 | | | met |
| ENC, 200 fF, 1 nA, from .noise (e rms) | at most 200 | 164 | 156 | 188 | met; stretch 120 missed |
| threshold shift 0 to 20 nA (e) | at most 200 | 4 | 0 | 34 | met |
| 3500 e hit 1 us after 20000 e | fires | fires | fires | fires | met |
| phase margin, worst loop, 0 and 20 nA (deg) | at least 60 | 73.8 | 76.6 | 71.0 | met |
| settling after a supply ramp (us) | at most 10 | 9.1 | 10.6 | 9.0 | open at ss_cold |
| trimmed spread, model match, logic, flow | | | | | not built yet |

The calibrate bench also prints the search's slot count (12 at every corner), the range flag
(0) and the largest distance of din from its resting level just before any of the 46 slots of
the run: 0.54 mV at tt, 1.48 mV at ss_cold and 0.71 mV at ff_hot, against 1 mV. At ss_cold the
excess is in the first search slots, while din still settles from start-up.

The per-code threshold bench (`signoff sim signoff/channel.toml threshold`, one sample a
corner, no row yet) bisects code 3 by transient and takes the other codes from the trim taps:

| corner | code 0 (e) | code 3 (e) | code 4 (e) | code 7 (e) | step (e) | gain at din (uV/e) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1781 | 1539 | 1458 | 1210 | 81.6 | 16.5 | 33 |
| ss_cold | 1864 | 1623 | 1542 | 1290 | 82.0 | 15.8 | 43 |
| ff_hot | 1729 | 1483 | 1400 | 1151 | 82.5 | 16.8 | 31 |

Over 40 fixed-seed mismatch samples at tt (`make mc`) the threshold halfway between codes 3
and 4 spreads by 140 e rms (1148 to 1846 e), far above the 75 e that the architecture budgets
before trim, so some samples end at code 0 and some at code 7, outside the trim range. The step
spreads from 69 to 97 e. The search rule applied to each sample's noiseless thresholds leaves
28.6 e rms (1388 to 1502 e); this is not the specification's trimmed-spread row, which needs
the model with noise in the search. A sample took 29 to 55 s of CPU. In scratch runs of 40
operating points the discriminator's static offset gave about 77 e rms and the trim's offset
at code 3 about 57 e rms, so both need work in the next revision.

At typical process and temperature (`make supply`) the step is 83.9, 81.6 and 79.8 e at 1.08,
1.2 and 1.32 V, and the point between codes 3 and 4 moves from 1563 e to 1498 e and 1452 e.

## Getting started

On a machine with the tools below, two commands do everything:

```
make typ     # the whole channel at typical: ramp, reset, trim search, code sweep, test hits, power
make test    # Tcl and logic tests, then signoff run on every configuration in signoff/
```

## Tools

The project needs `signoff`, the sign-off command installed on the design machines; only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with the kit's OSDI models,
Icarus Verilog 13 (also inside ngspice through d_cosim), tclsh 8.6 with tcltest, and the IHP
SG13G2 kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical: reset, trim search, code sweep, test hits, power |
| `make test` | builds the logic, runs the Tcl and logic tests, then `signoff run` on every configuration in signoff/ and prints the open list |
| `make corners` | every bench at the three corners, side by side |
| `make mc` | the per-code threshold bench over 40 fixed-seed mismatch samples at tt |
| `make supply` | the per-code threshold bench at 1.08, 1.2 and 1.32 V, typical process and temperature |
| `make pileup-sweep` | rewrites doc/pileup_sweep.md, the closed-form undershoot over tau_HP and return current |
| `make core`, `make logic`, `make tot-sweep` | not built yet (open list) |

## Ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 1 uA sourced from vdd by the bench |
| vcal | in | injection level, up to 0.5 V; 1500 e is 0.112 V at tt |
| pad | in | detector bump; electrons and leakage leave the pad |
| inj | in | 1 injects electrons (vcal to vss), 0 holds the plate at vcal |
| rst_n | in | low from power-up until 6 us after the supply is up; holds the start-up path on |
| code2..code0 | in | trim code; 0 is the highest threshold |
| hit | out | high while din is above dref |

calib.sv has clk, rst_n (asynchronous, active low), hit and strobe in, and inj, code[2:0], done
and range out. After reset it waits 40 cycles with code 3 applied, then runs four 12-cycle
injection slots a step (inj rises at cycle 0 and falls at cycle 6, when the hit latch is read)
and counts a fire when at least three slots saw a hit. The next code is applied in the last
slot's recovery, so steps run back to back. A fourth step at code 7 runs only when the search
ends there; range is set when it stays quiet or when the search ends at code 0. After done, each
rising strobe runs one slot. The search takes 186 cycles, or 234 when it ends at code 7. A hit
is counted when it arrives within about 400 ns of the inj edge (two synchroniser stages ahead
of the read), and the threshold bench uses the same window.

## How it works

The input device is a 16u/0.5u NMOS at 6 uA in weak inversion, folded into a PMOS cascode with a
cascoded NMOS load; the follower runs at 1.5 uA. In the feedback, a balanced PMOS pair compares
sfo with vlk. Each side is a diode over its input device, so the pair takes twice the swing of a
plain one. The vlk side feeds the input and the sfo side feeds a fast mirror that sinks the same
current from the input, so a hit of either sign returns at the full tail current Ifb (9.6 nA at
tt, 7.5 nA at ss_cold and 12.4 nA at ff_hot). A slow transconductor (1 nA tail, 150 fF) holds
sfo at vlk by steering a PMOS source into the input, which sources 0 to 50 nA of leakage and
keeps the pair balanced whatever the leakage. While rst_n is low, a second pair with a hundred
times wider sfo side sources up to 150 nA into the input whenever sfo sits above vfr (the
amplifier stuck high with its input low), and a quarter of its current speeds the integrator
up once the amplifier has left the rail.

The AC coupling hangs din from the divider node dtop through 278 kohm, with a 0.52 pF MIM from
sfo, so the high-pass time constant is about 0.17 us. The trim is one chain of nineteen 1u/1u
PMOS units at full gate drive (gates on vss, one well). A transistor loop holds the whole chain
at the drop of a copy of ibias (85 nA) in an rppd, so one step is that drop over nineteen, a
ratio of like devices whatever the PMOS corner and the supply. The seven step units sit in the
middle of the chain, so the six units above and below make the replica see the taps' own gate
drive. The same 85 nA leaves through a coarse rppd into dtop and a matched stack sinks it there.
A decoded switch picks the tap for dref, and the switches carry no current, so the threshold
falls with code by construction. The discriminator is a 10u/3u NMOS pair with a mirror load, a
clamp that keeps its first stage near the trip point, a current-limited second stage and two
inverters.

Thresholds are set and measured in electrons through the whole chain, never in static
millivolts: at tt the coarse resistor puts codes 3 and 4 on either side of 1500 e.

Every MOS line carries its junction areas and perimeters (as, ad, ps, pd), computed with the
kit's own formulas for the finger count, and each block keeps its estimated wire loads in one
group at its end.

## Run time

Each bench run is one ngspice thread, and `signoff run` starts them side by side. Wall time of
each run in the `make test` run on a clean clone, 8 cores:

| bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| calibrate | 213 | 222 | 212 |
| leakage | 192 | 205 | 166 |
| startup | 67 | 66 | 65 |
| noise | 70 | 53 | 53 |
| pileup | 35 | 38 | 31 |
| loop | 19 | 26 | 15 |

The stuck-amplifier fault reruns the startup bench at tt on a patched copy (136 s in all), and
the whole `make test` took 7 to 9 minutes in two runs. A threshold sample takes 31 to 43 s of CPU, above
the 20 s aimed at (open list).

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block: bias, csa, fbk, core, acc, trim, disc, inj, pixel |
| rtl/calib.sv | the calibration logic |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | Tcl measurement scripts (meas.tcl) and command benches |
| tests/ | tcltest tests of the scripts (tests/tcl), the logic testbench (tests/rtl), test inputs and the stuck-amplifier patch of the startup fault (tests/cases) |
| signoff/ | the configuration, the locked limits and the open list (pending) |
| doc/ | design review table, design failures |
