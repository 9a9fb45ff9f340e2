# Drawn amplifier core

The amplifier core (csa with fbk) is one Magic cell, `core`, drawn by `layout/core.tcl` from the
kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. The script writes
`build/layout/core.gds`, which is never committed. `make layout` draws it, `make core` draws it,
signs it off alone with `signoff/core.toml` and then reruns `make typ` on its extraction, and
`make picture` renders `doc/core_layout.png` with `layout/picture.py`.

![core layout](core_layout.png)

## Floor plan

The core has two device rows with a wiring channel of 20 tracks between them. NMOS devices sit
in the row below the channel on the substrate, with a substrate tie strip along its bottom edge.
PMOS devices sit in the row above it. Neighbouring PMOS devices with the same bulk share one
n-well, which gets its own tie strip along its top edge, and wells of different nets are 2 um
apart. Each MIM capacitor sits in the NMOS row like a device. Every device has its channel-side
edge on one line, so a small device beside a tall one (xmcas is 8 um tall, xcz 11 um) still has
its pins next to the channel. The cell is 543 um by 46 um (24793 um2 by signoff's area figure).
Its width is set by the PMOS row, where the fold source (ten 8 um fingers), the constant sink's
33 um source, the integrator and its 40 um tail and the power-on timer's long sources lie end to
end.

From left to right the PMOS row holds the fold, the cascode xmcas, xmpt5 and xmps of the
electron pair, the input devices, the small pair with its tail, the rest of the electron pair's
tail, the constant sink's source xmcs, the hole pair, the leakage mirror's diode xmpd, the
integrator, the start-up devices and the power-on timer. The NMOS row holds Cf, the follower and
the cascoded load under xmcas, then xmin and the constant sink's copy xmco1/xmco2 under the
input devices, then the sink's diode stack and its MIM, the leakage control, the integrator's
mirror, the start-up devices and the timer's nmos devices with its MIM. The NMOS row is empty
under the fold, since none of its devices has to sit left of Cf.

Every device comes from the table at the top of the script: name, kind, total width, length,
fingers, row and the nets of its terminals. Devices are placed left to right in table order,
and blank lines in the table split it into blocks. The rows are aligned at one pair of anchors
(xmsf under xmcas): the row that reaches its anchor first gets a gap in front of the anchor's
block. Each generated cell is read back from its `.mag` file for its contacts, and the script
joins the fingers itself: gates on a metal1 bar on the channel side, drains on a metal2 bar
beyond them, sources on a metal1 bar on the far side. A device has three pins facing the channel,
the source at the left, the drain in the middle and the gate at the right, and a device listed
as mirrored has them the other way round. On a short device with one drain contact the drain
pin sits next to the gate pin, as far from the source as it gets.

The channel holds one metal3 track for each net, and nets whose spans do not overlap share a
track. NMOS pins come up to their track on metal2 and PMOS pins come down on metal4. The track
table in the script is written by hand. The lines that switch while the channel settles (rstb,
sub, porb and the timer's ka and kb) have tracks beside vss, away from fbs, bp, the integrator
and the references, because bp is held only by a 3 nA pull-up once the boost is off. su, which
switches only when the start-up path ends, keeps the track beside bp and fbs that rstb had. The
script prints every net's span into `build/layout/magic.log` and stops if two nets on one track
overlap. A gate pin or a well tie next to a pin of its own net is joined to it by a metal2 jog,
so the pair takes one wire into the channel (the integrator's well ties take the pins beside
them, for example).

## The input

Capacitance from in to ground costs little gain, but capacitance from in (or from cfb, which
the pixel joins to in) to any node that moves with sfo acts like more Cf. In scratch copies of
the noise deck at tt, 10 fF from in to ground took 0.6 % off the gain at din, while 0.5 fF from
in to out took 7 % off it. The nodes that move with sfo are out, sfo, fbs, and the common nodes
of the pairs whose gates are on fbs: cp, cs and bs (bs floats at rest and follows fbs through
the gate of the 32 um xmbs). On the first drawing in this floor plan, in carried 0.72 fF to
bs, 0.53 fF to cs, 0.43 fF to cp and 0.11 fF to fbs, and the gain at din came to 0.63 of the
schematic's (design failures document).

The input devices are therefore drawn so that these nodes never cross in's wiring:

| device | pins, left to right | how its other node leaves |
|---|---|---|
| xmpr (mirrored, drain and source swapped) | vhi, cp, in | cp to the left, to xmps and xmpt5 |
| xmleak (drain and source swapped) | in, vdd, npd | quiet nets only |
| xmbr (mirrored, in its own bs well) | vfr, in, bs | bs goes up its source column to the well's tie strip, and over the PMOS row on metal3 to the xmbs well |
| xmret (mirrored) | vlk, in, cs | cs to the right, to xmst2, xmdump and xmsn |
| xmin (drain and source swapped) | x, vss, in | x to the left, to xmcas and the fold |
| xmco1 | ko1, in, kd | quiet nets only |

in runs on the second track from the top, 20 um long, with vdd on the track below it. cp and cs
share the top track and end beyond in's two ends, and fbs has no pin within in's span. Where
the schematic's junction areas put the sensitive node on a device's inner contacts (xmin's x,
xmleak's in, xmfold's x), the drawn drain and source are swapped to match.

## The output

out connects Cf's top plate, the follower's gate and xmlcas's drain in the NMOS row to xmcas's
drain in the PMOS row. The three NMOS pins lie within 7 um under xmcas, and out runs on the
third track from the bottom. The follower output sfo runs on the tracks above and below it over
its length, as a bootstrapped shield: sfo follows out, so capacitance from out to sfo costs
about half as much gain as the same capacitance to ground. With the shield, out's coupling to
sfo grew from 0.4 to 1.3 fF and its coupling to vss fell by 0.45 fF, and the gain at din rose
by 0.5 % (scratch extraction and noise deck at tt).

Cf's top plate leaves on TopMetal1 to a TopVia1 pad 4.6 um clear of the bottom plate, and its
bottom plate leaves on a metal5 tab at the left. On a lone Cf extracted in Magic, the coupling
between the plates' wiring is 0.35 fF with the pad 0.6 um away and 0.26 fF at 4.6 um, and
0.13 fF of it is in the generated cell itself. It adds to Cf.

out's route is clear of the integrator's mirror node on, which lies at the far right of the
core. The dc feedback loop's return ratio now starts inside the loop script's window at every
corner.

## Matching

| group | arrangement |
|---|---|
| Cf and the input device | Cf sits with the follower and the load under xmcas, left of xmin, with its bottom plate (cfb) at its left end, away from out's pins |
| small pair | xmret, xmst2, xmdump and xmsn side by side in one well, sharing cs; xmret's unit and xmdump's five units are 0.5u/1u fingers of the same orientation |
| pair tails | each tail is a row of equal pt units in series: xmst1 and xmst2 in the small pair, xmmt1 to xmmt5 beside the hole pair, and xmpt5 beside xmps with xmpt1 to xmpt4 after the small pair |
| constant sink | xmco1/xmco2 and the diode stack xmcd1/xmcd2 are four 0.15u/20u devices in one row, with the MIM xckg at their end |
| integrator input pair | each device is drawn as two halves, common-centroid: xmoin, xmoref, then the diodes ABBA between two dummies in the os well, then xmoref, xmoin; each input half has its own well (oa or ob) |
| leakage source | xmleak sits among the input devices and its diode xmpd beside the hole pair, 150 um apart; their ratio only sets how far the integrator moves z |

The integrator's halves are parallel devices that LVS merges back into the schematic's 2u/4u
devices.

## Wiring capacitance

From `signoff extract signoff/core.toml core` on 65e77da (capacitance only, every coupling
counted in full):

| net | total | largest parts |
|---|---|---|
| in | 11.2 fF | 4.9 fF to vss, 2.7 fF to vdd, 0.68 fF to ko1, 0.58 fF to x; to nodes that follow sfo: 0.22 fF cp, 0.20 fF bs, 0.15 fF cs, 0.09 fF fbs |
| cfb | 1.3 fF | 1.1 fF to vss, 0.26 fF to out |
| out | 8.6 fF | 3.1 fF to vss, 1.3 fF to vdd, 1.3 fF to sfo, 0.83 fF to x, 0.65 fF to pcas |
| x | 19.5 fF | 8.5 fF to vdd, 4.2 fF to vss, 3.4 fF to pf, 0.83 fF to out |
| sfo | 6.5 fF | 2.8 fF to vss, 1.3 fF to out, 0.72 fF to vdd |
| fbs | 51.8 fF | 13.7 fF to vss, 6.8 fF to oa, 5.8 fF to bs, 5.1 fF to bp |
| cs | 7.3 fF | 2.5 fF to vdd, 2.1 fF to vss, 0.86 fF to st1, 0.81 fF to vlk |
| cp | 3.4 fF | 1.0 fF to vss, 0.78 fF to vdd, 0.42 fF to vhi |
| cm | 4.3 fF | 1.4 fF to vdd, 1.1 fF to vss, 0.54 fF to mt4 |
| kd | 36.1 fF | 26.8 fF to vss, 3.1 fF to fbs, 3.0 fF to kd1 |
| npd | 25.8 fF | 8.8 fF to pt, 7.9 fF to vlk, 4.5 fF to vss |
| on | 16.9 fF | 10.3 fF to vss, 1.8 fF to fbs, 1.8 fF to bd |
| whole core | 475 fF | |

cp misses its aim of 3 fF by 0.4 fF: its three pins are 9 um apart with the gates of xmpt5 and
xmpr between them. kd is heavy because its four 0.15u/20u devices put 80 um of gate contact and
88 um of track on it, next to the 13.5 fF of xckg. npd runs 150 um from xmleak to the leakage
control and xmpd. Both sit inside slow loops.

## Sign-off of the core alone

`signoff/core.toml` (kind analog) holds the core with the kit's KLayout DRC (one thread),
netgen LVS against `ip/core.sp` with `ip/csa.sp` and `ip/fbk.sp`, capacitance extraction, and
one row from `layout/core_bench.sp`: the core's own supply current at rest, with the bias block
and the coupling block as schematics, a 200 fF detector and 1 nA of leakage.

| check | result (signoff run signoff/core.toml in the clean-clone CI run of 61d8c3f) |
|---|---|
| drc | no errors |
| lvs | 72 devices and 17 ports match |
| pex | 722 fF of wiring, capacitance only |
| core_idd, tt | 8.54 uA (5 to 14 uA) |
| core_idd, ss_cold | 8.00 uA |
| core_idd, ff_hot | 9.09 uA |
| cf_plates_swapped fault | caught by lvs |

The corners come from the locked `signoff/core.limits.toml`, and the row lives in
`signoff/core.toml`.

## Effect on the channel

Runs of the channel configuration with the extracted core (`signoff sim signoff/channel.toml
loop noise pileup leakage -j 3` on eff1c0a, whose layout 65e77da draws unchanged), and the noise
bench on the schematic at tt (`--schematic`, same revision):

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise | gain at din, extracted core (uV/e) | 15.04 | 14.46 | 15.36 |
| noise | gain at din, schematic (uV/e) | 16.52 | | |
| noise | enc, extracted core (e rms) | 131.5 | 129.7 | 137.4 |
| noise | enc, schematic (e rms) | 136.2 | | |
| loop | worst margin of every loop, 0 and 20 nA (deg) | 71.9 | 73.3 | 71.2 |
| loop | dc feedback loop, 0 and 20 nA (deg) | 86.3, 82.4 | 86.6, 83.1 | 86.0, 81.9 |
| loop | Cf loop, 0 and 20 nA (deg) | 80.4, 80.4 | 78.6, 78.7 | 82.1, 82.0 |
| leakage | thr_shift_e (e) | 38.7 | 43.0 | 43.0 |
| pileup | fire_3500 (undershoot at din) | 1 (21.8 mV) | 1 (19.4 mV) | 1 (23.2 mV) |

The gain at din on the extracted core is 0.91 of the schematic's at tt, against a target of
0.95. Almost all of what is left is out's: with every coupling of out removed from the
extraction, a scratch copy of the noise deck gives the schematic's gain. The coupling between
Cf's plates' wiring (0.26 fF) costs about 4 %, and out's 8.4 fF to everything else about 5 %.
The three attempts are in the design failures document. The worst margin of the loop bench is
now the trim's replica loop. The amplifier's two loops have more than 78 degrees on the
extracted core.

## Layout fault

`tests/cases/cf_plates_swapped.patch` swaps Cf's two nets in the device table, so the capacitor
is drawn with its bottom plate on out. It is the [[fault]] of `signoff/core.toml`, rebuilt with
`make layout`, and LVS must refuse it. cfb has a track of its own below out's, so the swapped
drawing still builds.
