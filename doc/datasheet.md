# s2i_sh datasheet: self-calibrating S2I switched-current sample-and-hold, SKY130

s2i_sh is the current memory at the front of switched-current converters and filters on digital
chips: it samples a 25-75 uA input current at 25 MHz and delivers the held sample, inverted about
the 50 uA midscale, to the next switched-current cell. The memory is a two-step coarse/fine (S2I)
cell of nfet_01v8_lvt devices with plain NMOS switches; a power-up search trims a 5-bit current
(250 nA LSB) so that the held output at midscale equals a reference current. Process: SKY130,
1.8 V devices only. The memory core (s2i_core) is drawn and extracted; the other analog blocks
are schematics with estimated wire loads; the search is synthesisable SystemVerilog, routed by the
kit's stock OpenROAD flow.

Every figure below names its run. Unless a line says otherwise, it is from the CI run of commit
61536ea (`.ci/run` on a clean clone: `signoff run` of signoff/s2i_core.toml and
signoff/s2i_sh.toml; the CI run of 33c76e6 gave the same figures for every row both had, except
the flow's, with req added, and supply at fast_hot, whose bench now moves the supply once there), simulated with the extracted core at three corners: tt (tt, 1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C).
The run wrote its reports under build/signoff/NAME/ for each configuration. The core is cleared
by DRC (KLayout and Magic) and LVS (netgen), and every bench simulates its capacitance-only
extraction.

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

In phase 1 the input and the 50 uA source J meet at X: the coarse memory Mc samples through Sc
(p1a), then the fine memory Mf takes Mc's remaining error at a nearly constant current through Sf
(p1b), so the signal-dependent switch charge is squeezed and what is left is almost all DC. In
phase 2 the held current leaves through the output stage: Io (95 uA) plus the trim DAC less the
memory's current, to the next cell, or during calibration to the comparator node C, where it
meets the reference drawn at iref. In phase 2 a regulation loop on the NMOS cascode's gate holds X
at the level the fine memory's gate had when Sf opened, so that X follows neither the held current
nor Y, and with it neither the supply nor the temperature. The search s2i_cal (rtl/s2i_cal.sv) reads the comparator once
a cycle and sets the trim code.

| block | file | what it holds |
|---|---|---|
| s2i_sh | ip/s2i_sh.spice | top level, instances only |
| s2i_core | ip/s2i_core.spice, layout/s2i_core.py | J, Mc, Mf, Sc, Sf, Sr, Sin, Sdmp, in-dump; the drawn block |
| s2i_out | ip/s2i_out.spice | Io, the NMOS cascode with its regulation (x held in phase 2), the PMOS cascode, So, output steering, out-dump |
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
| ibias | current in | 10 uA pushed into the pin from vdd by a source of at least 500 Mohm (a cascoded PMOS mirror), held within 2.6 nA of its value at the trim (below) |
| p1, p1a, p1b, p2 | clock in | phases, 40 ns period |
| cal_en, trim4..trim0 | in | from s2i_cal: calibration in progress, trim code |
| cmp | out | to s2i_cal: 1 when the output is above the reference |

s2i_cal: clk (p1b), rst_n (asynchronous, active low), cmp, req (recalibration request, on p1b)
in; trim[4:0], cal_en, cal_done out. Code 16 in reset.

## Timing

| phase | high from (ns) | to (ns) | switches |
|---|---|---|---|
| p1 | 0.5 | 19.5 | Sin; Sdmp and So on its complement |
| p1a | 1.0 | 9.5 | Sc, Sr |
| p1b | 10.0 | 19.0 | Sf; s2i_cal's clock edge |
| p2 | 20.5 | 39.5 | output to iout, or to C during calibration; out-dump on its complement |

Power-up: hold s2i_cal in reset for at least 10 us from the start of the supply ramp (Io's
precision chain and the trim DAC's gate line settle within 8.5 us of a 1 us ramp: row
bias_startup). After release the search takes 40 cycles (1.6 us): three set-up cycles, five
single-shot bit trials, then 32 up/down tracking trials whose mean is the final code; cal_done
then rises and the code holds until the next reset. During calibration iout carries no sample.

Recalibration on request: a rising edge of s2i_cal's req, seen at a p1b edge, starts the same search
afresh. That edge counts as the first after a release, so cal_done falls and rises again 39 edges
later: at most 40 cycles from a request set up before a p1b edge, the comparator's two wake-up
cycles included (row recal_cycles: 40 / 40 / 40 at tt / slow_cold / fast_hot, bench supply, CI run
of commit 61536ea). A request during a search starts it again, so the search that ends is never
older than the latest request; a request held high starts one search; reset overrides req, and a
request already high at release is no edge. req comes from the user's logic on p1b (timed by the
flow as an input like cmp); a request from another clock domain needs the user's synchroniser, since
a request edge moves every register of the search at one edge. While the search runs, park the input
at midscale (50 uA): iout carries no sample (cal_en steers phase 2 to the comparator; the supply
bench reads 4 nA on iout in a cycle of the search at tt). The search is afresh rather than from the
present code so that a recalibration is a power-up search in every respect: the model's calibration
bench counts both, and its share of searches beyond 200 nA stands for each. In the supply bench a
request at the far end of the supply range (1.98 V at tt and slow_cold, 1.62 V at fast_hot, read
there at the power-up code first) brings the held midscale error back to -106 / +129 / +120 nA at tt
/ slow_cold / fast_hot (row dc_error_recal, at most 200 nA).

