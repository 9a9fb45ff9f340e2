# Pixel model

The real-number model stands in for the analog channel in chip simulations and in the benches
that need many searches, such as the spread over mismatch samples. It is plain SystemVerilog for
Icarus Verilog (`iverilog -g2012`, `timescale 1ns/1ps`) with the channel's own interface:

    module pixel_model (input logic inj, input logic [2:0] code, output logic hit);

The model follows the channel block by block, one module a file under model/: csa (the charge
amplifier with its constant-current return), acc (the AC coupling), trim (one trip level for
each code), disc (the comparison and the noise of each injection) and inj (the charge of each
inj edge). The top, pixel_model, reads the parameters, sets the trip levels, and steps the
chain every 1 ns, half a nanosecond off the integer grid, so that an input edge on a whole
nanosecond never races a sample. An inj edge is taken at the first sample after it.

## Equations

Every voltage is an excursion from rest.

| block | equation |
|---|---|
| inj | each rising inj edge puts charge_e electrons on the input, each falling edge the same charge of the other sign |
| csa | a charge Q steps sfo by gain_sfo_v_per_e times Q, then dv/dt = -slope tanh(v / (slope tau_f)) |
| acc | din is couple times sfo through a first-order high-pass of tau_hp |
| disc | dref follows din by follow, so din minus dref is (1 - follow) din |
| disc | hit is high while (din - dref) + leak_v_per_na (leak_na - 1 nA) + n noise_e g(code) exceeds trip(code) |
| trim | trip(code) is set at load time, see below |

Inside the feedback pair's linear range the return is exponential with tau_f. Far outside it
sfo falls at the constant slope, so the time sfo takes to come back grows linearly with charge.
The csa equation has an exact solution, sinh(v(t) / w) = sinh(v(0) / w) exp(-t / tau_f) with
w = slope tau_f, which the model uses directly (in log form once v / w passes 20, where sinh
would overflow). The high-pass is stepped with the midpoint rule, and a step of sfo passes to din
whole. The leakage term is counted from 1 nA because every threshold fed to the model is
measured with the benches' 1 nA.

A detector hit (`task detector_hit(input real electrons)`, called on the pixel_model instance)
steps sfo the same way at the next sample, with no opposite edge.

## Trip levels and noise

The thresholds that the model is given are those of the search's steady slot train: 400 ns
slots with inj high for 200 ns, a train that starts from rest 200 ns after time 0 with its code
held from the first slot, the fifth slot counted, and a hit counting when it comes before inj
falls. At load time the model runs that same train itself, in zero simulated time and on the
same sample grid, for each code's thr_train_e, and takes the peak of din minus dref in the
counted window as that code's trip level. The model's own train therefore fires at exactly the
given thresholds, whatever its other parameters, and the parameters decide how the threshold
moves for other histories, such as an isolated hit or the first slot after a code change.

The train is also run 25 e either side of each threshold. The slope of the peak there is the
model's train gain g(code) (about 12.6 uV/e at tt). At every rising inj edge and every detector
hit the model draws one Gaussian sample n from the file's seed (Box-Muller on Verilog's $random)
and adds n noise_e g(code) to din minus dref until the next draw, so noise_e is the rms noise of
one injection referred to charge in the train.

## Parameters

The file is named by the plusarg `+params=PATH`, or passed at time 0 to the task `load_params`
of the pixel_model instance, which also puts the model at rest. Each line holds one name and one value
in SI units, and `#` starts a comment. A missing, unknown or repeated key, a value that is not a
plain decimal number, or a seed that is not a whole count stops the simulation with `$fatal`.

