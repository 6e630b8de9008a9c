# s2i_sh: self-calibrating S2I switched-current sample-and-hold (SKY130)

s2i_sh is the current memory at the front of switched-current converters and filters on digital
chips. It samples a 25-75 uA input current at 25 MHz and delivers the held sample, inverted about
the 50 uA midscale, to a copy of the next switched-current cell. The memory is a two-step
coarse/fine (S2I) cell of nfet_01v8_lvt devices with plain NMOS switches: the coarse memory takes
the signal, the fine memory takes the coarse memory's error at a nearly constant current, so the
signal-dependent part of the switch charge is squeezed and what is left is almost all DC. A
power-up successive-approximation search then sets a 5-bit trim current (250 nA LSB) so that the
held output at midscale equals the reference current.

Every block is transistors on SKY130 (1.8 V devices, the kit under $PDK_ROOT): hand-written SPICE
subcircuits under ip/, the DAC typed out by ip/gen_dac.py. The search is synthesisable
SystemVerilog (rtl/s2i_cal.sv), simulated in ngspice through d_cosim with Verilator.

## Block diagram

```
                 vdd                                   vdd            vdd
                  | J = 50 uA, cascoded PMOS            | Io 95 uA      | trim DAC 0-7.75 uA
                  v                                     v               v
 iin --[Sin p1]--> X --[NMOS cascode, So on /p1]------> Y <-------------+
  \--[Sdmp /p1]--> in-dump                              |
          +-----------+-----------+                     +-- PMOS cascode --+--[p2 & !cal]--> iout --> next cell
       [Sc p1a]   Mc coarse   Mf fine   [Sf p1b]                           +--[p2 & cal]---> C --> TIA comparator --> cmp
          gc -- gate of Mc    gate of Mf -- gf --[Sr p1a]-- vref_f          +--[/p2]--------> out-dump
                                                   C <--[p2 & cal]-- common-gate NMOS <-- iref pin (50 uA drawn by the user)
```

| block | file | what it holds |
|---|---|---|
| s2i_sh | ip/s2i_sh.spice | top level, instances only |
| s2i_core | ip/s2i_core.spice, layout/s2i_core.py | J, Mc, Mf, Sc, Sf, Sr, Sin, Sdmp, in-dump; the drawn block |
| s2i_out | ip/s2i_out.spice | Io, NMOS and PMOS cascodes, So, output steering, out-dump |
| s2i_dac | ip/s2i_dac.spice | 5-bit binary-weighted PMOS trim DAC, 31 repeated units (typed out by ip/gen_dac.py) |
| s2i_cmp | ip/s2i_cmp.spice | transimpedance comparator (NMOS input at the next cell's level, current-source loads), auto-zeroed gain chain, latch, iref common gate on its own replica, iref dump, half LSB |
| s2i_bias | ip/s2i_bias.spice | every bias mirrored from ibias: Io's precision chain in strong inversion with its start-up devices, and a moderate-inversion line for vbpo and the other plain sinks |
| s2i_drv | ip/s2i_drv.spice | phase drivers and gating, sky130_fd_sc_hd cells |
| s2i_cal | rtl/s2i_cal.sv | trim search, clocked by p1b's rising edge: 5 single-shot bit trials, then 32 up/down tracking trials whose mean is the code; 40 cycles |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V |
| iin | current in | 25-75 uA into the pin |
| iout | current out | 100 uA - iin, out of the pin into the next cell, in phase 2 |
| iref | current | 50 uA drawn out of the pin by the user, all the time; the pin sits at 0.38-0.49 V in calibration and 0.64-1.16 V otherwise |
| ibias | current in | 10 uA into the pin |
| p1, p1a, p1b, p2 | clock in | phases, 40 ns period (timing below) |
| cal_en | in | high during calibration (from s2i_cal) |
| trim4..trim0 | in | trim code (from s2i_cal) |
| cmp | out | 1: output above the reference (to s2i_cal) |

After power-up, hold s2i_cal in reset for at least 10 us from the start of the supply ramp: Io's
precision chain and the trim DAC's gate line settle within 8.5 us of a 1 us ramp (startup bench,
row bias_startup). Calibration must not start on unsettled bias.