Rule for recalibrating: the trim cancels the error where it is made, and the code then holds
while supply and temperature move. The rule keeps the worst part within 200 nA:

| term | figure | from |
|---|---|---|
| worst calibrated residual | 157 nA | dc_error_mismatch, 40 Monte Carlo samples at slow_cold, -40 and 85 C (rounding, offsets and mismatch; the corners read 35-124 nA and the crossings 77-113 nA) |
| room left for moves | 43 nA | 200 nA less the residual |
| supply, worst slope | 0.67 nA/mV | drift bench at slow_cold: -67.4 nA per 100 mV up from 1.62 V (row trim_drift_supply; 0.29 and 0.16 nA/mV at tt and fast_hot); the supply bench's worst average over a whole move is 0.31 nA/mV (tt, 1.8 to 1.98 V: +55.6 nA) |
| temperature, worst slope | 0.66 nA/K | drift bench at fast_hot: +6.58 nA per 10 K down from 85 C (row trim_drift_temp; 0.65 nA/K at slow_cold); over -40 to 85 C the held output moves at most 5.9 / 52.9 / 36.4 nA at tt / slow_cold / fast_hot (row trim_drift_temp_range) |
| ibias against iref | 9.5 nA per nA of ibias | the output is 9.5 ibias less the held current, and iref only counts during the search |

Request a calibration before 0.67 x |dV| + 0.66 x |dT| + 9.5 x |d ibias| reaches 43 nA, with dV in
mV, dT in K and d ibias in nA, each counted from the last calibration. With ibias tracking iref
within 100 ppm (1 nA, 9.5 nA at the output), the moves share 33.5 nA: 50 mV of supply alone, 50 K of
temperature alone, or 25 mV with 25 K. The slopes are the steepest of the three corners, local and
over the range; the Monte Carlo samples' own slopes were not simulated. The case of design review
R20 (49 mV with 14 K, ibias held) uses 42 nA of the 43 and stays within 200 nA. Decision noise is
counted apart: the model's calibration bench leaves 2500 / 4750 / 12750 ppm of searches beyond 200
nA at tt / slow_cold / fast_hot (open items).

The iref pin during a search: the user's sink must hold its 50 uA with the pin at 0.37-0.50 V
(whole, CI run of commit 33c76e6: 0.38-0.49 V over the three corners and the two crossings), and
its output resistance must be at least 20 Mohm: the pin's shunt current (25 nA at 0.5 V) is
trimmed in as an error, and the plan gives it 30 nA.

## Electrical characteristics

