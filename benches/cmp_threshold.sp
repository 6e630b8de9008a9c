* s2i_cmp decision threshold: smallest error current into c that flips the decision
.include ../ip/s2i_dac.spice
.include ../ip/s2i_cmp.spice

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* BIAS
* vbdac from the trim DAC itself, vbnc from a memory and cascode replica stack
xdac vdd 0 y ibdac vbdac 0 0 0 0 0 s2i_dac
vy y 0 {0.6*vdd}
ibd ibdac 0 2.5u
rbd ibdac 0 20meg
ibn vdd vbnc 50u
rbn vdd vbnc 20meg
xbn1 vbnc vbnc xr 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xbn0 xr xr 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.3 as=2.3 pd=16.6 ps=16.6
ibc ibcmp 0 10u
rbc ibcmp 0 20meg
cbc ibcmp 0 100f

* REFERENCE
* no shunt here: in the whole circuit iin carries the same shunt current, so both are left out
iref iref 0 50u
ciref iref 0 100f

* CLOCKS
vp1 p1s 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 18.9n 40n)
rp1 p1s p1 100
vp2 p2s 0 pulse(0 {vdd} 20.45n 0.1n 0.1n 18.9n 40n)
rp2 p2s p2 100
ven ens 0 {vdd}
ren ens cal_en 100

* OUTPUT STAGE STAND-IN
* held current iref + half LSB + error, with a 2 uA history in the first cycle
iout vdd oc 50.125u
ierr vdd oc 0
ihist vdd oc pulse(0 -2u 1n 0.1n 0.1n 38.8n 1)
coc oc 0 30f
xsc oc scal c 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd oc sodmp odmp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vodmp odmp 0 {0.5*vdd}
xg1 p2 cal_en 0 0 vdd vdd scal sky130_fd_sc_hd__and2_1
xg2 p2 0 0 vdd vdd sodmp sky130_fd_sc_hd__inv_1

* DEVICE
xcmp vdd 0 c iref cal_en p1 p2 cmp ibcmp vbdac vbnc s2i_cmp
xload cmp 0 0 vdd vdd cmp_l sky130_fd_sc_hd__inv_1

.control
save v(cmp) v(vdd)
let lo = 0
let hi = 0
let mid = 0
let k = 0
let thr_pos_na = 0
let thr_neg_na = 0

* after a cycle that decided 0: smallest error that gives 1
let lo = -128e-9
let hi = 128e-9
let k = 0
while k < 8
  let mid = (lo + hi)/2
  alter ierr dc = $&mid
  tran 50p 85n
  meas tran dec find v(cmp) at=84n
  meas tran vdec find v(vdd) at=84n
  if dec > vdec/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let thr_pos_na = hi*1e9

* after a cycle that decided 1: largest error that gives 0
alter @ihist[pulse] = [ 0 2u 1n 0.1n 0.1n 38.8n 1 ]
let lo = -128e-9
let hi = 128e-9
let k = 0
while k < 8
  let mid = (lo + hi)/2
  alter ierr dc = $&mid
  tran 50p 85n
  meas tran dec find v(cmp) at=84n
  meas tran vdec find v(vdd) at=84n
  if dec > vdec/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let thr_neg_na = lo*1e9

echo "thr_pos_na = $&thr_pos_na"
echo "thr_neg_na = $&thr_neg_na"
quit
.endc
.end
