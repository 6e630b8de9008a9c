# Benches

The benches are plain ngspice decks in benches/ and command benches in model/, tests/logic/ and
flow/, all listed in benches/benches.toml. signoff/s2i_sh.toml runs them at tt, slow_cold and
fast_hot with the extracted core and the other blocks as schematics. signoff/s2i_core.toml, the
drawn core's own configuration, runs settle (row core_settling) beside the core's DRC, LVS and
layout fault.

Every deck includes ip/s2i_sh.spice and loads the IP with a copy of the next cell
(benches/next_cell.spice), clocked in antiphase. Decks that run the search include
benches/cal_fixture.spice, which adds rtl/s2i_cal.sv through d_cosim with its bridges and kit
cells. The clocks come from benches/clocks.spice with 100 ps edges through 100 ohm. The input, iref
and ibias are Norton sources (20 Mohm, 100 fF). iref's and ibias' come from benches/pins.spice,
except in startup, which ramps its own. The supplies
have 0.5 ohm in series and the ground 0.05 ohm. Currents are read at the pins through 0 V sources.

| bench | source | what it does | rows |
|---|---|---|---|
| whole | benches/whole.sp | reset at code 16, calibration by the search as it ships, then held samples at 50, 25 and 75 uA | function_typical, function, dc_error_trimmed, dc_error_untrimmed, dc_error_mismatch, calibration_cycles, dc_error_trimmed_slow_hot, dc_error_trimmed_fast_low_supply |
| sine | benches/sine.sp, benches/spectrum.py | the sine test in reset at code 16 (THD does not depend on the trim), 128 held samples; supply current averaged over the test | thd, supply_current |
| settle | benches/settle.sp | a 50 uA output step into the next cell, read at the end of one 20 ns output phase against the same phase held on | settling, core_settling |
| noise | benches/noise.sp | the held noise estimated from .noise in two static phases (frozen part and hold part) | held_noise |
| cmp_stab | benches/cmp_stab.sp | the comparator's TIA loop gain by its return ratio | comparator_stability |
| startup | benches/startup.sp | supply and pin currents ramped from zero in 1 us, clocks low, search in reset, 30 us | bias_startup |
| drift | benches/drift.sp | held output at code 16 at the corner, with the supply moved 90 mV and the temperature 10 K into the range, then at -40, 27 and 85 C | trim_drift_supply, trim_drift_temp, recal_supply_step, recal_temp_step, trim_drift_temp_range |
| supply | benches/supply.sp | the search at the corner's supply, then both rails moved to the nearer supply end and to the far one (0.5 us ramps, each read 2 us later, code held), then a request at the far end and the held output after its search | dc_error_supply_range, supply_move, recal_cycles, dc_error_recal |
| step | benches/step.sp | 50 uA input steps in both directions with the clocks running; samples n+1 to n+4 against the steady sample | step_residue |
| casc_stab | benches/casc_stab.sp | the regulated NMOS cascode's loop gain by its return ratio in phase 2, at 25, 50 and 75 uA | cascode_stability |
| cmp_threshold | benches/cmp_threshold.sp | the held output at the comparator's flip point against the reference, and the path difference | none (`signoff sim` only) |
| model | model/model_bench.py | the model's fit from five transistor decks, its THD, SNDR and calibration statistics (model/README.md) | model_thd_agreement, model_sndr |
| model_dac | model/model_bench.py --dac | benches/model_dac.sp and the fit of the DAC's bit weights | trim_lsb |
| logic, logic_reset | tests/logic/run_logic.py | the search in Icarus (below) | logic_bench, logic_reset |
| flow | flow/run_flow.py | the search through the OpenROAD flow (doc/flow.md) | flow_setup_slack, flow_hold_slack, flow_route_violations |

The faults are patches applied to a copy: vbpc_one_unit (settling), cascode_long_unit
(step_residue), dac_lsb_doubled (trim_lsb), logic_mean_before_last and
logic_req_ignored_in_search (logic_bench) and, in signoff/s2i_core.toml, layout_drain_via (LVS).

## The whole bench and the search

