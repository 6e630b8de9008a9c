s2i_sh model_dc: held output at code 16 on nine input levels, each entered and left by a step in phase 2
.include ../ip/s2i_sh.spice
.include next_cell.spice
.include clocks.spice

* Block deck of the model bench (model/model_bench.py), which reads the held samples from the log
* and fits the held error curve (e0..e3) and the step residues (k_prev, k_next) of
* model/s2i_sh.sv. The whole and sine decks carry the same supplies, pins and load.

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks

* TRIM CODE 16 AND CAL_EN LOW, through the kit buffers the search drives
vt4 t4s 0 {vdd}
rt4 t4s t4b 100
xbt4 t4b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xben vss vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2

* NORTON SOURCES AT THE PINS
* Input: 50 uA for cycles 0-7 (the memories converge from the operating point), then 25, 75,
* 37.5, 62.5, 31.25, 68.75, 43.75 and 56.25 uA for six cycles each, and 50 uA for cycles 56-60.
* Each step is made 24-25 ns into the last cycle of a level, in its phase 2 as in whole, so that
* cycle's held sample sees the input move during its hold (k_next) and the next cycle's sample
* follows a step (k_prev). The fourth and fifth cycles of a level hold a settled steady input
* (e0..e3); the second and third show what is left of the step after one and two cycles. Steps
* from 6.25 to 50 uA, in both directions.
iin 0 nin pwl(0 50u 304n 50u 305n 25u 544n 25u 545n 75u 784n 75u 785n 37.5u
+ 1024n 37.5u 1025n 62.5u 1264n 62.5u 1265n 31.25u 1504n 31.25u 1505n 68.75u
+ 1744n 68.75u 1745n 43.75u 1984n 43.75u 1985n 56.25u 2224n 56.25u 2225n 50u)
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST
xdut vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xcl cmp vss vss vdd vdd cmp_l sky130_fd_sc_hd__inv_1

* LOAD: THE NEXT CELL
vmout iout lin 0
xload vddl vss lin lp1 lp1n lp1a lp1b next_cell

* KLU and a 0.5 ns step ceiling as in whole and sine; the project's reltol (1e-4, from the header)
.option klu
.tran 0.2n 2440n 0 0.5n

.include bias_hint.spice

* HELD SAMPLES
* Cycle n holds its sample in phase 2; the reading is the mean over 34.5-38.5 ns of the
* cycle, as in whole and sine. Each is logged as a line "cycle N" and then "sample = VALUE" (A),
* to ten digits (print follows numdgt; echo keeps six). A measure that does not run leaves the sentinel 1,
* which model_bench.py rejects.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save i(vmout)
run
let n = 3
while n < 61
  let t0 = n*40e-9 + 34.5e-9
  let t1 = t0 + 4e-9
  let held = 1
  meas tran held avg i(vmout) from=$&t0 to=$&t1
  let sample = held
  echo "cycle $&n"
  print sample
  let n = n + 1
end
quit
.endc
.end
