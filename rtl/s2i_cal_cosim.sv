// Single-vector wrapper of the trim search for d_cosim.
module s2i_cal_cosim (
  input  logic [3:0] din,   // clk rst_n cmp req
  output logic [6:0] dout   // trim4_n trim[3:0] cal_en cal_done
);

  logic [4:0] trim;
  logic       cal_en;
  logic       cal_done;

  s2i_cal cal (
    .clk      (din[3]),
    .rst_n    (din[2]),
    .cmp      (din[1]),
    .req      (din[0]),
    .trim     (trim),
    .cal_en   (cal_en),
    .cal_done (cal_done)
  );

  // A reset held from time zero gives the Verilated model no edge, so the
  // reset state is forced here while rst_n is low. trim[4] leaves inverted and is inverted
  // again at the fixture's d_cosim port, so the reset state is the all-zero
  // state that d_cosim starts in and the operating point has code 16.
  assign dout = din[2] ? {~trim[4], trim[3:0], cal_en, cal_done} : 7'b0000000;

endmodule
