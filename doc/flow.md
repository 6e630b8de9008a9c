# Digital flow of the trim search

`flow` is a command bench (flow/run_flow.py), and `make flow` runs the same script. It takes
rtl/s2i_cal.sv through the stock OpenROAD flow (ORFS, $FLOW_HOME) on sky130hd with the design
configuration flow/config.mk, under build/flow, with nothing written under $FLOW_HOME:

    make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow FLOW_VARIANT=base NUM_CORES=2 finish

Each run starts from a clean folder. Synthesis reads the SystemVerilog through the flow's own
slang frontend (SYNTH_HDL_FRONTEND = slang, Yosys' built-in read_slang). The flow stops after the
final report and the merged GDS. The flow's `make lvs` fails as installed and is not run, and no
step before it needs it.

## Set-up

- Corners: CORNERS = slow fast, timed and repaired together. slow is
  sky130_fd_sc_hd__ss_n40C_1v60, the nearest to slow_cold (at 1.6 V the cells are slower at
  -40 C than at 100 C: inv_1 0.082 against 0.068 ns in the same table entry). fast is
  sky130_fd_sc_hd__ff_n40C_1v95. HOLD_SLACK_MARGIN is 0.1 ns.
- Constraints (flow/s2i_cal.sdc): clk 40 ns (p1b), 0.2 ns uncertainty, 5 % derate early and
  late. cmp has an input delay of 80 % (32 ns) max and 70 % (28 ns) min, since the comparator's
  latch samples at p2's fall, 29.5 ns after p1b's rise. trim, cal_en and cal_done have an output
  delay of 80 % (32 ns) max, so each reaches the analog blocks 8 ns after the edge, before p1b
  falls and the output phase begins, and 0 min. rst_n is asynchronous, and its release is
  bounded to 10 ns at every register (set_max_delay with its hold check removed, reasons in the
  SDC). req, the recalibration request, comes from the user's logic on p1b and is timed against
  the clock: 80 % (32 ns) max and 0 min (a request unrelated to p1b needs the user's
  synchroniser). Drivers are the comparator's dfrtn_1 on cmp, clkbuf_4 on clk and buf_2 on rst_n
  and req. Loads are 10 fF on trim and cal_done and 40 fF on cal_en (the inputs it drives in
  s2i_cmp and s2i_drv).
- Port delays count from the built tree's mean clock arrival (/opt/signoff/sdc.tcl). The tree's
  own repair is skipped (SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl sources the SDC again
  with the tree built, then repairs timing and legalises.
- Floorplan: die 80 x 80 um, core 70 x 70 um. Synthesis gives 222 cells (31 registers,
  2058 um2), and the routed block is at 52 % utilisation with its clock and hold buffers.
- Figures: flow/final_slack.tcl (POST_FINAL_REPORT_TCL) writes each corner's worst setup and
  hold slack on the final database into reports/.../6_corner_slack.rpt. The script prints the
  worst of the two corners, checked against the final report's own worst slack
  (logs/.../6_report.json), and the detailed router's violations (reports/.../5_route_drc.rpt,
  checked against logs/.../5_2_route.json). A failed step, a missing report or an unparsed line
  exits non-zero with no figure. tests/test_flow.py tests the parsing.

## Figures

make flow on commit f96fe7f, two OpenROAD threads, 137 s of wall time:

| figure | slow | fast | printed |
|---|---|---|---|
| setup slack (req to trim[0] at slow) | 2.751 ns | 6.433 ns | setup_slack_ns = 2.7507 |
| hold slack (sum[6] to itself at fast) | 0.762 ns | 0.091 ns | hold_slack_ns = 0.0907 |
| detailed-route violations | | | route_violations = 0 (antenna: 0 nets) |

The worst register-to-register setup path has 30.6 ns of slack. The setup figure is the req
input, which arrives 32 ns into the cycle and passes a delay cell of the hold repair (1.13 ns at
slow) and the input buffer before the request's fan-out to the search's registers; before req,
at commits ce3b9d4 and fb7ce9e, the cmp input set it at 4.129 ns. Not done: LVS and a GDS DRC of
the routed block (the flow's `make lvs` fails as installed), timing by signoff's own extraction
(the rows are judged on the flow's figures), and power.

The picture is the flow's own final routing image (reports/.../final_routing.webp.png of that
run), reduced to 600 pixels with ImageMagick.

![s2i_cal routed on sky130hd](s2i_cal_layout.png)
