# Real-number model of s2i_sh, its benches and the model bench

| file | what it holds |
|---|---|
| s2i_sh.sv | the model (module s2i_sh_model): held output and comparator decision, one per clock, parameter-file reader, seeded noise |
| tb_stream.sv, run_stream.sh | stream bench: input file in, held output of each sample out, fixed trim code, noise on or off |
| tb_cal.sv | calibration bench: seeded power-ups of a trim search against the model's comparator |
| model_bench.py, fit.py, spice.py, stream.py | the model bench: transistor decks, parameter fit, stream and calibration runs |
| params/ideal.par | every error zero, ideal DAC, no noise: the tests' reference point, not a fit |

## Equations

All in A and s; one held output per 40 ns clock; x = i[n] - i_mid.

    iout[n] = (2*i_mid - i[n]) + e0 + e1*x + e2*x^2 + e3*x^3
              + k_prev*(i[n-1] - i[n]) + k_next*(i[n+1] - i[n])
              + (sum_b trim[b]*w_b - w4)
              + sigma_frozen*g1[n] + sigma_hold*g2[n]
    cmp[n]  = (iout[n] + path > i_ref + i_half + thr)
    err     = iout_noiseless(i_mid) - i_mid        (a power-up fails if |err| > 200 nA)

g1, g2: one Box-Muller pair a sample from the model's own xorshift64* generator (seeded by
splitmix64 of the seed), so a seed gives the same sequence in Icarus and Verilator
(tests/test_model.py checks both). The generator steps every sample, noise on or off.

The parameter file has one `name value` pair a line (`#` comments): all 18 names of the model,
each once. A missing file, a missing, unknown or repeated name, or a value that is not a plain
number stops the bench with a non-zero exit; nothing has a default.

## Commands (from the project root)

    model/run_stream.sh +params=FILE +input=FILE +output=FILE +trim=16 +noise=0
    model/run_stream.sh +params=FILE +input=FILE +output=FILE +trim=16 +noise=1 +seed=1
    make model-cal MODEL_PARAMS=FILE POWERUPS=20000      # tb_cal on rtl/s2i_cal.sv (Icarus)
    .venv/bin/python -m pytest -q tests/test_model.py

The stream bench takes the input file as one period of a periodic input: sample 0's previous
sample is the last one, the last sample's next one is sample 0 (exact for a coherent sine record).
The output has 17 significant digits, so the double read back is the one the model computed.

tb_cal spreads the untrimmed error e0 evenly over the window that the DAC weights reach,
e0 = -(w0+w1+w2+w3) to +w4 (-3.75 to +4.0 uA with the ideal weights), one power-up per point
(p + 0.5)/P; it ignores the file's e0. Input at midscale, a fresh noisy decision each clock,
the search clocked once per cycle; it prints cal_fail_ppm, cal_fail_count, cycles_mean,
cycles_worst (edges from reset release to cal_done) and trimmed_error_worst_a. The same bench
gives the same figures in Icarus and Verilator (checked at 120 nA, 20000 power-ups: 1700 ppm in
both).
tb_cal ties the search's recalibration request (req) low: a request runs the same search afresh
from code 16 after the same two wake-up cycles, so the share of power-ups beyond 200 nA is also
that of recalibrations.

## Model bench

`model` is a command bench (model/model_bench.py). At its corner it runs five decks on the
transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in two lanes of one thread each: the
sine deck beside the other four, which run one after the other.

- benches/model_dc.sp: code 16 held through kit buffers, the input on nine levels from 25 to
  75 uA for six cycles each, each level entered and left by a step in phase 2.
- benches/model_dac.sp: input at midscale, codes 16, 17, 18, 20, 24, 0, 31, 15, 16.
- cmp_threshold, noise and sine.

It fits the parameters of the model (fit.py, equations above), writes them to
$SIGNOFF_DIR/s2i_sh.params, and runs the stream testbench (tb_stream.sv, Icarus) on the sine
test's 128 samples without noise and on 4096 samples of 83 cycles of 506.6 kHz with noise
(seed 1). The noiseless model output must equal the model's equation (computed in Python) to
1 pA, and the noise must be the parameters' within 20 %. Last it runs the calibration bench
(tb_cal.sv, Icarus) on rtl/s2i_cal.sv with these parameters: 20 000 power-ups, the untrimmed
error spread evenly over the window, the corner's held noise on every decision (cal_fail_ppm,
cal_cycles_worst).

