s2i_sh supply: the power-up trim held while the supply moves over 1.62-1.98 V, then a recalibration on request
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice
.include clocks.spice

* The search trims at the corner's own supply, as whole does. After cal_done both rails (this
* cell's and the next cell's, one rail) move to the supply end nearer the corner's supply and then
* to the far end (1.62 V then 1.98 V at tt and slow_cold, 1.98 V then 1.62 V at fast_hot) with the
* code held, and the held midscale output is read at each end. At the far end, after the reading,
* req rises and stays high: the search runs again afresh (rtl/s2i_cal.sv), and the held output is
* read back after its cal_done.
* Each move is a 0.5 us ramp. The bias chains take microseconds to recover from it: the ibias
* pin's source has 100 fF to vdd, and the pin's node, 20 pF of precision gates on a 60 uS diode,
* recovers with a time constant near 330 ns at tt and longer at fast_hot (a 200 ns ramp left the
* output moving 6 nA between readings 1.2 us later at fast_hot, CI run of commit b2f1481). So
* each end is read from 2.0 us after its ramp, as the mean of four cycles, and again over the
* next four; the deck fails if the two means differ by more than 4 nA (settle_na is the larger
* difference). Single readings scatter by about 1.5 nA at these simulator settings.
* Figures:
*   err_trim_na    held midscale error at the trim's own supply (cycle 49)
*   err_162_na     the same at 1.62 V, code held (cycles 116-119, or 186-189 at fast_hot)
*   err_198_na     the same at 1.98 V, code held (cycles 186-189, or 116-119 at fast_hot)
*   range_na       the larger magnitude of err_162_na and err_198_na
*   move_na        err_198_na - err_162_na: the supply dependence at a fixed code (move_abs_na,
*                  its magnitude)
*   recal_cycles   cycles from req's rise (7601 ns) to cal_done's second rise, rounded up
*   err_recal_na   held midscale error at the far end after the request's search (mean of
*                  cycles 233-236); recal_abs_na, its magnitude
*   iout_recal_ua  the output pin's phase-2 current in a cycle of that search (cycle 200): iout
*                  carries no sample while a search runs
* and the move's parts between the two ends (core_move_na: the current the cell sinks through
* the NMOS cascode; io_move_na: Io; dac_move_na: the rest, the DAC's current into y and the
* steering; ibias_move_na: the bias pin's current; iin_move_na: the input pin's current).

* SUPPLIES
* 0.5 ohm in series, as every deck; the move starts 150 ns after cal_done (1850 ns)
.param v_near = 'vdd > 1.81 ? 1.98 : 1.62'
.param v_far = 'vdd > 1.81 ? 1.62 : 1.98'
vsup vdd_s 0 pwl(0 {vdd} 2000n {vdd} 2500n {v_near} 4800n {v_near} 5300n {v_far})
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
rsupl vdd_s vddl 0.5

* CLOCKS AND RESET
* The bench clocks reach this cell's drivers and the next cell through kit buffers on the moving
* rail, as the chip's own clock buffers would, so their high level follows the supply.
xclk q1 q1a q1b q2 ql1 ql1n ql1a ql1b bench_clocks
xb1 q1 vss vss vdd vdd p1 sky130_fd_sc_hd__clkbuf_1
xb1a q1a vss vss vdd vdd p1a sky130_fd_sc_hd__clkbuf_1
xb1b q1b vss vss vdd vdd p1b sky130_fd_sc_hd__clkbuf_1
xb2 q2 vss vss vdd vdd p2 sky130_fd_sc_hd__clkbuf_1
xbl1 ql1 vss vss vddl vddl lp1 sky130_fd_sc_hd__clkbuf_1
xbl1n ql1n vss vss vddl vddl lp1n sky130_fd_sc_hd__clkbuf_1
xbl1a ql1a vss vss vddl vddl lp1a sky130_fd_sc_hd__clkbuf_1
xbl1b ql1b vss vss vddl vddl lp1b sky130_fd_sc_hd__clkbuf_1
vrst rst_s 0 pwl(0 0 282n 0 283n {vdd})
rrst rst_s rst_n 100
* the request: from the user's logic in the clock domain, 9 ns before cycle 190's p1b edge
vreq req 0 pwl(0 0 7601n 0 7601.1n {vdd})

* NORTON SOURCES AT THE PINS
iin 0 nin 50u
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST
xdut vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xsar vdd vss p1b rst_n cmp req trim4 trim3 trim2 trim1 trim0 cal_en cal_done cal_fixture_req vsup={vdd}

* LOAD: THE NEXT CELL
vmout iout lin 0
xload vddl vss lin lp1 lp1n lp1a lp1b next_cell

* as whole: default reltol, KLU, a 0.5 ns step ceiling
.option reltol=1e-3 klu
.tran 0.2n 9480n 0 0.5n

.include bias_hint.spice

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save i(vmout) i(vmin) i(vmbias) v(cal_done) v(vdd_s)
save @m.xdut.xout.xnc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[id]
run
let inc = @m.xdut.xout.xnc.msky130_fd_pr__nfet_01v8_lvt[id]
let iio = @m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[id]
* a failed measure leaves its sentinel, and the deck ends with no figure
set fail = 0
let t_done = 1e30
meas tran t_done when v(cal_done)=0.9 rise=1
if t_done > 1e29
  set fail = 1
