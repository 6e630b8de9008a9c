.subckt s2i_bias vdd vss ibias vbp vbpc vbnc vbpo vref_f vbpi vbpci ibdac ibcmp
* PRECISION REFERENCE
* Io's chain and the DAC reference. Units W=2 L=20 at 1.25 uA: gm/Id 5.9 tt, 7.1 slow_cold.
* Mirror areas from sigma(I)/I = (gm/Id) A_VT / sqrt(WL), A_VT 5.5 mV um per nfet_01v8_lvt
* and 10.9 mV um per pfet_01v8_lvt (the kit's Vth mismatch, one device).
XMR0 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pin diode, 8 units, 320 um2
XMR1 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7 nrf ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRC0 ibias vbnci nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode units at 2.5 uA: the diode sits at the sinks' Vds
XMRC1 ibias vbnci nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC2 ibias vbnci nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC3 ibias vbnci nrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SINKS FOR IO'S DIODE
XMI0 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 uA, 1280 um2: 0.24 % against the diode at slow_cold
XMI1 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI6 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI7 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI9 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI10 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI11 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI12 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI13 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI14 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI15 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI16 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI17 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI18 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI19 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI20 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI21 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI22 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI23 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI24 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI25 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI26 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI27 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI28 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI29 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI30 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI31 ni ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIC0 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC1 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC2 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC3 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC4 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC5 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC6 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC7 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC8 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC9 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC10 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC11 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC12 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC13 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC14 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIC15 vbpi vbnci ni vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC REFERENCE SINK
XMD0 nd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA into ibdac, 0.5 % (20 nA at code 16)
XMD1 nd ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC0 ibdac vbnci nd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP SINKS
XMSA0 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA; J cancels in the held current, so no cascode
XMSA1 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA2 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA3 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA4 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA5 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA6 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA7 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA8 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA9 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA10 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA11 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA12 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA13 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA14 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA15 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
XPI0 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Io unit, 8 at 40 uA, 1280 um2 against Io's 3040: 0.26 % at slow_cold
XPI1 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI2 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI3 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI4 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI5 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI6 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI7 pi vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPIC0 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; Io cascode unit: the diode sits at Io's Vsd
XPIC1 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC2 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC3 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC4 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC5 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC6 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPIC7 vbpi vbpci pi vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* VBPCI
XPBI vbpci vbpci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 5 uA, Io Vsd about Vdsat + 0.11
XDPCI vdd vbpci vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* MODERATE-INVERSION LINE
* The vbpo sinks sit at 0.23 V at slow_cold, below the precision units' Vdsat, so they and
* the other plain sinks take a line of their own.
XPM vbnm vbpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; Io unit, 5 uA: L=10 holds it at any Vsd
XMM0 vbnm vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, 2 units of 2.5 uA; W=2: Vdsat 0.13 at slow_cold
XMM1 vbnm vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB0 vbpc vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA vbpc branch
XMSB1 vbpc vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB2 vbpc vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB3 vbpc vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR0 rbo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA: vbpo diode and replica
XMSOR1 rbo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR2 rbo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR3 rbo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF0 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA vbpo follower
XMSOF1 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF2 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF3 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF4 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF5 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF6 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF7 vbpo vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC0 ibcmp vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from the comparator
XMSC1 ibcmp vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC2 ibcmp vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC3 ibcmp vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSI0 vbpci vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA vbpci branch
XMSI1 vbpci vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VBP
XPA0 pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 4 J units at 20 uA: 1/gm 3 k, settles in 10 ns
XPA1 pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPA2 pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPA3 pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPAC0 vbp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; J cascode units, wide swing
XPAC1 vbp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPAC2 vbp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPAC3 vbp vbpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* VBPC
XPB vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, J Vsd about Vdsat + 0.15
XDPC vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF decoupling

* VBPO
XPO rbo rbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.62 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, vbpo 0.23 V at slow_cold; Y = vdd - (Vsg here - Vsg of PMOS cascode)
XPGO gbo vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 5 uA, J unit feeds the replica
XNRO gbo gbo rbo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; follower unit replica, lifts rbo by one Vgs
XNFO0 vdd gbo vbpo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; follower, 4 units: 1/gm 2 k against the PMOS cascode Cgs kick
XNFO1 vdd gbo vbpo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNFO2 vdd gbo vbpo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNFO3 vdd gbo vbpo vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDGO vss gbo vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.2 pF holds the follower gate
XDPO vdd vbpo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.2 pF decoupling

* VBNC REPLICA
XPN0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 40 uA: four Mf units at midscale, 1/gm about 2 k
XPN1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN5 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN6 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPN7 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC0 vbnc vbnc nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; NMOS cascode unit
XNC1 vbnc vbnc nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2 vbnc vbnc nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC3 vbnc vbnc nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNF0 nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; Mf unit
XNF1 nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XNF2 nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XNF3 nr nr vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XDN vss vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 0.5 pF: cascode kick decays in 3 ns

* VREF_F
XPF0 vref_f vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA, own branch away from vbnc kicks
XPF1 vref_f vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRF vref_f vref_f vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; Mf unit at its p1a current
XDF vss vref_f vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.8 pF absorbs the Sr charge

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
Cnrf nrf vss 3f ; est. wire
Cni ni vss 5f ; est. wire
Cpi pi vss 5f ; est. wire
Cnd nd vss 3f ; est. wire
Csu su vss 3f ; est. wire
.ends
