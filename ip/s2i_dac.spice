* Typed out by ip/gen_dac.py (python3 ip/gen_dac.py > ip/s2i_dac.spice); edit the script, not this file.
.subckt s2i_dac vdd vss y ibdac vbdac trim4 trim3 trim2 trim1 trim0

* REFERENCE
* ten units as one diode take the 2.5 uA drawn at ibdac; unit = two stacked L=20 devices,
* L 40 in all, for sigma(I)/I = 0.54 % (carry step sigma 7.6 nA at tt)
XREFA m_ref ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
XREFB ibdac ibdac m_ref vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=10 mult=10
XRG ibdac vbdac vss sky130_fd_pr__res_high_po w=0.35 l=3.5 ; RC filter on the unit gate line
C_vbdac vbdac vss 10f ; est. wire

* CURRENT UNITS
* bit 0: 1 unit
XU0A m_u0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU0B d0 vbdac m_u0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 1: 2 units
XU1A m_u1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
XU1B d1 vbdac m_u1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
* bit 2: 4 units
XU2A m_u2 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
XU2B d2 vbdac m_u2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
* bit 3: 8 units
XU3A m_u3 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8
XU3B d3 vbdac m_u3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8
* bit 4: 16 units
XU4A m_u4 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16
XU4B d4 vbdac m_u4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16

* STEERING
* to y on trim = 1, else to the dump
XSY0 y tn0 d0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD0 ydump trim0 d0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSY1 y tn1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD1 ydump trim1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSY2 y tn2 d2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD2 ydump trim2 d2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSY3 y tn3 d3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSD3 ydump trim3 d3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSY4 y tn4 d4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; W=0.84: 4 uA at < 10 mV drop
XSD4 ydump trim4 d4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DUMP
* diode to vss holds the dump near y (0.6-0.95 V over 0.25-7.75 uA), units stay saturated
XDMP vss vss ydump vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W/L=4: moderate inversion

* COMPLEMENTS
XI0 trim0 vss vss vdd vdd tn0 sky130_fd_sc_hd__inv_1
XI1 trim1 vss vss vdd vdd tn1 sky130_fd_sc_hd__inv_1
XI2 trim2 vss vss vdd vdd tn2 sky130_fd_sc_hd__inv_1
XI3 trim3 vss vss vdd vdd tn3 sky130_fd_sc_hd__inv_1
XI4 trim4 vss vss vdd vdd tn4 sky130_fd_sc_hd__inv_1

C_y y vss 5f ; est. wire
C_ydump ydump vss 5f ; est. wire
.ends s2i_dac
