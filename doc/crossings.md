# Crossings

The channel is signed off at tt, ss_cold (ss, 1.08 V, 0 C, rppd and MIM wcs) and ff_hot (ff,
1.32 V, 70 C, rppd and MIM bcs). Those three move process, supply, temperature and passives
together, so we also run each block's shortest bench at the corners they leave out. The corners
are in benches/crossings.toml, which includes the channel configuration and adds five corners.
It lies outside signoff/ so that CI does not run it. `make crossings` runs all of them side by
side (30 runs, about an hour of CPU in all), into build/crossings. It exits non-zero while a
row misses at any of these corners, as the startup row does today.

| corner | devices | vdd (V) | temp (C) | rppd, MIM |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 70 | typical |
| ss_hot_high | ss | 1.32 | 70 | typical |
| ff_cold_high | ff | 1.32 | 0 | typical |
| ff_hot_rc_wcs | ff | 1.32 | 70 | wcs |
| ss_cold_rc_bcs | ss | 1.08 | 0 | bcs |

## Results

Every figure below comes from `signoff sim benches/crossings.toml BENCH --corner NAME`, one run
per bench and corner, on the revision before the sense mirror of the feedback grew to 0.3u/4u
and the trim's Rref and Rc changed. The crossings have not been run again since. The loop figures
are from the schematic without wiring, which the design failures document shows to be 20 to 30
degrees optimistic for the drawn core. The loop bench simulates csa and fbk as schematics. Every
other bench reaches the core through the pixel and simulates its extraction (capacitance only),
with the other blocks as schematics. Figures without a row are printed for comparison, and the
reference figures in that column are from `signoff sim signoff/channel.toml` runs of the same
bench at tt, ss_cold and ff_hot.

| bench | figure | row | ff_hot_low | ss_hot_high | ff_cold_high | ff_hot_rc_wcs | ss_cold_rc_bcs |
|---|---|---|---|---|---|---|---|
| loop | worst phase margin (deg) | stability, at least 60 | 67.8 met | 71.6 met | no figure, missed (61.8 in a scratch reading) | 64.5 met | 71.5 met |
| startup | settling after the ramp (us) | startup, at most 10 (open) | 11.4 missed | 11.2 missed | 11.6 missed | 99 missed (2000 e stays quiet) | 10.7 missed |
| trim | current left in dtop (nA) | trim_imbalance, within 1 | 0.19 met | -0.02 met | 0.53 met | 0.62 met | -0.02 met |
| trim | dref error 400 ns after a code change (mV) | dref_settle, at most 0.1 | 0.044 met | 0.034 met | 0.034 met | 0.059 met | 0.034 met |
| trim | dref at code 3 above dtop (mV) | none (17.2 to 18.4) | 20.5 | 17.3 | 19.1 | 22.5 | 14.1 |
| trim | step (mV) | none (1.37 to 1.40) | 1.57 | 1.33 | 1.47 | 1.72 | 1.13 |
| trim | disc static offset (mV) | none (-0.63 to 0.41) | -0.19 | 0.43 | -0.54 | -0.63 | 0.41 |
| noise | ENC (e rms) | enc, at most 200 | 160.6 met | 150.0 met | 135.0 met | 159.7 met | 132.8 met |
| noise | ENC (e rms) | enc_target, at most 100 (open) | missed | missed | missed | missed | missed |
| noise | gain at din (uV/e) | none | 13.8 | 14.0 | 15.0 | 13.9 | 14.5 |
| leakage | threshold shift, 0 to 20 nA (e) | leak_shift, at most 200 | 51.6 met | 47.3 met | 47.3 met | 55.9 met | 47.3 met |
| leakage | code-0 threshold at 0 nA (e) | none (2023 to 2087) | 2362 | 2065 | 2018 | 2504 | 1696 |
| pileup | 3500 e fires 1 us after 20000 e | pileup | fires, met | fires, met | fires, met | fires, met | fires, met |
| pileup | din undershoot before the 3500 e hit (mV) | none (40.1 to 41.2 at tt and ss_cold) | 24.2 | 59.8 | 26.2 | 24.7 | 45.0 |

The startup row is open at every sign-off corner too (signoff/pending), and so is the own noise
target, so their misses here are not new. Two cases are new. Both are in the design failures
document with their causes and proposed fixes.

The coarse threshold moves with the passives against the transistors. The isolated code-0
threshold spans 2023 to 2087 e over the three sign-off corners but 1696 to 2504 e over the
crossings, and dref at code 3 spans 17.2 to 18.4 mV against 14.1 to 22.5 mV. The reference
current is copied by narrow nmos units that run low at ss and high at ff, which offsets the rppd
corner only when ss comes with wcs passives and ff with bcs ones. At ff_hot_rc_wcs the startup
bench's closing 2000 e injection at code 3 stays quiet with 0 and 20 nA, although din and sfo
settle as they do at the other corners. The moves from tt, +443 e at ff_hot_rc_wcs and -365 e
at ss_cold_rc_bcs, take most of the trim's reach from the middle code (3.5 steps, about 285 e in
the slot train) or more, before any mismatch.

At ff_cold_high the loop bench's post script stops, so the stability row has no figure there.
The feedback loop at 20 nA starts 6 degrees past -180 at 1 kHz, and the trim's replica loop
has a pole pair in the right half plane of its opened loop near 40 kHz, through which the
script unwraps the phase to 421.8 degrees. Read from 10 kHz and 100 kHz in a scratch copy of the
script, the margins are 75.1 degrees (feedback loop, 20 nA) and 61.8 degrees (trim loop), so
the worst loop there is the trim's, against 67.7 degrees at tt. The trim bench at the same
corner settles within 0.034 mV after every code change, so the closed loop is stable.

## Whole channel at ff_hot_rc_wcs

The calibrate bench was run once, at ff_hot_rc_wcs, where the coarse threshold sits highest
(extracted core, `signoff sim benches/crossings.toml calibrate --corner ff_hot_rc_wcs`). The
search ends after 229 cycles at code 6, the sweep also finds code 6, range stays clear, a
2000 e hit fires and a 1000 e hit stays quiet. Power after calibration is 19.1 uW, where the
limit applies only at tt. So every calibrate row holds there, but the search lands one code
from the end of the trim, against code 4 at tt, and mismatch will push part of the samples
past it. Calibrate was not run at the other crossings, and spread and memory were not run at
any of them.