The parameters are fitted as follows:

- e0..e3: a cubic fit of the held error, one point a level: the median of the level's third,
  fourth and fifth cycles (the last two steady: input unchanged for three cycles, not moving in
  the hold). With the step's residue under 1e-4 after one cycle, the median sets aside one
  cycle's solver scatter, which reached 7.5 nA at 75 uA at tt (CI run of commit 5ef541d) and
  bent e2 and e3 enough to move the model's THD by 3.4 dB.
- k_prev, k_next: least squares, against the cubic, of the first sample after each of nine steps
  against (i[n-1] - i[n]), and of each sample whose input steps 24 ns into its cycle against
  (i[n+1] - i[n]).
- w0..w4: least squares of the second cycle at each code, with a drift linear in time beside.
- thr, path: cmp_threshold's thr_na and path_na as they stand, both with the model's signs. thr is
  the current into c at the flip point less the iref pin's current and the half LSB, and path is
  the current into c less the load current of the same sample. i_half stays at its nominal
  125 nA, its deviation being in thr.
- sigma_frozen, sigma_hold: the noise bench's frozen_na and hold_na.

Figures of the model bench in the CI run of commit 61956e2:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| THD, transistors (sine deck) | -64.66 dBc | -57.08 dBc | -66.08 dBc |
| THD, model | -66.75 dBc | -55.67 dBc | -66.24 dBc |
| thd_delta_db | 2.09 dB | 1.41 dB | 0.16 dB |
| SNDR, model, 4096 samples with noise | 43.50 dB | 43.00 dB | 43.78 dB |
| SNDR, transistors (sine deck, no noise) | 60.30 dB | 55.18 dB | 61.24 dB |
| cal_fail_ppm (20 000 power-ups), worst trimmed error | 3600 ppm, 248 nA | 4400 ppm, 264 nA | 4550 ppm, 248 nA |
| e0 | +256.6 nA | +224.8 nA | +511.2 nA |
| e1 | 0.01537 | 0.02202 | 0.01402 |
| e2 | -36.2 /A | -128.8 /A | -38.4 /A |
| e3 | 9.16e4 /A^2 | 7.67e4 /A^2 | -7.95e4 /A^2 |
| k_prev | 2.76e-3 | 9.17e-3 | 3.67e-3 |
| k_next | -4.23e-4 | -4.12e-4 | -4.36e-4 |
| w0..w4 | 249, 497, 996, 1990, 3978 nA | 247, 495, 990, 1978, 3954 nA | 250, 500, 999, 1996, 3992 nA |
| thr, path | +4.7, -13.4 nA | +9.8, -11.0 nA | +3.1, -20.1 nA |
| sigma_frozen, sigma_hold | 79.4, 82.3 nA | 80.3, 85.6 nA | 78.8, 77.9 nA |
| rms of the cubic fit | 2.5 nA | 3.1 nA | 2.1 nA |
| step left after one, two cycles (not in the model) | 4.2e-4, 1.3e-4 | 16.9e-4, 3.2e-4 | 6.2e-4, 0.9e-4 |

The THD is the curve's. k_prev and k_next are linear in the input and make no harmonics, so the
agreement rests on e2 and e3 from the steady samples. The steady samples scatter from one cycle
to the next at the same input (the transient's own accuracy at reltol 1e-4 and a 0.5 ns step
ceiling), which is the cubic fit's residual of 2.1-3.1 nA in the table. e3 rests on a few nA at
the ends of the range and moved with the netlist (5.77e5 /A^2 at tt in the CI run of commit
77b051b), and with it the agreement at tt went from 1.03 to 2.09 dB.

The model's SNDR is set by the held noise: 114 nA rms against the 17.7 uA rms tone allow 43.8 dB,
so the stretch row falls with held_noise. The first sample after a step carried 1.6e-3 to 3.1e-3
of it at tt, depending on the step, in the model bench's first runs (commit c1aab01, model_fit.txt
in the run folder). The model takes one k_prev.

## Comparison of the trim searches

This study chose the decision rule of rtl/s2i_cal.sv and is finished. Its code left the product:
the comparison script (model/cal_compare.py, `make model-compare`, which built each rule with
Verilator around tb_cal) and the three rules that lost (model/rules/) are in the project's history
at commit 80dff33, unchanged since commit b8a3ffd, whose sources gave the table below. Each cell
is 200 000 power-ups, seed 1, ideal DAC (250 nA LSB), with the noise per decision split evenly
between sigma_frozen and sigma_hold. Share of power-ups whose trimmed error exceeds 200 nA, in
ppm:

