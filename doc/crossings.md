# Crossings

The sign-off corners are tt, slow_cold (ss, 1.62 V, -40 C, passives high) and fast_hot (ff,
1.98 V, 85 C, passives low). The specification's ranges also allow the crossings below, which
`make crossings` runs outside CI: each bench once at each corner of crossings/crossings.toml, on
the schematic, with logs in build/crossings/. The benches are the shortest that exercise each
block: cmp_stab and cmp_threshold for the comparator, settle for the core, output stage, bias and
drivers, noise for the held noise estimate, and whole for the function with the trim search.

| corner | process | vdd | temp | resistors and capacitors |
|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 85 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |
| fast_hot_low | ff | 1.62 V | 85 C | low |
| slow_passives_low | ss | 1.62 V | -40 C | low |
| fast_passives_high | ff | 1.98 V | 85 C | high |

## Run of commit 059ac64

`make crossings JOBS=5` on commit 059ac64 (the precision Io chain and the reworked comparator).
Limits are the specification's rows, applied here by reading; every figure below meets its row.

| figure | limit | slow_hot | fast_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| whole.dc_err_na, trimmed | 200 nA | 100 | 97 | 98 | 100 | 89 |
| whole.dc_err_untrimmed_na | | -422 | +380 | -174 | -193 | +63 |
| whole.track_err_na | 1000 nA | 215 | 499 | 194 | 532 | 140 |
| whole.cal_cycles | 40 | 8 | 8 | 8 | 8 | 8 |
| settle.error_pct | 0.1 % | 0.069 | 0.026 | 0.075 | 0.096 | 0.061 |
| cmp_stab.pm_deg | 45 deg | 79.5 | 88.7 | 86.4 | 74.3 | 89.0 |
| cmp_threshold.thr_na | | -13.7 | -16.8 | +6.8 | -31.5 | -2.4 |
| cmp_threshold.path_na | | -30.9 | -3.0 | -24.9 | -19.0 | -17.5 |
| cmp_threshold.trim_na | | +37.9 | +9.7 | +50.5 | +12.2 | +34.5 |
| noise.out_rms_na (stretch) | 60 nA | 108 | 119 | 111 | 117 | 111 |

Two budgets of the plan (not rows) are missed at the crossings. The path difference between the
calibration path and the held path is -30.9 nA at slow_hot and -24.9 nA at fast_hot_low against
20 nA: at 1.62 V and 85 C Y sits low (0.85-0.88 V in the noise bench's hold phase) and the PMOS
cascode has about 0.2 V of Vsd, so the held output still follows the load's settling at the end
of the phase while the current into C is flat. The threshold at slow_passives_low is -31.5 nA
against 20 nA. Both stay inside the trimmed row: the centre of what the trim leaves (trim_na) is at
most 51 nA, so rounding leaves at most 176 nA. settle at slow_passives_low (0.096 %) and at
slow_cold (0.093 %) has the least margin of any row.

## Run of commit 524962e, before the rework

`make crossings JOBS=3` on commit 524962e (the first build, with the benches sped up). The
threshold bench was then the block bench with ideal stand-ins and a +-128 nA search.

| figure | slow_hot | fast_cold | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| whole.dc_err_na, trimmed | **521** | 120 | **282** | 150 | 43 |
| whole.dc_err_untrimmed_na | -1825 | +2436 | +4 | -2851 | +2365 |
| whole.core_part_na | +1013 | +1777 | +1147 | +1393 | +1345 |
| whole.source_part_na | -2838 | +660 | -1143 | -4244 | +1021 |
| whole.track_err_na | 521 | 454 | 407 | 490 | 149 |
| settle.error_pct | 0.082 | 0.015 | 0.067 | 0.028 | 0.049 |
| cmp_stab.pm_deg | 85.5 | 88.3 | 85.3 | 81.8 | 90.2 |
| cmp_threshold thr_pos_na / thr_neg_na | **+128 / +127** (saturated) | 35 / 32 | 28 / 27 | **-127 / -128** (saturated) | 26 / 24 |
| noise.out_rms_na (old bench) | 108 | 129 | 124 | 107 | 123 |

The trimmed error missed its row at slow_hot (521 nA) and at fast_hot_low (282 nA), and the block
threshold bench could not find the threshold at the two slow crossings. The causes and fixes are in
doc/failures.md (comparator threshold, output source Io): the comparator was starved at the slow
corner and tripped far from the load's level, and Io's ratio moved with the corners. Both cases are
covered in CI by the Monte Carlo row, which runs the slow corner at 1.62 V at -40 C and 85 C.
The noise figures of this run come from the noise bench before its held gates were mended, and
are not comparable with the run above.
