Design review
=============

The plan was reviewed before design work, and a second set of cases came in later. Each row
gives the failing case, its severity, what we changed (or why nothing yet) and the run that
now covers it. R1 to R15 follow the plan review's order, C1 to C3 are the second review's
cases, N1 to N7 are faults we found ourselves, R16 to R25 come from the review of the first
cut and of the plan's second revision, R26 to R33 from the review of the drawn and
extracted second revision, R34 to R38 from the review of the plan's third revision, and S1 to
S8 from one reviewer who read only the specification and the split return's plan (the feedback
document) and worked its cases with first-order models and single-device operating points, and
P1 from one reviewer of the power-on timer's plan.
Figures name their run; "full run" is
``signoff run signoff/channel.toml`` of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1500 e gives only about 24 mV at din, because the feedback decays the pulse and the
       follower gain is below one. A threshold set in static millivolts would leave no code
       firing at 1500 e.
     - high
     - Thresholds are budgeted and measured in electrons, by injection through the whole
       chain. The coarse offset was set from the transient thresholds, not from dc.
     - threshold bench (per-code thresholds at each corner), calibrate bench (works_typ)
   * - R2
     - With tau_HP of 0.5 us and a 5 nA return, the undershoot 1 us after 20000 e is about
       2800 e and a 3500 e hit cannot cross the code-0 threshold.
     - high
     - tau_HP is about 0.17 us and a hit returns at about 9.6 nA at tt. The closed-form sweep
       (the pile-up sweep document) gives under 200 e of undershoot there, against 860 e at
       5 nA.
     - pileup bench at code 0, every corner; make pileup-sweep
   * - R3
     - Electron leakage flows out of the input like the signal, so the feedback must source
       it. A sinking feedback, or a bench source of the wrong sign, passes at 0 nA and rails
       the amplifier at 20 nA.
     - high
     - The feedback sources the leakage through its integrator and leakage source, 0 to 50 nA
       at every corner in operating points of the pixel (scratch runs; the 50 nA case is not
       in CI). Every bench draws leakage and hit current out of the pad.
     - leakage bench at 0 and 20 nA, which prints hit_moves_sfo_up (1 at every corner in the
       full run)
   * - R4
     - The startup row cannot fail on din alone: the divider holds din at its baseline even
       with the amplifier stuck at a rail.
     - medium
     - The settling time is the later of din (1 mV) and sfo (5 mV), and each run ends with a
       2000 e injection that must fire, else the run counts as never settled.
     - startup bench at 0 and 20 nA (a copy with the folded cascode off gave 99 us and no
       fire at tt, scratch run). The stuck_amplifier fault is judged on the pileup row,
       because the startup row is open on the clean design (11.1 to 11.4 us with 20 nA)
   * - R5
     - Bisecting every code of 40 samples by transient is thousands of transients and
       overruns CI.
     - medium
     - One code is bisected per sample (seven transients in one ngspice run) and the others
       follow from the trim taps at one operating point, scaled by that sample's gain. A
       sample still takes 31 to 43 s of CPU over the corners, against the 20 s aimed at,
       because each transient solves its own operating point. The comparison with full
       bisection is an option of the script (-all); its recorded run is not made yet.
     - threshold bench (prints cpu_s); open list (threshold-cpu)
   * - R6
     - Three search steps never try code 7 alone, so "only code 7 fires" and "nothing fires"
       both end at 7 with the same range flag.
     - low
     - A fourth step at code 7 runs only when the search ends there, and sets range when it
       stays quiet; range is also set when the search ends at code 0. Slots are 12 cycles
       and the code changes in the last slot's recovery: 186 cycles, 234 for the code-7 case.
     - logic testbench (tests/rtl); calibrate bench prints search_slots (12) and range_flag
   * - R7
     - The feedback only sources. The reverse edge of every injection puts 1500 e of holes on
       the input that nothing returns, so the next hit depends on injection history.
     - high
     - The feedback pair is balanced, so charge of either sign returns at Ifb (9.7 and 9.5 nA
       in a scratch run of the pair at tt); the integrator adds the leakage.
     - leakage bench (din and sfo 0.6 us after a whole slot's reverse edge, 0 and 20 nA);
       calibrate bench (baseline_mv before every slot). Open at ff_hot with 20 nA and at
       ss_cold's first slots (N1, open list)
   * - R8
     - After the supply ramp the input sits near 0 V, and lifting 240 fF on nA takes longer
       than 10 us, or forever with 20 nA of leakage.
     - high
     - While rst_n is low, a start-up pair sources up to 150 nA into the input whenever the
       amplifier is stuck high, and boosts the integrator once it leaves the rail. rst_n
       comes 6 us after the ramp and the logic waits 40 cycles.
     - startup row at every corner (9.1, 10.6 and 9.0 us in the full run; open at ss_cold);
       cal_cycles
   * - R9
     - A bare PMOS trim resistor moves 3x with supply and 10x over corners, so the step would
       span 24 to 740 e.
     - high
     - The trim is one chain of nineteen like PMOS units at full gate drive. A loop holds the
       whole chain at a reference drop (a copy of ibias in an rppd), so a step is that drop
       over nineteen: 81.6, 82.0 and 82.5 e at tt, ss_cold and ff_hot.
     - threshold bench at every corner; make supply (step at 1.08, 1.2 and 1.32 V at tt)
   * - R10
     - With a 55 e step and 150 e of drift a quarter of the samples find no firing code, and
       the pair alone gives 62.5 e of raw spread.
     - medium
     - Step about 82 e (range 574 e), mid-code drift +84 and -57 e over the corners. The
       untrimmed spread is 140 e rms over 40 samples (make mc), far above its 75 e budget,
       so some samples fall outside the trim range and this row stays open.
     - threshold bench (thr_raw_e, step_e); make mc; open list (untrimmed-spread)
   * - R11
     - Transients are noiseless, so every decision is 4 of 4 or 0 of 4; with noise the
       trimmed spread grows to about half the ENC.
     - medium
     - The model must run the search with seeded per-injection noise at the corner's ENC. Not
       built yet.
     - open list (model)
   * - R12
     - Itr taken from dtop, a divider tap, drops 50 to 100 mV there and moves the threshold by
       about 1350 e with supply.
     - high
     - The trim sources and sinks its currents itself, with a matched sink for the reference
       current at dtop (0.5 nA of imbalance at tt, 1.3 nA at ff_hot in scratch operating
       points). din and dref share dtop, so supply cancels.
     - make supply; calibrate rows at every corner; open list (trim-imbalance)
   * - R13
     - A 1 MOhm divider and a 1 mV pair load din with 150 fF or more, so a 0.9 ratio needs
       1.4 to 1.8 pF and tau_HP reaches 1 us.
     - high
     - Cac 0.52 pF into din, fed from dtop through 278 kOhm: tau_HP about 0.17 us.
     - pileup row; power row
   * - R14
     - The first noise estimate left out the feedback's own current noise; expect 150 to
       190 e at ff_hot.
     - medium
     - Noise is the thinnest margin: 164, 156 and 188 e in the full run. The 120 e stretch is
       missed.
     - noise bench at every corner
   * - R15
     - The calibrate bench (about 80 us) and 40 threshold samples overrun 30 minutes if run
       one after another.
     - low
     - Corners and samples run side by side; the sweep and the search share one deck run. CPU
       per bench is in the README.
     - CI time (make test 7 to 9 minutes on 8 cores)
   * - C1
     - Noise during the search: with 110 e of noise and a 65 e step, one 1500 e injection
       near the boundary fires with a probability between 0 and 1, so the search lands on
       codes 3 to 6 and adds about 61 e rms. Transients are silent, so the spread row would
       only see quantisation.
     - high
     - The spread bench runs calib.sv's three searches in Icarus against the model, with the
       noise of din minus dref referred to charge on every injection (140 to 176 e in the
       train): 52.5 e rms over 40 samples, 26.2 e without noise. The slot length and number of
       searches are parameters of calib.sv, to be chosen with the model.
     - spread bench (spread_trimmed, thr_quiet_e); open list (spread_trimmed)
   * - C2
     - Start-up is checked without leakage, so calibration can start while 20 nA holds the
       amplifier saturated.
     - high
     - The startup bench runs at 0 and 20 nA, with reset released 6 us after the ramp, and
       reports the later settling.
     - startup bench; row open at ss_cold
   * - C3
     - model_match compares the model with the same dref estimate it was fed, so the error
       is zero by construction.
     - medium
     - The model is fed from a bisection at one code, and the model bench bisects the whole
       pixel at the model's code in a train of its own, in a separate run: 9.4, 3.1 and
       15.6 e at tt, ss_cold and ff_hot.
     - model bench (model_match)
   * - N1
     - An injection slot leaves din off its baseline when the next slot starts 0.6 us after
       the reverse edge. With the first cut's 4:1 pair this was 1.3 to 2 mV (40 to 90 e).
     - medium
     - The balanced pair brought it to 0.4 to 0.6 mV at 0 nA. At ff_hot with 20 nA din is
       still 1.2 mV off (leakage bench), and at ss_cold the first search slots come while
       din still settles from start-up (1.5 mV, calibrate bench).
     - leakage bench, calibrate bench (baseline_mv); open list (baseline)
   * - N2
     - A supply ramp leaves the amplifier saturated until the input reaches its working
       point on nA currents, and the leakage integrator is slow by design.
     - high
     - See R8. Fourteen start-up variants are recorded in the design failures document. At
       ss_cold the last millivolts now come from dtop, which settles late while the trim's
       replica loop comes up.
     - startup bench; row open at ss_cold
   * - N3
     - The feedback loop's margin fell to 57 degrees at ff_hot with 20 nA, where the pair
       current was 40 % above typical and the follower drove 0.52 pF.
     - medium
     - Follower at 1.5 uA, the feedback tail copied with units of pb's own size, minimum
       mirror devices: 71 degrees at ff_hot in the full run. With the drawn core's
       capacitances lumped into scratch copies and the 0.3u/4u mirror that matching needs,
       the margin is 36.9 to 39.6 degrees; the fix changes the feedback's architecture and
       is open.
     - loop bench (without wiring); open in the pending list
   * - N4
     - The AC coupling, divider and trim take several thousand um^2 of rppd and MIM, more
       than a pixel-pitch budget would allow.
     - medium
     - None yet; these blocks are not drawn in this revision.
     - none yet
   * - N5
     - If the integrator node is pushed up (a kick of 0.5 us in a scratch run of the first
       cut), the leakage source overfeeds the input and the channel needs about 30 us to
       come back.
     - medium
     - None yet; not rerun on the balanced feedback.
     - none yet
   * - N6
     - A code change of four steps settles within 2 mV after 0.4 us at ss_cold (scratch run
       of the trim), and the logic changes the code 0.5 us before the next slot.
     - medium
     - None yet. The search and the sweep agree at every corner in the full run, with the
       sweep's code changes in the same place as the search's.
     - calibrate bench (code_error)
   * - N7
     - A 50 us supply ramp, ibias rising, rst_n 21 us later, tt, 1 nA: search 5, sweep 4
       (scratch run, extracted core of 2c0050d).
     - medium
     - The datasheet limits the ramp to 1 us.
     - none; benches ramp in 1 us
   * - R16
     - The search sees the channel's noise. At 164 e of ENC one 3-of-4 search leaves about 80 e
       rms of trimmed spread, while the first cut printed only the noiseless rule's 28.6 e.
     - high
     - Three complete searches in one train of 400 ns slots, and the rounded mean of their
       codes (rtl/calib.sv). The spread bench runs them against each sample's own ENC with
       seeded noise per injection. A Tcl Monte Carlo of the same search code (2000 pixels,
       60 e raw spread, 85 e step) gives 24.6, 31.6, 37.3, 40.7 and 44.5 e at ENC 0, 50, 80,
       100 and 120 e, so ENC must come near 100 e for 40 e. The core's ENC is now 130, 125 and
       144 e on the schematic and 136 to 157 e on the extracted core, so the row stays open.
     - spread bench (thr_trim_e, enc_e); tests/rtl (rounding both ways, code-7 check,
       cycles within 256); own row enc_target
   * - R17
     - Slot memory: the first slot of a code stays quiet and the next three fire, so a model
       fed from isolated injections misses the channel by 40 to 90 e.
     - high
     - Every code change is followed by one uncounted lead-in slot in an unbroken train, and
       the first search step gets two more, so every counted slot follows identical
       injections. The spread bench bisects in a steady train at the counted slot's place,
       and the memory bench compares the first counted slot after a four-step change with the
       fourth. On the first-cut trim this was 132 e at tt, from dref settling 2 mV late; the
       trim's dref capacitor is gone and dref settles within 0.05 mV in 400 ns (trim bench).
     - memory bench (own row slot_memory); spread bench (own row found_check)
   * - R18
     - Raw spread of 140 e rms at tt against a trim range of plus or minus 287 e, so samples
       fall outside the range.
     - high
     - The trim chain is pinned at code 4, so the replica loop's offset scales only the step,
       and the discriminator's tail and second-stage sink are longer. The threshold bench gave
       130 e rms at tt over 40 samples on the schematic core; the pulse-level disc offset
       (79 to 88 e) and the nb reference device dominate, so the row stays open.
     - spread bench (own rows raw_spread and in_range)
   * - R19
     - The din band is not shaped, the fold source's gm is 141 uS beside the input device's
       184 uS, and the input sees the shot noise of about 30 nA.
     - medium
     - Fold source 10u/8u in strong inversion (38 uS), load current halved, Ifb an exact
       ibias/120 ratio (7.5 to 8.7 nA), sense mirror and leakage source rebalanced (4.1 nA
       each side at tt). The noise terms are in the noise document, from one-contributor runs
       at ff_hot.
     - noise bench at every corner
   * - R20
     - The trim's replica loop has no stability figure, and an earlier version rang after a
       ramp.
     - medium
     - The loop bench opens the replica loop at the trim's top and sense ports and the
       stability figure is the worst of all six margins. The replica loop has 66.7 to 69.9
       degrees; the dc feedback loop is now the worst, and on the drawn core it is open (see N3).
     - loop bench, stability row
   * - R21
     - A shaping pole slower than the feedback's decay eats the peak and raises the offset and
       step in electrons.
     - high
     - No pole was added. Output capacitance (10 to 70 fF) and poles at din (100 and
       200 kohm) were run and each cost more gain than it saved noise; they are recorded in
       the design failures document.
     - noise bench (gain_uv_per_e); spread bench (step_e)
   * - R22
     - Short slots leave a tail in the AC coupling that moves the next threshold by 37 to
       205 e while din sits within a fraction of a millivolt of rest.
     - high
     - The train makes that tail the same for every counted slot (about 1.3 mV below rest at
       400 ns after a forward edge, 76 e, in a scratch run at tt), and thresholds are measured
       in electrons in the train, not as a millivolt check.
     - memory bench; calibrate bench (train_mv, din before every later slot against the
       fourth)
   * - R23
     - Ifb of 5 nA at ss_cold with a shaping pole fails pile-up.
     - high
     - Ifb is 7.5 nA at ss_cold, no pole is added, and the pile-up sweep now includes a pole
       and prints the late hit's apparent charge.
     - pileup row at every corner; make pileup-sweep
   * - R24
     - With longer shaping the leakage and feedback noise terms grow and the slow loop's own
       noise was not counted.
     - medium
     - Every term, the slow loop included (7 e), is measured at ff_hot with the chosen
       shaping in the noise document.
     - noise bench; noise document
   * - R25
     - Bisecting all eight codes in slot timing costs 290 to 360 s of CPU a sample.
     - medium
     - One code is bisected in the train and the others follow from the tap offsets scaled by
       the sample's gain. The spread bench prints cpu_s: about 120 s a mismatch sample and
       280 s a corner run, which adds a bisection of the searched code.
     - spread bench (cpu_s)
   * - R26
     - With 20 nA of detector leakage the search ends one code above the sweep at tt and
       ss_cold, because din sits 2.5 and 6.3 mV off rest before the first slot; start-up with
       20 nA takes 11.1 to 11.3 us.
     - high
     - A calibrate bench with 20 nA of its own (calibrate_leak, rows cal_code_leak and
       cal_baseline_leak) traced the offset to the leakage integrator, still settling with a
       time constant of 5.5 to 7.8 us at the first slot, and to dtop, which every move of sfo
       pushes through Cac. The integrator's tail is now boosted while rst_n is low and the
       baseline divider runs at 1.8 uA. On the schematic the search equals the sweep at every
       corner with din within 0.26 to 1.04 mV of rest; on the extracted core the search is one
       code high at ss_cold and din is 1.05 to 3.86 mV off, so both rows stay open.
     - calibrate_leak bench, every corner (cal_code_leak, cal_baseline_leak); startup row
   * - R27
     - The stability row is met only on csa and fbk without wiring; the drawn loop has 37 to 40
       degrees and the extracted core peaks 4.3 dB at 1.26 MHz.
     - high
     - The core has pins of its own for Cf's bottom plate (cfb) and the feedback's sense input
       (fbs), joined in the pixel, and the loop bench opens both loops there on the extracted
       core; csa and fbk left the channel's cells. That bench first measured the old feedback
       drawn: 41.2 to 47.1 degrees. The feedback was then split (feedback document), so that
       its only loop node is the small pair's common source, driven by about twenty times the
       loop's transconductance; 71.3 to 83.4 degrees on the schematic.
     - loop bench on the extracted core, every corner, 0 and 20 nA (stability)
   * - R28
     - Three noisy searches leave 66.7 e of trimmed spread, because the noise per injection in
       the train is 140 to 176 e and the train keeps 0.8 of an isolated hit's gain.
     - high
     - The search runs in calib.sv against the real-number model, with the train's noise on
       every injection, and calib.sv takes the slot length and the number of searches as
       parameters. The return is split (feedback document): its idle current at the input is
       2.1 nA and a 3 nA sink against the old 2q times 16 nA, which took ENC at ff_hot from
       164 to about 134 e on the extracted core; the series terms now lead. The choice of
       timing is open.
     - spread bench through the model (spread_trimmed, thr_quiet_e beside it); enc_target
   * - R29
     - The threshold that isolated hits see after the trim was estimated from the train's
       offset, and runs of the calibrate bench with other test levels showed the estimate wrong
       in size and sign.
     - medium
     - The model bench bisects an isolated injection on transistors at the model's code and
       prints it beside the model's own figure and the train's threshold. Keeping it within
       100 e of 1500 e is open with the search's timing.
     - model bench (thr_iso_e, thr_iso_transistor_e, iso_minus_train_e); datasheet
   * - R30
     - Extraction costs a fifth of the gain at din (17.6 to 14.4 uV/e), because the core is
       one long row and the input net spans the fold.
     - medium
     - The core is drawn again around its input (layout document): the input device, Cf, the
       return, the sink and the leakage source sit at one cluster, and no node that follows sfo
       crosses the input's wiring. The gain at din is 0.91 of the schematic's at tt, against
       0.82 before and 0.95 aimed at, after three attempts (design failures document).
     - noise bench, extracted and schematic (gain_uv_per_e); pending row layout
   * - R31
     - The coarse threshold drifts across the trim range at the crossings, and at ss, 1.08 V,
       70 C the search ends at code 7; in_range is judged at tt only.
     - high
     - Open. Copies of exact ratio in the trim reference and in_range at every corner belong to
       the revision of the trim over corners.
     - open: pending rows crossings and in_range
   * - R32
     - The noise bench's detector leakage was an ideal source without shot noise, so the ENC
       with 1 nA left out 2q times 1 nA.
     - low
     - The detector's leakage in the noise bench is now a reverse-biased diode whose
       saturation current is the leakage, and .noise counts its shot noise.
     - noise bench (enc, enc_target); noise document
   * - R33
     - The mismatch run is recorded on an older revision, and six of its forty searches ended
       one code from the sweep without a traced cause.
     - medium
     - Open. make mc is to be run again on the revision that closes R26 to R31, each miss
       traced.
     - open: pending row mc-record
   * - R34
     - A large pair that is off at rest must first charge its common node to the knee; at 10 to
       33 fF that takes 0.25 to 0.8 us, and the 20000 e hit returns at the small pair's current
       for its last 6000 e, so pile-up fails.
     - high
     - The electron pair's devices are 0.5u/0.5u with their body on vdd, so cp carries no well
       (about 3 fF, 54 ns to the knee at tt). The 3500 e hit fires at every corner.
     - pileup bench on the extracted core, every corner
   * - R35
     - The leakage source cannot fall below 1.77 nA at ff_hot with no leakage, so a small pair
       must sink it and sits steered most of the way.
     - high
     - A constant sink of about 3 nA, more than the return unit's rest current plus the floor,
       keeps the leakage source in control at 0 nA; the source's control is a stack of two
       long nmos. sfo rests 4 mV above vlk at ff_hot with 0 nA.
     - leakage bench at ff_hot (sfo_base at 0 nA); calibrate rows at ff_hot
   * - R36
     - With a split return every recovery of the sink's sign runs at the small pair's current,
       so start-up and the release step take several microseconds.
     - medium
     - A hole pair that adds its tail to the constant sink once sfo falls 150 mV below rest. The
       start-up is still slower than 10 us (pending row startup).
     - startup bench; calibrate_leak bench
   * - R37
     - The noise target cannot be met with the split return alone; tau_HP near 0.1 us, K = 4
       at S = 3 and a stiff dref are needed as well.
     - high
     - tau_HP is 0.1 us (din feed of four 43 um pieces). The slot timing and dref belong to the
       search's revision. ENC on the schematic is 136.2, 134.6 and 141.5 e, so enc_target stays
       open.
     - noise bench (enc, enc_target)
   * - S1
     - Time over threshold at din is not linear in charge: 41 to 253 ns from 2000 to 40000 e at
       tt with tau_HP at 0.1 us, and equal for 20000 and 40000 e at ss_cold, where sfo sits at
       the amplifier's limit.
     - high
     - Open. A linear time over threshold needs a long high-pass or a return driven from a node
       of higher gain, against the short high-pass that pile-up and the parallel noise want.
       It stays with the stretch row tot_bits.
     - tot bench (tot_bits), pending
   * - S2
     - The large pairs' idle current adds to the loop's transconductance and shortens tau_f
       channel to channel (116 to 327 ns at ff_hot with three sigma of offset), and the rppd
       knees move the wrong way with n UT.
     - medium
     - The hole pair now reaches the input only through the constant sink's filtered gate, so
       its idle current adds no transconductance; the electron pair idles at 0.06 nA at
       ff_hot. The knees still come from rppd; a chain fed from a current proportional to
       absolute temperature is not built.
     - loop bench (crossover printed); feedback document
   * - S3
     - The two-device control stack still passes 0.80 nA at ff_hot, and the electron pair's
       idle current is sourced too, so at 0 nA the small pair would sink up to 0.76 nA.
     - medium
     - The constant sink (R35) takes more than the floor and the electron pair's idle current
       together.
     - leakage bench at ff_hot with 0 nA
   * - S4
     - Start-up with 20 nA at ss_cold waits on the integrator, which must walk z to 0.42 V on
       its 1 nA tail, and the large pairs cannot make up a 20 nA deficit.
     - medium
     - The integrator's tail is boosted while rst_n is low, independent of sfo, so z can settle
       within the reset time. Start-up is still open (pending row startup).
     - startup bench, 0 and 20 nA; calibrate_leak bench
   * - S5
     - The noise arithmetic assumed a peak factor of 0.85; a 50 ns peak with tau_HP at 0.1 us
       means about 0.6, and every term grows by 1.4.
     - medium
     - The peak is taken from the noise bench's transient (gain at din), which the ENC figure
       uses, not from the arithmetic.
     - noise bench (gain_uv_per_e, enc)
   * - S6
     - The noise table counted the hole pair's idle current twice instead of three times and
       the leakage source's current without the pairs' idle currents.
     - low
     - The table is taken again from the built circuit's operating point.
     - feedback document
   * - S7
     - The integrator's zero moves up with the leakage (its control stack's gm grows 8 times at
       20 nA), and the margin at 20 nA and ff_hot falls.
     - low
     - The loop bench measures 20 nA at every corner. In the first schematic of the split the
       dc loop at ff_hot fell from 79 to 54 degrees at 20 nA; the one-in-six split raised the
       crossover and gave 71.3 degrees.
     - loop bench at 20 nA
   * - S8
     - 1500 e is 33.7 mV at sfo, not 38 mV, and the small pair is 7.6 % compressed there.
     - low
     - Corrected in the feedback document.
     - feedback document
   * - P1
     - The reset release ended the start-up path, so the search ran on a settling integrator
       (tt, 1 nA: 5 against 4).
     - high
     - A power-on timer ends the path first, and rst_n is held 21 us.
     - calibrate and calibrate_leak benches
