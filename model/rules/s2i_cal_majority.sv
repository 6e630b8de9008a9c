// Power-up trim search with a majority of VOTES single-shot trials per bit, MSB first.
// 3 set-up cycles then 5 * VOTES trials: 38 cycles at VOTES = 7, the most that fits in 40.
// A candidate of the model's comparison (model/README.md), not the shipped rule.
module s2i_cal_majority #(
  parameter int VOTES = 7  // trials per bit, odd
) (
  input  logic       clk,      // p1b, rising edge
  input  logic       rst_n,
  input  logic       cmp,      // 1: output above reference
  output logic [4:0] trim,
  output logic       cal_en,
  output logic       cal_done
);

  // STEPS
  // 0: enable the comparator, 1-2: wake-up, decisions ignored, then the bits, MSB first
  localparam logic [1:0] SETUP_LAST = 2'd2;
  localparam int         VW = $clog2(VOTES + 1);

  logic [1:0]    setup;
  logic          searching;
  logic [4:0]    trial;   // bit under trial, one-hot
  logic [VW-1:0] votes;   // trials taken on this bit
  logic [VW-1:0] ones;    // of which cmp = 1
  logic [VW-1:0] ones_next;

  assign ones_next = ones + {{(VW-1){1'b0}}, cmp};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      setup     <= 2'd0;
      searching <= 1'b0;
      trial     <= 5'b10000;
      votes     <= '0;
      ones      <= '0;
      trim      <= 5'd16;
      cal_en    <= 1'b0;
      cal_done  <= 1'b0;
    end else if (!cal_done) begin
      cal_en <= 1'b1;
      if (!searching) begin
        setup <= setup + 2'd1;
        if (setup == SETUP_LAST) begin
          searching <= 1'b1;
          trim      <= 5'd16;
        end
      end else if (votes != VW'(VOTES - 1)) begin
        votes <= votes + 1'b1;
        ones  <= ones_next;
      end else begin
        // last vote of this bit: majority of cmp = 1 clears it, the next bit goes on trial
        trim  <= ((2 * int'(ones_next) > VOTES) ? (trim & ~trial) : trim) | (trial >> 1);
        trial <= trial >> 1;
        votes <= '0;
        ones  <= '0;
        if (trial == 5'b00001) begin
          cal_en   <= 1'b0;
          cal_done <= 1'b1;
        end
      end
    end
  end

endmodule