| row | limit | unit | tt | slow_cold | fast_hot | other runs | netlist |
|---|---|---|---|---|---|---|---|
| function_typical: Held output against 100 uA minus the input, worst of 25, 50 and 75 uA, after calibration (typical) | at most 1000 | nA | 171.3 |  |  |  | schematic |
| function: Held output against 100 uA minus the input, worst of 25, 50 and 75 uA, after calibration | at most 1000 | nA | 171.3 | 330.6 | 116.4 |  | schematic |
| dc_error_trimmed: Residual DC output error after trim, input at midscale, magnitude | at most 200 | nA | 111.4 | 124.2 | 35.31 |  | schematic |
| dc_error_untrimmed: DC output error before trim (trim code at its reset value), signed; reported | none (stretch) | nA | -650.4 | -632.1 | -549.6 |  | schematic |
| dc_error_mismatch: Residual DC error after trim, every Monte Carlo sample, slow corner, 1.62 V, -40 and 85 C | at most 300 | nA |  |  |  | 3.518 to 157.4 (40 runs) | schematic |
| thd: THD of the sine test: 25 uA at 585.9375 kHz on 50 uA, 128 samples at 25 MHz | at most -46 | dBc | -80.56 | -70.92 | -79.43 |  | schematic |
| calibration_cycles: Clock cycles from reset release until calibration is done | at most 40 | cycles | 40 | 40 | 40 |  | schematic |
| settling: Output settling error at the end of one 20 ns output phase, share of a 50 uA step, worse direction | at most 0.1 | % | 0.0138 | 0.09774 | 0.05798 |  | schematic |
| supply_current: Supply current averaged over the sine test | at most 500 | uA | 428.2 |  |  |  | schematic |
| model_thd_agreement: Magnitude of the model's THD less the transistors' THD, sine test, same corner | at most 3 | dB | 0.112 | 0.628 | 1.117 |  | schematic |
| model_sndr: SNDR on the model: 83 cycles of 506.6 kHz in 4096 samples | at least 44 (stretch) | dB | 42.57 | 42.09 | 42.69 |  | schematic |
| held_noise: Held output noise, rms, an estimate from .noise | at most 60 (stretch) | nA | 129.1 | 135.8 | 127.6 |  | schematic |
| comparator_stability: Phase margin of the comparator's transimpedance inverter loop | at least 45 | deg | 86.57 | 74.31 | 88.7 |  | schematic |
| bias_startup: Time from the start of a 1 us supply ramp until Io's unit and the trim DAC's unit stay within 1 % of their operating point | at most 10 | us | 8.53 | 7.817 | 7.746 |  | schematic |
| logic_bench: Failed checks of the SAR's self-checking bench around the model | at most 0 | failures | 0 |  |  |  | configured |
| logic_reset: Outputs still unknown after reset, in Icarus | at most 0 | outputs | 0 |  |  |  | configured |
| flow_setup_slack: Worst setup slack of the routed SAR, slow and fast corners, 5% derate | at least 0 | ns | 2.751 |  |  |  | configured |
| flow_hold_slack: Worst hold slack of the routed SAR, slow and fast corners, 5% derate | at least 0 | ns | 0.0907 |  |  |  | configured |
| flow_route_violations: Detailed-routing violations of the routed SAR | at most 0 | violations | 0 |  |  |  | configured |
| dc_error_supply_range: Held midscale error after the power-up trim, supply moved to 1.62 V and to 1.98 V with the code held, larger magnitude | at most 200 | nA | 144.7 | 131.1 | 132.9 |  | schematic |
| supply_move: Change of the held midscale output between 1.62 V and 1.98 V at the code found | at most 25 (stretch) | nA | 72.52 | 19.67 | 70.73 |  | schematic |
| recal_cycles: Cycles from the recalibration request to cal_done, supply at the far end of its range | at most 40 |  | 40 | 40 | 40 |  | schematic |
| dc_error_recal: Held midscale error after a recalibration at the far end of the supply range, magnitude | at most 200 | nA | 106 | 129.3 | 120.3 |  | schematic |
| dc_error_trimmed_slow_hot: Residual DC output error after trim, input at midscale, magnitude: ss, 1.62 V, 85 C | at most 200 | nA |  |  |  | 77.32 to 77.32 (1 runs) | schematic |
| dc_error_trimmed_fast_low_supply: Residual DC output error after trim, input at midscale, magnitude: ff, 1.62 V, 85 C | at most 200 | nA |  |  |  | 112.9 to 112.9 (1 runs) | schematic |
| gain_error_pct: Gain error of the held output, from the 25 and 75 uA samples after the trim, magnitude | at most 0.5 (stretch) | % | 0.3502 | 0.9361 | 0.183 |  | schematic |
| cascode_stability: Phase margin of the NMOS cascode's regulation loop in phase 2, held samples of 25, 50 and 75 uA | at least 45 | deg | 75.96 | 79.12 | 78.09 |  | schematic |
| trim_drift_supply: Change of the held output at a fixed trim code per 100 mV of supply after the trim | none (stretch) | nA/100mV | 29.33 | -67.44 | 16.22 |  | schematic |
| trim_drift_temp: Change of the held output at a fixed trim code per 10 K after the trim | none (stretch) | nA/10K | -0.01 | -6.45 | 6.58 |  | schematic |
| trim_drift_temp_range: Largest move of the held output at a fixed trim code from the corner's temperature to -40, 27 and 85 C | at most 75 (stretch) | nA | 5.94 | 52.89 | 36.37 |  | schematic |
| recal_supply_step: Supply move after the trim that uses the 75 nA left beside the half-LSB rounding; recalibrate beyond it | none (stretch) | mV | 255.7 | 111.2 | 462.3 |  | schematic |
| recal_temp_step: Temperature move after the trim that uses the 75 nA left beside the half-LSB rounding; recalibrate beyond it | none (stretch) | K | 7.5e+04 | 116.3 | 114 |  | schematic |
| step_residue: First held sample after a 50 uA input step against the steady sample at the new level, share of the step, worse direction | at most 0.1 | % | 0.02274 | 0.0314 | 0.04972 |  | schematic |
| trim_lsb: Trim DAC LSB, as the model's fit reads it from the DAC's code steps | at most 260 | nA | 249.7 |  |  |  | schematic |
| core_settling: settling of the held output to 0.1 % of a 50 uA step within one 20 ns phase, with the drawn and extracted s2i_core in the whole circuit | at most 0.1 | % | 0.01526 | 0.08462 | 0.01192 |  | layout |

