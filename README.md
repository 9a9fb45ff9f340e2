# snowline-pix

snowline-pix is one photon-counting pixel channel for a hybrid X-ray imaging sensor in IHP
SG13G2, 1.2 V core devices. A detector hit lands on the input pad, a folded-cascode charge
amplifier integrates it on a 5 fF MIM capacitor, and a constant-current DC feedback (our take on
the enhanced Beer and Pastis scheme) returns the output to baseline linearly while it sources the
detector leakage. The follower output is AC coupled into an NMOS-pair discriminator whose
reference is trimmed by a 3-bit string of PMOS resistors. After reset, the calibration logic
injects 1500 e through a 2 fF MIM and a compensated switch, and runs three successive
approximation searches of the trim code in one train of 400 ns slots, applying the rounded mean
of their codes. The IP is delivered as hand-written SPICE subcircuits, SystemVerilog logic,
ngspice benches, a Magic layout of the amplifier core, which every channel bench simulates
extracted, and a real-number SystemVerilog model of the pixel for chip simulations, whose
parameters the benches measure on transistors at each corner and sample. The datasheet
(doc/datasheet.md) is the place to start for a user.

```
 vcal --[inj: switch + Cinj 2.14f]--+
                                    |        +------- core (drawn) -------+
 pad (200 fF det, leak) ------------+-- in --| csa: folded cascode, Cf 5f |-- sfo --[acc: Cac 1p + rppd]-- din --+
                                             | fbk: constant-current      |                                      [disc]-- hit --> calib
                                             |      return, leakage loop  |   [trim: 8 taps, Itr] -- dref -------+       |
                                             +----------------------------+                                              |
 ibias --[bias]--> nb pb pf pt pcas ncas vfr vlk        code[2:0] <--------------------------------------------------------+
 clk, rst_n, strobe --> calib.sv (d_cosim in ngspice) --> inj, code[2:0], done, range
```

## Results

The figures below come from `signoff run signoff/channel.toml` in the `.ci/run` of a clean
clone of revision f98833d, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot
(1.32 V, 70 C). The amplifier core is simulated from its extracted layout (capacitance only) and
the other blocks from their schematics. The loop bench was the exception in that run: it opened
the feedback loop inside the core, so it ran csa and fbk as schematics without wiring. It now
opens both loops at pins of the drawn core (see below). Power at the other
corners is printed in brackets, since its limit applies at tt. Rows marked own are the
project's own targets for this revision. Every row not met is listed in signoff/pending, and
the datasheet gives the same figures with their views.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trim search length (cycles) | at most 256 | 229 | 229 | 229 | met |
| search code minus sweep code | 0 | 0 (code 4) | 0 (code 5) | 0 (code 4) | met, clean-clone CI run of 7c73755, with each of the three searches at the sweep's code with 1 and 20 nA |
| 2000 e hit fires after trim | fires | fires | fires | fires | met |
| 1000 e hit stays quiet after trim | quiet | quiet | quiet | quiet | met |
| power after trim, clock stopped (uW) | at most 20 | 16.3 | (13.6) | (19.1) | met |
| works at typical | 1 | 1 | | | met, clean-clone CI run of 7c73755 |
| ENC, 200 fF, 1 nA with its shot noise, from .noise (e rms) | at most 200 | 148.0 | 142.9 | 164.3 | met; stretch 120 and own 100 missed |
| threshold shift 0 to 20 nA (e) | at most 200 | 38.7 | 34.4 | 38.7 | met |
| 3500 e hit 1 us after 20000 e | fires | fires | fires | fires | met |
| phase margin, worst of every loop, 0 and 20 nA (deg) | at least 60 | 64.9 | 67.0 | 62.4 | met on csa and fbk without wiring; 36.9, 39.6 and 37.9 with the layout's capacitances |
| settling after a supply ramp, 0 and 20 nA (us) | at most 10 | 12.1 | 12.5 | 11.4 | missed, clean-clone CI run of 7c73755 |
| model's trimmed threshold minus the transistors' (e) | at most 50 | 9.4 (code 4) | 3.1 (code 5) | 15.6 (code 3) | met |
| trimmed spread, the model's search with noise, 40 samples (e rms) | at most 40 | 52.5 | | | missed; 26.2 without noise |
| time over threshold, 2000 to 40000 e, on the model (bits) | stretch 4 | 2.00 | 2.32 | 1.58 | missed |
| logic: failed checks, unknown outputs after reset | 0 | 0, 0 | | | met |
| logic flow: violations, setup slack slow, hold slack fast (ns) | 0, at least 0 | 0, 59.39, 0.245 | | | met |
| own: first counted slot after a four-step change minus the fourth (e) | at most 10 | 4.7 | 4.7 | 9.4 | met |
| own: pixel bisected at the model's code minus the per-code estimate (e) | at most 20 | 9.4 | 3.1 | 15.6 | met |
| own: trim step of the model's thresholds in the slot train (e) | 75 to 95 | 84.6 | 91.7 | 80.6 | met |
| own: current the trim leaves in dtop (nA) | at most 1 | -0.03 | -0.03 | 0.29 | met |
| own: dref 400 ns after a four-step code change (mV) | at most 0.1 | 0.020 | 0.064 | 0.013 | met |
| own: raw spread, code 3 to 4 midpoint, 40 samples (e rms) | at most 75 | 121.5 | | | missed |
| own: samples out of the trim range | 0 | 2 of 40 | | | missed |