The search takes 40 cycles from reset release to cal_done: five single-shot bit trials, then 32
up/down tracking trials whose mean is the final code. benches/whole.sp runs it as it ships
(d_cosim of rtl/s2i_cal.sv) after reset is released at 283 ns, and reads its held samples in
cycles 49 to 51, so each whole run simulates 2080 ns (680 ns with the first 8-cycle search). The
untrimmed error is read in reset in cycle 6. The model bench runs the calibration bench on each
corner's fitted parameters (cal_fail_ppm). The goal of one power-up in a thousand is not reached
at the measured noise (signoff/pending: decision_noise).

## Logic benches

Two command benches check the trim search (rtl/s2i_cal.sv) in Icarus. Neither has a corner, as
both are digital. tests/logic/run_logic.py compiles and runs each in the run folder, keeps the
simulator's log there, and prints the figure only when the log parses. A missing tool or source,
a failed compile, a non-zero exit, a time-out, a missing or repeated case or an unparsed line
exits non-zero with no figure (tests/test_logic.py).

`logic` (row logic_bench, tests/logic/tb_logic.sv) runs the search against the real-number model
on model/params/ideal.par, with the p1b edge 10 ns into each 40 ns cycle and the model's decision
at 30 ns. A reference of the rule, written in the bench from the rule's description (3 set-up
edges, 5 bit trials, 32 tracking trials, floor of the mean of the positions, at most 31), steps on
the same cmp bit at every edge, and trim, cal_en and cal_done must equal it 1 ns after each edge.
It prints one line a case, PASS or FAIL, and `failures = N`, the cases that failed. The seeds are
fixed.

| case | what it checks |
|---|---|
| sweep_nearest_code | 8751 power-ups, noiseless, untrimmed error from 500 nA below the window to 500 nA above it in 1 nA steps: 40 edges, the code whose trimmed error is nearest zero, the code held after cal_done. Tolerance 1 pA, for ties only: the rule decides at half an LSB above the reference, so it ends on the code just below the first one more than 125 nA high, which is the nearest; where two codes sit at exactly -125 and +125 nA both are nearest, and the floating-point sums can split such a tie either way |
| release_1ps_before_edge, release_on_edge, release_1ps_after_edge | reset released 1 ps before, on, and 1 ps after a p1b edge: cal_done 39 periods after that edge when the edge sees the release, 40 when it does not (either on the edge); the first edge that sees it changes only step[0] and cal_en; nearest code |
| reset_in_bit_trials, reset_in_tracking, reset_pulse_no_edge, reset_after_done | reset pulled low after 6, 25, 20 and 45 edges (a 2 ns pulse with no edge in the third): reset state at once, code 16 for the three set-up edges after release, 40 edges, nearest code for a new untrimmed error |
| cmp_stuck_high, cmp_stuck_low | code 0 and code 31 at edge 40, cal_en low, the code held 50 edges with cmp stuck and 50 with it toggling |
| tracking_noise_window, tracking_noise_low_end, tracking_noise_high_end | seeded model noise (seeds 1, 2, 3): 400 power-ups over the window at 80 nA per decision, 100 at 1 uA near each end (positions 32 and 0 tried about 1100 times each); every edge against the reference, the final code against the floor of the mean of the 32 positions the bench recorded |

