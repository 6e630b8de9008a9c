.subckt s2i_out vdd vss x y iout c vbpi vbpci vbnc vbpo s_o s_out s_cal s_odmp
* N equal units in parallel are one instance with m=N, and mult=N scales its Vth mismatch to that
* of N units (the kit divides it by sqrt(l*w*mult)): to first order the spread of N separate units.
* SOURCE IO
XIO im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=19 mult=19 ; 19 units of 5 uA against the 8-unit diode in s2i_bias; gm/Id 5.8 tt, 7.1 slow_cold
XIOC y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=19 mult=19 ; cascode unit, as on the diode

* NMOS CASCODE
XNC nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5 mult=5 ; near weak inversion, unit of the vbnc replica
XSO y s_o nd vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; drain side, keeps its drop off x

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
Co o vss 10f ; est. wire
.ends
