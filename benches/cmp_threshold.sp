s2i_sh calibration threshold: held output at the comparator's flip point, against the reference
.include ../ip/s2i_sh.spice
.include next_cell.spice
.include clocks.spice

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks

* TRIM CODE AND CAL_EN
* Code 16 through the kit buffers the search drives. cal_en rises 10.25 ns into cycle 4, where the
* search raises it after p1b, and falls at the same point of cycle 18.
vt4 t4s 0 {vdd}
rt4 t4s t4b 100
xbt4 t4b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
ven ens 0 pwl(0 0 170.2n 0 170.3n {vdd} 730.2n {vdd} 730.3n 0)
ren ens enb 100
xben enb vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2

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


* SEARCH
* Cycles 0-3 hold the untrimmed output at code 16 with 50 uA in. From cycle 6, where the search
* decides its first trial, one bisection step a cycle moves iin over +-4 uA about the input that
* makes the output 50 uA; each step is set 1 ns into its cycle and read after its p2 fall. Cycle 17
* holds the last bracket's middle in calibration, cycle 18 the same sample in a normal phase 2.
* Figures, at the flip point:
*   thr_na   current into c less the iref pin current (50 uA and its Norton shunt) and the half LSB
*   path_na  current into c in calibration less current into the load, same held sample
*   trim_na  load current less 50 uA and the half LSB: the centre of what the trim leaves
*   dv_mv    level of c in calibration less the load pin's level
* Gear at the project's reltol 1e-4: trapezoidal steps at reltol 1e-3 moved thr_na by up to 40 nA
* at fast_hot against a run with a 0.05 ns step ceiling.
.option klu method=gear

.include bias_hint.spice

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save v(cmp) v(vdd) v(iref) v(iout) v(xdut.c) i(vmout) @m.xdut.xout.xscal.msky130_fd_pr__nfet_01v8_lvt[id]
stop when time > 161n
tran 0.2n 760n 0 0.5n
let fail = 0
let iload50 = 1
meas tran iload50 avg i(vmout) from=154.5n to=158.5n
if iload50 = 1
  let fail = 1
end
let untrim_na = (iload50 - 50e-6)*1e9

* BISECTION
* a decision of 1 (output above the reference) puts the flip point at a higher input
let lo = iload50 - 4e-6
let hi = iload50 + 4e-6
let movedlo = 0
let movedhi = 0
let mid = (lo + hi)/2
alter iin dc = $&mid
let k = 0
while k < 11
  let tstop = (7 + k)*40e-9 + 1e-9
  let tread = tstop - 0.1e-9
  delete all
  stop when time > $&tstop
  resume
  let dec = -1
  meas tran dec find v(cmp) at=$&tread
  meas tran vdec find v(vdd) at=$&tread
  if dec > 0.8*vdec
    let lo = mid
    let movedlo = 1
  else
    if dec < 0.2*vdec
      let hi = mid
      let movedhi = 1
    else
      echo "cmp_threshold: cmp undecided in step $&k"
      let fail = 1
    end
  end
  let mid = (lo + hi)/2
  alter iin dc = $&mid
  let k = k + 1
end
if movedlo = 0
  echo "cmp_threshold: the search ended at the low end of its range"
  let fail = 1
end
if movedhi = 0
  echo "cmp_threshold: the search ended at the high end of its range"
  let fail = 1
end

* FLIP POINT, BOTH PATHS
delete all
resume
let ic = 1
let iload = 1
let vref = -1
let vc = -1
let vload = -1
meas tran ic avg @m.xdut.xout.xscal.msky130_fd_pr__nfet_01v8_lvt[id] from=714.5n to=718.5n
meas tran vref avg v(iref) from=714.5n to=718.5n
meas tran vc avg v(xdut.c) from=714.5n to=718.5n
meas tran iload avg i(vmout) from=754.5n to=758.5n
meas tran vload avg v(iout) from=754.5n to=758.5n
if ic = 1
  let fail = 1
end
if iload = 1
  let fail = 1
end
if vref = -1
  let fail = 1
end
if vc = -1
  let fail = 1
end
if vload = -1
  let fail = 1
end
if fail > 0
  echo "cmp_threshold: no threshold"
  quit 1
end
let shunt_na = vref/20e6*1e9
let thr_na = (ic - 50e-6)*1e9 - shunt_na - 125
let path_na = (ic - iload)*1e9
let trim_na = (iload - 50e-6)*1e9 - 125
let dv_mv = (vc - vload)*1e3
echo "untrim_na = $&untrim_na"
echo "shunt_na = $&shunt_na"
echo "thr_na = $&thr_na"
echo "path_na = $&path_na"
echo "trim_na = $&trim_na"
echo "dv_mv = $&dv_mv"
quit
.endc
.end
