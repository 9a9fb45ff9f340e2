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
`signoff run signoff/channel.toml` run of this revision, corners tt (1.2 V, 27 C), ss_cold
(1.08 V, 0 C) and ff_hot (1.32 V, 70 C). Rows not met are listed in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trim search length (cycles) | at most 256 | 159 | 159 | 159 | met |
| search code minus sweep code | 0 | 0 (code 3) | 0 (code 4) | 0 (code 3) | met |
| 2000 e hit fires after trim | fires | fires | fires | fires | met |
| 1000 e hit stays quiet after trim | quiet | quiet | quiet | quiet | met |
| power after trim, clock stopped (uW) | at most 20 | 16.9 | | | met (tt only) |
| works at typical | 1 | 1 | | | met |
| ENC, 200 fF, 1 nA, from .noise (e rms) | at most 200 | 184 | 176 | 190 | met; stretch 120 missed |
| threshold shift 0 to 20 nA (e) | at most 200 | 0 | 4 | 13 | met |
| 3500 e hit 1 us after 20000 e | fires | fires | fires | fires | met |
| phase margin, worst loop, 0 and 20 nA (deg) | at least 60 | 77.3 | 80.6 | 63.3 | met |
| settling after a supply ramp (us) | at most 10 | 12.9 | no fire at 20 nA | 12.8 | open |
| trimmed spread, model match, logic, flow | | | | | not built yet |

The per-code threshold bench (not a row yet) gave, at tt, 1685 e at code 0 down to 1329 e at
code 7, a mean step of 51 e (the plan aimed at 55 to 75 e) and 16.3 uV per electron at din,
with codes 3 and 4 at 1538 e and 1488 e (`signoff sim signoff/channel.toml threshold --corner
tt`). Over the corners (`signoff sim signoff/channel.toml threshold`) the point between
codes 3 and 4 moves to 1641 e at ss_cold and 1425 e at ff_hot, and the mean step is 48 e and
57 e. In the calibrate bench the search ends at code 3 at tt, one code lower than these
single-injection thresholds suggest, because an injection slot shifts the next one's
threshold by 40 to 90 e (design review, N1).

## Tools

The project needs `signoff`, the sign-off command installed on the design machines; only a run
that ends in SIGNOFF PASS is signed off. It also needs ngspice 45 with the kit's OSDI models,
Icarus Verilog 13 (also inside ngspice through d_cosim), tclsh 8.6 with tcltest, and the IHP
SG13G2 kit under `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make typ` | the whole channel at typical: reset, trim search, code sweep, test hits, power |
| `make test` | builds the logic, runs the Tcl and logic tests, then `signoff run` on every configuration in signoff/ and prints the open list |
| `make corners` | every bench at the three corners |
| `make mc` | the per-code threshold bench over 40 fixed-seed mismatch samples |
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
| code2..code0 | in | trim code; 0 is the highest threshold |
| hit | out | high while din is above dref |

calib.sv has clk, rst_n (asynchronous, active low), hit and strobe in, and inj, code[2:0], done
and range out. Each search step settles 4 cycles, then runs four 12-cycle injection slots and
counts a fire when at least three slots saw a hit. A fourth step at code 7 sets range when it
stays quiet. After done, each rising strobe runs one slot. The search takes 159 cycles, or 211
when it ends at code 7.

## How it works

The input device is a 16u/0.5u NMOS at 6 uA in weak inversion, folded into a PMOS cascode with a
cascoded NMOS load; the follower runs at 1.5 uA. In the feedback, a PMOS pair compares sfo with
vfr. Its vfr side feeds the input and its sfo side feeds a fast mirror that sinks the same
current from the input, so a hit returns at a constant current of about 1.6 times the 5.6 nA
tail (about 9 nA at tt). A slow transconductor (1 nA tail, 150 fF) holds sfo at vlk, 47 mV
under vfr, by steering a PMOS source into the input, which sources the leakage and keeps the
pair near a 4:1 split whatever the leakage. In dc operating points of the core it sources
50 nA at tt and ss_cold, but tops out near 43 nA at ff_hot (open). While the input sits far below its working point (supply ramp, a
step of leakage), a scaled copy of the input device raises a flag that charges the input and
speeds the integrator up.

The AC coupling hangs din from the divider node dtop through 278 kohm, with a 0.52 pF MIM from
sfo, so the high-pass time constant is about 0.17 us. The trim puts Itr (about 58 nA from a
stack of NMOS units) through a coarse rppd and seven PMOS steps above dtop; a decoded switch
picks the tap for dref, and the switches carry no current, so the threshold falls with code by
construction. The discriminator is a 10u/3u NMOS pair with a mirror load, a clamp that keeps its
first stage near the trip point, a current-limited second stage and two inverters.

Thresholds are set and measured in electrons through the whole chain, never in static
millivolts: at tt the coarse resistor puts codes 3 and 4 on either side of 1500 e.

## Layout of the repository

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block: bias, csa, fbk, core, acc, trim, disc, inj, pixel |
| rtl/calib.sv | the calibration logic |
| benches/ | plain ngspice decks, one a bench |
| scripts/ | Tcl measurement scripts (meas.tcl) and command benches |
| tests/ | tcltest tests of the scripts (tests/tcl), the logic testbench (tests/rtl), test inputs (tests/cases) |
| signoff/ | the configuration, the locked limits and the open list (pending) |
| doc/ | design review table, design failures |
