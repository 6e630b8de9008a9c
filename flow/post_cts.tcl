# POST_CTS_TCL of flow/config.mk: timing repair once the clock tree is built.
# The tree's own repair is skipped (SKIP_CTS_REPAIR_TIMING = 1) because the SDC's port delays
# must first count from the built tree's mean clock arrival: the SDC is sourced again with
# ::clock_tree_built set (SDC_FILE is unset by this stage, so its path comes as S2I_SDC).
set ::clock_tree_built 1
source $::env(S2I_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
