.subckt s2i_core vdd vss iin x vref_f vbp vbpc s_in s_dmp s_c s_f s_fn
* SOURCE J
XJ0 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 units of 5 uA, same unit as Io
XJ1 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ2 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ3 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ4 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ5 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ6 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ7 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ8 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJ9 jm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC0 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, Vdsat 0.09 at slow_cold
XJC1 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC2 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC3 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC4 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC5 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC6 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC7 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC8 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XJC9 x vbpc jm vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MEMORY
XMC0 x gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; coarse, Vgs 0.73 V at 75 uA slow_cold
XMC1 x gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMC2 x gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMC3 x gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMC4 x gc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMF0 x gf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; fine, L=3: gds/Id 0.044 at 75 uA fast_hot
XMF1 x gf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMF2 x gf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMF3 x gf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMF4 x gf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18

* SWITCHES
XSC x s_c gc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; coarse loop settles within p1a after a 50 uA step at slow_cold (w=1 left gc 20 mV off: 1.9 % of the step in the next sample)
XSR gf s_c vref_f vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; resets Mf gate within p1a, as Sc
XSF x s_f gf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fine loop pole above X; w=2 settles the next sample to 0.02 % at slow_cold (w=1.5: 0.105 %)
* SF'S DUMMY
* Half-size, in antiphase: it takes back the channel and overlap charge that Sf puts on gf as it
* opens, which scales with the driver's high level (vdd); without it the held output moved 436 nA
* over 1.62-1.98 V at tt. Sc needs none: the fine step takes the coarse error whatever its size.
XSFD gf s_fn gf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of Sf
XSIN iin s_in x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; pin near x at 75 uA, slow_cold
XSDMP iin s_dmp dmp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Sin

* IN-DUMP
XMD0 dmp dmp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; five memory units: sits at x level at every corner
XMD1 dmp dmp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD2 dmp dmp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD3 dmp dmp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMD4 dmp dmp vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18

.ends
