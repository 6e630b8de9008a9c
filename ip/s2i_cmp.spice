.subckt s2i_cmp vdd vss c iref cal_en p1 p2 cmp ibcmp vbdac vbnc

* GATING
* rs shorts the TIA (o to c) from p2's fall + 3.4 ns to p2's rise + 3.4 ns, so c is
* held at the trip point while the output stage's drain joins it; az (p1) zeroes the
* gain chain on that level; the latch decides at p2's fall, before rs closes.
XIEN cal_en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1 ; power-down level for the PMOS switches
XASON p2d0 cal_en vss vss vdd vdd s_on sky130_fd_sc_hd__and2_1 ; c-side switches: phase 2 of calibration, delayed one cell
XNSOF p2d0 cal_en vss vss vdd vdd s_off sky130_fd_sc_hd__nand2_1 ; dump-side switches: the complement of s_on
XD0 p2 vss vss vdd vdd p2d0 sky130_fd_sc_hd__dlygate4sd3_1 ; first of twelve delay cells, 3.4 ns in all at tt
XD1 p2d0 vss vss vdd vdd p2d1 sky130_fd_sc_hd__dlygate4sd3_1
XD2 p2d1 vss vss vdd vdd p2d2 sky130_fd_sc_hd__dlygate4sd3_1
XD3 p2d2 vss vss vdd vdd p2d3 sky130_fd_sc_hd__dlygate4sd3_1
XD4 p2d3 vss vss vdd vdd p2d4 sky130_fd_sc_hd__dlygate4sd3_1
XD5 p2d4 vss vss vdd vdd p2d5 sky130_fd_sc_hd__dlygate4sd3_1
XD6 p2d5 vss vss vdd vdd p2d6 sky130_fd_sc_hd__dlygate4sd3_1
XD7 p2d6 vss vss vdd vdd p2d7 sky130_fd_sc_hd__dlygate4sd3_1
XD8 p2d7 vss vss vdd vdd p2d8 sky130_fd_sc_hd__dlygate4sd3_1
XD9 p2d8 vss vss vdd vdd p2d9 sky130_fd_sc_hd__dlygate4sd3_1
XD10 p2d9 vss vss vdd vdd p2d10 sky130_fd_sc_hd__dlygate4sd3_1
XD11 p2d10 vss vss vdd vdd p2d sky130_fd_sc_hd__dlygate4sd3_1
XARS p2d cal_en vss vss vdd vdd rs sky130_fd_sc_hd__and2b_1 ; rs: calibration, outside p2 delayed
XNRS rs vss vss vdd vdd rs_n sky130_fd_sc_hd__inv_1 ; drives the rs dummies
XAAZ p1 cal_en vss vss vdd vdd az sky130_fd_sc_hd__and2_1 ; az: phase 1 of calibration
XNAZ p1 cal_en vss vss vdd vdd az_n sky130_fd_sc_hd__nand2_1 ; drives the az dummies
XACK p2 cal_en vss vss vdd vdd ck_n sky130_fd_sc_hd__and2_1 ; latch clock: it falls with p2

* IREF PATH
XCG dref vbnc iref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; W=20: 50 uA near weak inversion
XSRC c s_on dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA at < 20 mV
XSRD idump s_off dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Src, to the dump
XDMP idump idump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78 ; W/L=7.2: dump near the level of c

* HALF LSB
* one DAC unit halved by a 2:1 mirror, sunk from c in p2, from the iref dump otherwise;
* always on, so no node of the stack floats in power-down (375 nA)
XHA hm0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; DAC unit
XHB hd vbdac hm0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cascode unit, as in the DAC
XHN0 hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=16: sigma 2.5 % of 125 nA
XHN1 hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHN2 hm hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHSC c s_on hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 125 nA at a few mV: minimum switch
XHSD idump s_off hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Hsc, to the dump

* TIA
XTP o c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; trip near 0.9 V
XTN o c tf vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.74 ps=3.74 ; 28 uA: settles within 3 ns once linear
XTF tf cal_en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; power-down footer
XRF o c vss sky130_fd_pr__res_high_po w=0.35 l=270 ; 250 kOhm: 20 nA gives 5 mV at o
XCF o c sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 8 fF lead: phase margin above 75 deg
XRS o rs c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; 2 kOhm: c back at trip 3 ns after a 50 fC kick
XRDC c rs_n c vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 ; half-size dummy: takes back half of rs charge on c
XRDO o rs_n o vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 ; half-size dummy on o

* GAIN CHAIN
* auto-zeroed on az, each stage diode-connected through its reset switch
XCK1 o g1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF: light load on o
XG1N o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W/L 4 at the 10 uA of G1p
XG1P o1 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA: recovers from the p2 kick in time
XZ1 g1 az o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; L=0.3: twice the dummy channel
XZ1D g1 az_n g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; dummy, L trimmed for zero net charge
XCK2 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12 fF: light load on o1
XG2N o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as G1n
XG2P o2 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as G1p
XZ2 g2 az o2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Z1
XZ2D g2 az_n g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Z1d

* BIAS
* the ibcmp sink stays on in power-down, into a twin of the bias diode: switching
* it would move the shared ibias gate and, through vbp, Io by ~0.7 uA for 100 ns
XBD vbg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from ibcmp
XBS vbg en_n ibcmp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes ibcmp to the diode when enabled
XBU vbg cal_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds vbg at vdd in power-down: stages off
XKD kd kd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin of XBD: same ibcmp level
XKS kd cal_en ibcmp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes ibcmp to the twin in power-down

* LATCH
XND o2 cal_en vss vss vdd vdd dd sky130_fd_sc_hd__nand2_1 ; inverts o2; held high in power-down
XFF ck_n dd cal_en vss vss vdd vdd cmp sky130_fd_sc_hd__dfrtn_1 ; samples at p2 fall, holds to the next fall; reset in power-down

C_c c vss 10f ; est. wire
C_o o vss 3f ; est. wire
C_dref dref vss 5f ; est. wire
C_idump idump vss 5f ; est. wire
.ends s2i_cmp
