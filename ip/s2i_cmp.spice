.subckt s2i_cmp vdd vss c iref cal_en p1 p2 cmp ibcmp vbdac vbnc

* GATING
XIEN cal_en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
XASON p2 cal_en vss vss vdd vdd s_on sky130_fd_sc_hd__and2_1
XNSOF p2 cal_en vss vss vdd vdd s_off sky130_fd_sc_hd__nand2_1
XAAZ p1 cal_en vss vss vdd vdd az sky130_fd_sc_hd__and2_1
XNAZ p1 cal_en vss vss vdd vdd az_n sky130_fd_sc_hd__nand2_1
XACK p2 cal_en vss vss vdd vdd ck_n sky130_fd_sc_hd__and2_1

* IREF PATH
XCG dref vbnc iref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; W=20: 50 uA near weak inversion
XSRC c s_on dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA at < 20 mV
XSRD idump s_off dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDMP idump idump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78 ; W/L=7.2: dump near the level of c

* HALF LSB
* one DAC unit halved by a 2:1 mirror, sunk from c in p2 only
XHEN hs en_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA hm0 vbdac hs vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; DAC unit
XHB hd vbdac hm0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XHN0 hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=16: sigma 2.5 % of 125 nA
XHN1 hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN2 hm hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHSC c s_on hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHSD idump s_off hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TIA
XTP o c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; trip near 0.9 V
XTN o c tf vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 28 uA: settles the kicks within 10 ns
XTF tf cal_en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; power-down footer
XRF o c vss sky130_fd_pr__res_high_po w=0.35 l=270 ; 250 kOhm: 20 nA gives 5 mV at o
XCF o c sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF lead: phase margin above 75 deg

* GAIN CHAIN
* auto-zeroed in p1, each stage diode-connected through its reset switch
XCK1 o g1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF: light load on o
XG1N o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1P o1 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA: recovers from the p2 kick in time
XZ1 g1 az o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=0.3: twice the dummy channel
XZ1D g1 az_n g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dummy, L trimmed for zero net charge
XCK2 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12 fF: light load on o1
XG2N o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2P o2 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZ2 g2 az o2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ2D g2 az_n g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS
XBD vbg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from ibcmp
XBS vbg en_n ibcmp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBU vbg cal_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH
XND o2 cal_en vss vss vdd vdd dd sky130_fd_sc_hd__nand2_1
XFF ck_n dd cal_en vss vss vdd vdd cmp sky130_fd_sc_hd__dfrtn_1

C_c c vss 10f ; est. wire
C_o o vss 3f ; est. wire
C_dref dref vss 5f ; est. wire
C_idump idump vss 5f ; est. wire
.ends s2i_cmp
