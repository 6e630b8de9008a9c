# Constraints of s2i_cal, the trim search of s2i_sh (rtl/s2i_cal.sv), for the ORFS flow on
# sky130hd (flow/config.mk). Times in ns, loads in pF (the sky130_fd_sc_hd Liberty units).
# Sourced again after clock tree synthesis (flow/post_cts.tcl, with ::clock_tree_built set), when
# the port delays count from the tree's mean clock arrival (/opt/signoff/sdc.tcl).
source /opt/signoff/sdc.tcl

current_design s2i_cal

# CLOCK
# clk is the phase p1b: 25 MHz, rising at 10.0 ns of the 40 ns cycle (README, phase table).
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % derate, early and late, on cells and nets: the flow times its slow and fast corners only
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# clk: the phase generator's clock buffer, taken as a clkbuf_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
# cmp: the comparator's latch, a dfrtn_1 in s2i_cmp (ip/s2i_cmp.spice, XFF).
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtn_1 -pin Q [get_ports cmp]
# rst_n: the user's reset logic, taken as a buf_2.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
# req: the user's logic, taken as a buf_2 as for rst_n.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports req]
# trim[i]: one inv_1 and one switch gate in s2i_dac plus the wire, 10 fF.
set_load 0.010 [get_ports {trim[*]}]
# cal_en: ten kit-cell inputs and four device gates in s2i_cmp and s2i_drv plus the wire, 40 fF.
set_load 0.040 [get_ports cal_en]
# cal_done: one gate of the user's logic plus the wire, 10 fF.
set_load 0.010 [get_ports cal_done]

set outside [at_mean_arrival clk]

# INPUT: cmp
# The comparator's latch samples at p2's fall, 39.5 ns into the cycle: 29.5 ns (74 %) after
# p1b's rise, and its clock gate (and2_1) and clock-to-Q (dfrtn_1) add 0.3 ns (ff) to 2.5 ns
# (ss). -max 80 % (32 ns) covers that; -min 70 % (28 ns) leaves 1.5 ns for the placement of the
# phase edges. cmp is then steady from 28 ns after one p1b rise to 28 ns after the next.
set_input_delay {*}$outside -max [expr {0.80 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -min [expr {0.70 * $clk_period}] [get_ports cmp]

# INPUT: req
# The recalibration request comes from the user's logic on p1b, the clock that cal_done goes to.
# Its rising edge, seen at p1b's rise, loads the step, the flags and the tracking registers at
# once (rtl/s2i_cal.sv, REQUEST), so it is timed against the clock, not bounded as rst_n is; a
# request with no relation to p1b must pass the user's synchroniser first. -max 80 % (32 ns)
# after p1b's rise as for cmp, which leaves the block the 8 ns that each output has. -min 0: a
# register of the user's logic on p1b, its clock-to-Q not counted.
set_input_delay {*}$outside -max [expr {0.80 * $clk_period}] [get_ports req]
set_input_delay {*}$outside -min 0.0 [get_ports req]

# OUTPUTS: trim[4:0], cal_en, cal_done
# A new code must reach the trim DAC by p1b's fall (19.0 ns, 9 ns after the edge) so that the DAC
# has settled when the output phase p2 begins at 20.5 ns; cal_en steers s2i_drv's output
# switches and must be steady through p2 (from 10.5 ns after the edge). Each is given 8 ns
# after the edge: an output delay of 80 % of the period (32 ns). cal_done goes to the user's
# logic on the same clock and gets the same budget. -min 0: the analog blocks need no hold time.
set outputs [get_ports {trim[*] cal_en cal_done}]
set_output_delay {*}$outside -max [expr {0.80 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS RESET: rst_n
# rst_n comes from the user's power-up logic with no relation to p1b. Its release is bounded
# instead of timed against the clock: every register leaves reset within 10 ns (a quarter of
# the period) of the port, so none stays in reset one cycle longer than another. The first edge
# after release changes only step[0] and cal_en (rtl/s2i_cal.sv, SEARCH), so a release near an
# edge delays the search by one cycle and cannot corrupt it.
set_input_delay 0.0 -clock clk [get_ports rst_n]
# bound of the release from the port to every register's reset pin, without clock latency
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
# an asynchronous release has no hold relation to the clock: its removal check is not timed
set_false_path -hold -from [get_ports rst_n]