Typed out by doc/table.py from the values.csv of the CI run of commit 61536ea (build/signoff/s2i_sh/spec, and
build/signoff/s2i_core/spec for core_settling). "schematic" is signoff's label for a row simulated
with any block as a schematic: in every row here the core is its extraction and the other analog
blocks are schematics; "configured" marks the logic and flow rows, whose figures the benches
print; "layout" is the core's own configuration. The drift rows are local slopes from a 90 mV and
a 10 K move into the range at each corner, with the trim code held.

Calibration on the model (model bench, 20 000 power-ups on each corner's fitted parameters, the
untrimmed error spread evenly over the window, the whole held noise on every decision):
3600 / 4400 / 4550 ppm of power-ups trimmed beyond 200 nA at tt / slow_cold / fast_hot, worst
248 / 264 / 248 nA, 40 cycles. The goal of one power-up in a thousand is not reached (open items
below).

## Curves

All from the CI run of commit 33c76e6 (made by `make plots`, doc/plots.py, from that run's folders).

![held error](fig_held_error.png)

Held error at code 16 (untrimmed) against the input, at the three corners: the steady samples of
the model bench's DC deck and the cubic the model fits to them. The trim removes the offset at
midscale; the slope and curvature remain (rows function and thd).

![spectrum](fig_spectrum.png)

Spectrum of the sine test's 128 held samples (25 uA at 585.9375 kHz on 50 uA, 3 cycles), in reset
at code 16, relative to the tone.

![trim code](fig_trim_code.png)

Trim code cycle by cycle through a calibration (whole deck, input at 50 uA): reset is released at
cycle 7, after the untrimmed error is read in cycle 6; the bit trials run to cycle 15, then the tracking trials dither about the crossing and
the final code is their mean.

![settling](fig_settle.png)

The current into the next cell through a 25 to 75 uA output step, against its final value, with
phase 2 held on after the phase; the dashed line is where the next cell's fine switch opens.

![s2i_core](s2i_core_layout.png)

The drawn core (layout/s2i_core.py, picture by `make picture`; 56.3 x 37.3 um, 2100 um2). The
n-well at the top holds the source row inside its ntap ring: ten J units and their cascodes,
symmetric about the centre, with a shorted dummy at each end. Below, inside the ptap guard ring,
is the memory row, five coarse and five fine units interdigitated ABBAABBAAB with shorted dummies,
with gc's strap above it and gf's below. Sc and Sr sit on the left, Sf on the right, and the input
switches with the five-unit in-dump at the bottom behind a vss shield. Extraction gives x 17.6 fF
of wiring (1.65 fF of it to gc, 1.42 fF to gf) and the core 163 fF of wiring in all. How the
layout got there is in doc/failures.md (Drawn core).

## Held error over the supply range

The supply bench runs the power-up search at the corner's own supply, then moves both rails (this
cell's and the next cell's) to the supply end nearer the corner's supply and then to the far one
(1.62 V then 1.98 V at tt and slow_cold, 1.98 V then 1.62 V at fast_hot) with the code held, each
move in 0.5 us, and reads the held midscale error 2 us after each move; at the far end a request
then recalibrates (bench supply, CI run of commit 61536ea).

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the trim's own supply | +89.1 nA | +111.3 nA | -60.4 nA |
| at 1.62 V | +72.2 nA | +111.4 nA | -132.9 nA |
| at 1.98 V | +144.7 nA | +131.1 nA | -62.2 nA |
| row dc_error_supply_range (at most 200 nA) | 144.7 nA | 131.1 nA | 132.9 nA |
| move from 1.62 to 1.98 V at the code found (goal 25 nA) | +72.5 nA | +19.7 nA | +70.7 nA |
| of it: Io | +57.6 nA | +96.7 nA | +44.5 nA |
| of it: the core (current through the NMOS cascode) | +8.9 nA | -72.6 nA | +20.1 nA |
| of it: the DAC and the steering | +6.1 nA | -4.4 nA | +6.2 nA |
| ibias's move with its 500 Mohm shunt to vdd | 0.73 nA | 0.72 nA | 0.75 nA |
| after a request at the far end (row dc_error_recal, at most 200 nA) | -106.0 nA | +129.3 nA | +120.3 nA |

