.subckt s2i_bias vdd vss ibias vbp vbpc vbnc vbpo vref_f ibdac ibcmp
* REFERENCE
XMR0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pin diode, 4 units of 2.5 uA; W=2: Vdsat 0.13 at slow_cold
XMR1 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINKS
XMSA0 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA vbp branch
XMSA1 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA2 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA3 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA4 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA5 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA6 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA7 vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB0 vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA vbpc branch
XMSB1 vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB3 vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR0 rbo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA: vbpo diode and replica
XMSOR1 rbo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR2 rbo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOR3 rbo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF0 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA vbpo follower
XMSOF1 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF2 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF3 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF4 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF5 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF6 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSOF7 vbpo ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD ibdac ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 uA from the DAC
XMSC0 ibcmp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA from the comparator
XMSC1 ibcmp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC2 ibcmp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSC3 ibcmp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
.ends
