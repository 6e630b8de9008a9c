s2i_sh settle: a 50 uA output step into the next cell within one 20 ns output phase
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice

.param ifirst=25u isecond=75u

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS
* Four cycles; the fourth phase 2 is held on, so the value it settles to can be read.
vp1 s1 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 18.9n 40n 4)
vp1a s1a 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 8.4n 40n 4)
vp1b s1b 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 8.9n 40n 4)
vp2 s2a 0 pulse(0 {vdd} 20.45n 0.1n 0.1n 18.9n 40n 3)
vp2h s2 s2a pwl(0 0 140.45n 0 140.55n {vdd})
vlp1n sl1na 0 pulse({vdd} 0 20.45n 0.1n 0.1n 18.9n 40n 3)
vlp1nh sl1n sl1na pwl(0 0 140.45n 0 140.55n {-vdd})
vlp1a sl1a 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 8.4n 40n 4)
vlp1b sl1ba 0 pulse(0 {vdd} 29.95n 0.1n 0.1n 8.9n 40n 3)
vlp1bh sl1b sl1ba pwl(0 0 149.95n 0 150.05n {vdd})
r1 s1 p1 100
r1a s1a p1a 100
r1b s1b p1b 100
r2 s2 p2 100
rl1 s2 lp1 100
rl1n sl1n lp1n 100
rl1a sl1a lp1a 100
rl1b sl1b lp1b 100
rrst rst_n 0 100

* NORTON SOURCES AT THE PINS
* The input starts at 50 uA and reaches ifirst 5 ns later, so that both runs' operating points are
* solved at midscale: at slow_cold with the input at 75 uA the operating point failed (gmin and
* source stepping), in the CI run of commit a6b7c15.
iin 0 nin pwl(0 50u 5n {ifirst} 105n {ifirst} 106n {isecond})
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST
xdut vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xsar vdd vss p1b rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_en cal_done cal_fixture vsup={vdd}

* LOAD: THE NEXT CELL
vmout iout lin 0
xload vddl vss lin lp1 lp1n lp1a lp1b next_cell

* KLU, a 0.5 ns step ceiling and only the output current saved took a run at tt from 270 s to
* 84 s and moved error_pct from 0.0405 % to 0.0351 % (2.7 nA of the step; runs of commits 70652d2
* and 3bb49ff at tt, five runs sharing the machine).
.option klu
.tran 0.2n 360n 0 0.5n

.include bias_hint.spice

* END OF PHASE AGAINST FINAL VALUE, BOTH DIRECTIONS
* The end of the phase is when the next cell's fine switch would open, 38.9 ns into the cycle.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
save i(vmout)
run
meas tran iend_up find i(vmout) at=158.9n
meas tran ifinal_up avg i(vmout) from=340n to=360n
let err_up = abs(iend_up-ifinal_up)/50e-6*100
set err_up = $&err_up
alterparam ifirst=75u
alterparam isecond=25u
reset
run
meas tran iend_down find i(vmout) at=158.9n
meas tran ifinal_down avg i(vmout) from=340n to=360n
let err_down = abs(iend_down-ifinal_down)/50e-6*100
let error_pct = $err_up
if err_down > $err_up
  let error_pct = err_down
end
echo "err_up_pct = $err_up"
echo "err_down_pct = $&err_down"
echo "error_pct = $&error_pct"
* THE DOWN STEP'S OUTPUT, 139-200 ns every 0.2 ns (for the datasheet's plot; lines without "=")
linearize i(vmout)
let ks = 695
while ks < 1001
  let ts = ks*0.2n
  let iv = i(vmout)[ks]
  echo "step_trace $&ts $&iv"
  let ks = ks + 1
end
quit
.endc
.end
