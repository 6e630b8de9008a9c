s2i_sh casc_stab: loop gain of the regulated NMOS cascode in phase 2
.include ../ip/s2i_sh.spice
.include next_cell.spice

* The cascode's regulation (XNB, XNP in s2i_out) closes a loop through the cascode's source, x,
* in phase 2; in phase 1 the loop is open. The loop is read in
* static phases, as the noise bench does: the memory gates are sampled in phase 1a and 1b and
* then held through 1 GH inductors from bench sources (a short for the operating point, an open
* above 1 kHz), and phase 2 is solved with the next cell in its phase 1b. Held samples of 25,
* 50 and 75 uA. The return ratio is taken at XNB: its transconductance is cancelled by an
* opposite source (its gain from the operating point, ac-coupled control) and a test current
* takes its place at the cascode's gate.
* Figures: pm_deg, the least phase margin of the three samples; fc_mhz, the crossover there;
* t0_db, the least low-frequency loop gain.

.param p1lvl={vdd} p1alvl={vdd} p1blvl=0 p2lvl=0 iinlvl=50u
.param gc_hold=0 gf_hold=0 gc_tie=1e15 gf_tie=1e15

* SUPPLIES
vsup vdd 0 {vdd}
vsupl vddl 0 {vdd}

* STATIC PHASES; THE NEXT CELL IN ITS PHASE 1B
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
vlp1 lp1 0 {vdd}
vlp1n lp1n 0 0
vlp1a lp1a 0 0
vlp1b lp1b 0 {vdd}

* HELD GATES
vgch gch 0 {gc_hold}
rgch gch gct {gc_tie}
lgch gct xdut.xcore.gc 1e9
vgfh gfh 0 {gf_hold}
rgfh gfh gft {gf_tie}
lgfh gft xdut.xcore.gf 1e9

* NORTON SOURCES AT THE PINS
iin 0 nin {iinlvl}
rin nin 0 20meg
cin nin 0 100f
vmin nin iin 0
.include pins.spice

* DEVICE UNDER TEST AND LOAD
xdut vdd 0 iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp s2i_sh
xcmpload cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__inv_1
vmout iout lin 0
xload vddl 0 lin lp1 lp1n lp1a lp1b next_cell

* RETURN RATIO AT XNB
rcx xdut.x xac 1t
ccx xac 0 1
gcn 0 xdut.xout.gnc xdut.x xac 0
itest 0 xdut.xout.gnc dc 0 ac 1

* the operating point of phase 2 needs a start near the loop's level
.nodeset v(xdut.xout.gnc)=1.3 v(xdut.xout.nb)=1.05 v(xload.xout.gnc)=1.3

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
let pm = vector(3)
let fc = vector(3)
let t0 = vector(3)
let k = 0
let vs = @vsup[dc]
set supply = $&vs
foreach level 50u 25u 75u
  alterparam iinlvl = $level
  alterparam p1lvl = $supply
  alterparam p1alvl = $supply
  alterparam p1blvl = 0
  alterparam p2lvl = 0
  alterparam gc_tie = 1e15
  alterparam gf_tie = 1e15
  reset
  * coarse sample, phase 1a
  op
  let level = v(xdut.xcore.gc)
  alterparam gc_hold = $&level
  alterparam gc_tie = 1m
  * fine sample, phase 1b
  alterparam p1alvl = 0
  alterparam p1blvl = $supply
  reset
  op
  let level = v(xdut.xcore.gf)
  alterparam gf_hold = $&level
  alterparam gf_tie = 1m
  * hold, phase 2
  alterparam p1lvl = 0
  alterparam p1blvl = 0
  alterparam p2lvl = $supply
  reset
  alter gcn gain = 0
  op
  let gmb = @m.xdut.xout.xnb.msky130_fd_pr__nfet_01v8_lvt[gm]
  set gb = $&gmb
  alter @gcn[gain] = $gb
  ac dec 40 1k 10G
  let tl = $gb*v(xdut.x)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  * a failed measure leaves its sentinel, and the deck ends with no figure
  let tlf = 1e30
  let fx = 1e30
  let phx = 1e30
  meas ac tlf find mag at=1k
  meas ac fx when mag=0
  meas ac phx find ph when mag=0
  if tlf > 1e29 or fx > 1e29 or phx > 1e29
    echo "casc_stab: a measure failed at $level, no figure"
    quit 1
  end
  let t0[k] = tlf
  let fc[k] = fx
  let pm[k] = 180 + phx
  echo "held $level: loop gain $&tlf dB at 1 kHz, crossover $&fx Hz, phase $&phx deg"
  let k = k + 1
end
let pm_deg = pm[0]
let fc_mhz = fc[0]/1e6
let t0_db = t0[0]
let k = 1
while k < 3
  if pm[k] < pm_deg
    let pm_deg = pm[k]
    let fc_mhz = fc[k]/1e6
  end
  if t0[k] < t0_db
    let t0_db = t0[k]
  end
  let k = k + 1
end
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "t0_db = $&t0_db"
quit
.endc
.end