Before this revision the held output moved by +436 / +436 / +379 nA over the range at code 16,
most of it Sf's charge on Mf's gate, which follows the driver's high level (doc/failures.md, Held
output over the supply range). Sf's half-size dummy and the regulated cascode took that away; Io's
own supply dependence is what remains, and the 25 nA goal is missed (signoff/pending:
supply_move).

The output is Io plus the DAC less the held current, and Io is 9.5 ibias: the held output moves
by 9.5 times any change of ibias after the trim. For the 25 nA that the budget leaves to supply
moves, ibias must hold within 2.6 nA (260 ppm) of its value at the trim, over supply and
temperature, relative to iref. A source pushing ibias into the pin from vdd therefore needs at
least 500 Mohm of output resistance (0.7 nA over 1.62-1.98 V, as the benches model it); a simple
20 Mohm mirror would move the output by 178 nA. After the trim the output no longer depends on
iref, so a converter that takes iref as its reference needs ibias to track iref within those
260 ppm.

## Untrimmed error in two parts

whole reads the untrimmed error at code 16 in reset, in cycle 6. The core part is the 50 uA input
less the current that the cell sinks through the NMOS cascode, and the source part is
Io + Idac(16) less 100 uA. The trim window reaches untrimmed errors from -3.75 to +4.0 uA, and its
centre is +125 nA.

| | tt | slow_cold | fast_hot | slow_cold, 20 samples at -40 C | slow_cold, 20 samples at 85 C |
|---|---|---|---|---|---|
| core part | +361 nA | +545 nA | +343 nA | mean +521, sigma 117 nA | mean +330, sigma 93 nA |
| source part | -1011 nA | -1178 nA | -893 nA | mean -1249, sigma 366 nA | mean -1088, sigma 267 nA |
| untrimmed error | -650 nA | -632 nA | -550 nA | -1523 to +146 nA, sigma 387 nA | -1348 to -121 nA, sigma 284 nA |
| trimmed error | 111.4 nA | 124.2 nA | 35.3 nA | 3.5 to 157.4 nA, mean 75.0 nA | 8.8 to 126.5 nA, mean 76.5 nA |

Sf's dummy took about 1.3 uA out of the core part, so the untrimmed error now sits 0.8 uA below
the window's centre, with 2.2 uA to the window's lower end at the worst Monte Carlo sample. The
untrimmed figures are read once the memories have converged from the operating point. Read in
cycle 3 they sat 33-54 nA lower (design review R17). Reset is released at 283 ns. The Monte Carlo
samples differ from those of earlier runs because, with the units of each array merged into one
instance, each sample draws one mismatch per instance, scaled to its units.

## Held noise

The held noise is an estimate from .noise in two static phases, since ngspice has no periodic
noise analysis. The frozen part is the noise that Mf's gate holds when Sf opens, and the hold part
is the output current noise in phase 2 up to the next cell's fine-sample noise bandwidth.

