s2i_sh sine: 25 uA at 585.9375 kHz on 50 uA, 128 held samples at 25 MHz, in reset
.include ../ip/s2i_sh.spice
.include cal_fixture.spice
.include next_cell.spice
.include clocks.spice

* SUPPLIES
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
rgnd vss 0 0.05
vsupl vddl_s 0 {vdd}
rsupl vddl_s vddl 0.5

* CLOCKS; RESET HELD
* The trim code does not change the harmonics, so the run stays at code 16 with the comparator off.
xclk p1 p1a p1b p2 lp1 lp1n lp1a lp1b bench_clocks
rrst rst_n 0 100

* NORTON SOURCES AT THE PINS
iin 0 nin sin(50u 25u 585.9375k)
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

* 5.2 us of transient ran past 40 minutes at tt with two runs sharing the machine at the
* project's reltol of 1e-4 (CI run of commit b3c498a), so this deck, like whole, runs at ngspice's
* default reltol (1e-3). For whole that moved the figures by under 5 nA at tt; for this deck the
* two settings were not compared. KLU, a 0.5 ns step ceiling and only the output and supply
* currents saved took a run at tt from 997 s to 447 s and moved thd_dbc from -68.21 to -68.88 dBc
* and idd_ua by 0.07 uA (runs of commits 70652d2 and 3bb49ff at tt, several runs sharing the machine).
.option reltol=1e-3 klu
.tran 0.2n 5.2u 0 0.5n

.include bias_hint.spice

* HELD SAMPLES
* One sample a cycle, the mean over 34.5-38.5 ns of phase 2 (the next cell's fine switch opens at
* 39 ns), written one per line for spectrum.py.
.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
shell rm -f samples.txt
save i(vmout) i(vsup)
run
meas tran isup avg i(vsup) from=80n to=5.2u
let idd_ua = -isup*1e6
echo "idd_ua = $&idd_ua"
let iheld = i(vmout)*1e9
let n = 0
while n < 128
  let t0 = (n+2)*40e-9 + 34.5e-9
  let t1 = t0 + 4e-9
  meas tran held avg iheld from=$&t0 to=$&t1
  echo "$&held" >> samples.txt
  let n = n + 1
end
quit
.endc
.end
