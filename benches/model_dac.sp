s2i_sh model_dac: held output at midscale while the trim code steps through each bit
.include ../ip/s2i_sh.spice
.include next_cell.spice
.include clocks.spice

* Block deck of the model bench (model/model_bench.py), which reads the held samples from the log
* and fits the trim DAC's bit weights (w0..w4) of model/s2i_sh.sv.

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks

* TRIM CODE AND CAL_EN LOW, through the kit buffers the search drives
* Code 16 for cycles 0-7, then 17, 18, 20, 24, 0, 31, 15 and 16 for two cycles each. Each code is
* set 10.25 ns into its cycle, where the search moves it after p1b rises.
vt4 t4s 0 pwl(0 {vdd} 650.2n {vdd} 650.3n 0 730.2n 0 730.3n {vdd} 810.2n {vdd} 810.3n 0
+ 890.2n 0 890.3n {vdd})
vt3 t3s 0 pwl(0 0 570.2n 0 570.3n {vdd} 650.2n {vdd} 650.3n 0 730.2n 0 730.3n {vdd}
+ 890.2n {vdd} 890.3n 0)
vt2 t2s 0 pwl(0 0 490.2n 0 490.3n {vdd} 570.2n {vdd} 570.3n 0 730.2n 0 730.3n {vdd}
+ 890.2n {vdd} 890.3n 0)
vt1 t1s 0 pwl(0 0 410.2n 0 410.3n {vdd} 490.2n {vdd} 490.3n 0 730.2n 0 730.3n {vdd}
+ 890.2n {vdd} 890.3n 0)
vt0 t0s 0 pwl(0 0 330.2n 0 330.3n {vdd} 410.2n {vdd} 410.3n 0 730.2n 0 730.3n {vdd}
+ 890.2n {vdd} 890.3n 0)
rt4 t4s t4b 100
rt3 t3s t3b 100
rt2 t2s t2b 100
rt1 t1s t1b 100
rt0 t0s t0b 100
xbt4 t4b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 t3b vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 t2b vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 t1b vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 t0b vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xben vss vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2

* NORTON SOURCES AT THE PINS
iin 0 nin 50u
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
.tran 0.2n 960n 0 0.5n

.include bias_hint.spice

* HELD SAMPLES
* Cycle n holds its sample in phase 2; the reading is the mean over 34.5-38.5 ns of the
* cycle. Each is logged as a line "cycle N" and then "sample = VALUE" (A), to ten digits
* (print follows numdgt; echo keeps six). A measure that does not run leaves the sentinel 1,
* which model_bench.py rejects.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save i(vmout)
run
let n = 3
while n < 24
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
