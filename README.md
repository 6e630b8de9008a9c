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
                  | J = 50 uA, cascoded PMOS            | Io 94.5 uA    | trim DAC 0-7.75 uA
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
| s2i_core | ip/s2i_core.spice | J, Mc, Mf, Sc, Sf, Sr, Sin, Sdmp, in-dump |
| s2i_out | ip/s2i_out.spice | Io, NMOS and PMOS cascodes, So, output steering, out-dump |
| s2i_dac | ip/s2i_dac.spice | 5-bit binary-weighted PMOS trim DAC, 31 repeated units (typed out by ip/gen_dac.py) |
| s2i_cmp | ip/s2i_cmp.spice | transimpedance inverter comparator, auto-zeroed gain chain, latch, iref common-gate and dump, half LSB |
| s2i_bias | ip/s2i_bias.spice | every bias mirrored from ibias |
| s2i_drv | ip/s2i_drv.spice | phase drivers and gating, sky130_fd_sc_hd cells |
| s2i_cal | rtl/s2i_cal.sv | trim search, clocked by p1b's rising edge |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62-1.98 V |
| iin | current in | 25-75 uA into the pin |
| iout | current out | 100 uA - iin, out of the pin into the next cell, in phase 2 |
| iref | current | 50 uA drawn out of the pin by the user, all the time |
| ibias | current in | 10 uA into the pin |
| p1, p1a, p1b, p2 | clock in | phases, 40 ns period (timing below) |
| cal_en | in | high during calibration (from s2i_cal) |
| trim4..trim0 | in | trim code (from s2i_cal) |
| cmp | out | 1: output above the reference (to s2i_cal) |

| phase | high from (ns) | to (ns) | switches |
|---|---|---|---|
| p1 | 0.5 | 19.5 | Sin; Sdmp and So on its complement |
| p1a | 1.0 | 9.5 | Sc, Sr |
| p1b | 10.0 | 19.0 | Sf |
| p2 | 20.5 | 39.5 | output to iout, or to C during calibration; out-dump on its complement |

## Results

All figures are on the schematic: no block is drawn or extracted yet. Each comes from the CI run
of commit 4630800 (`make test`, which ends in `signoff run signoff/s2i_sh.toml`; its report is
build/signoff/s2i_sh/report.json), unless the row names another run. Corners: tt (1.8 V, 27 C),
slow_cold (ss, 1.62 V, -40 C), fast_hot (ff, 1.98 V, 85 C).

| row | limit | tt | slow_cold | fast_hot | state |
|---|---|---|---|---|---|
| function_typical: worst held error at 25, 50, 75 uA after trim | at most 1000 nA, tt | 296 nA | | | met |
| function | at most 1000 nA | 296 nA | 456 nA | 141 nA | met |
| dc_error_trimmed | at most 200 nA | 36.5 nA | 148 nA | 43.1 nA | met |
| dc_error_untrimmed (stretch) | none | -65 nA | -2854 nA | +2365 nA | printed |
| dc_error_mismatch: 20 samples at -40 C and 20 at 85 C, slow_cold | at most 300 nA | | worst 2402 nA; 25 of 40 above 300 nA | | missed, pending |
| calibration_cycles | at most 40 | 8 | 8 | 8 | met |
| thd | at most -46 dBc | -68.2 dBc | -58.0 dBc | -72.4 dBc | met |
| supply_current | at most 500 uA, tt | 343 uA | | | met |
| settling | at most 0.1 % | 0.041 % | 0.027 % | 0.052 % | met |
| held_noise (stretch) | at most 60 nA rms | 125 nA | 107 nA | 123 nA | missed, printed |
| comparator_stability | at least 45 deg | 87.6 deg | 86.4 deg | 88.5 deg | met |
| model_thd_agreement, model_sndr (stretch) | 3 dB; 44 dB | | | | model not built, pending (model_sndr as a project row) |
| logic_bench, logic_reset | 0 | | | | not built, pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | 0 | | | | not built, pending |

The sine test's SNDR is 62.9, 55.9 and 65.1 dB at tt, slow_cold and fast_hot. The sine and whole
decks run at ngspice's default reltol (1e-3; see their comments); for sine the figures were not
compared against the project's 1e-4 on this circuit.

The comparator's decision threshold (no row of its own; design review R2) is +26 nA after a 0 and
+25 nA after a 1 at tt (`signoff sim signoff/s2i_sh.toml cmp_threshold --corner tt`, run ct1 of
docs/review.md); `signoff run` does not run that bench, as no row uses it.
The mismatch row misses for two reasons seen in the same run: the untrimmed error moves from -65 nA
at tt to -2854 nA at slow_cold, and mismatch spreads it by about 1.6 uA more, so samples below
about -4 uA fall outside the 5-bit window and the search ends at its end code (worst -6056 nA
untrimmed); and at 85 C the trimmed error sits 230-700 nA high even inside the window.
signoff/pending holds every open item; CI prints it.

## Commands

```
make sim     # the whole bench at the typical corner, printing its figures
make test    # venv, d_cosim build, lint, pytest, then signoff run of the whole configuration
```

`make test` is what CI runs (.ci/run). It needs `signoff`, the project's sign-off tool, which runs
every bench at the corners and holds each figure to the specification's locked limits
(signoff/s2i_sh.limits.toml, an exact copy of the lock). Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on signoff/pending, which CI prints.
It also needs ngspice 45, Verilator, Yosys, Icarus Verilog and the SKY130 kit, which are on the
build machine; .ci/run checks for each and installs make and patch if missing. The Python
packages (numpy, scipy, pytest) are installed into .venv by `make venv`.

## Run times

- One whole run at tt on one thread: 3 min 46 s (`signoff sim signoff/s2i_sh.toml whole --corner tt
  --samples 0 -j 1`, run w2 of docs/review.md, commit cb49bfe).
- CI wall time, `.ci/run` on a clean clone with an empty HOME, two simulations at once on the
  build machine's two cores: 2 h 4 min (124 min 18 s; commit 4630800). That run ended SIGNOFF FAIL
  on one item only: the pending row for thd, which met at every corner, so the row is removed.
  Most of the time is the 43 whole runs of the function and Monte Carlo rows, then three sine
  runs of 5.2 us each. This misses the specification's 30-minute aim for CI; signoff/pending lists it
  (ci_time).
