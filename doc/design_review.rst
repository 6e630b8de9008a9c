Design review
=============

The plan was reviewed before any circuit existed (R1 to R8), the first circuit was reviewed
against it (S1 to S3), the revision after the first build was reviewed again (R9 to R13), and the
circuit of that revision (the precision Io chain and the reworked comparator) was reviewed by
reading and scratch simulation (R14 to R16), and so was the drawn core (R17 and R18). The
signed-off build and Revision 2 of the plan were reviewed last (R19 to R28, in their own section
below). Each review worked concrete cases through the design by reading. Every case below held for the
design as it stood then. The fix is in the circuit, bench or logic named, and the last two
columns give the test or run that covers it and its state today.

Runs named here:

- **CI 4630800**: `.ci/run` on a clean clone of commit 4630800, every bench at every corner.
- **CI 1c29f06**: the same on commit 1c29f06, after the precision Io chain, the comparator rework
  and the noise bench's held gates.
- **ct2**: `signoff sim signoff/s2i_sh.toml cmp_threshold --corner C --samples 0`, and
  `--corner slow_cold --at temp=85`, on the comparator of commit 3df7c29 (the same s2i_cmp as
  CI 1c29f06); with `--samples 10` for mismatch.
- **crossings 059ac64**: `make crossings` on commit 059ac64 (doc/crossings.md).
- **CI 89ab2e8**: `.ci/run` on a clean clone of commit 89ab2e8, every bench on the extracted core.
- **CI 77b051b**: the same on commit 77b051b, with the 40-cycle search and the model bench.
- **CI 61956e2**: the same on commit 61956e2, with equal parallel units as one instance each, the
  untrimmed error read in cycle 6 and the drift bench.
- **CI 9a15954 on two cores**: `.ci/run` on a clean clone of commit 9a15954 under `taskset -c 0,1`
  (`signoff run -j 2`).