The trim cancels the error at the supply and temperature where it is made. Afterwards the held
output moves by up to 126 nA per 100 mV of supply and 39 nA per 10 K (bench drift, code held,
local slopes at the three corners, CI run of commit 61956e2). Calibrate again (a pulse on
s2i_cal's rst_n) once the supply has moved by more than 50 mV or the temperature by more than
15 K since the last calibration: the least moves over the three corners that use the 75 nA the
trimmed limit leaves beside the half-LSB rounding, 60 mV (tt) and 19 K (slow_cold), rounded down.
A calibration takes 40 cycles (1.6 us), during which iout carries no sample.

| phase | high from (ns) | to (ns) | switches |
|---|---|---|---|
| p1 | 0.5 | 19.5 | Sin; Sdmp and So on its complement |
| p1a | 1.0 | 9.5 | Sc, Sr |
| p1b | 10.0 | 19.0 | Sf |
| p2 | 20.5 | 39.5 | output to iout, or to C during calibration; out-dump on its complement |

## Results

Every figure below is on the extracted core: s2i_core is drawn by layout/s2i_core.py and cleared
by DRC (KLayout and Magic) and LVS (netgen); each bench simulates its capacitance-only extraction,
with the other blocks as schematics carrying their estimated wire loads. The figures come from the
CI run of commit 61956e2 (`.ci/run` on a clean clone with an empty HOME, which runs `make test`:
`signoff run` on signoff/s2i_core.toml and signoff/s2i_sh.toml, both SIGNOFF PASS; reports in
build/signoff/NAME/), unless a row names another run. Corners: tt (1.8 V, 27 C), slow_cold (ss,
1.62 V, -40 C), fast_hot (ff, 1.98 V, 85 C). The datasheet (doc/datasheet.md) has the table of
every row; signoff labels the rows "on the schematic" because five of the six blocks are not
drawn.

| row | limit | tt | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| function_typical: worst held error at 25, 50, 75 uA after trim | at most 1000 nA, tt | 340 nA | | | met |
| function | at most 1000 nA | 340 nA | 641 nA | 287 nA | met |
| dc_error_trimmed | at most 200 nA | 21.4 nA | 9.3 nA | 26.3 nA | met |
| dc_error_untrimmed (stretch) | none | +257 nA | +223 nA | +512 nA | printed |
| dc_error_mismatch: 20 samples at -40 C and 20 at 85 C, slow_cold | at most 300 nA | | worst 161 nA (-40 C); 40 samples 2-161 nA | | met |
| calibration_cycles | at most 40 | 40 | 40 | 40 | met |
| thd | at most -46 dBc | -64.7 dBc | -57.1 dBc | -66.1 dBc | met |
| supply_current | at most 500 uA, tt | 395 uA | | | met |
| settling | at most 0.1 % | 0.032 % | 0.019 % | 0.061 % | met |
| held_noise (stretch, estimate from .noise) | at most 60 nA rms | 114 nA | 117 nA | 111 nA | missed, printed |
| comparator_stability | at least 45 deg | 86.6 deg | 74.3 deg | 88.7 deg | met |
| model_thd_agreement (model bench) | at most 3 dB | 2.09 dB | 1.41 dB | 0.16 dB | met |
| model_sndr (stretch, model bench) | at least 44 dB | 43.5 dB | 43.0 dB | 43.8 dB | missed, printed: the held noise |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| flow_setup_slack, flow_hold_slack, flow_route_violations | at least 0 ns, at least 0 ns, 0 | 4.13 ns, 0.091 ns, 0 | | | met |
| dc_error_trimmed_slow_hot (project row: ss, 1.62 V, 85 C) | at most 200 nA | | 52.1 nA | | met |
| dc_error_trimmed_fast_low_supply (project row: ff, 1.62 V, 85 C) | at most 200 nA | | | 71.3 nA | met |
| bias_startup (project row: start-up from a 1 us supply ramp) | at most 10 us | 8.5 us | 7.8 us | 8.2 us | met |
| trim_lsb (project row: the model's fit of the DAC's LSB, bench model_dac) | at most 260 nA | 248.8 nA | | | met |
| trim_drift_supply, trim_drift_temp (stretch; bench drift, code held) | none | +126 nA/100 mV, -21 nA/10 K | +1 nA/100 mV, -39 nA/10 K | +108 nA/100 mV, -12 nA/10 K | printed |
| recal_supply_step, recal_temp_step (stretch; moves that use the 75 nA beside the rounding) | none | 60 mV, 36 K | 6136 mV, 19 K | 69 mV, 60 K | printed: recalibrate beyond 50 mV or 15 K |
| step_residue (project row: first held sample after a 50 uA input step; `signoff sim ... step`, commit 99043d6) | at most 0.1 % | 0.131 % | 2.02 % | 0.178 % | missed, open (signoff/pending) |
| core_settling (signoff/s2i_core.toml) | at most 0.1 % | 0.030 % | 0.020 % | 0.053 % | met |
| s2i_core DRC, LVS, extraction, layout fault | zero errors, match | | | | SIGNOFF PASS; area 2100 um2 (56.3 x 37.3 um) |

Calibration statistics on the model (model bench, calibration bench on each corner's fitted
parameters, 20 000 power-ups, the untrimmed error spread evenly over the window, the whole held
noise on every decision): 3600 / 4400 / 4550 ppm of power-ups trimmed beyond 200 nA at tt /
slow_cold / fast_hot, worst trimmed error 248 / 264 / 248 nA, 40 cycles each. The goal of one in a
thousand is not reached (signoff/pending: decision_noise).

![s2i_core as drawn](doc/s2i_core_layout.png)

The drawn core (doc/s2i_core_layout.png, made by `make picture`): the n-well with the source row
(ten J units and their cascodes, symmetric about the centre, a shorted dummy at each end) inside
its ntap ring at the top; below, inside the ptap guard ring, the memory row (five coarse and five
fine units interdigitated ABBAABBAAB with shorted dummies, gc's strap above it and gf's below), Sc
and Sr on the left, Sf on the right, and the input switches with the five-unit in-dump at the
bottom behind a vss shield. Extraction gives x 17.6 fF of wiring (1.65 fF of it to gc, 1.42 fF to
gf) and the core 163 fF of wiring in all. How the layout got there is in doc/failures.md (drawn
core).

The untrimmed error in two parts (whole, at code 16 in reset, cycle 6): the core part is the 50 uA input
less the current the cell sinks through the NMOS cascode, and the source part is Io + Idac(16)
less 100 uA. The trim window reaches untrimmed errors from -3.75 to +4.0 uA; its centre is
+125 nA.

| | tt | slow_cold | fast_hot | slow_cold, 20 samples at -40 C | slow_cold, 20 samples at 85 C |
|---|---|---|---|---|---|
| core part | +1674 nA | +1821 nA | +1797 nA | mean +1823, sigma 78 nA | mean +1388, sigma 64 nA |
| source part | -1417 nA | -1598 nA | -1285 nA | mean -1631, sigma 359 nA | mean -1477, sigma 268 nA |
| untrimmed error | +257 nA | +223 nA | +512 nA | -419 to +820 nA, sigma 356 nA | -525 to +367 nA, sigma 266 nA |
| trimmed error | 21.4 nA | 9.3 nA | 26.3 nA | 2 to 161 nA, mean 67 nA | 6 to 127 nA, mean 63 nA |

The untrimmed figures are read in reset in cycle 6, once the memories have converged from the
operating point: read in cycle 3 they sat 33-54 nA lower (design review R17). Reset is released
at 283 ns. The Monte Carlo samples differ from those of earlier runs: with the units of each array
merged into one instance, each sample draws one mismatch per instance, scaled to its units.

The held noise is an estimate from .noise in two static phases (ngspice has no periodic noise
analysis): the frozen part is the noise that Mf's gate holds when Sf opens, the hold part is the
output current noise in phase 2 up to the next cell's fine-sample noise bandwidth.

| noise | tt | slow_cold | fast_hot |
|---|---|---|---|
| frozen part | 79.4 nA | 80.3 nA | 78.8 nA |
| hold part | 82.3 nA | 85.6 nA | 77.9 nA |
| total | 114 nA | 117 nA | 111 nA |
| noise bandwidth | 159 MHz | 218 MHz | 140 MHz |

The stretch row is out of reach as the cell stands. At tt on the schematic (commit 61956e2,
ngspice's per-device noise summary) the hold part holds Mf 34.7 nA, Mc 34.1 nA, J 32.8 nA, Io
20.1 nA and s2i_bias's lines 42.2 nA in all; the frozen part Mf 39.1 nA, Mc 38.4 nA and J 36.6 nA.
The two memories alone leave 73 nA, and their gm is set by the fine loop's settling and x's
headroom (design review R11). Three attempts on scratch copies, the best 101 nA at tt with all
three together, are in doc/failures.md (Noise bench). The sine test's SNDR on the transistors
(no noise) is 60.3, 55.2 and 61.2 dB at tt, slow_cold and fast_hot (model bench).

The comparator's effective threshold has no row; `signoff sim signoff/s2i_sh.toml cmp_threshold`
runs its bench on the whole IP with both Norton sources, and `--samples N` adds mismatch. At commit
3df7c29 of the comparator work (the comparator of this run, before its equal units became one
instance each) the threshold was -3.2 / +10.4 / -9.1 nA and the path difference -8.6 / -14.8 /
-12.6 nA at tt / slow_cold / fast_hot, and -9.8 nA and -33.2 nA at ss, 1.62 V, 85 C; on the
schematic of commit 61956e2 the path difference there reads -39.6 nA (doc/failures.md,
Comparator threshold). The crossings of the specification's ranges are in
doc/crossings.md, the design failures in doc/failures.md and the design review in
doc/design_review.rst. signoff/pending holds every open item; CI prints it.

## Model bench

`model` is a command bench (model/model_bench.py). At its corner it runs five decks on the
transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in two lanes of one thread (the sine deck beside the other four, one after the other):
benches/model_dc.sp (code 16 held through kit buffers, the input on nine levels from 25 to 75 uA
for six cycles each, each level entered and left by a step in phase 2), benches/model_dac.sp
(input at midscale, codes 16, 17, 18, 20, 24, 0, 31, 15, 16), cmp_threshold, noise and sine. It
fits the parameters of the real-number model (model/fit.py; equations in model/s2i_sh.sv), writes
them to $SIGNOFF_DIR/s2i_sh.params, and runs the model's stream testbench (model/tb_stream.sv,
Icarus) on the sine test's 128 samples without noise and on 4096 samples of 83 cycles of
506.6 kHz with noise (seed 1). The noiseless model output must equal the model's equation
(computed in Python) to 1 pA, and the noise must be the parameters' within 20 %. Last it runs the
calibration bench (model/tb_cal.sv, Icarus) on rtl/s2i_cal.sv with these parameters: 20 000
power-ups, the untrimmed error spread evenly over the window, the corner's held noise on every
decision (cal_fail_ppm, cal_cycles_worst).

- e0..e3: a cubic fit of the held error on the steady samples (the fourth and fifth cycle of each
  level: input unchanged for three cycles, not moving in the hold).
- k_prev, k_next: least squares, against the cubic, of the first sample after each of nine steps
  against (i[n-1] - i[n]), and of each sample whose input steps 24 ns into its cycle against
  (i[n+1] - i[n]).
- w0..w4: least squares of the second cycle at each code, with a drift linear in time beside.
- thr, path: cmp_threshold's thr_na and path_na as they stand (both the model's signs: thr is
  the current into c at the flip point less the iref pin's current and the half LSB; path the
  current into c less the load current of the same sample). i_half stays at its nominal 125 nA,
  its deviation being in thr.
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