Twelve cases check the recalibration request, with a new untrimmed error at each request and the
reference's request rule (a rising edge of req at a p1b edge starts the search afresh there, the
code kept over the two wake-up edges) on every edge: req_at_2ns, req_at_5ns, req_at_9p9ns,
req_at_10p1ns, req_at_15ns, req_at_25ns and req_at_35ns raise req at that time into the cycle
after a finished power-up (cal_en at the first p1b edge after it, cal_done 39 edges later and
within 40 periods of the request, the reference's and the nearest code); req_in_search requests
in the bit trials and again in the tracking trials (each restarts the search); req_in_reset
pulses req in reset and holds it high through release (one power-up search, 40 edges);
req_held_high holds it 190 edges (one search, then the code held) and requests again after it
falls; req_as_done_rises raises it 1 ns before and 1 ns after the edge that raises cal_done;
req_pulse_one_cycle sends a 5 ns pulse between edges (nothing starts) and a one-cycle pulse (one
search). At commit 8d7702c the bench gave failures = 0 over 25 cases in 19.8 s; the fault
tests/faults/logic_req_ignored_in_search.patch (a request a search in progress ignores) fails
req_in_search and req_as_done_rises, and logic_mean_before_last fails 19 of the 25.

`logic_reset` (row logic_reset, tests/logic/tb_reset.sv) starts clk, rst_n, cmp and req at x,
pulls rst_n low, and counts the X or Z bits of trim, cal_en and cal_done at seventeen points: in
reset with clk, cmp and req unknown, after three p1b edges in reset, after the first six edges
after release with cmp known, at the search's end, and around a request after it
(`unknown_outputs = N`).

`signoff sim signoff/s2i_sh.toml logic --out build/logic` and `... logic_reset --out
build/logic_reset` at commit f0026a5 gave failures = 0 (13 cases, all PASS) in 17.7 s wall, and
unknown_outputs = 0 in 1.0 s, with the machine's other runs at a load of about 5 on eight cores.
The logic fault tests/faults/logic_mean_before_last.patch (the mean taken before the last
position is added) fails 8 of the 13 cases (tests/test_logic.py runs it).

## Other make targets

| target | what it does |
|---|---|
| `make layout` | build/layout/s2i_core.gds from layout/s2i_core.py (never committed) |
| `make picture` | doc/s2i_core_layout.png from that GDS |
| `make plots` | the datasheet's curves from a signoff run's spec folder (PLOT_SPEC, PLOT_RUN) |
| `make crossings` | each block's shortest bench at the crossings of crossings/crossings.toml, outside CI (doc/crossings.md) |
| `make logic` | the two logic benches outside signoff (tests/logic/run_logic.py) |
| `make flow` | rtl/s2i_cal.sv through ORFS on sky130hd under build/flow; prints the flow bench's figures |
| `make model-cal` | the calibration bench once on rtl/s2i_cal.sv (model/README.md) |
| `make venv`, `make pytest` | the Python packages into .venv, and the project's tests |

## Run times

The table in the README gives each bench's one-thread time at tt on commit 0c4374f, the first with
`set num_threads=1` in every deck: each bench ran once through `signoff sim signoff/s2i_sh.toml
BENCH --corner tt --samples 0`, four at once on the eight cores, timed from start to end
(netlisting included). flow is timed by its own log in the CI run of commit 46b5e02.

Before that commit each ngspice run took ngspice's default of two OpenMP threads, and the figures
below for 61956e2 and earlier were measured that way.

The CI run of commit 46b5e02 took 42 min 9 s: about 1.6 min of set-up (venv, d_cosim build, layout, lint,
pytest), about 1.6 min for signoff/s2i_core.toml and 39 min for signoff/s2i_sh.toml (36.9 min of benches,
then its faults). Inside it the whole runs took 161-224 s each, sine 565-600 s, the model bench
690-728 s and the supply bench 718-849 s. The supply runs started after the locked rows' runs
(signoff starts the locked rows first, then the project's rows in signoff/s2i_sh.toml's order) and
ended last, 5 minutes after the rest.

The CI run of commit 61956e2 took 16 min 14 s of wall time on the build machine's eight cores
(`signoff run -j 8`), 13.4 minutes of it in the benches of signoff/s2i_sh.toml. On two cores the
CI run of commit 9a15954 (the same circuits and benches as 61956e2, with two refactors of
doc/plots.py and model/stream.py) took 64 min 29 s of wall time under `taskset -c 0,1`, so
`signoff run -j 2`. It exited 0 with both configurations SIGNOFF PASS and every row's figure
equal to that of 61956e2. That is within the budget of 100 minutes and over the aim of 30.

Each unit of a matched array used to be its own instance, and the CI run of commit 77b051b took
39 min 6 s. Equal parallel units are now one instance each (m=N, with mult=N for the kit's
mismatch), which halved each run's CPU time and left whole's figures within 2 nA at the three
corners (doc/failures.md, Bench time). Between the CI runs of 77b051b and 61956e2, settle at
fast_hot went from 0.051 % to 0.061 % and the model's THD agreement at tt from 1.03 to 2.09 dB.
The drift bench added 3 runs (2.1 one-thread minutes), and holding reset three cycles longer in
whole added 120 ns to each of its 45 runs (about 6 %).
