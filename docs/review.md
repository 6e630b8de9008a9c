# Design review findings

The review of the plan found eight faults (R1 to R8). Each row names the fix that the circuit
carries, the run that shows it, and its state. "Shown at tt" means the named run at the typical
corner shows the quantity; the slow_cold and fast_hot runs of the same bench are in CI's
`signoff run`, and what they still miss is on signoff/pending.

| # | finding | fix in the circuit | shown by | state |
|---|---|---|---|---|
| R1 | pfet_01v8 has no headroom at slow_cold, 1.62 V | every PMOS is pfet_01v8_lvt | TBD | TBD |
| R2 | the trimmed DC budget did not close | comparator judged by its effective threshold at the decision; auto-zero in phase 1, latch at p2's fall | TBD | TBD |
| R3 | nodes without a current path in the gaps | So on /p1 shares Sdmp's line; out-dump on /p2; make-before-break drivers | TBD | TBD |
| R4 | iref pin capacitance and swing on C | iref through a common-gate NMOS that holds the pin at X's level | TBD | TBD |
| R5 | iref pin unfed in reset and after calibration | iref dump, a PMOS from vdd, on whenever iref is not at C | TBD | TBD |
| R6 | X in phase 2 moves from its phase-1b level | So on the cascode's drain side; cascode gate from a replica | TBD | TBD |
| R7 | held noise above the stretch row | estimate from .noise with its contributions listed | TBD | TBD |
| R8 | CI time of the locked Monte Carlo | whole bench of about 17 cycles; sine in reset | TBD | TBD |
