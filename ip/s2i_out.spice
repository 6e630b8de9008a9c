.subckt s2i_out vdd vss x y iout c vbpi vbpci vbnc vbpo s_o s_out s_cal s_odmp
* SOURCE IO
XIO0 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 19 units of 5 uA against the 8-unit diode in s2i_bias; gm/Id 5.8 tt, 7.1 slow_cold
XIO1 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO2 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO3 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO4 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO5 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO6 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO7 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO8 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO9 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO10 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO11 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO12 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO13 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO14 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO15 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO16 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO17 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIO18 im vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XIOC0 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode unit, as on the diode
XIOC1 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC2 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC3 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC4 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC5 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC6 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC7 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC8 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC9 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC10 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC11 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC12 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC13 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC14 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC15 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC16 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC17 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIOC18 y vbpci im vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS CASCODE
XNC0 nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; near weak inversion, unit of the vbnc replica
XNC1 nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2 nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC3 nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC4 nd vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
