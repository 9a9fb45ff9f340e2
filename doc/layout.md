# Drawn amplifier core

The amplifier core (csa with fbk) is one Magic cell, `core`, drawn by `layout/core.tcl` from the
kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim generators. The script writes
`build/layout/core.gds`, which is never committed. `make layout` draws it, `make core` draws it,
signs it off alone with `signoff/core.toml` and then reruns `make typ` on its extraction, and
`make picture` renders `doc/core_layout.png` with `layout/picture.py`.

![core layout](core_layout.png)

## Floor plan

The core has two device rows with a wiring channel between them. NMOS devices sit in the row
below the channel on the substrate, with a substrate tie strip along its bottom edge. PMOS
devices sit in the row above it. Neighbouring PMOS devices with the same bulk share one n-well,
which gets its own tie strip along its top edge, and wells of different nets are 2 um apart.
Each MIM capacitor sits in the NMOS row like a device. The cell is 359 um by 43 um (15500 um2 by
signoff's area figure), most of the width being the PMOS row with the fold source (ten 8 um
fingers), the integrator and its 40 um tail.

Every device comes from the table at the top of the script: name, kind, total width, length,
fingers, row and the nets of its terminals. Devices are placed left to right in table order,
so a change of size is one line and a new device is one line plus its track. Each generated
cell is read back from its `.mag` file for its contacts, and the script then joins the fingers
itself: gates on a metal1 bar on the channel side, drains on a metal2 bar beyond it, sources on
a metal1 bar on the far side. A device therefore has three pins facing the channel (source at
the left, drain in the middle, gate at the right).

The channel holds one metal3 track for each net, and nets whose spans do not overlap share a
track. NMOS pins come up to their track on metal2 and PMOS pins come down on metal4, so no two
vertical wires can meet. The track table in the script is written by hand and the script stops
if two nets on one track overlap. Cf's bottom plate leaves on a metal5 tab and its top plate
on TopMetal1 to a TopVia1 beside the capacitor, and both are brought down to metal2 pins.

## Matching

| group | arrangement |
|---|---|
| Cf and the input device | Cf is placed directly beside xmin, with its bottom plate (cfb) on the input side of the gate pin |
| feedback pair | the two diodes share the cs well between two dummies; the return side (xmret, well rs) sits at the left and the sense side (xmsense, well ss) at the right, mirror-symmetric about the diodes |
| sense mirror | dummy, xmsink, xmdiode, dummy in one row |
| integrator input pair | each device is drawn as two halves, common-centroid: xmoin, xmoref, then the diodes ABBA between two dummies in the os well, then xmoref, xmoin; each input half has its own well (oa or ob) |
| leakage source | xmleak is placed beside its mirror diode xmpd |

The halves are parallel devices that LVS merges back into the schematic's 2u/4u devices. The
sense mirror is not common-centroid: each of its devices is one 0.3u/4u finger, so splitting
it needs two units a device in its schematic first. The feedback pair's
0.5 um devices were kept whole, because halves of 0.25 um would simulate differently from the
schematic's balanced pair.

## Input, output and sfo routes

The devices on in are grouped: xmin and xmsink in the NMOS row below xmleak, xmbr and xmret in
the PMOS row, with Cf beside xmin. The in track is 36 um long, has free tracks on both sides over
its length but for cfb's stub, and lies five tracks from out and six from sfo. sfo's and fbs's devices are all to
the right of the input group, and rst_n reaches only xmbe at the far right of the PMOS row.

Cf's bottom plate (cfb) and the gates that sense sfo in the feedback (fbs: xmsense, the start-up
pair's xmbs and the integrator's xmoin) are nets and pins of their own. The pixel joins cfb to in
and fbs to sfo, so the circuit is the same, but the loop bench can now open the Cf loop between
cfb and in and the dc feedback loop between sfo and fbs outside the cell, on the extracted core
with all its wiring. Before, both loops closed inside the cell and the bench had to run csa and
fbk as schematics, which hid the margin that the layout costs. cfb is a short stub one track
below in's left end, and fbs shares sfo's track to the right of the follower, so neither pin
lengthens the input route.

Wiring capacitance from `signoff extract signoff/core.toml core` on b398be3 (capacitance only,
every coupling counted in full):

