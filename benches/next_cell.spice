* The next switched-current cell, as the load of iout: a copy of the core with its own output stage
* and bias, clocked in antiphase (its phase 1 is our phase 2). Its output always goes to its dump.
* Its Sf dummy takes its line from a kit inverter, as in s2i_drv.
.subckt next_cell vdd vss in p1 p1n p1a p1b
ibias 0 nbias 10u
rbias nbias 0 20meg
cbias nbias 0 100f
xbias vdd vss nbias vbp vbpc vbnc vbpo vref_f vbpi vbpci vdd vdd vbr s2i_bias
xifn p1b vss vss vdd vdd p1bn sky130_fd_sc_hd__inv_1
xcore vdd vss in x vref_f vbp vbpc p1 p1n p1a p1b p1bn s2i_core
xout vdd vss x y vdd vdd vbr vbpi vbpci vbnc vbpo p1 p1n vss vss vdd s2i_out
.ends