| key | meaning | how it is measured on transistors |
|---|---|---|
| gain_sfo_v_per_e | sfo step per electron | peak of sfo after the 1500 e injection, over 1500 |
| tau_f_s | small-signal return | time from the injection's edge until sfo is back to 1/e of its peak |
| slope_v_per_s | large-signal return | time from the 20000 e hit until sfo is back to half its step |
| couple | share of sfo reaching din | peak of din over peak of sfo, 1500 e injection |
| tau_hp_s | high-pass at din | least-squares fit of din minus dref to (1 - follow) couple times the high-pass of sfo, from its peak after the 20000 e hit until it is back at rest |
| follow | share of din that dref follows | dref over din where din minus dref peaks, 1500 e injection |
| leak_v_per_na | shift of din minus dref per nA | operating points at 0 and 10 nA |
| leak_na | detector leakage (nA) | set by the bench |
| thr_train_e0 to thr_train_e7 | threshold of each code in the steady train (e) | spread bench |
| noise_e | rms noise per injection (e), 0 for none | spread bench, the noise of din minus dref over the train's gain |
| seed | seed of the noise | one per mismatch sample |
| charge_e | electrons of each inj edge | 1500 for the search |

tau_f and slope are solved together so that the model's own return takes exactly the two
measured times, since its small pulse is not quite linear and its large one has a tanh tail.

The measurements come from one pulse run of the whole pixel (`model::pulse_deck` and
`model::pulse_params` in scripts/model.tcl): the spread bench's parts (1 uA into ibias, vcal
through 1k, 200 fF detector with 1 nA, code 3, every input through 1k), an operating point with
the eight tap offsets, one 3.4 us transient with a 1500 e injection through the inj block at
0.3 us (inj high until 1.0 us) and a 20000 e hit from the detector source at 2.2 us, then
operating points at 0 and 10 nA. The 20 nA operating point does not converge at ss_cold and
falls back to a transient one, so the shift is taken from 10 nA. The run takes 16 to 23 s of
CPU with the extracted core. At the three corners it gave (tot bench, extracted core):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_sfo (uV/e) | 18.01 | 16.84 | 19.36 |
| tau_f (ns) | 247 | 242 | 249 |
| slope (mV/ns) | 0.309 | 0.186 | 0.528 |
| couple | 0.805 | 0.829 | 0.764 |
| tau_hp (ns) | 124 | 151 | 103 |
| follow | 0.104 | 0.116 | 0.106 |
| leak (uV/nA) | 0.000 | 0.000 | 0.000 |

## Harness

model/model_bench.sv puts rtl/calib.sv (default parameters) and the model on a 10 MHz clock, or
runs the model alone. It prints `name = number` lines and comments starting with `#`, and ends
with `$fatal` on any error. `model::build DIR` compiles it into DIR, and `model::run DIR PARAMS
MODE NAME VALUE ...` runs it and returns its figures, failing on a non-zero exit, an unexpected
line or a missing figure.

| mode | what it runs | figures |
|---|---|---|
| `+mode=search` | reset for five cycles, released on a falling clock edge, then calib.sv's search with the file's noise | code, range, cycles (rising edges from release up to the one that sets done; more than 400 fails) |
| `+mode=train +code=C` | bisection of charge_e (18 steps from 0 to 10000 e, both ends checked) in the steady train, noiseless | thr_e, trip_mv, train_gain_uv_per_e |
| `+mode=first +code=C` | the same in the train of the found check: three slots at the code four away, the change on the lead-in slot, the next slot counted | as train |
| `+mode=iso +code=C` | an isolated injection from rest, a hit counting within 400 ns of the edge | as train |
| `+mode=tot +code=C +charges=E1,E2` | detector hits from rest, one at a time, until hit has stayed low for 2 us | tot_ns_0, tot_ns_1, ... (time hit is high; 0 when it never fires) |

The train mode returns the file's thresholds within the bisection's step of 0.02 e. Because dref follows at
once, the first mode gives the same threshold as the train, and a search takes 230 cycles (250
with the code-7 step). With thresholds from the tap offsets (below), the model's isolated
threshold at code 3 is 31 e below its train threshold at tt, 73 e below at ss_cold and 4 e above
at ff_hot.

## Time over threshold

