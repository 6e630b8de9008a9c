# ORFS design configuration of s2i_cal (rtl/s2i_cal.sv) on sky130hd.
# flow/run_flow.py passes it as DESIGN_CONFIG and sets S2I_ROOT to the project's root,
# WORK_HOME to build/flow, so that nothing is written under $(FLOW_HOME).
ifeq ($(S2I_ROOT),)
$(error S2I_ROOT is not set: run the flow through flow/run_flow.py)
endif

export DESIGN_NAME     = s2i_cal
export DESIGN_NICKNAME = s2i_cal
export PLATFORM        = sky130hd

# The RTL is SystemVerilog; the flow's own slang frontend (SYNTH_HDL_FRONTEND = slang,
# scripts/synth_preamble.tcl) reads it with Yosys' built-in read_slang.
export VERILOG_FILES      = $(S2I_ROOT)/rtl/s2i_cal.sv
export SYNTH_HDL_FRONTEND = slang

# The SDC is also passed under a name of the project's own: ORFS unsets SDC_FILE after
# synthesis, and flow/post_cts.tcl sources it again once the clock tree is built.
export SDC_FILE    = $(S2I_ROOT)/flow/s2i_cal.sdc
export S2I_SDC     = $(S2I_ROOT)/flow/s2i_cal.sdc
# ABC's delay target in ps: the 40 ns period (the flow's own guess reads the SDC's number as ps)
export ABC_CLOCK_PERIOD_IN_PS = 40000

# CORNERS
# The flow times and repairs both corners at once. slow: ss, 1.60 V, -40 C, the kit's cell view
# nearest the project's slow_cold corner (ss, 1.62 V, -40 C); at 1.6 V these cells are slower
# cold than at 100 C. fast: ff, 1.95 V, -40 C, the fastest view, for hold.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Synthesis gives about 210 cells, 2040 um2. An 80 um square die: the 70 um core (about 42 %
# utilisation before the tree and repair buffers) keeps a 5 um margin for the pins and holds
# two met4 and two met5 stripes of the platform's grid (27 um pitch).
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5 5 75 75
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The tree's own repair is replaced by flow/post_cts.tcl, which first sources the SDC again
# so that the port delays count from the built tree's mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(S2I_ROOT)/flow/post_cts.tcl
# 100 ps of hold margin at the fast corner, against the extraction's difference from the estimate
export HOLD_SLACK_MARGIN      = 0.1
# Each corner's worst slacks into the final report (flow/final_slack.tcl)
export POST_FINAL_REPORT_TCL  = $(S2I_ROOT)/flow/final_slack.tcl