| noise per decision | thr, path | single-shot (shipped before) | majority of 7 per bit | R9 redundant, 19 final votes | R9 redundant, 31 final votes | SAR + 32-trial tracking mean (rtl/s2i_cal.sv) |
|---|---|---|---|---|---|---|
| 80 nA | 0, 0 | 57295 | 2220 | 2685 | 2795 | 120 |
| 100 nA | 0, 0 | 97190 | 7920 | 6440 | 6340 | 550 |
| 110 nA | 0, 0 | 117645 | 12490 | 9015 | 8685 | 1040 |
| 120 nA | 0, 0 | 138520 | 17200 | 12165 | 11455 | 1590 |
| 80 nA | -17, -17 nA | 57295 | 2220 | 2685 | 2795 | 120 |
| 100 nA | -17, -17 nA | 97190 | 7920 | 6440 | 6340 | 550 |
| 110 nA | -17, -17 nA | 117645 | 12490 | 9015 | 8685 | 1040 |
| 120 nA | -17, -17 nA | 138520 | 17200 | 12165 | 11455 | 1590 |
| 80 nA | +17, -17 nA | 72010 | 9570 | 1130 | 845 | 2815 |
| 100 nA | +17, -17 nA | 110330 | 19165 | 3895 | 2770 | 6550 |
| 110 nA | +17, -17 nA | 130425 | 24530 | 6125 | 4580 | 8260 |
| 120 nA | +17, -17 nA | 149840 | 30830 | 9175 | 7025 | 10475 |
| cycles, reset release to cal_done (every power-up) | | 8 | 38 | 28 | 40 | 40 |

The rules (each with s2i_cal's ports, 3 set-up cycles first, synthesisable; the first three
were model/rules/s2i_cal_single.sv, s2i_cal_majority.sv and s2i_cal_redundant.sv at commit
80dff33):

- single-shot: the search as it shipped (5 bit trials, MSB first).
- majority of N per bit: 7 votes a bit (the most within 40 cycles).
- R9 redundant: 5 single-shot bit trials, one single-shot trial one code up (kept if it says
  "below"), then VOTES trials at the code, whose majority may step it one code down.
- tracking (chosen, rtl/s2i_cal.sv): 5 single-shot bit trials, then 32 trials of an up/down walk
  (cmp = 1: one code down, cmp = 0: one code up) on a position 0-32 (32 tried at code 31); the
  final code is the floor of the mean of the 32 positions tried (sum >> 5), at most 31.

The decision sees only path - thr (cmp = err + path - thr > i_half), so thr = path = -17 nA
gives the same decisions as 0, 0 (the same figures to the ppm). The third set, thr = +17 and
path = -17 nA, moves the decision point up by 34 nA; it was added to show the rules' response to
a decision offset. There the tracking rule loses to R9: the tracking rule is centred (its
failures at 0, 0 fall on both sides of the window), while R9 leans low (at 0, 0 its failures are
nearly all below -200 nA: all of them at 80 nA, 97 % at 120 nA in a scratch numpy run, since its redundant trial looks only up and its vote only down), and a +34 nA
decision offset happens to centre it. A scratch numpy run of the same rules with the offset of
the other sign (-34 nA) gave the tracking rule 1400 ppm and R9 (31 votes) 11 000 ppm at 80 nA.
The comparator work's figures put path - thr at -5.4 (tt), -25.2 (slow_cold), -3.5 (fast_hot)
and -23.4 nA (ss, 1.62 V, 85 C): a decision point 5 to 25 nA high, so at slow_cold the two rules
are close; the offset, not the rule, then limits the share, and belongs in the budget (R10).

Chosen: the tracking rule, lowest share at every noise with thr = path (0 and -17 nA), 40 cycles
at every power-up, within the 40-cycle row. At 80 nA it reaches 120 ppm; at 100-120 nA it is at
or above 550 ppm, so one power-up in a thousand still needs the decision noise near 100 nA or
below (R9, R11).
Against the single-shot search that it replaced, it leaves 120 ppm of power-ups beyond 200 nA
where that search left 5.7 % (80 nA), and 1590 ppm against 13.9 % (120 nA), with thr = path = 0.
