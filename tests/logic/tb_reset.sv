// Reset test of the trim search (rtl/s2i_cal.sv) in Icarus: every input starts unknown (x), the
// reset is applied, and each output bit (trim[4:0], cal_en, cal_done) is sampled for X or Z at
// these points:
//   1  1 ns after rst_n falls, clk, cmp and req still x
//   2  after clk goes from x to 0, cmp and req still x
//   3-5  after each of three p1b edges in reset, cmp and req still x
//   6  after cmp and req become known (0), still in reset
//   7-12  after each of the first six p1b edges after release, cmp known: three set-up edges
//         (cmp 0) and three bit trials (cmp 1, 0, 1)
//   13  after the 40th edge after release, which ends the search (cmp alternating)
//   14-16  after the edge that sees a request (req rising 10 ns before it) and the next two
//   17  after the 39th edge after the request's, which ends the search it started
// The last line is "unknown_outputs = N", the number of X or Z bits summed over the points.
//
//   iverilog -g2012 -o build/logic_reset/tb_reset.vvp rtl/s2i_cal.sv tests/logic/tb_reset.sv &&
//   vvp -n build/logic_reset/tb_reset.vvp
`timescale 1ns / 1ps
module tb_reset;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       req = 1'bx;
  logic [4:0] trim;
  logic       cal_en, cal_done;

  s2i_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .req      (req),
    .trim     (trim),
    .cal_en   (cal_en),
    .cal_done (cal_done)
  );

  int unknown = 0;
  int points = 0;

  // counts the X or Z bits of every output at one point and names the point in the log
  task automatic sample(input string where);
    logic [6:0] outputs;
    int n;
    outputs = {trim, cal_en, cal_done};
    n = 0;
    for (int k = 0; k < 7; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) n++;
    unknown += n;
    points++;
    $display("point %0d, %s: trim %b cal_en %b cal_done %b, %0d unknown bits", points, where, trim,
             cal_en, cal_done, n);
  endtask

  // one p1b edge of the 40 ns period: high 10 ns, then low
  task automatic p1b_edge();
    #10 clk = 1'b1;
    #9  clk = 1'b0;
    #21;
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #1 sample("rst_n low, clk, cmp and req x");
    #4 clk = 1'b0;
    #1 sample("clk 0, cmp and req x, in reset");
    for (int k = 1; k <= 3; k++) begin
      p1b_edge();
      sample($sformatf("p1b edge %0d in reset, cmp and req x", k));
    end
    cmp = 1'b0;
    req = 1'b0;
    #1 sample("cmp and req 0, in reset");
    #5 rst_n = 1'b1;
    for (int k = 1; k <= 6; k++) begin
      p1b_edge();
      sample($sformatf("p1b edge %0d after release, cmp %b", k, cmp));
      if (k >= 3) cmp = ~cmp;  // the decisions of the bit trials (edges 4-6): 1, 0, 1
    end
    // the rest of the search counted in edges, so that a search that never ends still gives
    // every point
    for (int k = 7; k <= 40; k++) begin
      p1b_edge();
      cmp = ~cmp;
    end
    sample("p1b edge 40 after release");
    // a request after cal_done, 10 ns before the edge that sees it, held over three edges
    req = 1'b1;
    for (int k = 1; k <= 3; k++) begin
      p1b_edge();
      sample($sformatf("p1b edge %0d of the request (edge 1 sees it), req %b", k, req));
      cmp = ~cmp;
    end
    req = 1'b0;
    for (int k = 4; k < 40; k++) begin
      p1b_edge();
      cmp = ~cmp;
    end
    p1b_edge();
    sample("p1b edge 40 of the request, 39 after the one that sees it");
    $display("tb_reset: %0d points, 7 output bits each", points);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
