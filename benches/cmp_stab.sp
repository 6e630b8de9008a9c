* s2i_cmp transimpedance amplifier loop gain, return ratio of the input transconductance
.include ../ip/s2i_dac.spice
.include ../ip/s2i_cmp.spice

* SUPPLY
vsup vdd 0 {vdd}

* BIAS
xdac vdd 0 y ibdac vbdac 0 0 0 0 0 s2i_dac
vy y 0 {0.6*vdd}
ibd ibdac 0 2.5u
rbd ibdac 0 20meg
ibc ibcmp 0 10u
rbc ibcmp 0 20meg

* PHASE
* starts in phase 1 (c carries no current, the TIA shorted by rs); p2 is set by alter below
iref iref 0 50u
ciref iref 0 100f
vp2 p2 0 0
ven cal_en 0 {vdd}
iout vdd c 0
cout c 0 130f

xcmp vdd 0 c iref cal_en p2 cmp ibcmp vbdac s2i_cmp
xload cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__inv_1

* RETURN RATIO
* The input units' transconductance is cancelled by an opposite source (its gain from the
* operating point) and a test current takes its place at o; the control voltage is ac-coupled so
* the cancelling source carries no dc.
rcd c cdc 1t
ccd cdc 0 1
gcn 0 xcmp.o c cdc 0
itest 0 xcmp.o dc 0 ac 1

.control
* one ngspice run is one thread (ngspice with OpenMP defaults to two)
set num_threads=1
let pm = vector(2)
let fc = vector(2)
let t0 = vector(2)
let k = 0
while k < 2
  if k = 1
    * p2 with calibration: c takes the output stage (its drain, about 130 fF) and iref
    alter gcn gain = 0
    op
    let vv = v(vdd)
    alter vp2 dc = $&vv
    alter iout dc = 50.125e-6
  end
  op
  let gmn = @m.xcmp.xtn.msky130_fd_pr__nfet_01v8_lvt[gm]
  set gn = $&gmn
  alter @gcn[gain] = $gn
  ac dec 40 1k 10G
  let tl = $gn*v(c)
  let mag = db(tl)
  let ph = 180/pi*cph(tl)
  meas ac tlf find mag at=1k
  meas ac fx when mag=0
  meas ac phx find ph when mag=0
  let t0[k] = tlf
  let fc[k] = fx
  let pm[k] = 180 + phx
  let k = k + 1
end
let pm_p1_deg = pm[0]
let pm_p2_deg = pm[1]
let fc_p1_mhz = fc[0]/1e6
let fc_p2_mhz = fc[1]/1e6
let dc_gain_db = t0[1]
let pm_deg = pm[0]
if pm[1] < pm[0]
  let pm_deg = pm[1]
end
echo "pm_p1_deg = $&pm_p1_deg"
echo "pm_p2_deg = $&pm_p2_deg"
echo "fc_p1_mhz = $&fc_p1_mhz"
echo "fc_p2_mhz = $&fc_p2_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