The three planted faults of the channel are caught: a trim reference resistor 100 um too long
(step row), a fire counted at two of four (logic bench) and the stuck amplifier (pileup row).

The memory bench bisects in steps of 4.7 e, so its figures are one or two such steps. The
trimmed spread is now the model's: calib.sv runs its search in Icarus against the model, with
the noise of din minus dref referred to charge (140 to 176 e in the train) on every injection.
It gives 52.5 e where the Tcl search that the model replaced gave 66.7 e over the same kind of
thresholds, and 26.2 e without noise. Noise also pulls the trim low, because a step needs three
of four fires: at the corners the noisy search ends one or two codes above the noiseless one
(codes 5, 6 and 5 against 4, 5 and 3), 86 to 162 e below the noiseless trimmed threshold.

The model bench runs the model's search without noise at each corner and bisects the whole pixel
at that code. The two agree within 15.6 e. Its code is one above the calibrate bench's
transistor search and sweep at every corner (4, 5 and 3 against 3, 4 and 2), so the spread
bench's train puts code 3 at 1530 e at tt while the calibrate bench's train fires it at 1500 e.
That difference between the two benches' trains is not traced yet (open list). An isolated
injection at the model's code fires from 1482, 1389 and 1515 e on transistors, 26, -17 and 99 e
from the threshold in the train, and the model puts it 59 to 78 e lower, because it leaves out
the amplifier's rise time and the discriminator's delays (model document).

The raw spread was 404 e rms in the revision before, with 6 samples firing at every trial. Runs
with mismatch on one group of the core's devices at a time traced most of it to the sense mirror
of the feedback, a pair of minimum devices in weak inversion whose copy moved by a factor of 2.5
either way (design failures document). At 0.3u/4u the spread is 121.5 e and every sample gives a
figure. The mismatch run (`make mc`, the mismatch run document) repeated the whole channel over
the same 40 samples at the revision before the spread bench took the train's gain: the search's
code equalled the sweep's in 34 of them, and the spread bench's noiseless code was higher than the
sweep's in 20, which is how the bench's slope error showed. It has not been run again since.

Drawing the core cost the old feedback loop its margin (37 to 47 degrees), so the feedback
was split into a small pair whose only loop node is driven by about twenty times the loop's
transconductance, and two large pairs that are off at rest (feedback document, reviewed before
it was built; design review rows S1 to S8). The core brings Cf's bottom plate (cfb) and the
feedback's sense input (fbs) out as pins, which the pixel joins to in and sfo, and the loop
bench opens both loops there on the extracted core: the worst loop has 77.95 degrees (clean-clone
CI run of 5e8530a). The core was drawn again around its input, and the gain at din on the
extracted core is 0.91 of the schematic's (15.04 against 16.52 uV/e at tt), against 0.82
before. The table above still gives the run of f98833d; the CI run of 5e8530a gave ENC of 129.0,
127.2 and 134.0 e, a threshold shift of 43.0 to 51.6 e between 0 and 20 nA, start-up of 9.9 to
12.4 us, a trimmed spread of 78.0 e and a raw spread of 137.8 e, with the trim's resistors set
again afterwards for the extracted core's gain (signoff/pending lists every row still open).

The clean-clone CI run of 7c73755 gives the three rows marked with it above. The calibrate
benches run with a 1 ns time step limit and release rst_n 21 us after the supply ramp, after the
power-on timer has ended the start-up path. Each of the three searches ends at the sweep's code
at tt, ss_cold and ff_hot with 1 nA (calibrate, codes 4, 5 and 4) and with 20 nA (calibrate_leak,
the same codes), and din sits 0.13 to 0.44 mV from rest before the first slot with 1 nA and 0.01
to 0.16 mV with 20 nA. Start-up misses 10 us at every corner: the startup bench releases rst_n at
7 us, while the boosted leakage integrator still rings, and the unboosted loop needs 4 to 5 us
from there (design failures document). The datasheet is generated from the clean-clone CI run
of 671e5ba, which changed documents only and gave the same figures.