end
* a reading: the mean over 34.5-38.5 ns of the cycle's phase 2, as whole; at each supply end the
* mean of four cycles
let i_trim = 1e30
meas tran i_trim avg i(vmout) from=1994.5n to=1998.5n
if i_trim > 1e29
  set fail = 1
end
let rd = vector(5)
let rk = 0
foreach k 112 116 182 186 233
  let ra = 0
  let n = 0
  while n < 4
    let t1 = ($k + n)*40e-9 + 34.5e-9
    let t2 = t1 + 4e-9
    let ik = 1e30
    meas tran ik avg i(vmout) from=$&t1 to=$&t2
    if ik > 1e29
      set fail = 1
    end
    let ra = ra + ik
    let n = n + 1
  end
  let rd[rk] = ra/4
  let rk = rk + 1
end
* the request's search and the reading after it
let t_done2 = 1e30
meas tran t_done2 when v(cal_done)=0.9 rise=2
let i_recal_on = 1e30
meas tran i_recal_on avg i(vmout) from=8034.5n to=8038.5n
let v_first = 1e30
meas tran v_first avg v(vdd_s) from=4700n to=4800n
foreach m t_done2 i_recal_on v_first
  if $m > 1e29
    set fail = 1
  end
end
foreach m nc_1 nc_2 io_1 io_2 ib_1 ib_2 in_1 in_2
  let $m = 1e30
end
meas tran nc_1 avg inc from=4794.5n to=4798.5n
meas tran nc_2 avg inc from=7594.5n to=7598.5n
meas tran io_1 avg iio from=4794.5n to=4798.5n
meas tran io_2 avg iio from=7594.5n to=7598.5n
meas tran ib_1 avg i(vmbias) from=4794.5n to=4798.5n
meas tran ib_2 avg i(vmbias) from=7594.5n to=7598.5n
meas tran in_1 avg i(vmin) from=4794.5n to=4798.5n
meas tran in_2 avg i(vmin) from=7594.5n to=7598.5n
foreach m nc_1 nc_2 io_1 io_2 ib_1 ib_2 in_1 in_2
  if $m > 1e29
    set fail = 1
  end
end
if $fail = 1
  echo "supply: a measure failed, no figure"
  quit 1
end
let settle_1 = abs(rd[1] - rd[0])*1e9
let settle_2 = abs(rd[3] - rd[2])*1e9
let settle_na = settle_1
if settle_2 > settle_1
  let settle_na = settle_2
end
if settle_na > 4
  echo "supply: the held output still moves ($&settle_na nA between readings), no figure"
  quit 1
end
let err_trim_na = (i_trim - 50e-6)*1e9
* sgn is +1 where the first end is 1.62 V (tt, slow_cold) and -1 where it is 1.98 V (fast_hot)
let sgn = 1
if v_first > 1.8
  let sgn = -1
end
let err_162_na = (rd[1] - 50e-6)*1e9
let err_198_na = (rd[3] - 50e-6)*1e9
if sgn < 0
  let err_162_na = (rd[3] - 50e-6)*1e9
  let err_198_na = (rd[1] - 50e-6)*1e9
end
let range_na = abs(err_162_na)
if abs(err_198_na) > range_na
  let range_na = abs(err_198_na)
end
let move_na = err_198_na - err_162_na
let move_abs_na = abs(move_na)
* the move's parts from 1.62 V to 1.98 V, read in the last cycle at each end
let core_move_na = -sgn*(nc_2 - nc_1)*1e9
let io_move_na = sgn*(io_2 - io_1)*1e9
let dac_move_na = move_na - core_move_na - io_move_na
let ibias_move_na = sgn*(ib_2 - ib_1)*1e9
let iin_move_na = sgn*(in_2 - in_1)*1e9
* the request's search: cycles from req's rise, rounded up, and the held error after it
let recal_cycles = floor((t_done2 - 7601e-9)/40e-9 + 0.999)
let err_recal_na = (rd[4] - 50e-6)*1e9
let recal_abs_na = abs(err_recal_na)
let iout_recal_ua = i_recal_on*1e6
let cal_cycles = floor((t_done - 282e-9)/40e-9 + 0.999)
echo "cal_cycles = $&cal_cycles"
echo "settle_na = $&settle_na"
echo "err_trim_na = $&err_trim_na"
echo "err_162_na = $&err_162_na"
echo "err_198_na = $&err_198_na"
echo "range_na = $&range_na"
echo "move_na = $&move_na"
echo "move_abs_na = $&move_abs_na"
echo "core_move_na = $&core_move_na"
echo "io_move_na = $&io_move_na"
echo "dac_move_na = $&dac_move_na"
echo "ibias_move_na = $&ibias_move_na"
echo "iin_move_na = $&iin_move_na"
echo "recal_cycles = $&recal_cycles"
echo "err_recal_na = $&err_recal_na"
echo "recal_abs_na = $&recal_abs_na"
echo "iout_recal_ua = $&iout_recal_ua"
quit
.endc
.end
