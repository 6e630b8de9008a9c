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
 iin --[Sin p1]--> X --[regulated NMOS cascode]-------> Y <-------------+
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
| req (s2i_cal) | in | rising edge on p1b: recalibrate (40 cycles; park iin at 50 uA meanwhile) |
| trim4..trim0 | in | trim code (from s2i_cal) |
| cmp | out | 1: output above the reference (to s2i_cal) |

| phase | high from (ns) | to (ns) | switches |
|---|---|---|---|
| p1 | 0.5 | 19.5 | Sin; Sdmp and So on its complement |
| p1a | 1.0 | 9.5 | Sc, Sr |
| p1b | 10.0 | 19.0 | Sf |
| p2 | 20.5 | 39.5 | output to iout, or to C during calibration; out-dump on its complement |

s2i_cal must be held in reset for at least 10 us from the start of the supply ramp. The datasheet
gives the rule for requesting a calibration (req) once the supply or the temperature has moved.

## Results

The figures come from the CI run of commit 61536ea; that of 33c76e6 gave the same figures for every
row both had, except the flow's (req added) and supply at fast_hot (its bench changed). Each was `.ci/run` on a clean clone, which runs `make test`, and
both configurations ended SIGNOFF PASS. Every bench simulates the extracted core with the other
blocks as schematics carrying their estimated wire loads, so signoff labels the rows "on the
schematic". Corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V,
85 C).

| row | limit | tt | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| function (function_typical at tt): worst held error at 25, 50, 75 uA after trim | at most 1000 nA | 171 nA | 331 nA | 116 nA | met |
| dc_error_trimmed | at most 200 nA | 111.4 nA | 124.2 nA | 35.3 nA | met |
| dc_error_untrimmed (stretch) | none | -650 nA | -632 nA | -550 nA | printed |
| dc_error_mismatch: 20 samples at -40 C and 20 at 85 C, slow_cold | at most 300 nA | | 40 samples 3.5-157 nA | | met |
| calibration_cycles | at most 40 | 40 | 40 | 40 | met |
| thd | at most -46 dBc | -80.6 dBc | -70.9 dBc | -79.4 dBc | met |
| supply_current | at most 500 uA, tt | 428 uA | | | met |
| settling | at most 0.1 % | 0.014 % | 0.098 % | 0.058 % | met |
| held_noise (stretch, estimate from .noise) | at most 60 nA rms | 129 nA | 136 nA | 128 nA | missed, printed |
| comparator_stability | at least 45 deg | 86.6 deg | 74.3 deg | 88.7 deg | met |
| model_thd_agreement (model bench) | at most 3 dB | 0.11 dB | 0.63 dB | 1.12 dB | met |
| model_sndr (stretch, model bench) | at least 44 dB | 42.6 dB | 42.1 dB | 42.7 dB | missed, printed: the held noise |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | met |
| flow_setup_slack, flow_hold_slack, flow_route_violations | at least 0 ns, at least 0 ns, 0 | 2.75 ns, 0.091 ns, 0 | | | met |
| bias_startup: start-up from a 1 us supply ramp | at most 10 us | 8.5 us | 7.8 us | 7.7 us | met |
| dc_error_trimmed_slow_hot, dc_error_trimmed_fast_low_supply (ss and ff at 1.62 V, 85 C) | at most 200 nA | | 77.3 nA | 112.9 nA | met |
| dc_error_supply_range: trimmed at the corner's supply, read at 1.62 and 1.98 V | at most 200 nA | 144.7 nA | 131.1 nA | 132.9 nA | met |
| supply_move (stretch): the move between the supply's ends at the code found | at most 25 nA | 72.5 nA | 19.7 nA | 70.7 nA | missed, printed |
| recal_cycles, dc_error_recal: a request at the far supply end | at most 40, 200 nA | 40, 106.0 nA | 40, 129.3 nA | 40, 120.3 nA | met |
| step_residue: first held sample after a 50 uA step | at most 0.1 % | 0.023 % | 0.031 % | 0.050 % | met |
| cascode_stability: the NMOS cascode's regulation loop | at least 45 deg | 76.0 deg | 79.1 deg | 78.1 deg | met |
| gain_error_pct (stretch): from whole's 25 and 75 uA samples | at most 0.5 % | 0.35 % | 0.94 % | 0.18 % | missed, printed |
| trim_lsb (the model's fit of the DAC's LSB, bench model_dac) | at most 260 nA | 249.7 nA | | | met |
| trim_drift_supply, trim_drift_temp (stretch; bench drift, code held) | none | +29 nA/100 mV, 0 nA/10 K | -67 nA/100 mV, -6 nA/10 K | +16 nA/100 mV, +7 nA/10 K | printed |
| trim_drift_temp_range (stretch): the move over -40 to 85 C at a fixed code | at most 75 nA | 5.9 nA | 52.9 nA | 36.4 nA | met |
| core_settling (signoff/s2i_core.toml) | at most 0.1 % | 0.015 % | 0.085 % | 0.012 % | met |
| s2i_core DRC, LVS, extraction, layout fault | zero errors, match | | | | SIGNOFF PASS; 2128 um2 |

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

One-thread time of each bench at tt on commit 0c4374f: `signoff sim ... --corner tt --samples 0`,
four at once on the eight cores, wall time with netlisting (doc/benches.md, Run times).

| bench | one run at tt | runs in one CI run | sum |
|---|---|---|---|
| whole (reset, 40-cycle search, 2080 ns) | 149 s | 45 (3 corners, 40 Monte Carlo samples, 2 crossing rows) | 112 min |
| model (two lanes: the sine deck; model_dc, model_dac, cmp_threshold, noise) | 356 s wall, two threads | 3 | 36 min |
| supply (9.48 us: search, two supply moves, a request) | 556 s at 7.6 us (before the request) | 3 | 35 min (estimate, 1.25 times) |
| sine | 320 s | 3 | 16 min |
| settle | 60 s | 9 (3 corners in each configuration, 3 in its fault) | 9 min |
| step | 52 s | 6 (3 corners, 3 in its fault) | 5.2 min |
| flow (ORFS, two OpenROAD threads) | 210 s wall in CI | 1 | 3.5 min |
| drift, model_dac | 56 s before the temperature range, 67 s | 3, 2 (1 in its fault) | 6 min (estimate) |
| casc_stab, noise, startup, cmp_stab | 24 s, 16 s, 13 s, 2 s | 3 each | 2.7 min |
| logic, logic_reset, DRC, LVS, extraction | 34 s, under 1 s, 10 s | 1 each, + the logic and layout faults | 1 min |
| all | | 90 | about 226 min of thread time |

The CI run of commit 61536ea took 35 min 53 s on eight cores and that of 2aaf93b, with the same
benches and figures, 50 min 37 s: over the aim of 30 minutes (signoff/pending, ci_time). Eight
copies of whole's tt deck at once took 155-193 s each, two at once 128-131 s. The request and the
temperature range added 1.9 us to each supply run and two 320 ns transients to each drift run
(supply 738-794 s, drift 102-120 s inside the CI run of 61536ea).

## Documents

- [doc/datasheet.md](doc/datasheet.md): every row, the curves, the error splits, the rules.
- [doc/benches.md](doc/benches.md): the benches, the other make targets, the run times.
- [model/README.md](model/README.md): the real-number model and the model bench.
- [doc/flow.md](doc/flow.md): the trim search through the OpenROAD flow.
- [doc/crossings.md](doc/crossings.md): the crossings of the specification's ranges.
- [doc/failures.md](doc/failures.md): the design failures, each with its cause and fix.
- [doc/design_review.rst](doc/design_review.rst): the design review.
