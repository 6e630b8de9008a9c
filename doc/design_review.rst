Design review
=============

The plan was reviewed twice before and during the first build, by reading the requirements and the
plan and working concrete cases through them. Each case below held for the plan as it stood. The
fix is in the circuit or logic named, and the last column names the test or run that covers it;
docs/review.md keeps each one's state.

First review
------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1: pfet_01v8 needs about 1.3 V of Vsg at 50 uA at slow_cold, 1.62 V, so no PMOS cascode fits
     - blocking
     - every PMOS is pfet_01v8_lvt; the Y window counts the PMOS cascode's own Vsg
     - whole: sat_margin_min_mv and the listed margins, every corner
   * - R2: the trimmed DC budget did not close with a comparator band of +-60 nA
     - blocking
     - comparator judged by its effective threshold at the decision; gain chain auto-zeroed in
       phase 1, latch at p2's fall
     - cmp_threshold (thr_pos_na, thr_neg_na) and whole (dc_err_na), every corner
   * - R3: X, Y and C had no current path in the non-overlap gaps
     - blocking
     - So on the /p1 line with Sdmp; out-dump on /p2; make-before-break drivers
     - whole: v_x_min, v_x_max, v_y_min, v_y_max, v_c_cal_end
   * - R4: iref pin capacitance and swing put charge on C
     - major
     - iref through a common-gate NMOS holding the pin near the iin pin's level
     - whole: v_iin_reset, v_iref_cal_p1, v_iref_cal_p2
   * - R5: iref pin unfed in reset and after calibration
     - blocking
     - iref dump, a PMOS diode from vdd, on whenever iref is not at C
     - whole: v_iref_min, v_iref_reset, v_iref_after; sine: idd_ua
   * - R6: X in phase 2 moved from its phase-1b level by the cascode's Vgs and So's drop
     - major
     - So on the cascode's drain side; cascode gate from a replica of Mf and the cascode
     - whole: dx25_mv, dx50_mv, dx75_mv, track_err_na; sine: thd_dbc
   * - R7: held noise above the stretch row
     - minor
     - the estimate is made from .noise with its parts listed, and says so
     - noise: frozen_na, hold_na, out_rms_na
   * - R8: the locked Monte Carlo and sine runs threatened CI's time
     - major
     - whole bench of 17 cycles; sine in reset
     - README: one-thread time of whole and CI wall time

Second review
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - S1: the SAR decides each bit from one noisy sample, and the trim budget had no noise term;
       with about 100 nA rms of decision noise a trial 80 nA from the threshold is wrong in about
       one power-up in ten
     - major
     - none yet: a majority of five trials per bit (28 cycles) is the candidate; it needs the
       model's calibration bench with decision noise to be sized and shown, since transients here
       are noiseless
     - open on signoff/pending (decision_noise)
   * - S2: the latch and the SAR used the same p2 edge, so each bit would read the previous
       trial's decision
     - blocking
     - s2i_cal is clocked by p1b's rising edge; the latch holds cmp from p2's fall until p2 rises
       again, so the DAC still has 10 ns to settle before p2
     - whole: cal_cycles and the trimmed error at tt
   * - S3: no bench holds the figures with the extracted core in the whole circuit, so layout
       coupling at gf could push the error out of the trim window unseen
     - major
     - whole (with its Monte Carlo), sine and settle are to run with the extracted s2i_core at
       every corner against the same limits, once the core is drawn
     - open on signoff/pending (extracted_benches)
