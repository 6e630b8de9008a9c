s2i_sh noise: held output noise, an estimate from .noise
.include ../ip/s2i_sh.spice
.include next_cell.spice

* ngspice has no periodic noise analysis, so the held noise is estimated in two static phases.
* Phase 1b (p1, p1b high): the noise that Mf's gate freezes when Sf opens, integrated over the
* whole band from 1 kHz and referred to current by the fine loop's low-frequency transimpedance.
* Phase 2 (p2 high): the output current noise into the next cell, integrated up to the noise
* bandwidth of its fine sample, taken as pi/2 times the -3 dB frequency of this cell's own fine
* loop. The two add as powers. Below 1 kHz the off switches' leakage makes the gates follow x,
* which no clocked cell does, so the band starts there.
* A memory gate whose switch is open holds the level of its last sampling phase. An operating
* point cannot hold charge, so once its switch opens each such gate is tied to that level, read
* from the operating point of the phase before, through a 1 GH inductor from a bench source: a
* short for the operating point, and above 1 kHz an open that leaves the gate floating, as it is
* in the circuit, with no noise of its own. While the gate's switch is closed the tie is open.

.param p1lvl={vdd} p1alvl={vdd} p1blvl=0 p2lvl=0
.param lp1lvl=0 lp1alvl=0 lp1blvl=0
.param gc_hold=0 gf_hold=0 lgc_hold=0 gc_tie=1e15 gf_tie=1e15 lgc_tie=1e15

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}

* STATIC PHASES
vp1 p1 0 {p1lvl}
vp1a p1a 0 {p1alvl}
vp1b p1b 0 {p1blvl}
vp2 p2 0 {p2lvl}
vcal cal_en 0 0
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vlp1 lp1 0 {lp1lvl}
vlp1n lp1n 0 {vdd-lp1lvl}
vlp1a lp1a 0 {lp1alvl}
vlp1b lp1b 0 {lp1blvl}

* HELD GATES
vgch gch 0 {gc_hold}
rgch gch gct {gc_tie}
lgch gct xdut.xcore.gc 1e9
vgfh gfh 0 {gf_hold}
rgfh gfh gft {gf_tie}
lgfh gft xdut.xcore.gf 1e9
vlgch lgch 0 {lgc_hold}
rlgch lgch lgct {lgc_tie}
llgch lgct xload.xcore.gc 1e9

* NORTON SOURCES AT THE PINS
iin 0 nin dc 50u ac 1
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST
xdut vdd 0 iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xcmpload cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__inv_1

* LOAD: THE NEXT CELL, IN ITS PHASE 1B WHILE THIS CELL HOLDS
vmout iout lin 0
xload vddl 0 lin lp1 lp1n lp1a lp1b next_cell
* Output current read as a voltage, 1 V per A
hprobe probe 0 vmout 1
rprobe probe 0 1meg

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
* COARSE SAMPLE, PHASE 1A
op
let supply = v(vdd)
set supply = $&supply
let level = v(xdut.xcore.gc)
alterparam gc_hold = $&level
alterparam gc_tie = 1m

* FINE SAMPLE, PHASE 1B
alterparam p1alvl=0
alterparam p1blvl=$supply
reset
op
let level = v(xdut.xcore.gf)
set gf_level = $&level
ac dec 20 1k 100G
meas ac zlow find vm(xdut.xcore.gf) at=1k
let zcut = zlow/sqrt(2)
meas ac fcut when vm(xdut.xcore.gf)=$&zcut fall=1
let fnbw = fcut*pi/2
set zlow = $&zlow
set fnbw = $&fnbw
noise v(xdut.xcore.gf) iin dec 20 1k 100G
let ifrozen = onoise_total/$zlow
set ifrozen = $&ifrozen
alterparam gf_hold = $gf_level
alterparam gf_tie = 1m

* HOLD, PHASE 2, WITH THE NEXT CELL IN ITS PHASE 1A, THEN 1B
alterparam p1lvl=0
alterparam p1blvl=0
alterparam p2lvl=$supply
alterparam lp1lvl=$supply
alterparam lp1alvl=$supply
reset
op
let level = v(xload.xcore.gc)
alterparam lgc_hold = $&level
alterparam lgc_tie = 1m
alterparam lp1alvl=0
alterparam lp1blvl=$supply
reset
op
let x_hold = v(xdut.x)
let y_hold = v(xdut.y)
echo "x_hold_v = $&x_hold"
echo "y_hold_v = $&y_hold"
noise v(probe) iin dec 20 1k $fnbw
let ihold = onoise_total

let frozen_na = $ifrozen*1e9
let hold_na = ihold*1e9
let fnbw_mhz = $fnbw/1e6
let out_rms_na = sqrt($ifrozen^2+ihold^2)*1e9
echo "frozen_na = $&frozen_na"
echo "hold_na = $&hold_na"
echo "fnbw_mhz = $&fnbw_mhz"
echo "out_rms_na = $&out_rms_na"
quit
.endc
.end
