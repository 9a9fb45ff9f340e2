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
     - tau_HP is set at or below 0.2 us and the return current is about 12 nA. The
       closed-form sweep of tau_HP and the return current is not written yet.
     - pileup bench at code 0, every corner; the sweep is on the open list
   * - R3
     - Electron leakage flows out of the input like the signal, so the feedback must source
       it. A sinking feedback, or a bench source of the wrong sign, passes at 0 nA and rails
       the amplifier at 20 nA.
     - high
     - The feedback sources 0 to 50 nA through its integrator and leakage source. Every
       bench draws leakage and hit current out of the pad.
     - leakage bench at 0 and 20 nA, which also prints hit_moves_sfo_up; the 50 nA run is
       a make target that is not written yet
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
       one operating point, scaled by that sample's gain. The comparison with full bisection
       at typical is an option of the threshold script; its make target is not written yet.
     - threshold bench; the recorded comparison is on the open list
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
