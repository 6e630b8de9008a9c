# s2i_sh: self-calibrating S2I switched-current sample-and-hold (SKY130)

s2i_sh is the current memory at the front of switched-current converters and filters on digital
chips. It samples a 25-75 uA input current at 25 MHz and delivers the held sample, inverted about
the 50 uA midscale, to a copy of the next switched-current cell. The memory is a two-step
coarse/fine (S2I) cell of nfet_01v8_lvt devices with plain NMOS switches. The coarse memory takes
the signal and the fine memory takes the coarse memory's error at a nearly constant current, so
the signal-dependent part of the switch charge is squeezed and what is left is almost all DC. A
power-up successive-approximation search then sets a 5-bit trim current (250 nA LSB) so that the
held output at midscale equals the reference current.

Every block is transistors on SKY130 (1.8 V devices, the kit under $PDK_ROOT). The analog blocks
are hand-written SPICE subcircuits under ip/, except the DAC, which ip/gen_dac.py types out. The
search is synthesisable SystemVerilog (rtl/s2i_cal.sv), simulated in ngspice through d_cosim with
Verilator. The memory core s2i_core is drawn by layout/s2i_core.py and simulated after extraction.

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

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V |
| iin | current in | 25-75 uA into the pin |
| iout | current out | 100 uA - iin, out of the pin into the next cell, in phase 2 |
| iref | current | 50 uA drawn out of the pin by the user, all the time; the pin sits at 0.38-0.49 V in calibration and 0.64-1.16 V otherwise |
| ibias | current in | 10 uA into the pin |
| p1, p1a, p1b, p2 | clock in | phases, 40 ns period (table below) |
| cal_en | in | high during calibration (from s2i_cal) |
| trim4..trim0 | in | trim code (from s2i_cal) |
| cmp | out | 1: output above the reference (to s2i_cal) |

| phase | high from (ns) | to (ns) | switches |
|---|---|---|---|
| p1 | 0.5 | 19.5 | Sin; Sdmp and So on its complement |
| p1a | 1.0 | 9.5 | Sc, Sr |
| p1b | 10.0 | 19.0 | Sf |
| p2 | 20.5 | 39.5 | output to iout, or to C during calibration; out-dump on its complement |

s2i_cal must be held in reset for at least 10 us from the start of the supply ramp. The datasheet
gives the rule for calibrating again once the supply or the temperature has moved.

## Results

The figures come from the CI run of commit 61956e2 unless a row names another run. That run was
`.ci/run` on a clean clone, which runs `make test`, and both configurations ended SIGNOFF PASS.
Every bench simulates the extracted core with the other blocks as schematics carrying their
estimated wire loads, so signoff labels the rows "on the schematic". Corners are tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 85 C).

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
| bias_startup: start-up from a 1 us supply ramp | at most 10 us | 8.5 us | 7.8 us | 8.2 us | met |
| dc_error_trimmed_slow_hot (project row: ss, 1.62 V, 85 C) | at most 200 nA | | 52.1 nA | | met |
| dc_error_trimmed_fast_low_supply (project row: ff, 1.62 V, 85 C) | at most 200 nA | | | 71.3 nA | met |
| trim_lsb (project row: the model's fit of the DAC's LSB, bench model_dac) | at most 260 nA | 248.8 nA | | | met |
| trim_drift_supply, trim_drift_temp (stretch; bench drift, code held) | none | +126 nA/100 mV, -21 nA/10 K | +1 nA/100 mV, -39 nA/10 K | +108 nA/100 mV, -12 nA/10 K | printed |
| recal_supply_step, recal_temp_step (stretch; moves that use the 75 nA beside the rounding) | none | 60 mV, 36 K | 6136 mV, 19 K | 69 mV, 60 K | printed: recalibrate beyond 50 mV or 15 K |
| step_residue (project row: first held sample after a 50 uA input step; `signoff sim ... step`, commit 99043d6) | at most 0.1 % | 0.131 % | 2.02 % | 0.178 % | missed, open (signoff/pending) |
| core_settling (signoff/s2i_core.toml) | at most 0.1 % | 0.030 % | 0.020 % | 0.053 % | met |
| s2i_core DRC, LVS, extraction, layout fault | zero errors, match | | | | SIGNOFF PASS; area 2100 um2 (56.3 x 37.3 um) |

Open items are listed in signoff/pending, which CI prints first.

![s2i_core as drawn](doc/s2i_core_layout.png)

## Commands

```
make test   # venv, d_cosim build, layout, lint, pytest, then signoff run of every configuration in signoff/
make sim    # the whole bench once at tt, no Monte Carlo samples
```

`make test` is what CI runs (.ci/run). The project needs `signoff`, its sign-off tool, which runs
every bench at the corners and holds each figure to the specification's locked limits
(signoff/s2i_sh.limits.toml and signoff/s2i_core.limits.toml, exact copies of the lock). Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure
on signoff/pending.

CI expects ngspice 45, Verilator, Yosys, Icarus Verilog, Magic, netgen, OpenROAD with the stock
OpenROAD flow under $FLOW_HOME (default /opt/orfs/flow), KLayout with a Python that imports its
module (PYTHON_EXE, default /opt/eda/bin/python3), python3, signoff and the SKY130 kit under
$PDK_ROOT (default /opt/pdk). .ci/run checks for each and installs make and patch if they are
missing. `make venv` installs numpy, scipy, pytest and matplotlib into .venv. `make test` runs as
many simulations at once as `nproc` reports (JOBS).

## Run times

One-thread time of each bench at tt on commit 61956e2. The decks that the CI run of that commit
wrote were each rerun on its own with ngspice, and the command benches are timed by their own logs
inside that CI run (doc/benches.md, Run times).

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

The CI run of commit 61956e2 took 16 min 14 s of wall time on eight cores (`signoff run -j 8`),
within the aim of 30 minutes. The CI run of commit 9a15954 on two cores took 64 min 29 s, within
the budget of 100 minutes and over the aim of 30.

## Documents

- [doc/datasheet.md](doc/datasheet.md): every row with its figures, the curves, the untrimmed
  error and noise splits, the comparator's threshold, the power-up and recalibration rules.
- [doc/benches.md](doc/benches.md): how each bench works, the logic benches, the other make
  targets, the run-time measurements and their history.
- [model/README.md](model/README.md): the real-number model, the model bench and its figures,
  the comparison of decision rules.
- [doc/flow.md](doc/flow.md): the trim search through the OpenROAD flow, its figures and the
  routed block.
- [doc/crossings.md](doc/crossings.md): the crossings of the specification's ranges.
- [doc/failures.md](doc/failures.md): the design failures, each with its cause and fix.
- [doc/design_review.rst](doc/design_review.rst): the design review.