The THD is the curve's: k_prev and k_next are linear in the input and make no harmonics, so the
agreement rests on e2 and e3 from the steady samples. The steady samples scatter from one cycle
to the next at the same input (the transient's own accuracy at reltol 1e-4 and a 0.5 ns step
ceiling), which is the cubic fit's residual of 2.1-3.1 nA in the table; e3 rests on a few nA
at the ends of the range and moved with the netlist (5.77e5 /A^2 at tt in the CI run of commit
77b051b), and with it the agreement at tt went from 1.03 to 2.09 dB. The model's SNDR is the held noise's:
114 nA rms against the 17.7 uA rms tone allow 43.8 dB, so the stretch row falls with held_noise.
The first sample after a step carried 1.6e-3 to 3.1e-3 of it at tt, depending on the step, in
the model bench's first runs (commit c1aab01, model_fit.txt in the run folder); the model takes
one k_prev.

## Digital flow of the trim search

`flow` is a command bench (flow/run_flow.py; `make flow` runs the same script). It takes
rtl/s2i_cal.sv through the stock OpenROAD flow (ORFS, $FLOW_HOME) on sky130hd with the design
configuration flow/config.mk, under build/flow, nothing written under $FLOW_HOME:
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow FLOW_VARIANT=base
NUM_CORES=2 finish`, from a clean folder each run. Synthesis reads the SystemVerilog through the
flow's own slang frontend (SYNTH_HDL_FRONTEND = slang: Yosys' built-in read_slang). The flow stops
after the final report and the merged GDS; the flow's `make lvs` fails as installed and is not
run, and no step before it needs it.

- Corners: CORNERS = slow fast, timed and repaired together. slow is
  sky130_fd_sc_hd__ss_n40C_1v60 (nearest the project's slow_cold; at 1.6 V the cells are slower
  at -40 C than at 100 C: inv_1 0.082 against 0.068 ns in the same table entry), fast is
  sky130_fd_sc_hd__ff_n40C_1v95. HOLD_SLACK_MARGIN 0.1 ns.
- Constraints (flow/s2i_cal.sdc): clk 40 ns (p1b), 0.2 ns uncertainty, 5 % derate early and late.
  cmp: input delay 80 % (32 ns) max and 70 % (28 ns) min, since the comparator's latch samples
  at p2's fall, 29.5 ns after p1b's rise. trim, cal_en, cal_done: output delay 80 % (32 ns) max,
  so each is at the analog blocks 8 ns after the edge, before p1b falls and the output phase
  begins; 0 min. rst_n is asynchronous: its release is bounded to 10 ns at every register
  (set_max_delay with its hold check removed, reasons in the SDC). Drivers: the comparator's
  dfrtn_1 on cmp, clkbuf_4 on clk, buf_2 on rst_n; loads 10 fF on trim and cal_done, 40 fF on
  cal_en (the inputs it drives in s2i_cmp and s2i_drv).
- Port delays count from the built tree's mean clock arrival (/opt/signoff/sdc.tcl): the tree's
  own repair is skipped (SKIP_CTS_REPAIR_TIMING = 1) and flow/post_cts.tcl sources the SDC
  again with the tree built, then repairs timing and legalises.
- Floorplan: die 80 x 80 um, core 70 x 70 um; synthesis gives 211 cells (30 registers,
  2040 um2), the routed block 51 % utilisation with its clock and hold buffers.
- Figures: flow/final_slack.tcl (POST_FINAL_REPORT_TCL) writes each corner's worst setup and
  hold slack on the final database into reports/.../6_corner_slack.rpt; the script prints the
  worst of the two corners, checked against the final report's own worst slack
  (logs/.../6_report.json), and the detailed router's violations (reports/.../5_route_drc.rpt,
  checked against logs/.../5_2_route.json). A failed step, a missing report or an unparsed line
  exits non-zero with no figure. tests/test_flow.py tests the parsing.

Figures of `signoff sim signoff/s2i_sh.toml flow --out build/flow_sim` at commits ce3b9d4 and
fb7ce9e (the same figures both times), two OpenROAD threads, 95-123 s of wall time:

| figure | slow | fast | printed |
|---|---|---|---|
| setup slack (cmp to trim[0] at slow) | 4.129 ns | 6.800 ns | setup_slack_ns = 4.1292 |
| hold slack (sum[6] to itself at fast) | 0.775 ns | 0.091 ns | hold_slack_ns = 0.0912 |
| detailed-route violations | | | route_violations = 0 (antenna: 0 nets) |

The worst register-to-register setup path has 31 ns of slack; the setup figure is the cmp input,
which arrives 32 ns into the cycle. Not done: LVS and a GDS DRC of the routed block (the flow's
`make lvs` fails as installed), timing by signoff's own extraction (the rows are judged on the
flow's figures), and power.

The picture is the flow's own final routing image (reports/.../final_routing.webp.png of that
run), reduced to 600 pixels with ImageMagick.

![s2i_cal routed on sky130hd](doc/s2i_cal_layout.png)

## Real-number model and trim search

model/ holds the real-number model of the cell (model/s2i_sh.sv: the held output and the
comparator's decision, one per clock, in the equations of model/README.md), its stream bench, its
calibration bench and the comparison of trim-search rules that chose rtl/s2i_cal.sv;
model/README.md has the commands and the comparison's table. With 80 nA of noise per decision the
chosen search leaves 120 ppm of power-ups beyond 200 nA, the earlier single-shot search 5.7 %; at
120 nA, 1590 ppm against 13.9 % (200 000 model power-ups a point, ideal DAC, thr = path = 0).

The search takes 40 cycles from reset release to cal_done: five single-shot bit trials, then 32
up/down tracking trials whose mean is the final code. benches/whole.sp runs it as it ships (d_cosim
of rtl/s2i_cal.sv) after reset is released at 283 ns, and reads its held samples in cycles 49 to
51, so each whole run simulates 2080 ns (680 ns with the first 8-cycle search). The model bench runs the calibration bench on each corner's fitted
parameters (cal_fail_ppm); the goal of one power-up in a thousand is not reached at the measured
noise (signoff/pending: decision_noise).

## Logic benches

Two command benches check the trim search (rtl/s2i_cal.sv) in Icarus; neither has a corner, as
both are digital. tests/logic/run_logic.py compiles and runs each in the run folder, keeps the
simulator's log there, and prints the figure only when the log parses: a missing tool or source,
a failed compile, a non-zero exit, a time-out, a missing or repeated case or an unparsed line
exits non-zero with no figure (tests/test_logic.py).

`logic` (row logic_bench, tests/logic/tb_logic.sv) runs the search against the real-number model
on model/params/ideal.par, the p1b edge 10 ns into each 40 ns cycle and the model's decision at
30 ns. A reference of the rule, written in the bench from the rule's description (3 set-up edges,
5 bit trials, 32 tracking trials, floor of the mean of the positions, at most 31), steps on the
same cmp bit at every edge, and trim, cal_en and cal_done must equal it 1 ns after each edge. It
prints one line a case, PASS or FAIL, and `failures = N`, the cases that failed. Fixed seeds.

| case | what it checks |
|---|---|
| sweep_nearest_code | 8751 power-ups, noiseless, untrimmed error from 500 nA below the window to 500 nA above it in 1 nA steps: 40 edges, the code whose trimmed error is nearest zero, the code held after cal_done. Tolerance 1 pA, for ties only: the rule decides at half an LSB above the reference, so it ends on the code just below the first one more than 125 nA high, which is the nearest; where two codes sit at exactly -125 and +125 nA both are nearest, and the floating-point sums can split such a tie either way |
| release_1ps_before_edge, release_on_edge, release_1ps_after_edge | reset released 1 ps before, on, and 1 ps after a p1b edge: cal_done 39 periods after that edge when the edge sees the release, 40 when it does not (either on the edge); the first edge that sees it changes only step[0] and cal_en; nearest code |
| reset_in_bit_trials, reset_in_tracking, reset_pulse_no_edge, reset_after_done | reset pulled low after 6, 25, 20 and 45 edges (a 2 ns pulse with no edge in the third): reset state at once, code 16 for the three set-up edges after release, 40 edges, nearest code for a new untrimmed error |
| cmp_stuck_high, cmp_stuck_low | code 0 and code 31 at edge 40, cal_en low, the code held 50 edges with cmp stuck and 50 with it toggling |
| tracking_noise_window, tracking_noise_low_end, tracking_noise_high_end | seeded model noise (seeds 1, 2, 3): 400 power-ups over the window at 80 nA per decision, 100 at 1 uA near each end (positions 32 and 0 tried about 1100 times each); every edge against the reference, the final code against the floor of the mean of the 32 positions the bench recorded |

`logic_reset` (row logic_reset, tests/logic/tb_reset.sv) starts clk, rst_n and cmp at x, pulls
rst_n low, and counts the X or Z bits of trim, cal_en and cal_done at twelve points: in reset with
clk and cmp unknown, after three p1b edges in reset, and after the first six edges after release
with cmp known (`unknown_outputs = N`).

`signoff sim signoff/s2i_sh.toml logic --out build/logic` and `... logic_reset --out
build/logic_reset` at commit f0026a5: failures = 0 (13 cases, all PASS) in 17.7 s wall, and
unknown_outputs = 0 in 1.0 s, with the machine's other runs at a load of about 5 on eight cores.
The logic fault tests/faults/logic_mean_before_last.patch (the mean taken before the last
position is added) fails 8 of the 13 cases (tests/test_logic.py runs it).

## Commands

```
make layout     # build/layout/s2i_core.gds from layout/s2i_core.py (never committed)
make picture    # doc/s2i_core_layout.png from that GDS
make sim        # the whole bench once at the typical corner (no Monte Carlo samples)
make test       # venv, d_cosim build, layout, lint, pytest, then signoff run of every configuration in signoff/
make crossings  # each block's shortest bench at the crossings of crossings/crossings.toml, outside CI
make logic      # the two logic benches outside signoff (tests/logic/run_logic.py)
make flow       # rtl/s2i_cal.sv through ORFS on sky130hd under build/flow; prints the flow bench's figures
```

`make test` is what CI runs (.ci/run). It needs `signoff`, the project's sign-off tool, which runs
every bench at the corners and holds each figure to the specification's locked limits
(signoff/s2i_sh.limits.toml and signoff/s2i_core.limits.toml, exact copies of the lock). Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on
signoff/pending, which CI prints first. It also needs ngspice 45, Verilator, Yosys, Icarus Verilog,
Magic, netgen, a Python with KLayout's module (PYTHON_EXE, by default /opt/eda/bin/python3) and the
SKY130 kit, which are on the build machine; .ci/run checks for each and installs make and patch if
missing. The Python packages (numpy, scipy, pytest) are installed into .venv by
`make venv`. `make test` runs as many simulations at once as `nproc` reports (JOBS).

## Run times

One-thread time of each bench at tt on commit 61956e2. whole, sine, settle, drift, noise, startup
and cmp_stab were measured by running the deck that the CI run of that commit wrote (run.sp) on
its own with ngspice, with at most two other simulations on the CI machine; the model bench's
decks, model_dac, logic, logic_reset and flow as their own logs report them inside that CI run,
with eight or more simulations sharing eight cores (so high):

| bench | one run at tt | runs in one CI run | sum |
|---|---|---|---|
| whole (40-cycle search, 2080 ns) | 103 s | 45 (3 corners, 40 Monte Carlo samples, 2 crossing rows) | 77 min |
| model (two lanes: sine deck 247-268 s, block decks 276-289 s, then the calibration bench 21-22 s, in the CI run) | 299-311 s wall, two threads | 3 | about 28 min of thread time |
| model_dac | 55 s | 1 (row at tt) + 1 in its fault | 1.8 min |
| sine | 199 s | 3 | 10 min |
| settle | 71 s | 9 (3 corners in each configuration, 3 in the settling fault) | 10.7 min |
| drift | 42 s | 3 | 2.1 min |
| noise | 12 s | 3 | 0.6 min |
| startup | 10 s | 3 | 0.5 min |
| cmp_stab | 0.9 s | 3 | 0.05 min |
| logic, logic_reset (Icarus) | 22 s, under 1 s | 1 each + the logic fault | 0.7 min |
| flow (ORFS, two OpenROAD threads) | 148 s wall | 1 | 2.5 min |
| DRC, LVS, extraction, layout fault | 10 s | 1 | 0.2 min |
| step (measured alone on commit 99043d6) | 43 s | 6 (3 corners, 3 in its fault) | 4.3 min |
| cmp_threshold | 60-66 s inside the model bench | 0 of its own (no row; `signoff sim` only) | |
| all | | 85 | about 139 min of thread time |

The CI run of commit 61956e2 took 16 min 14 s of wall time on the build machine's eight cores
(`signoff run -j 8`; 13.4 minutes of it in the benches of signoff/s2i_sh.toml), within the aim of
30 minutes. On two cores the CI run of commit 9a15954 (the same circuits and benches as 61956e2,
with two refactors of doc/plots.py and model/stream.py) took 64 min 29 s of wall time
(`taskset -c 0,1`, so `signoff run -j 2`), exit 0, both SIGNOFF PASS, every row's figure equal to
that of 61956e2; within the budget of 100 minutes, over the aim of 30.
Each unit of a matched array used to be its own instance, and the CI run of commit 77b051b took
39 min 6 s; equal parallel units are now one instance each (m=N, with mult=N for the kit's
mismatch), which halved each run's CPU time and left whole's figures within 2 nA at the three
corners (doc/failures.md, Bench time); between the CI runs of 77b051b and 61956e2 settle at
fast_hot went from 0.051 % to 0.061 % and the model's THD agreement at tt from 1.03 to 2.09 dB. The drift bench added 3 runs (2.1 one-thread minutes), and holding
reset three cycles longer in whole added 120 ns to each of its 45 runs (about 6 %).
