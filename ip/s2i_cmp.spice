.subckt s2i_cmp vdd vss c iref cal_en p2 cmp ibcmp vbdac
* N equal units in parallel are one instance with m=N, and mult=N scales its Vth mismatch to that
* of N units (the kit divides it by sqrt(l*w*mult)): to first order the spread of N separate units.

* GATING
* az zeroes the gain chain and rs shorts the TIA from p2's fall to p2's rise, each delayed
* by one RC (about 7 ns at fast_hot to 12.6 ns at slow_cold), so the output stage and iref join c
* and settle while the chain is held at zero. The latch decides at p2's fall, before they
* close again. az opens one gate before rs, so the chain sees the rs charge as a transient
* that the TIA clears.
XIEN cal_en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1 ; power-down level for the twin bias switch
XD0 p2 vss vss vdd vdd p2d0 sky130_fd_sc_hd__dlygate4sd3_1 ; iref joins c after the output
XASON p2d0 cal_en vss vss vdd vdd s_on sky130_fd_sc_hd__and2_1 ; c-side switches: phase 2 of calibration
XNSOF p2d0 cal_en vss vss vdd vdd s_off sky130_fd_sc_hd__nand2_1 ; dump-side switches: the complement of s_on
XRD p2 p2r vss sky130_fd_pr__res_high_po w=0.35 l=108 ; 100 kOhm, the one delay element
XCD2 p2r vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF: RC 12 ns, about 8 ns to the buffer's threshold at tt, so the output's settling current at the start of p2 has passed when az and rs open (72 fF: threshold -22 / -60 nA at tt / fast_hot)
XBD2 p2r vss vss vdd vdd p2d sky130_fd_sc_hd__buf_1 ; squares the RC edge
XAAZ p2d cal_en vss vss vdd vdd az sky130_fd_sc_hd__and2b_1 ; az: calibration, outside p2 delayed
XNAZ az vss vss vdd vdd az_n sky130_fd_sc_hd__inv_1 ; drives the az dummies
XARS az cal_en vss vss vdd vdd rs sky130_fd_sc_hd__and2_1 ; rs: az one gate later
XNRS rs vss vss vdd vdd rs_n sky130_fd_sc_hd__inv_1 ; drives the rs dummies
XACK p2 cal_en vss vss vdd vdd ck_n sky130_fd_sc_hd__and2_1 ; latch clock: it falls with p2

* IREF PATH
* The common gate holds the iref pin 0.2 V below c, so it stays saturated with its drain at c.
* Its gate is a replica stack at 10 uA: eight CG units (1/40 of the CG's density, weak
* inversion) on two TIA units (half their density, below c's level). In power-down the gate
* goes to vdd and the CG passes iref to the dump as a switch.
XCG dref vbcg iref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; CG unit, 50 uA
XCR vbcg vbcg cr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 ; replica: 8 CG units, weak inversion
XCB cr cr cb vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=2 mult=2 ; TIA unit
XCBS cb cal_en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the stack in power-down
XCP vbcg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit of XBD: 10 uA
XCU vbcg cal_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; CG gate at vdd in power-down
XCDG vss vbcg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.4 pF against the CG's Cgd kick
XSRC c s_on dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA at < 20 mV
XSRD idump s_off dref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Src, to the dump
XDMP idump idump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 ad=2.09 as=2.09 pd=14.98 ps=14.98 ; W/L=14.4: 0.71 V at slow_cold, the CG saturated in phase 1

* HALF LSB
* one DAC unit halved by a 2:1 mirror, sunk from c in p2, from the iref dump otherwise;
* always on, so no node of the stack floats in power-down (375 nA)
XHA hm0 vbdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; DAC unit
XHB hd vbdac hm0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cascode unit, as in the DAC
XHN hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 ; diode, 2 units; L=16: sigma 2.5 % of 125 nA
XHNO hm hd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror output, one diode unit
XHSC c s_on hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 125 nA at a few mV: minimum switch
XHSD idump s_off hm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Hsc, to the dump

* TIA
* NMOS input units at 10 uA: 3.2/2 sits within 4 mV of the next cell's input pin over the
* corners, so c trips at the level the load holds the output
XTN o c vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98 m=4 mult=4 ; 4 units of 10 uA
XTP o vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 4 units of XBD: 40 uA, off with vbg in power-down
XRF o c vss sky130_fd_pr__res_high_po w=0.35 l=270 ; 250 kOhm: 20 nA gives 5 mV at o
XCF o c sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF: phase margin 74 deg or more with 300 fF at c
XRS o rs c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small: c is held by the TIA's 1/gm, 3 kOhm
XRDC c rs_n c vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half-size dummy: takes back half of rs charge on c
XRDO o rs_n o vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half-size dummy on o

* GAIN CHAIN
* auto-zeroed on az, each stage diode-connected through its reset switch
XCK1 o g1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF: light load on o
XG1N o1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; W/L 4 at the 10 uA of G1p
XG1P o1 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA
XZ1 g1 az o1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the dummy: channel and overlap charge both cancel
XZ1D g1 az_n g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half-size dummy
XCK2 o1 g2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; 12 fF: light load on o1
XG2N o2 g2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as G1n
XG2P o2 vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as G1p
XZ2 g2 az o2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as Z1
XZ2D g2 az_n g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Z1d

* BIAS
* the ibcmp sink stays on in power-down, into a twin of the bias diode: switching
* it would kick the moderate-inversion line (vbnm) that also sets vbpc and vbpo.
* The switches are NMOS: a PMOS switch at the diode's level passed 2.5 uA at slow_cold.
XBD vbg vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from ibcmp
XBS vbg cal_en ibcmp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; passes ibcmp to the diode when enabled
XBU vbg cal_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds vbg at vdd in power-down: stages off
XKD kd kd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin of XBD: same ibcmp level
XKS kd en_n ibcmp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; takes ibcmp to the twin in power-down

* LATCH
XND o2 cal_en vss vss vdd vdd dd sky130_fd_sc_hd__nand2_1 ; inverts o2; held high in power-down
XFF ck_n dd cal_en vss vss vdd vdd cmp sky130_fd_sc_hd__dfrtn_1 ; samples at p2 fall, holds to the next fall; reset in power-down

C_c c vss 10f ; est. wire
C_o o vss 3f ; est. wire
C_dref dref vss 5f ; est. wire
C_idump idump vss 5f ; est. wire
.ends s2i_cmp
