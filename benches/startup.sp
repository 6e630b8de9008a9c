s2i_sh startup: the bias chain and the trim DAC after the supply ramps from zero
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice

* The supply and the pin currents ramp from zero in 1 us (ramp=1), from a start with every node at
* 0 V. The reference is the same deck with the ramp done before t=0 (ramp=0), solved as an
* operating point. The clocks stay low and the search is held in reset: start-up is a matter of the
* bias lines, whose time constants are microseconds, so the run takes 30 us in steps of up to 20 ns.
.param ramp=1

* SUPPLIES
vsup vdd_s 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
rsupl vddl_s vddl 0.5

* CLOCKS LOW; RESET HELD
rp1 p1 0 100
rp1a p1a 0 100
rp1b p1b 0 100
rp2 p2 0 100
rlp1 lp1 0 100
rlp1n lp1n 0 100
rlp1a lp1a 0 100
rlp1b lp1b 0 100
rrst rst_n 0 100

* NORTON SOURCES AT THE PINS
iin 0 nin pwl(0 {50u*(1-ramp)} 1u 50u)
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
iref nref 0 pwl(0 {50u*(1-ramp)} 1u 50u)
rref nref 0 20meg
cref nref 0 100f
vmref iref nref 0
ibias 0 nbias pwl(0 {10u*(1-ramp)} 1u 10u)
rbias nbias 0 20meg
cbias nbias 0 100f
vmbias nbias ibias 0

* DEVICE UNDER TEST
xdut vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xsar vdd vss p1b rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_en cal_done cal_fixture vsup={vdd}

* LOAD: THE NEXT CELL
vmout iout lin 0
xload vddl vss lin lp1 lp1n lp1a lp1b next_cell

.option klu

* START-UP TIME
* The last time at which Io (XIO) and the DAC's bit-4 units (XU4A) come within 1 % of their operating
* point; t_start_us is the later of the two, and both must be within 1 % at the end.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
alterparam ramp=0
reset
op
let io_ref = @m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[id]
let dac_ref = @m.xdut.xdac.xu4a.msky130_fd_pr__pfet_01v8_lvt[id]
set io_lo = $&io_ref
set dac_lo = $&dac_ref
alterparam ramp=1
reset
save @m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xdac.xu4a.msky130_fd_pr__pfet_01v8_lvt[id]
tran 2n 30u 0 20n uic
let io_err = abs(@m.xdut.xout.xio.msky130_fd_pr__pfet_01v8_lvt[id] / $io_lo - 1) * 100
let dac_err = abs(@m.xdut.xdac.xu4a.msky130_fd_pr__pfet_01v8_lvt[id] / $dac_lo - 1) * 100
meas tran t_io when io_err=1 cross=last
meas tran t_dac when dac_err=1 cross=last
meas tran io_end_pct avg io_err from=29.8u to=30u
meas tran dac_end_pct avg dac_err from=29.8u to=30u
let t_io_us = t_io*1e6
let t_dac_us = t_dac*1e6
let t_start_us = t_io_us
if t_dac_us > t_io_us
  let t_start_us = t_dac_us
end
echo "t_io_us = $&t_io_us"
echo "t_dac_us = $&t_dac_us"
echo "io_end_pct = $&io_end_pct"
echo "dac_end_pct = $&dac_end_pct"
* The last crossing is only a start-up time if both units end within 1 %.
if io_end_pct >= 1
  echo "startup: Io's unit is not within 1 % at 30 us"
  quit 1
end
if dac_end_pct >= 1
  echo "startup: the DAC's unit is not within 1 % at 30 us"
  quit 1
end
echo "t_start_us = $&t_start_us"
quit
.endc
.end
