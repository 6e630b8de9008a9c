.subckt s2i_bias vdd vss ibias vbp vbpc vbnc vbpo vref_f vbpi vbpci ibdac ibcmp vbr
* N equal units in parallel are one instance with m=N, and mult=N scales its Vth mismatch to that
* of N units (the kit divides it by sqrt(l*w*mult)): to first order the spread of N separate units.
* PRECISION REFERENCE
* Io's chain and the DAC reference. Units W=2 L=20 at 1.25 uA: gm/Id 5.9 tt, 7.1 slow_cold.
* Mirror areas from sigma(I)/I = (gm/Id) A_VT / sqrt(WL), A_VT 5.5 mV um per nfet_01v8_lvt
* and 10.9 mV um per pfet_01v8_lvt (the kit's Vth mismatch, one device).
XMR nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; pin diode, 8 units, 320 um2
XMRC ibias vbnci nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; cascode units at 2.5 uA: the diode sits at the sinks' Vds

* SINKS FOR IO'S DIODE
XMI ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 ; 40 uA, 1280 um2: 0.24 % against the diode at slow_cold
XMIC vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16

* DAC REFERENCE SINK
XMD nd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 2.5 uA into ibdac, 0.5 % (20 nA at code 16)
XMDC0 ibdac vbnci nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP SINKS
* J cancels in the held current, but not in x's level when Sf opens, which the cascode's
* regulation holds in phase 2: uncascoded, J rose 1.5 % over 1.62-1.98 V.
XMSA nsa ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16 ; 20 uA
XMSAC vbp vbnci nsa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 ; cascode units at 2.5 uA, as XMIC

* VBNCI
XPCI vbnci vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 uA
XNCI vbnci vbnci vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks' Vds 0.31 V at slow_cold, Vdsat 0.23
XDNCI vss vbnci vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.2 pF

* START-UP
* vbnci comes from vbpi and vbpi's sinks are cascoded by vbnci, so the chain also rests with no
* current. While vbnci is low, su is high and XSUS pulls vbpi down until XPCI lifts vbnci; then
* XSUN holds su low and XSUS off.
XSUP su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, under 1 uA
XSUN su vbnci vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on above 0.5 V of vbnci
XSUS vbpi su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; standard Vt: off-state leakage into vbpi in pA
* The trim DAC's 40 pF gate line rises with vdd on the ramp, and its 2.5 uA takes 12-14 us to bring
* it down; XSUD pulls it down with vbpi, and the DAC's diode lifts it back to within 1 % by 8.5 us.
XSUD ibdac su vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the 40 pF line down within the chain's start; standard Vt: pA into ibdac after

* VBPI
XPI pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8 ; Io unit, 8 at 40 uA, 1280 um2 against Io's 3040: 0.26 % at slow_cold
XPIC vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 ; Io cascode unit: the diode sits at Io's Vsd

* VBPCI
XPBI vbpci vbpci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 5 uA, Io Vsd about Vdsat + 0.11
XDPCI vdd vbpci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* MODERATE-INVERSION LINE
* The vbpo sinks sit at 0.23 V at slow_cold, below the precision units' Vdsat, so they and
* the other plain sinks take a line of their own.
XPM vbnm vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Io unit, 5 uA: L=10 holds it at any Vsd
XMM vbnm vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; diode, 2 units of 2.5 uA; W=2: Vdsat 0.13 at slow_cold
XMSB vbpc vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 10 uA vbpc branch
XMSOR rbo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 10 uA: vbpo diode and replica
XMSOF vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 ; 20 uA vbpo follower
XMSC ibcmp vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 10 uA from the comparator
XMSI vbpci vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; 5 uA vbpci branch

* VBR
* The regulated cascode's current sets x in phase 2, so it is cascoded against the supply
* (uncascoded it rose 2.8 % over 1.62-1.98 V).
XMSR nsr vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 ; 10 uA
XMSRC vbr vbnci nsr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 ; cascode units at 2.5 uA, as XMIC
XBR vbr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; unit of XNP

* VBP
XPA pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4 ; 4 J units at 20 uA: 1/gm 3 k, settles in 10 ns
XPAC vbp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4 ; J cascode units, wide swing
XDP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* VBPC
XPB vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, J Vsd about Vdsat + 0.15
XDPC vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* VBPO
XPO rbo rbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.62 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, vbpo 0.23 V at slow_cold; Y = vdd - (Vsg here - Vsg of PMOS cascode)
XPGO gbo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 5 uA, J unit feeds the replica
XNRO gbo gbo rbo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; follower unit replica, lifts rbo by one Vgs
XNFO vdd gbo vbpo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 mult=4 ; follower, 4 units: 1/gm 2 k against the PMOS cascode Cgs kick
XDGO vss gbo vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.2 pF holds the follower gate
XDPO vdd vbpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.2 pF decoupling

* VBNC REPLICA
* A replica of the cascode at midscale, near the level of its gate in phase 2: in phase 1 the
* regulation's 10 uA comes here through XNK (s2i_out), so that XNP's drain keeps its level.
XPN vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 mult=8 ; 40 uA: four Mf units at midscale
XNC vbnc vbnc nr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 ; NMOS cascode unit
XNF nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=4 mult=4 ; Mf unit
XDN vss vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 pF: cascode kick decays in 3 ns

* VREF_F
* Sr joins gf to this line in every p1a while gf still holds the last fine sample, 2 to 25 mV
* away. What the line has not recovered when Sr opens is a coarse error in the next sample, and it
* comes back a cycle later through gf, so a step lingered for cycles (design review R21). The line
* is stiffened with current and has no decoupling capacitor, which would slow it further.
XPF vref_f vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4 ; 20 uA, own branch away from vbnc kicks
XRF vref_f vref_f vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=2 mult=2 ; 2 Mf units at Mf's p1a density (1 unit and 0.8 pF left gf 22 % of its kick at Sr's opening at tt)

Cvbp vbp vss 10f ; est. wire
Cvbpc vbpc vss 10f ; est. wire
Cvbnc vbnc vss 5f ; est. wire
Cvbpo vbpo vss 5f ; est. wire
Cgbo gbo vss 3f ; est. wire
Cvref vref_f vss 5f ; est. wire
Cvbpi vbpi vss 10f ; est. wire
Cvbpci vbpci vss 5f ; est. wire
Cvbnci vbnci vss 5f ; est. wire
Cvbnm vbnm vss 5f ; est. wire
Cvbr vbr vss 5f ; est. wire
Cnsa nsa vss 3f ; est. wire
Cnsr nsr vss 3f ; est. wire
Cnrf nrf vss 3f ; est. wire
Cni ni vss 5f ; est. wire
Cpi pi vss 5f ; est. wire
Cnd nd vss 3f ; est. wire
Csu su vss 3f ; est. wire
.ends
