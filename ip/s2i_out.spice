.subckt s2i_out vdd vss x y iout c vbr vbpi vbpci vbnc vbpo s_i s_o s_out s_cal s_odmp
* N equal units in parallel are one instance with m=N, and mult=N scales its Vth mismatch to that
* of N units (the kit divides it by sqrt(l*w*mult)): to first order the spread of N separate units.
* SOURCE IO
XIO im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=19 mult=19 ; 19 units of 5 uA against the 8-unit diode in s2i_bias; gm/Id 5.8 tt, 7.1 slow_cold
XIOC y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=19 mult=19 ; cascode unit, as on the diode

* NMOS CASCODE, REGULATED
* XNB holds x in phase 2 near the level Mf's gate had when Sf opened: it is a fine-memory unit at
* about the fine memory's current per unit, so x no longer follows the held current or, through
* the cascode's output conductance, Y and the supply.
* In phase 1 So is open and the loop is open: XNB's current goes to vdd through XND and XNP's to
* the replica line vbnc through XNK, both at their phase-2 drain levels, and the gate floats on its
* own capacitance at its phase-2 level. With the input steady (a calibration, a held signal) the
* loop starts phase 2 where it left off. A gate held at vbnc instead started each phase 2 up to
* 40 mV away, and the settling current that reached the comparator in calibration moved its
* threshold by -111 / -199 nA at tt / fast_hot.
XNC nd gnc x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 mult=5 ; short: in phase 1 its channel loads x, and at L 0.5 it slowed the fine loop (next sample 0.17 % of a step at tt)
XSO y s_o nd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; drain side, keeps its drop off x
XNB nb x vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; Mf unit at 10 uA
XNS nb s_o gnc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; phase 2; a cascode on XNB, gate at vdd
XND vdd s_i nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; phase 1: XNB's current to vdd at the same drain level
XNP np vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 10 uA, moderate inversion: saturated at 0.24 V, slow_cold 1.62 V
XPS np s_i gnc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; phase 2: 20 mV at 10 uA
XNK np s_o vbnc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; phase 1: XNP's current to vbnc, near gnc's level
XNCC vss gnc vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.075 pF: 76 deg at tt (none: 48 deg; 0.15 pF: 83 deg, but settle 0.110 % at slow_cold)

* PMOS CASCODE
XPC o vbpo y vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 ; weak inversion, low Y at slow_cold

* STEERING
XSOUT o s_out iout vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 75 uA into 0.75 V at slow_cold
XSCAL o s_cal c vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Sout
XSODMP o s_odmp odmp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Sout

* OUT-DUMP
XMD odmp odmp vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; near the load input level at 100 uA

Cy y vss 20f ; est. wire
Cim im vss 10f ; est. wire
Cnd nd vss 5f ; est. wire
Cgnc gnc vss 5f ; est. wire
Cnb nb vss 3f ; est. wire
Cnp np vss 3f ; est. wire
Co o vss 10f ; est. wire
.ends
