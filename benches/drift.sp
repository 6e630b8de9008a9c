s2i_sh drift: the held output at a fixed trim code as supply and temperature move
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice
.include clocks.spice

* The power-up trim holds only while supply and temperature stay where it was made (design review
* R15): the code is fixed, the error it cancelled is not. This deck holds the search in reset
* (code 16, comparator off) and reads the held output at midscale three times: at the corner,
* with the supply moved by 90 mV into the range (up from 1.62 V and 1.8 V, down from 1.98 V), and
* with the temperature moved by 10 K into the range (up from -40 C and 27 C, down from 85 C). A
* trim code adds a DAC current that moves far less than the core's error, so the slope at code 16
* is the slope of the trimmed output.
* Each reading is cycle 7, after the memories have converged from the operating point (whole:
* cycle 6 within 0.2 nA of cycles 10-19). Figures:
*   supply_na_per_100mv  change of the held output per 100 mV of supply
*   temp_na_per_10k      change of the held output per 10 K
*   recal_supply_mv      supply change that uses up the 75 nA that the trimmed limit (200 nA)
*                        leaves beside the half-LSB rounding (125 nA)
*   recal_temp_k         the same for temperature
*   temp_move_na         the largest change of the held output from the corner's temperature to
*                        -40, 27 or 85 C, supply at the corner's: the move over the temperature
*                        range after one trim at the corner's temperature (temp_cold_na,
*                        temp_room_na and temp_hot_na are the changes to each)

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS; RESET HELD
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks
vrst rst_s 0 0
rrst rst_s rst_n 100

* NORTON SOURCES AT THE PINS
iin 0 nin 50u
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

* the simulation's temperature as a node voltage, for the control block
btemp tnode 0 v=temper
rtemp tnode 0 1meg

* as whole: default reltol, KLU, a 0.5 ns step ceiling
.option reltol=1e-3 klu

.include bias_hint.spice

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
* vectors live in the plot of their analysis, so what crosses analyses is kept in variables; each
* reading starts at a sentinel in its own plot, and a measure that fails ends the deck with no figure
save i(vmout) v(tnode)
op
let v0 = @vsup[dc]
let t0 = v(tnode)
let dv = 0.09
if v0 > 1.85
  let dv = -0.09
end
let dt = 10
if t0 > 30
  let dt = -10
end
let v1 = v0 + dv
let t1 = t0 + dt
set v0 = $&v0
set v1 = $&v1
set dv = $&dv
set t1 = $&t1
set t0 = $&t0
set dt = $&dt
tran 0.2n 320n 0 0.5n
let i0 = 1e30
meas tran i0 avg i(vmout) from=314.5n to=318.5n
if i0 > 1e29
  echo "drift: a measure failed, no figure"
  quit 1
end
set i0 = $&i0
alterparam vdd = $v1
reset
tran 0.2n 320n 0 0.5n
let iv = 1e30
meas tran iv avg i(vmout) from=314.5n to=318.5n
if iv > 1e29
  echo "drift: a measure failed, no figure"
  quit 1
end
set iv = $&iv
alterparam vdd = $v0
reset
option temp = $t1
tran 0.2n 320n 0 0.5n
let it = 1e30
meas tran it avg i(vmout) from=314.5n to=318.5n
if it > 1e29
  echo "drift: a measure failed, no figure"
  quit 1
end
let e0 = ($i0 - 50e-6)*1e9
let s_v = ($iv - $i0)/$dv*0.1*1e9
let s_t = (it - $i0)/$dt*10*1e9
let r_v = 75/abs(s_v)*100
let r_t = 75/abs(s_t)*10
echo "untrimmed_na = $&e0"
echo "supply_na_per_100mv = $&s_v"
echo "temp_na_per_10k = $&s_t"
echo "recal_supply_mv = $&r_v"
echo "recal_temp_k = $&r_t"
* the temperature range at the corner's supply, code held; the corner's own temperature is i0.
* reset restores .temp, so the temperature is set after it.
alterparam vdd = $v0
set mv = 0
set names = ( cold room hot )
set k = 0
foreach tk -40 27 85
  let kk = $k + 1
  set k = $&kk
  let dk = abs($tk - $t0)
  if dk < 0.5
    echo "temp_$names[$k]_na = 0"
  else
    reset
    option temp = $tk
    tran 0.2n 320n 0 0.5n
    let ik = 1e30
    meas tran ik avg i(vmout) from=314.5n to=318.5n
    if ik > 1e29
      echo "drift: a measure failed, no figure"
      quit 1
    end
    let d = (ik - $i0)*1e9
    echo "temp_$names[$k]_na = $&d"
    if abs(d) > $mv
      let m = abs(d)
      set mv = $&m
    end
  end
end
echo "temp_move_na = $mv"
quit
.endc
.end