- **CI 33c76e6**: `.ci/run` on a clean clone of commit 33c76e6, with the regulated cascode, Sf's
  dummy and the supply, step and cascode-stability benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - pfet_01v8 needs about 1.3 V of Vsg at 50 uA at slow_cold and 1.62 V, so no PMOS cascode
       fits
     - blocking
     - every PMOS is pfet_01v8_lvt; the Y window counts the PMOS cascode's own Vsg
     - whole: the listed saturation margins and sat_margin_min_mv, every corner
     - closed: least margin 105 / 80 / 31 mV at tt / slow_cold / fast_hot (CI 1c29f06)
   * - R2
     - the trimmed DC budget did not close with a comparator band of +-60 nA
     - blocking
     - comparator judged by its effective threshold at the decision; gain chain auto-zeroed in
       phase 1, TIA reset across phase 2's start, latch at p2's fall
     - cmp_threshold (thr_na, path_na, trim_na) and whole (dc_err_na), every corner
     - closed: threshold -3.2 / +10.4 / -9.1 nA at tt / slow_cold / fast_hot and -9.8 nA at ss
       85 C (ct2); trimmed error 113 / 99.6 / 89.4 nA (CI 1c29f06)
   * - R3
     - X, Y and C had no current path in the non-overlap gaps
     - blocking
     - So on the /p1 line with Sdmp; out-dump on /p2; make-before-break drivers
     - whole: v_x_min, v_x_max, v_y_min, v_y_max, v_c_cal_end
     - closed: X within 0.559-0.769 V and Y within 0.806-1.207 V at tt, gaps included; at
       slow_cold X reaches 1.13 V once, 5.3 ns after power-up, before Mc's first sample
       (CI 1c29f06)
   * - R4
     - iref pin capacitance and swing put charge on C
     - major
     - iref through a common-gate NMOS; since the comparator rework its gate comes from its own
       replica, which holds the pin 0.2 V below C rather than at the iin pin's level, so the
       common gate stays saturated with C at the load's level
     - whole: v_iref_cal_p1, v_iref_cal_p2; cmp_threshold with both Norton sources
     - closed: the pin moves 7.8 / 0.3 / 13.0 mV between calibration phases at tt / slow_cold /
       fast_hot (CI 1c29f06), and the threshold bench, which carries that swing, reads within
       20 nA at every corner (ct2)
   * - R5
     - iref pin unfed in reset and after calibration
     - blocking
     - iref dump, a PMOS diode from vdd, on whenever iref is not at C
     - whole: v_iref_min, v_iref_reset, v_iref_after; sine: idd_ua
     - closed: pin never below 0.437 / 0.461 / 0.384 V at tt / slow_cold / fast_hot (CI 1c29f06)
   * - R6
     - X in phase 2 moved from its phase-1b level by the cascode's Vgs and So's drop
     - major
     - So on the cascode's drain side; cascode gate from a replica of Mf and the cascode
     - whole: dx25_mv, dx50_mv, dx75_mv, track_err_na; sine: thd_dbc
     - closed: X moves +28/-4/-23 mV at 25/50/75 uA at tt; tracking 356 / 532 / 150 nA; THD
       -67.8 / -56.3 / -69.5 dBc (CI 1c29f06)
   * - R7
     - held noise above the stretch row
     - minor
     - the estimate is made from .noise with its parts listed, and says so
     - noise: frozen_na, hold_na, out_rms_na
     - stretch row missed, printed: 114 / 117 / 111 nA (CI 1c29f06; see R11)
   * - R8
     - the locked Monte Carlo and sine runs threatened CI's time
     - major
     - whole bench of 17 cycles; sine in reset
     - README: one-thread time of each bench and CI's wall time
     - closed with R13
   * - S1
     - the search decides each bit from one noisy sample, and the trim budget had no noise term
     - major
     - taken over by R9
     - see R9
     - open (R9)
   * - S2
     - the latch and the search used the same p2 edge, so each bit would read the previous
       trial's decision
     - blocking
     - s2i_cal is clocked by p1b's rising edge; the latch holds cmp from p2's fall until the next
     - whole: cal_cycles and dc_err_na
     - closed: 8 cycles at every corner (CI 1c29f06)
   * - S3
     - no bench holds the figures with the extracted core in the whole circuit, so layout coupling
       at gf could push the error out of the trim window unseen
     - major
     - whole (with its Monte Carlo), sine, settle, noise and cmp_stab run with the extracted core
     - every row of signoff/s2i_sh.toml on the extracted core (layout key, parasitics "c")
     - closed: every row met before holds on the extracted core (CI 89ab2e8): untrimmed -175 /
       -168 / +19 nA at tt / slow_cold / fast_hot, inside the window; trimmed 122 / 145 / 62 nA;
       Monte Carlo 3-195 nA. The first cut of the layout coupled x into gc and gf (3.9 / 3.1 fF)
       and the dump node into gf (0.76 fF) and raised the function error to 834 nA at slow_cold;
       the drawn core reads 611 nA there (doc/failures.md)
   * - R9
     - no single-shot or majority-of-five search reaches one power-up in a thousand at 83 to
       120 nA of noise per trial
     - major
     - a decision rule sized in the model's calibration bench at the noise bench's held noise:
       five single-shot bit trials, then 32 up/down tracking trials whose mean is the code (40
       cycles, rtl/s2i_cal.sv); it beat majority of seven and R9's redundant search with 19 or
       31 final votes at every noise from 80 to 120 nA with no decision offset
       (model/README.md)
     - model bench: cal_fail_ppm at every corner (20 000 power-ups on the fitted parameters);
       whole: calibration_cycles (40)
     - open: 3600 / 4400 / 4550 ppm at tt / slow_cold / fast_hot on each corner's fitted
       parameters (model bench, CI 61956e2); 1040 ppm at 110 nA with no offset and
       8260 ppm with a 34 nA decision offset in the comparison (200 000 power-ups a point); one
       in a thousand needs less decision noise or offset than the cell has (signoff/pending:
       decision_noise)
   * - R10
     - the iref Norton shunt adds +23 to 33 nA that nothing cancels
     - major
     - a budget line of its own; the threshold bench keeps both Norton sources
     - whole: dc_err_na at every corner; cmp_threshold with its Norton sources
     - closed: the shunt reads 19-25 nA (shunt_na, ct2) and the trimmed row is met at every
       corner and sample (CI 1c29f06); the path difference is within 20 nA at the three corners
       but -33 to -40 nA at ss 85 C (signoff/pending: path_difference)
   * - R11
     - a frozen noise of 40 nA cannot be reached at 1.62 V: the fine loop's bandwidth fixes a
       thermal floor of 50 to 55 nA
     - minor
     - frozen part budgeted at its floor, hold part at most 25 nA
     - noise: frozen_na and hold_na at every corner
     - open: frozen 79 / 80 / 79 nA, hold 82 / 86 / 78 nA (CI 61956e2). Once the noise bench held
       the memory gates at their sampled levels, the hold part gained the memories' own channel
       noise in phase 2 (48.6 nA at tt), so 25 nA is out of reach as the cell stands. Three
       attempts on scratch copies (doc/failures.md, Noise bench) reached 101 nA at tt together;
       the memories alone would leave 73 nA (signoff/pending: held_noise)
   * - R12
     - a strong-inversion reference diode puts the vbpo sinks in triode at slow_cold
     - major
     - the precision gate serves Io's chain alone; the vbpo follower and replica sinks keep their
       own moderate-inversion line
     - whole: saturation margins at slow_cold with the vbpo sinks listed
     - closed: at slow_cold the vbpo sinks keep 86-97 mV, Io's chain at least 80 mV; Y's window
       holds by 187 mV below and 117 mV above; vbpo never below 0.204 V (CI 1c29f06)
   * - R13
     - the CI-time budget started from the wrong base (226 s per whole run where CI ran)
     - major
     - budget in wall minutes from one-thread times measured where CI runs
     - README: each bench's one-thread time, their sum over a CI run, and CI's wall time
     - open: 35 min 53 s and 50 min 37 s on eight cores (CI 61536ea and 2aaf93b), over the aim
       of 30, with about 226 one-thread minutes of benches (README, Run times; signoff/pending,
       ci_time). Before the supply,
       step and cascode benches: 16 min 14 s, 13.4 minutes of it in the benches, one whole run
       103 s at tt on two ngspice threads beside two other simulations (CI 61956e2). The 40-cycle search had taken CI to 39 minutes (CI
       77b051b) until equal parallel units became one instance each (doc/failures.md, Bench
       time). On two cores: 64 min 29 s of wall time, exit 0 (CI 9a15954 on two cores)
   * - R14
     - the precision Io chain is self-biased: vbnci comes from vbpi and vbpi's sinks are cascoded
       by vbnci, so after a supply ramp from zero it rests with no current (slow_cold: Io's unit
       at 4-6 pA 20 ms after the ramp; in the whole IP the search ends at code 0 and the held
       output is 50 uA low). Every bench started from an operating point and could not see it
     - blocking
     - a start-up device in s2i_bias pulls vbpi down while vbnci is low and turns off once it
       rises; a start-up bench ramps the supply and the pin currents from zero
     - startup: t_io_us, t_dac_us, t_start_us, every corner (row bias_startup, at most 10 us)
     - closed: Io's unit within 1 % at 1.9-2.2 us and the trim DAC's at 7.8-8.5 us from the
       start of a 1 us ramp (startup bench, commit 3b84539); the DAC's gate line, which rose
       with vdd, needed its own start-up device
   * - R15
     - the trimmed error does not hold when supply or temperature move after the power-up trim:
       the core part moves 340 nA with supply and 430 nA with temperature (ff, -40 C), so a part
       trimmed at ff, 1.98 V, -40 C (code 14, -101 nA) reads -503 nA at 1.62 V and -408 nA at
       85 C (scratch decks, code held, comparator off)
     - major
     - recalibration on a change of supply or temperature: the drift bench holds the code and
       reads the held output as supply and temperature move after the trim, and the datasheet
       asks for a new calibration beyond the least of the moves it gives at the three corners
     - drift: trim_drift_supply, trim_drift_temp, recal_supply_step, recal_temp_step (stretch
       rows), every corner
     - closed: 126 / 1 / 108 nA per 100 mV and -21 / -39 / -12 nA per 10 K at tt / slow_cold /
       fast_hot; a new calibration after 60 mV or 19 K at the latest (CI 61956e2)
   * - R16
     - the settling row has little margin left for extraction: 0.093 % at slow_cold against
       0.1 %, and 0.101 % with Cx raised from 20 to 40 fF or 0.105 % with Cgc and Cgf at 10 fF
       (scratch copies of the settle deck at slow_cold)
     - major
     - Sf widened from 1.5 to 2 um (schematic and layout): the next cell's fine loop, which set
       the end-of-phase error, settles faster. On the first extracted core the row read 0.105 %
       at slow_cold in signoff/s2i_core.toml (commit ba8f61c); copies of that run read 0.055 %
       with Sc at 2 um and 0.020 % with Sf at 2 um
     - settle and core_settling on the extracted core, every corner, both at reltol 1e-4
     - closed: core_settling 0.030 / 0.020 / 0.054 % at tt / slow_cold / fast_hot (signoff run
       of signoff/s2i_core.toml on commit ec3f528); the untrimmed error moved up by 340-460 nA,
       inside the window
   * - R17
     - whole reads the untrimmed error at cycle 3, in reset, before the memories have converged
       from the operating point: at fast_hot gc still moves 1.2 mV a cycle there, and the code-16
       output read 300 nA below its level after calibration on the first cut of the drawn core
       and 30-55 nA below it on the schematic (scratch cycle-by-cycle copies of the fast_hot
       deck)
     - minor
     - reset held three cycles longer: the untrimmed error is read in cycle 6, within 0.2 nA of
       the level of cycles 10-19 at every corner (scratch copies of whole with reset held 20
       cycles); whole runs 2080 ns
     - whole: dc_err_untrimmed_na
     - closed: +257 / +223 / +512 nA at tt / slow_cold / fast_hot (CI 61956e2), against +224 /
       +170 / +479 nA read in cycle 3 (CI 77b051b)
   * - R18
     - x's drain columns are contacted only under the x bus, so up to 0.8 kohm (n+) and 2.1 kohm
       (p+) of diffusion sit in series with the drains, which capacitance-only extraction leaves
       out
     - minor
     - none needed: the drop is a few mV at the drains' currents and the same in every phase
     - a scratch configuration with parasitics "rc" (Magic's resistance extraction, which puts
       228 ohm at a memory drain), whole at slow_cold
     - closed: function 635 nA against 611 nA with "c", trimmed 111 nA against 145 nA, untrimmed
       -213 nA against -168 nA (commit 405ea59's layout)

Review of the signed-off build and of Revision 2
------------------------------------------------

The build of commit 80dff33 was read whole (netlists, decks, search, layout script and records),
and four scratch decks were run on a clean clone of it at the three corners: full-scale steps,
out-of-range inputs, reset during calibration, and a supply move after the trim (R19 to R23).
Revision 2 of the plan, which answers them, was then read against the specification and the
landed IP (R24 to R28). R20, R23, R24 and R27 are for the recalibration and drawing work that
follows, and stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R19
     - the power-up trim does not hold over the supply range. Trimmed at each corner's own supply,
       then moved to the other end of 1.62-1.98 V with the code held, the held midscale error
       reached +243 nA (tt, to 1.98 V), +386 nA (slow_cold, 1.62 to 1.98 V) and -346 nA
       (fast_hot, 1.98 to 1.62 V) in the scratch supply decks on commit 80dff33. The drift
       bench's local slopes (126 / 1 / 108 nA per 100 mV, CI 61956e2) hide this, because the
       dependence is far from linear. By hand, the channel and overlap charge of Sf on gf, which
       scale with the clock's high level (vdd), come near the tt slope
     - blocking
     - a half-size dummy switch in antiphase on gf cancels Sf's charge that follows vdd (Sc needs
       none, since the fine step takes the coarse error); the NMOS cascode at Y is regulated
       (s2i_out, XNB), so that x in phase 2 follows neither the held current nor Y; the sinks of
       vbp and of the regulation's current are cascoded; the memory switches stay plain NMOS
       (doc/failures.md, Held output over the supply range)
     - bench supply: trims at the corner's own supply, moves both rails to 1.62 V and 1.98 V
       with the code held, and reads the held midscale error (project row
       dc_error_supply_range, at most 200 nA, every corner) and the move at a fixed code (stretch
       row supply_move, goal 25 nA)
     - closed: 144.7 / 131.1 / 133.0 nA at tt / slow_cold / fast_hot (CI 33c76e6); the move at a
       fixed code, 72.5 / 19.7 / 75.5 nA, misses its 25 nA goal, mostly Io's own supply
       dependence (signoff/pending: supply_move)
   * - R20
     - the recalibration rule does not keep the error within 200 nA. A part trimmed at tt to
       -110 nA (inside the half-LSB rounding), then given 49 mV of supply sag and 14 K of
       warming, both inside the rule's 50 mV and 15 K, reads about -201 nA by the drift bench's
       slopes at tt (CI 61956e2). The rule spends 75 nA on drift, while the Monte Carlo residuals
       reach 161 nA and decision noise leaves 0.4 % of power-ups beyond 200 nA (CI 61956e2)
     - major
     - the rule derived from 200 nA less the worst calibrated residual, with supply and
       temperature moves combined, once R19 is fixed; a recalibration that the user can request
       without a reset
     - supply bench: a request at the far end of the supply range (rows recal_cycles,
       dc_error_recal); drift bench over -40 to 85 C (row trim_drift_temp_range); logic bench's
       request cases and the fault logic_req_ignored_in_search; the datasheet's rule
     - closed: the rule is derived for the worst part (157 nA Monte Carlo residual, 43 nA left,
       0.67 nA/mV and 0.66 nA/K, 9.5 times ibias's move), and R20's case uses 42 nA of the 43;
       a request ends in 40 cycles and reads 106 / 129 / 120 nA back at tt / slow_cold /
       fast_hot (CI 61536ea)
   * - R21
     - a full-scale step is not settled in the next sample. The model's fit reads k_prev 0.28 /
       0.92 / 0.37 % at tt / slow_cold / fast_hot (model bench, CI 61956e2), so the first sample
       after a 50 uA step is off by 138 / 458 / 184 nA, and the residue falls about 5 times a
       cycle, a time constant near 24 ns that is longer than any loop of the cell. The settling
       row reads the output phase alone against the same held sample and cannot see it
     - major
     - find the slow node (a bias line kicked by x's swing, such as vbp, vbpc or vbpci, is the
       first suspect), then remove its coupling or lower its impedance with current
     - bench step: samples n+1 to n+4 after a 50 uA step in both directions, clocks running,
       against the steady sample (project row step_residue, at most 0.1 % of the step in the
       first sample, every corner)
     - closed: 0.023 / 0.031 / 0.050 %, the second sample 0.001 / 0.003 / 0.007 % (CI 33c76e6);
       the carriers were vref_f, vbnc and the NMOS cascode's channel on x in phase 1, and Sc's
       width at slow_cold (doc/failures.md, Step residue and Regulated cascode); the fault
       cascode_long_unit puts the old cascode unit back and fails the row
   * - R22
     - the gain error is large for an S2I cell. The fit's e1 is 1.5 / 2.2 / 1.4 % (385 / 550 /
       350 nA at 25 uA from midscale, model bench, CI 61956e2), most of the function row's
       340 / 641 / 287 nA. Full-scale steps every cycle, in reset, deviate by up to 327 nA from
       their mean (scratch step deck on commit 80dff33)
     - minor
     - find its parts (X's level in phase 2 against the fine step, the output conductances, the
       cascodes at Y) and reduce what is cheap
     - whole prints gain_error_pct from its 25 and 75 uA samples (stretch row gain_error_pct,
       goal 0.5 %)
     - open: -0.35 / -0.94 / -0.18 % (CI 33c76e6), the goal missed at slow_cold; the attempts
       are in doc/failures.md (Gain error) and signoff/pending (gain_error_pct)
   * - R23
     - the IP cannot be placed. One block of six is drawn, and Io's 19 units and their 8-unit
       diode sit in two blocks, so they cannot share a centroid against gradients
     - major
     - draw s2i_out, s2i_dac, s2i_bias and s2i_cmp with the matching each needs (Io and its diode
       in one array, the DAC's 31 units and its reference in common centroid), each with a
       configuration of kind analog and one row
     - the drawing work that follows (not built yet)
     - open
   * - R24
     - the 200 nA budget had no room for drift. Trimmed at tt at 1.8 V, rounding 125 + iref
       shunt 30 + threshold 20 + path 20 nA make 195 nA before any move, and a 50 nA supply
       budget makes 245 nA at 1.62 V. The path already reads 33 to 47 nA at ss, 1.62 V, 85 C
       (ct2 with its mismatch samples) and decision noise leaves 0.4 % of power-ups beyond
       200 nA, so a rule of 200 nA less the worst residual leaves 5 nA or less
     - major
     - one 200 nA table with drift in it: the supply move at most 25 nA once the offsets shrink
       to about 50 nA, the temperature move left to recalibration, the supply row read at the
       code found, and the rule derived for the worst part
     - the datasheet's budget table
     - open
   * - R25
     - a switch high level that does not follow vdd starves Sc. At 75 uA, ss, 1.62 V, -40 C,
       Mc's Vgs of 0.73 V leaves Sc 150-200 mV of overdrive. 0.1 V of regulator dropout would
       raise Sc's on-resistance 2 to 3 times, take the coarse loop's time constant from 3 ns to
       6-9 ns against p1a's 8.5 ns, and hand the fine loop 12-20 uA instead of 3 uA. The same
       loss in Sf took the next sample from 0.020 % to 0.105 % when its width fell from 2 to
       1.5 um (R16)
     - major
     - the dummy of R19 leaves the drivers' high level at vdd, so Sc's overdrive at that corner is
       as before; Sc and Sr are now 2 um wide, so the coarse loop is faster there
     - settle and whole at slow_cold
     - closed: settling 0.098 % and the trimmed error 124.2 nA at slow_cold (CI 33c76e6)
   * - R26
     - decoupling alone cannot bring the step residue to 0.1 %. At slow_cold the residue is
       0.92 %, falling 5 times a cycle (time constant about 25 ns). m times the line's
       capacitance gives 0.92 % x 5^(1-1/m)/m, so 0.1 % needs m near 45: a 1.1 us time constant
       that carries 2.8 % of every step into later samples and needs about 5 us to settle at
       start-up, where bias_startup has 1.5 us to spare
     - major
     - remove the coupling, or lower the node's impedance with current (2.4 to 5.7 times its
       branch current by hand); supply_current (105 uA spare) and bias_startup rerun
     - with R21 (bench step, row step_residue); supply_current and bias_startup
     - closed: no line was decoupled further (vref_f lost its capacitor); supply current 428.2 uA
       at tt, start-up 8.53 / 7.82 / 7.75 us (CI 33c76e6)
   * - R27
     - extracting every block breaks CI's time, and layout does not move the Monte Carlo.
       Separate units (361 transistors against 109 merged) took CI to 39 minutes on eight cores
       before the merge (CI 77b051b), and every block extracted would take it past 40. mult
       already scales each merged group's mismatch and SPICE models no gradients, so a common
       centroid leaves the source part's sigma of 359 nA (CI 61956e2) as it is
     - major
     - one extracted whole run timed first; if CI would pass 30 minutes, sign-off on signoff's
       ``extracted = "path"`` with a netlist built from Magic's, parallel units merged (m=N,
       mult=N) and capacitance kept, and an unmerged Monte Carlo kept as a make target. The
       layout's matching is for gradients; the Monte Carlo moves only with sizes
     - the drawing work that follows (not built yet)
     - open
   * - R28
     - the ibias source's own supply dependence is outside every budget. The output is about
       9.9 ibias less iin. A user's ibias comes from a PMOS mirror on vdd, whose shunt sits to
       vdd, while the benches tie the 20 Mohm shunt to ground: from 1.62 to 1.98 V ibias moves
       18 nA and the output 178 nA (by hand)
     - major
     - the supply bench's ibias Norton shunt sits to vdd, and the datasheet states the source
       resistance needed (about 71 Mohm or more for ibias) and how closely ibias must track iref
       after the trim
     - bench supply (row dc_error_supply_range); the datasheet's pin table
     - closed: every deck's ibias source has its shunt to vdd, and the datasheet asks for at least
       500 Mohm and for ibias to hold within 2.6 nA of its value at the trim; the supply bench
       reads 0.7 nA of ibias move over the range (CI 33c76e6)

Lesser points of the same reading:

- the iref pin's compliance and the output resistance it needs in calibration are not stated;
- whole's convergence check (reltol 1e-3, 0.5 ns ceiling) predates the 40-cycle search and the
  drawn core;
- holding reset 10 us after the supply ramp begins is shown only for a 1 us ramp;
- calibration_cycles stands exactly at its limit of 40.

Found sound by reading:

- every m=N instance carries mult=N, and the kit scales its mismatch by 1/sqrt(l w mult);
- the drawn core's units are separate instances;
- after power-down node c drifts low, so the calibration steering switch leaks well under 1 nA;
- in Revision 2, the recalibration request, the comparator's wake-up (about 20 ns, inside the
  cycles whose decisions are ignored) and parking the input at midscale.
