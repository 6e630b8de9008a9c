.subckt s2i_drv vdd vss p1 p1a p1b p2 cal_en s_in s_dmp s_c s_f s_out s_cal s_odmp s_fn

* INPUT AND DUMP PAIR
* Cross-coupled NANDs: each line leaves its high state only after the other
* line has come up and its feedback buffer has switched, so node x always has
* a closed switch on it.
xinp1 p1 vss vss vdd vdd p1_n sky130_fd_sc_hd__inv_1 ; one NAND input
xnin p1_n s_dmp_fb vss vss vdd vdd s_in sky130_fd_sc_hd__nand2_2 ; Sin gate 2 um, ~10 fF
xndmp p1 s_in_fb vss vss vdd vdd s_dmp sky130_fd_sc_hd__nand2_2 ; Sdmp and So gates, ~14 fF
xfin s_in vss vss vdd vdd s_in_fb sky130_fd_sc_hd__clkbuf_1 ; ~90 ps of overlap
xfdmp s_dmp vss vss vdd vdd s_dmp_fb sky130_fd_sc_hd__clkbuf_1 ; ~90 ps of overlap

* MEMORY SWITCHES
xbc p1a vss vss vdd vdd s_c sky130_fd_sc_hd__clkbuf_1 ; Sc and Sr gates 0.42 um, ~7 fF
xbf p1b vss vss vdd vdd s_f sky130_fd_sc_hd__clkbuf_1 ; Sf gate 0.42 um, ~6 fF
* The dummy's line follows Sf's line by one gate, so the dummy closes just after Sf has opened.
xbfn s_f vss vss vdd vdd s_fn sky130_fd_sc_hd__inv_1 ; Sf dummy gate, ~3 fF

* OUTPUT STEERING
* The steering leaves C ~0.3 ns after p2 falls, so the latch decides on a
* settled C. The output and dump lines overlap like the input pair.
xdp2 p2 vss vss vdd vdd p2_d sky130_fd_sc_hd__clkdlybuf4s15_1 ; fall held ~0.3 ns
xlp2 p2 p2_d vss vss vdd vdd p2_l sky130_fd_sc_hd__or2_1 ; rises with p2, falls with p2_d
xfon s_out s_cal vss vss vdd vdd on_fb sky130_fd_sc_hd__or2_1 ; an output line is high
xodm p2_l on_fb vss vss vdd vdd s_odmp sky130_fd_sc_hd__nand2_2 ; dump switch gate, ~10 fF
xiodm s_odmp vss vss vdd vdd s_odmp_n sky130_fd_sc_hd__inv_1 ; feedback, fanout 1
xon p2_l s_odmp_n vss vss vdd vdd on_n sky130_fd_sc_hd__nor2_1 ; two NOR inputs
xien cal_en vss vss vdd vdd cal_en_n sky130_fd_sc_hd__inv_1 ; static in p2
xout on_n cal_en vss vss vdd vdd s_out sky130_fd_sc_hd__nor2_2 ; output switch gate, ~10 fF
xcal on_n cal_en_n vss vss vdd vdd s_cal sky130_fd_sc_hd__nor2_2 ; C switch gate, ~10 fF
.ends
