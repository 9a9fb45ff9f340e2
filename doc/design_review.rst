Design review
=============

The plan was reviewed before design work, and a second set of cases came in later. Each row
gives the failing case, its severity, what we changed (or why nothing yet) and the run that
now covers it. Row names are ours; the first six follow the plan review's order.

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
     - tau_HP is about 0.17 us and a hit returns at about 12 nA at tt. The closed-form sweep
       (doc/pileup_sweep.md) gives about 150 e of undershoot there, against 860 e at 5 nA.
     - pileup bench at code 0, every corner; make pileup-sweep
   * - R3
     - Electron leakage flows out of the input like the signal, so the feedback must source
       it. A sinking feedback, or a bench source of the wrong sign, passes at 0 nA and rails
       the amplifier at 20 nA.
     - high
     - The feedback sources the leakage through its integrator and leakage source; dc
       operating points of the core reach 50 nA at tt and ss_cold but only about 43 nA at
       ff_hot, where z runs out of range (open). Every bench draws leakage and hit current out
       of the pad.
     - leakage bench at 0 and 20 nA, which also prints hit_moves_sfo_up. A 50 nA case in the
       bench voided its ss_cold run: the pixel's operating point does not converge there, so
       that case is out of CI and still open.
   * - R4
     - The startup row cannot fail on din alone: the divider holds din at its baseline even
       with the amplifier stuck at a rail.
     - medium
     - The settling time is the later of din (1 mV) and sfo (5 mV), and each run ends with a
       2000 e injection that must fire, else the run counts as never settled.
     - startup bench, at 0 and 20 nA
   * - R5
     - Bisecting every code of 40 samples by transient is thousands of transients and
       overruns CI.
     - medium
     - One code is bisected per sample and the others follow from the reference offsets at
       one operating point, scaled by that sample's gain. A sample still takes 24 to 45 s of
       CPU at tt, above the 20 s aimed at. The comparison with full bisection is an option of
       the threshold script (-all); its make target and record are not written yet.
     - threshold bench (prints cpu_s); the recorded comparison is open
   * - R6
     - Three search steps never try code 7 alone, so "only code 7 fires" and "nothing fires"
       both end at 7 with the same range flag.
     - low
     - A fourth step at code 7 runs only when the search ends there, and sets range when it
       stays quiet. Slots are 12 cycles; the worst case is 211 cycles with 4 settling cycles
       a step.
     - the logic testbench (tests/rtl), calibrate bench (cal_cycles)
   * - C1
     - Noise during the search: with 110 e of noise and a 65 e step, one 1500 e injection
       near the boundary fires with a probability between 0 and 1, so the search lands on
       codes 3 to 6 and adds about 61 e rms. Transients are silent, so the spread row would
       only see quantisation.
     - high
     - Not built yet. The model's spread run must add the corner's ENC to every injection;
       whether to average several searches within 256 cycles follows from that run.
     - open list (model)
   * - C2
     - Start-up is checked without leakage, so calibration can start while 20 nA holds the
       amplifier saturated.
     - high
     - The startup bench runs at 0 and 20 nA and reports the later settling. The channel
       does not meet 10 us at ss with 20 nA yet.
     - startup bench; row open
   * - C3
     - model_match compares the model with the same dref estimate it was fed, so the error
       is zero by construction.
     - medium
     - Not built yet. The model is to be fed from a bisection at one code, and model_match
       to bisect the whole pixel at its calibrated code in a separate run.
     - open list (model)
   * - N1
     - The reverse edge of an injection slot puts 1500 e of holes on the input. With the pair
       idling at 4:1, the feedback returns that side at only about 2 Ib (3 nA), so sfo comes
       back slowly and, through the coupling, din still sits 0.6 to 1.4 mV (40 to 90 e) above
       its baseline when the next slot injects 0.6 us later. The first slot of a search step
       comes 1 us after the last reverse edge and sees a higher threshold than the other three.
     - medium
     - The code sweep uses the search's own slot timing, so the two see the same history. A
       slow reverse edge (a current-limited return of the plate to vcal) or a more symmetric
       return is the fix to try; not done yet.
     - calibrate bench (the sweep prints fires per code)
   * - N2
     - A supply ramp leaves the amplifier saturated until the input reaches its working
       point on nA currents, and the leakage integrator is slow by design.
     - high
     - A start-up flag (a scaled copy of the input device) charges the input and speeds the
       integrator while the input sits 80 mV low. Settling is still 12.7 to 12.9 us.
     - startup bench; row open
   * - N3
     - The feedback loop's margin fell to 57 degrees at ff_hot with 20 nA, where the pair
       current was 40 % above typical, the follower drove 0.52 pF and the pair's drain added
       capacitance to the mirror node.
     - medium
     - Follower at 1.5 uA, the pair tail from sixteen series units of the reference's length,
       and a 0.5u/1u pair: 63 degrees at ff_hot, 77 at tt, 81 at ss_cold.
     - loop bench
   * - N5
     - If the integrator node is pushed up (a kick of 0.5 us in a scratch run), the leakage
       source overfeeds the input, the amplifier saturates low and the channel needs about
       30 us to come back, because z falls at the 1 nA integrator tail and the input
       discharges on nA.
     - medium
     - None yet. A flag for a high input was tried and dropped (its trip point moved too far
       over the corners).
     - none yet
   * - N4
     - The AC coupling and divider take about 3100 um^2 of rppd and 560 um^2 of MIM, far
       more than a pixel-pitch budget would allow.
     - medium
     - None yet; the acc block is not drawn in this revision.
     - none yet
