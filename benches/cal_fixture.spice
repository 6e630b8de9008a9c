* The trim search (rtl/s2i_cal.sv through d_cosim) between kit buffers. cal_fixture_req has the
* recalibration request as a pin; cal_fixture holds it low.
.subckt cal_fixture vdd vss p1b rst_n cmp trim4 trim3 trim2 trim1 trim0 cal_en cal_done vsup=1.8
xreq vdd vss p1b rst_n cmp vss trim4 trim3 trim2 trim1 trim0 cal_en cal_done cal_fixture_req vsup={vsup}
.ends

.subckt cal_fixture_req vdd vss p1b rst_n cmp req trim4 trim3 trim2 trim1 trim0 cal_en cal_done
+ vsup=1.8

* ANALOG TO DIGITAL
ain [%vd(p1b vss) %vd(rst_n vss) %vd(cmp vss) %vd(req vss)] [clk_d rst_n_d cmp_d req_d] cal_in
.model cal_in adc_bridge (in_low={vsup/2} in_high={vsup/2} rise_delay=50p fall_delay=50p)

* SEARCH
* The search is built from rtl/ by `make cosim`.
.model cal_sar d_cosim simulation="$ROOT/build/s2i_cal_cosim.so" delay=100p
* trim4 leaves the wrapper inverted so that its reset state is all zeros.
asar [clk_d rst_n_d cmp_d req_d] [~trim4_d trim3_d trim2_d trim1_d trim0_d cal_en_d cal_done_d] cal_sar

* DIGITAL TO ANALOG
aout [trim4_d trim3_d trim2_d trim1_d trim0_d cal_en_d cal_done_d]
+ [trim4_b trim3_b trim2_b trim1_b trim0_b cal_en_b cal_done_b] cal_out
.model cal_out dac_bridge (out_low=0 out_high={vsup} out_undef={vsup/2} t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xbuf4 trim4_b vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2 ; buf_2: DAC steering gates and inverters
xbuf3 trim3_b vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 trim2_b vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 trim1_b vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 trim0_b vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufe cal_en_b vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2 ; comparator gating and s2i_drv
xbufd cal_done_b vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
.ends
