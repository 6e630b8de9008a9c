# POST_FINAL_REPORT_TCL of flow/config.mk: each corner's worst setup and hold slack on the
# final database, with the parasitics the final report read, into the report that
# flow/run_flow.py reads (one line a corner and check, in ns).
set slack_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $slack_file [format "corner %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $slack_file [format "corner %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $slack_file
