* Typed out by ip/gen_dac.py (python3 ip/gen_dac.py > ip/s2i_dac.spice); edit the script, not this file.
.subckt s2i_dac vdd vss y ibdac vbdac trim4 trim3 trim2 trim1 trim0

* REFERENCE
* ten units as one diode take the 2.5 uA drawn at ibdac; unit = two stacked L=20 devices,
* L 40 in all, for sigma(I)/I = 0.54 % (carry step sigma 7.6 nA at tt)
XREF0A m_ref0 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF0B ibdac ibdac m_ref0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF1A m_ref1 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF1B ibdac ibdac m_ref1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2A m_ref2 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2B ibdac ibdac m_ref2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3A m_ref3 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3B ibdac ibdac m_ref3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4A m_ref4 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4B ibdac ibdac m_ref4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF5A m_ref5 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF5B ibdac ibdac m_ref5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF6A m_ref6 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF6B ibdac ibdac m_ref6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF7A m_ref7 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF7B ibdac ibdac m_ref7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF8A m_ref8 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF8B ibdac ibdac m_ref8 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF9A m_ref9 ibdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF9B ibdac ibdac m_ref9 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRG ibdac vbdac vss sky130_fd_pr__res_high_po w=0.35 l=3.5 ; RC filter on the unit gate line
C_vbdac vbdac vss 10f ; est. wire

* CURRENT UNITS
* bit 0: 1 unit
XU0_0A m_u0_0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU0_0B d0 vbdac m_u0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 1: 2 units
XU1_0A m_u1_0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU1_0B d1 vbdac m_u1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU1_1A m_u1_1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU1_1B d1 vbdac m_u1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 2: 4 units
XU2_0A m_u2_0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_0B d2 vbdac m_u2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_1A m_u2_1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_1B d2 vbdac m_u2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_2A m_u2_2 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_2B d2 vbdac m_u2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_3A m_u2_3 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2_3B d2 vbdac m_u2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 3: 8 units
XU3_0A m_u3_0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_0B d3 vbdac m_u3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_1A m_u3_1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_1B d3 vbdac m_u3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_2A m_u3_2 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_2B d3 vbdac m_u3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_3A m_u3_3 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_3B d3 vbdac m_u3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_4A m_u3_4 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_4B d3 vbdac m_u3_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_5A m_u3_5 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_5B d3 vbdac m_u3_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_6A m_u3_6 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_6B d3 vbdac m_u3_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_7A m_u3_7 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3_7B d3 vbdac m_u3_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
* bit 4: 16 units
XU4_0A m_u4_0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_0B d4 vbdac m_u4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_1A m_u4_1 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_1B d4 vbdac m_u4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_2A m_u4_2 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_2B d4 vbdac m_u4_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_3A m_u4_3 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_3B d4 vbdac m_u4_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_4A m_u4_4 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_4B d4 vbdac m_u4_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_5A m_u4_5 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_5B d4 vbdac m_u4_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_6A m_u4_6 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_6B d4 vbdac m_u4_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_7A m_u4_7 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_7B d4 vbdac m_u4_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_8A m_u4_8 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_8B d4 vbdac m_u4_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_9A m_u4_9 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_9B d4 vbdac m_u4_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_10A m_u4_10 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_10B d4 vbdac m_u4_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_11A m_u4_11 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_11B d4 vbdac m_u4_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_12A m_u4_12 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_12B d4 vbdac m_u4_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_13A m_u4_13 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_13B d4 vbdac m_u4_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_14A m_u4_14 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_14B d4 vbdac m_u4_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_15A m_u4_15 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4_15B d4 vbdac m_u4_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3.0 l=20.0 ad=0.87 as=0.87 pd=6.58 ps=6.58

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
