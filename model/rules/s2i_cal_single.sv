// Power-up trim search as it shipped up to the model's comparison: one single-shot bit trial per
// clock, 8 cycles (rtl/s2i_cal.sv before the tracking search). Kept as the comparison's record.
module s2i_cal_single (
  input  logic       clk,      // p1b, rising edge
  input  logic       rst_n,
  input  logic       cmp,      // 1: output above reference
  output logic [4:0] trim,
  output logic       cal_en,
  output logic       cal_done
);

  // STEPS
  // 0: enable the comparator, 1-2: wake-up, decisions ignored, 3-7: bit trials MSB first
  localparam logic [2:0] STEP_FIRST_TRIAL = 3'd3;
  localparam logic [2:0] STEP_LAST_TRIAL  = 3'd7;

  logic [2:0] step;
  logic [4:0] trial;  // bit decided at this edge

  assign trial = (step >= STEP_FIRST_TRIAL) ? (5'b10000 >> (step - STEP_FIRST_TRIAL)) : 5'b00000;

  // SEARCH
  // The first edge after release changes only step[0] and cal_en, so a release
  // close to a clock edge delays the search by one cycle and cannot corrupt it.
  // Code 16 is loaded again before the first trial, so the search does not
  // depend on the reset having reached trim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step     <= 3'd0;
      trim     <= 5'd16;
      cal_en   <= 1'b0;
      cal_done <= 1'b0;
    end else if (!cal_done) begin
      step   <= step + 3'd1;
      cal_en <= 1'b1;
      if (step == STEP_FIRST_TRIAL - 3'd1) begin
        trim <= 5'd16;
      end else if (trial != 5'b00000) begin
        trim <= (cmp ? (trim & ~trial) : trim) | (trial >> 1);
      end
      if (step == STEP_LAST_TRIAL) begin
        cal_en   <= 1'b0;
        cal_done <= 1'b1;
      end
    end
  end

endmodule