| net | total | largest parts |
|---|---|---|
| in | 14.8 fF | 6.0 fF to vss, 1.4 fF to npd, 1.2 fF to x, 1.1 fF to rs |
| cfb | 3.0 fF | 1.2 fF to vss, 1.0 fF to in, 0.48 fF to out |
| out | 14.6 fF | 4.7 fF to vss, 2.8 fF to bd, 1.5 fF to x |
| sfo | 8.7 fF | 4.2 fF to vss, 2.7 fF to vdd |
| fbs | 29.3 fF | 11.8 fF to bs, 6.3 fF to vdd, 4.2 fF to vss |
| whole core | 450 fF | |

The 1.0 fF between cfb and in vanishes in the pixel, where the two are one net, so in and cfb
together carry about 15.8 fF there. The 0.48 fF between cfb and out is mostly the fringe of Cf's
top plate over its own bottom plate, which the kit's extraction counts as wiring. It adds to Cf.

## One cell, not two leaves

csa and fbk share in, sfo and a bias line, and the coupling between in and those nets is what
the layout has to get right. Drawn as one cell, all of it is extracted together. Two drawn
leaves in a parent would lose the wiring between them, because a listed parent hides its
children's layout and an unlisted parent is not extracted at all.

In `signoff/channel.toml`, core is therefore a listed cell with its layout and capacitance
extraction, and its schematic is `ip/core.sp` with `ip/csa.sp` and `ip/fbk.sp`. Every bench
that reaches the core simulates the extracted core, and signoff drops the copy of core that the
decks include from `ip/core.sp`. csa and fbk are not listed on their own. The loop bench
instantiates core directly and opens its loops at cfb and fbs.

## Sign-off of the core alone

`signoff/core.toml` (kind analog) holds the core with the kit's KLayout DRC (one thread),
netgen LVS against `ip/core.sp` with `ip/csa.sp` and `ip/fbk.sp`, capacitance extraction, and
one row from `layout/core_bench.sp`: the core's own supply current at rest, with the bias block
and the coupling block as schematics, a 200 fF detector and 1 nA of leakage.

| check | result (signoff run signoff/core.toml on b398be3) |
|---|---|
| drc | no errors |
| lvs | 41 devices and 15 ports match, shorted dummies dropped |
| pex | 450 fF of wiring, capacitance only |
| core_idd, tt | 8.50 uA (5 to 14 uA) |
| core_idd, ss_cold | 7.97 uA |
| core_idd, ff_hot | 9.01 uA |
| cf_plates_swapped fault | caught by lvs |

No locked `core.limits.toml` exists, so the corners and the row live in `signoff/core.toml`
itself. The lock check passes with a note that the configuration's limits are its own.

## Effect on the channel

Runs of the channel configuration with the extracted core (`signoff sim`, one bench and one
corner at a time), against the same netlists as schematics where a schematic run was made:

| bench | figure | corner | extracted core | schematic |
|---|---|---|---|---|
| noise | gain at din | tt | 14.4 uV/e | 18.0 uV/e |
| noise | enc | tt | 139 e rms | 130 e rms |
| calibrate | cal_cycles, code (sweep), power | tt | 186 cycles, 6 (6), 16.6 uW, works = 1 | |
| calibrate | cal_cycles, code (sweep) | ss_cold, ff_hot | 186, 6 (6); 186, 5 (5); 2000 e fires, 1000 e quiet | |
| leakage | thr_shift_e | tt, ss_cold, ff_hot | 43 e, 47 e, 47 e | |
| loop | dc feedback loop's margin, 0 and 20 nA (b398be3, 20 nA read from 100 kHz on the extraction) | tt | 44.9, 41.2 deg | 65.2, 64.9 deg |
| pileup | fire_3500 (undershoot at din) | tt, ss_cold, ff_hot | 1 (37 mV), 1 (38 mV), 1 (23 mV) | |

The gain at din falls by a fifth on the extraction. Removing parasitics one net at a time in
scratch copies of the noise bench (an earlier drawing, tt) put about 13 % of the gain each on
the capacitance of in and of out, and about 8 % on the coupling between them. The search
finds code 6 at tt, near the end of the trim range, because the coarse threshold is set in
electrons for the schematic's gain, so it must be set again for the extracted core's.

## Layout fault

`tests/cases/cf_plates_swapped.patch` swaps Cf's two nets in the device table, so the capacitor
is drawn with its bottom plate on out. It is the [[fault]] of `signoff/core.toml`, rebuilt with
`make layout`, and LVS must refuse it (top plate on cfb, bottom plate missing from cfb).