| noise | tt | slow_cold | fast_hot |
|---|---|---|---|
| frozen part | 85.2 nA | 87.1 nA | 84.9 nA |
| hold part | 97.0 nA | 104.2 nA | 95.2 nA |
| total | 129 nA | 136 nA | 128 nA |
| noise bandwidth | 213 MHz | 294 MHz | 188 MHz |

The faster fine loop that settles a step within one sample (the short cascode unit and Sc at
2 um) widened the noise bandwidth from 159 to 213 MHz at tt, and the total rose from 114 nA (CI
run of commit 61956e2). The stretch row is out of reach as the cell stands. At tt on the schematic (commit 61956e2,
ngspice's per-device noise summary) the hold part holds Mf 34.7 nA, Mc 34.1 nA, J 32.8 nA, Io
20.1 nA and s2i_bias's lines 42.2 nA in all, and the frozen part Mf 39.1 nA, Mc 38.4 nA and J
36.6 nA. The two memories alone leave 73 nA, and their gm is set by the fine loop's settling and
x's headroom (design review R11). Three attempts on scratch copies, the best 101 nA at tt with all
three together, are in doc/failures.md (Noise bench). The sine test's SNDR on the transistors
(no noise) is 60.3, 55.2 and 61.2 dB at tt, slow_cold and fast_hot (model bench).

## Comparator threshold

The comparator's effective threshold has no row. `signoff sim signoff/s2i_sh.toml cmp_threshold`
runs its bench on the whole IP with both Norton sources, and `--samples N` adds mismatch. In the
model bench of the CI run of commit 33c76e6 the threshold is -4.4 / +8.6 / -39.4 nA and the path
difference +1.4 / -4.3 / +6.0 nA at tt / slow_cold / fast_hot; at ss, 1.62 V, 85 C
(`--corner slow_cold --at temp=85` on commit 33c76e6) -12.0 nA and +1.8 nA. The regulated
cascode's settling at the start of phase 2 first moved the threshold to -111 / -199 nA at tt /
fast_hot; the gate now floats at its phase-2 level in phase 1, and the comparator opens az and rs
later (doc/failures.md, Regulated cascode). fast_hot keeps -39 nA of it, which the trimmed rows
absorb (35.3 nA there, 112.9 nA at ff, 1.62 V, 85 C).

## The model and its use

model/s2i_sh.sv is a real-number SystemVerilog model of the cell, one held output per clock:
a cubic held error in the input, the settling residue of the previous sample and the input's move
during the hold, the trim DAC by code, the comparator's effective threshold and path difference,
and the held noise as two seeded Gaussian parts. The model bench (bench model) fits its parameters
at each corner from transistor decks (model/README.md, Model bench), checks its THD
against the transistors' sine test (row model_thd_agreement) and runs the long records: the SNDR
test and the calibration statistics (cal_fail_ppm). Use it for system simulation of a converter
or filter built from s2i_sh, with the parameter file of the corner (written by the model bench
into its run folder as s2i_sh.params).

## Open items

What is not met is on signoff/pending, which CI prints, each with its attempts and best figure:

- decision_noise: the trim's goal of one power-up in a thousand beyond 200 nA is not reached at
  the cell's held noise (2500 / 4750 / 12750 ppm on the model at tt / slow_cold / fast_hot; at
  fast_hot the comparator's threshold of -39 nA adds to it); four decision rules were compared in
  the model and the best is built.
- held_noise (stretch, 60 nA) and model_sndr (stretch, 44 dB) are missed: 128-136 nA rms of held
  noise, an estimate from .noise, and the model's SNDR of 42.1-42.7 dB that follows from it. The
  faster fine loop that settles a step in one sample widened the noise bandwidth.
- supply_move (stretch, 25 nA): the held output moves 20-73 nA between the supply's ends at a
  fixed code, most of it Io's; the binding row over the supply range holds (131-145 nA).
- gain_error_pct (stretch, 0.5 %): -0.94 % at slow_cold.
- ci_time: a CI run takes 36-51 minutes on eight cores against the aim of 30 (README, Run times).
- s2i_out, s2i_dac, s2i_bias and s2i_cmp are schematics with estimated wire loads; drawing them is
  the work that follows (design review R23, R27).