The gain at din for a detector pulse is 14.4, 13.8 and 14.7 uV/e on the extracted core (noise
bench), against 17.6, 16.8 and 18.1 uV/e on the schematic in the revision before. In the
search's train din sits 9.6, 9.5 and 10.7 mV below its rest before the counted slots (calibrate
bench, train_tail_mv), but dref follows it through dtop, and din minus dref sits about 5.7 mV
below its rest at a code-3 trial at tt (spread bench's train). Before every later slot din stays
within 0.8, 0.7 and 0.6 mV of its level before the fourth (train_mv), and before the first slot it
is 0.36, 1.00 and 0.19 mV from rest.

## Getting started

On a machine with the tools below, two commands do everything:

```
make typ     # the whole channel at typical: ramp, reset, trim search, code sweep, test hits, power
make test    # Tcl and logic tests, then signoff run on every configuration in signoff/
```

## Tools

The project needs `signoff`, the sign-off command installed on the design machines; only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with the kit's OSDI models,
Icarus Verilog 13 (also inside ngspice through d_cosim, and for the model), Magic 8.3 and
KLayout (for the core's layout and its checks), the OpenROAD flow scripts under `$FLOW_HOME`
with yosys, OpenROAD and OpenSTA (for the logic), tclsh 8.6 with tcltest, gnuplot for the
plots, and the IHP SG13G2 kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical: reset, trim search, code sweep, test hits, power |
| `make test` | builds the logic, runs the Tcl and logic tests, then `signoff run` on every configuration in signoff/ and prints the open list |
| `make corners` | every bench at the three corners, side by side |
| `make mc` | the calibrate and spread benches over the same 40 fixed-seed mismatch samples at tt (benches/mc.toml), then `make mc-table` writes the mismatch run document |
| `make crossings` | each block's shortest bench at the five crossing corners (benches/crossings.toml), outside `make test` |
| `make supply` | the spread bench at 1.08, 1.2 and 1.32 V, typical process and temperature |
| `make pileup-sweep` | rewrites doc/pileup_sweep.md, the closed-form undershoot over tau_HP and return current |
| `make core` | draws the core, signs it off alone (signoff/core.toml), then runs `make typ` on its extraction |
| `make layout`, `make picture` | draws the core into build/layout/core.gds; renders doc/core_layout.png with KLayout |
| `make logic` | the logic's Icarus benches (reset, calib_tb at every allowed slot length and search count, calib.sv around the model), then the stock OpenROAD flow |
| `make tot-sweep` | the tot bench at the three corners, then doc/tot_sweep.md and doc/tot.png (installs gnuplot-nox when gnuplot is missing) |
| `make datasheet` | doc/datasheet.md and its plots from the run that `make test` left in build/signoff/channel (installs gnuplot-nox when gnuplot is missing) |

## Ports

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 1 uA sourced from vdd by the bench |
| vcal | in | injection level, up to 0.5 V; 1500 e is 0.112 V at tt |
| pad | in | detector bump; electrons and leakage leave the pad |
| inj | in | 1 injects electrons (vcal to vss), 0 holds the plate at vcal |
| rst_n | in | low from power-up until at least 21 us after a supply ramp of at most 1 us, for a calibration on a settled channel; the start-up path runs while it is low and the power-on timer runs |
| code2..code0 | in | trim code; 0 is the highest threshold |
| hit | out | high while din is above dref |

calib.sv has clk, rst_n (asynchronous, active low), hit and strobe in, and inj, code[2:0], done
and range out. After reset it waits 40 cycles with code 3 applied, then runs one unbroken train
of 4-cycle injection slots: inj rises at cycle 0 and falls at cycle 2, and a hit counts when it
arrives before inj falls (it clocks its own flop, read through two synchroniser stages at the
next slot's first edge). Every code change is followed by one uncounted lead-in slot and four
counted ones, and the first step has two more lead-in slots, so every counted slot follows the
same injections. A step fires when at least three counted slots saw a hit, and each search
keeps the smallest firing code of its three steps. After three searches the rounded mean of
their codes is applied (a sum of 10 gives 3, 11 gives 4). When the mean is 7 a step at code 7
follows and range is set if it stays quiet; range is also set when the mean is 0. After done,
each rising strobe runs one slot. The search takes 230 cycles from reset release, or 250 with
the code-7 step.

| cycles after release | what runs |
|---|---|
| 0 to 1 | reset synchroniser |
| 2 to 41 | wait, code 3 |
| 42 to 49 | two warm-up slots |
| 50 to 229 | three searches of three steps, each a lead-in and four counted slots |
| 230 to 249 | the code-7 step, only when the mean is 7 |

The table is for the defaults. calib.sv takes the slot length SLOT_CYCLES (2, 3 or 4) and the
number of searches SEARCHES (1 to 6) as parameters, so that the search's timing can be chosen
with the model. The search then ends 42 + 2 S + 15 S K cycles after release, 5 S more with the
code-7 step, and elaboration refuses a pair that would pass 256 cycles, which leaves (4, 1 to 3),
(3, 1 to 4) and (2, 1 to 6). At 3 and 2 cycles the second synchroniser stage runs on the falling
clock edge, and inj is high for 200 and 100 ns. The mean is the nearest code, and a tie of an
even number of searches goes to the higher code (the lower threshold).

## How it works

The input device is a 16u/0.5u NMOS at 6.5 uA in weak inversion (gm 170 uS at tt). It folds into
a 10u/8u PMOS source in strong inversion (gm 38 uS, so its noise adds little), with its own gate
line pf, and a cascoded load of two nb units in series at 0.45 uA; the follower runs at 1.5 uA.
In the feedback, a balanced PMOS pair compares sfo with vlk. Each side is a diode over its input
device, so the pair takes twice the swing of a plain one. The vlk side feeds the input and the
sfo side feeds a 0.3u/4u mirror that sinks the same current from the input. A hit that switches
the pair over returns at the full tail current Ifb. A 1500 e injection moves sfo by only about
35 mV, inside the pair's linear range, and returns more slowly. The mirror is long for matching,
since a pair of minimum devices there set most of the threshold spread. Ifb is ibias/120 by an
exact ratio of unit stacks (8.1 nA at tt, 7.5 nA at ss_cold, 8.7 nA at ff_hot), so ff_hot no
longer pays in noise for ss_cold's pile-up margin. A slow transconductor holds sfo at vlk by
steering a 1:1 PMOS copy into the input, which sources the detector leakage (0 to about 50 nA)
and keeps the pair balanced. While rst_n is low and a power-on timer runs (11 to 14 us after the
supply ramp), a second pair with a hundred times wider sfo side sources up to 150 nA into the
input whenever the amplifier is stuck high with its input low, and the integrator's tail gets
about 12 nA more. With rst_n held as the port table asks, the timer rather than the reset
release ends that path, so the search starts on a settled channel. The noise terms are in the
noise document: at ff_hot the return current's shot noise (87 e), the input device (77 e), the
fold (52 e) and the leakage source (45 e) lead.

The AC coupling hangs din from the divider node dtop through 148 kohm, with a 1 pF MIM from sfo,
so the high-pass time constant is about 0.17 us. The trim is a chain of PMOS units at full gate
drive pinned at tap 4: a transistor loop holds the ten units above t4 at the drop of a copy of
ibias in an rppd, so one step is that drop over ten, a ratio of like devices whatever the PMOS
corner and the supply, and the loop's own offset only scales the steps about the middle. The
same reference current leaves t4 through the coarse rppd Rc into dtop, and a matched stack sinks
it there (0.07 nA left in dtop at tt, trim bench). A decoded switch picks the tap for dref and
carries no current, so the threshold falls with code by construction, and dref settles within
0.06 mV 400 ns after a four-step code change. The discriminator is a 10u/3u NMOS pair with a
mirror load, a clamp that keeps its first stage near the trip point, a current-limited second
stage and two inverters.

Thresholds are set and measured in electrons through the whole chain, in the search's own slot
train, never in static millivolts: at tt the coarse resistor puts the point halfway between
codes 3 and 4 at 1468 e (spread bench, tt), and the mean over the 40 mismatch samples is 1469 e.
Within the train a slot's pulses have not returned by the next edge, so din minus dref sits a
few mV below its rest at every counted slot. That offset is the same for every counted slot, so
the search and the thresholds that feed the spread figure see it alike, but a threshold for an
isolated hit differs from the one in the train.

The spread bench (`signoff sim signoff/channel.toml spread --samples 0`, a command bench in
scripts/spread.tcl) bisects code 3 by transient in a steady train and takes the other codes from
the trim taps at one operating point, divided by the sample's gain in the train. That gain is
the rise of din minus dref per electron from its level at rest, because every slot of a train
carries the same charge and leaves din lower by the next one, and dref follows din a little
through the discriminator's pair (about 12 uV/e at tt against 17 uV/e for din's own rise). The
bench refers the noise of din minus dref from .noise to charge by the same gain. A pulse run of
the same sample (an isolated 1500 e injection, then a 20000 e hit from the detector source)
gives the model its dynamics, and calib.sv then runs its search in Icarus against the model,
once with that noise on every injection and once without. The spread figures are the model's
thresholds at the codes it finds. The memory bench (the same script with -memory) compares the
first counted slot after a four-step code change with the fourth.

The model (model/, the model document) steps sfo by the injected charge over Cf and returns it
through a tanh of the pair, so a small pulse decays exponentially and a large one at the
constant return current, then high-passes it into din and compares din minus dref with the
applied code's trip level. The trip levels are set at load time so that the model's own slot
train fires exactly at the thresholds measured on transistors. The model bench (the same
script with -model) runs the model's noiseless search at each corner, bisects the whole pixel
at that code in a train that arrives there from four codes away, in a run of its own, and
prints both (model_match). It also bisects an isolated injection at that code on transistors
and in the model, which is the threshold a hit sees after the trim. The tot bench gives the
model's time over threshold from 2000 to 40000 e and checks three charges against the
transistor pixel.

Every MOS line carries its junction areas and perimeters (as, ad, ps, pd), computed with the
kit's own formulas for the finger count. Blocks that are not drawn keep their estimated wire
loads in one group at their end. csa and fbk carry none, because the core's LVS refuses ideal
elements, and every bench that reaches them simulates the extracted core.

## Layout

The amplifier core (csa with fbk) is one Magic cell drawn by layout/core.tcl from the kit's
sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators, with the device sizes in one table at the top
of the script and the wires drawn by the script on hand-assigned channel tracks. `make core` draws
it, runs `signoff run signoff/core.toml` (the kit's KLayout DRC, netgen LVS, capacitance
extraction and the core's supply current at three corners, and a planted fault, Cf's plates
swapped, that LVS must refuse), then `make typ` on the extraction. The layout document describes
the floor plan and the matching.

![amplifier core](doc/core_layout.png)

## Run time

Each bench run is one ngspice thread, and `signoff run` starts them side by side. The CPU time
of each run in the clean-clone `.ci/run` of revision f98833d, 8 cores, as the benches print it
(cpu_s) or as ngspice's runs take it:

| bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| model (search run, pulse run, two bisections of its own) | 277 | 268 | 266 |
| spread, corner run with the pulse run | 163 | 160 | 156 |
| tot (pulse run, three detector hits) | 52 | 52 | 48 |
| logic (no corners: Icarus benches, wall time from the run folder's file times) | 170 | | |
| flow (no corners: stock OpenROAD flow, DRC, OpenSTA; user and system time it prints) | 117 | | |

A spread mismatch sample takes 118 to 148 s of CPU, against the 20 s the plan aimed at, and
the 40 samples are most of the spec check's 23 minutes. The whole `.ci/run` took 29.0 minutes
of wall time and 181.6 minutes of CPU (`time .ci/run`: 180.6 user, 1.0 system). `make mc` took
about 70 minutes on 6 cores in the revision before. The clean-clone `.ci/run` of 671e5ba took
42.7 minutes of wall time and 257.4 minutes of CPU (256.0 user, 1.3 system), over the 30 minutes
and about 200 CPU-minutes aimed at (open list, ci-time); the per-bench table has not been taken
again since f98833d.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block: bias, csa, fbk, core, acc, trim, disc, inj, pixel |
| rtl/calib.sv | the calibration logic |
| model/ | the real-number model, one module a block (csa, acc, trim, disc, inj, pixel_model), and its harness around calib.sv |
| flow/ | the stock OpenROAD flow's configuration, constraints and driver for calib.sv |
| layout/ | the Magic script that draws the core, its bench for the core's own row, the picture generator |
| benches/ | plain ngspice decks, one a bench, and the configurations of the crossings and the mismatch run, which CI does not run |
| scripts/ | Tcl measurement scripts (meas.tcl), the spread, memory and model command bench (spread.tcl), the model's driver (model.tcl), the tot, logic and flow benches, the mismatch run's table, the datasheet generator |
| tests/ | tcltest tests of the scripts (tests/tcl), the logic testbenches (tests/rtl), test inputs and fault patches (tests/cases) |
| signoff/ | the configurations (channel, core), the locked limits and the open list (pending) |
| doc/ | datasheet, model, design review table, design failures, noise terms, layout, time over threshold, pile-up sweep, crossings, mismatch run |
