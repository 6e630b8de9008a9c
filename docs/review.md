# Design review findings

The review of the plan found eight faults (R1 to R8). Each row names the fix that the circuit
carries, the run that shows it, and its state. "Shown at tt" means the named run at the typical
corner shows the quantity; the slow_cold and fast_hot runs of the same bench are in CI's
`signoff run`, and what they still miss is on signoff/pending.

Runs named here, all on the schematic (no block is drawn yet), at commit cb49bfe:

- **w2**: `signoff sim signoff/s2i_sh.toml whole --corner tt --samples 0`
- **w2_slow_cold**, **w2_fast_hot**: the same at `--corner slow_cold` and `--corner fast_hot`
- **ct1**: `signoff sim signoff/s2i_sh.toml cmp_threshold --corner tt --samples 0`
- **CI**: `signoff run signoff/s2i_sh.toml` from `make test`, every bench at every corner (see README)

| # | finding | fix in the circuit | shown by | state |
|---|---|---|---|---|
| R1 | pfet_01v8 has no headroom at slow_cold, 1.62 V | every PMOS is pfet_01v8_lvt | whole prints vds - vdsat of J, its cascode, Io, its cascode, the PMOS cascode, Mc, Mf and the NMOS cascode at 25 and 75 uA: least 131 mV (Io's cascode at 25 uA) in w2; slow_cold tracking 456 nA, within the function row, in w2_slow_cold | shown at tt; slow_cold function met (w2_slow_cold) |
| R2 | the trimmed DC budget did not close | comparator judged by its effective threshold at the decision; auto-zero in phase 1, TIA reset across phase 2's start, latch at p2's fall | cmp_threshold: +26 nA after a 0, +25 nA after a 1 (ct1); whole dc_err 36.5 nA at tt (w2), 148 nA at slow_cold (w2_slow_cold), 43 nA at fast_hot (w2_fast_hot) | shown at tt and at both corners; mismatch row in CI |
| R3 | nodes without a current path in the gaps | So on /p1 shares Sdmp's line; out-dump on /p2; make-before-break drivers | whole: x stays within 0.561-0.769 V and y within 0.813-1.231 V over the whole run, gaps included (w2) | shown at tt |
| R4 | iref pin capacitance and swing on C | iref through a common-gate NMOS that holds the pin at X's level | whole: iref pin 0.5945 V in a calibration phase 1 and 0.6006 V in its phase 2, 6 mV apart (w2) | shown at tt |
| R5 | iref pin unfed in reset and after calibration | iref dump, a PMOS from vdd, on whenever iref is not at C | whole: iref pin 0.5991 V in reset, 0.5980 V after calibration, never below 0.5757 V (w2) | shown at tt |
| R6 | X in phase 2 moves from its phase-1b level | So on the cascode's drain side; cascode gate from a replica | whole: X moves -4.2 mV at 50 uA, +28.1 mV at 25 uA and -23.1 mV at 75 uA from phase 1b to phase 2 (w2); tracking error 296 nA at tt, within the 1000 nA function row | shown at tt; the 28 mV is the largest share of the tracking error |
| R7 | held noise above the stretch row | estimate from .noise with its contributions listed | noise bench, figure out_rms_na, in CI at every corner | stretch row missed (see README); pending part decision_noise |
| R8 | CI time of the locked Monte Carlo | whole bench of 17 cycles (680 ns) at ngspice's default reltol; sine in reset | whole takes 3 min 46 s on one thread at tt (w2); CI took 124 min (CI run of commit 4630800) | missed: over the 30-minute aim, pending (ci_time) |
