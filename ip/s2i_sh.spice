.include s2i_bias.spice
.include s2i_drv.spice
.include s2i_core.spice
.include s2i_out.spice
.include s2i_dac.spice
.include s2i_cmp.spice

.subckt s2i_sh vdd vss iin iout iref ibias p1 p1a p1b p2 cal_en trim4 trim3 trim2 trim1 trim0 cmp

* BIAS
xbias vdd vss ibias vbp vbpc vbnc vbpo vref_f vbpi vbpci ibdac ibcmp vbr s2i_bias

* PHASE DRIVERS
xdrv vdd vss p1 p1a p1b p2 cal_en s_in s_dmp s_c s_f s_out s_cal s_odmp s_fn s2i_drv

* MEMORY CORE
xcore vdd vss iin x vref_f vbp vbpc s_in s_dmp s_c s_f s_fn s2i_core

* OUTPUT STAGE
* So shares the /p1 line with Sdmp, so X is handed from Sin to So with no gap.
xout vdd vss x y iout c vbr vbpi vbpci vbnc vbpo s_in s_dmp s_out s_cal s_odmp s2i_out

* TRIM DAC
xdac vdd vss y ibdac vbdac trim4 trim3 trim2 trim1 trim0 s2i_dac

* COMPARATOR
xcmp vdd vss c iref cal_en p2 cmp ibcmp vbdac s2i_cmp

.ends