The tot bench (`tclsh scripts/tot.tcl`, a command bench of the channel) runs the pulse run, feeds
the model, sweeps its time over threshold at code 3 from 2000 to 40000 e in steps of 1000 e, and
checks 5000, 20000 and 40000 e against the transistor pixel with the extracted core, whose hits
come from the detector source 2.5 us apart in one 7.5 us transient. Bisecting eight codes would
take minutes, so the bench gives the model thresholds from the pulse run's tap offsets: each
code's offset of its tap over din at the operating point, divided by the model's train gain
(its trip over its threshold at code 3, from one train run with all thresholds at 1500 e). This
assumes that the discriminator trips where din meets dref, which leaves out its dynamic offset,
so these thresholds sit about 260 e below the spread bench's bisected ones (the point between
codes 3 and 4 is 1206 e here at tt, against 1468 e in the spread bench). They serve the ToT sweep only.

The resolution figure `bits` is log2 of the number of distinct 10 MHz counts, floor(ToT / 100
ns), over the sweep. The specification's stretch asks for 4 bits from 2000 to 40000 e.

| figure (tot bench, extracted core) | tt | ss_cold | ff_hot |
|---|---|---|---|
| bits | 2.00 | 2.32 | 1.58 |
| ToT at 2000 and 40000 e, model (ns) | 40, 315 | 46, 403 | 34, 244 |
| ToT at 5000, 20000 and 40000 e, transistors (ns) | 194, 323, 394 | 192, 331, 408 | 198, 260, 266 |
| largest model minus transistors (ns) | 88 | 61 | 109 |
| ngspice CPU time of the bench (s) | 52 | 46 | 38 |

The time over threshold does not grow linearly with charge at din, on the transistors or on
the model. The high-pass at din, and dref riding up on dtop, end the hit long before sfo is
back: after 20000 e at tt hit falls 353 ns after the charge arrives, while sfo is still about
260 mV up. So
ToT grows roughly with the logarithm of charge, and at ff_hot 40000 e gives only 6 ns more than
20000 e. Only the return at sfo is linear. A ToT of 4 bits needs a longer high-pass or a
comparison on sfo.

## What the model leaves out

These explain most of the ToT error, which is largest at small charges:

- The amplifier's rise. sfo reaches its peak 40 to 100 ns after a hit on transistors and steps
  at once in the model, so din minus dref starts to fall earlier in the model.
- The discriminator's delays. On transistors hit rises about 25 ns after din minus dref crosses
  the trip level and falls about 50 ns after it crosses back (20000 e, tt). Together with the
  rise this puts the model 60 to 110 ns short at 5000 e.
- dref's lagging follow. dref rides on dtop, which integrates the current of din's feed resistor,
  so it follows a large hit by over 100 mV a few hundred ns later, while the model's dref follows
  din at once by about a tenth. tau_hp, fitted on din minus dref, takes up part of it.
- The loop's ringing. After an injection sfo undershoots by about a quarter of its peak (the
  drawn loop's margin), where the model returns exponentially, so the train's residue in the
  model differs from the transistors'.
- Clipping of sfo (about 0.42 V above rest at tt) and the slow start of the large-signal return.
- Settling of dref after a code change, and the start-up and reset of the channel. The model is
  at rest from time 0.

## Running it

The model is built and run by the scripts, and `make tot-sweep` writes the ToT sweep document
and doc/tot.png from the tot bench at the three corners. To run one mode by hand:

    iverilog -g2012 -o build/model/model.vvp model/*.sv rtl/calib.sv
    vvp -n build/model/model.vvp +params=tests/cases/model_good.params +mode=search

The tcltests (tests/tcl/model.test, tests/tcl/tot.test) check the measurements on synthetic
waveforms made by the model's own equations, the parameter file's errors, and the model against
closed-form answers: the train's thresholds, a held step's ToT (tau_hp ln of peak over trip), and
the constant-current return's ToT.
