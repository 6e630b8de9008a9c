// Power-up trim search of design review R9: five single-shot bit trials (MSB first), one redundant
// single-shot trial one code up, then a final decision between the code and the one below it by
// the majority of VOTES trials. 3 + 5 + 1 + VOTES cycles: 28 at VOTES = 19.
// A candidate of the model's comparison (model/README.md), not the shipped rule.
module s2i_cal_redundant #(
  parameter int VOTES = 19  // trials of the final decision, odd
) (
  input  logic       clk,      // p1b, rising edge
  input  logic       rst_n,
  input  logic       cmp,      // 1: output above reference
  output logic [4:0] trim,
  output logic       cal_en,
  output logic       cal_done
);

  localparam int VW = $clog2(VOTES + 1);

  // PHASES
  // SETUP: enable the comparator and wake-up (3 cycles, decisions ignored);
  // BITS: 5 single-shot trials; UP: one trial at code + 1; VOTE: the final decision
  typedef enum logic [1:0] {SETUP, BITS, UP, VOTE} phase_t;

  phase_t        phase;
  logic [1:0]    setup;
  logic [4:0]    trial;  // bit under trial, one-hot
  logic [4:0]    base;   // code kept when the trial one code up says "above"
  logic [VW-1:0] votes;
  logic [VW-1:0] ones;
  logic [VW-1:0] ones_next;
  logic [4:0]    sar_code;

  assign ones_next = ones + {{(VW-1){1'b0}}, cmp};
  assign sar_code  = (cmp ? (trim & ~trial) : trim) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= SETUP;
      setup    <= 2'd0;
      trial    <= 5'b10000;
      base     <= 5'd16;
      votes    <= '0;
      ones     <= '0;
      trim     <= 5'd16;
      cal_en   <= 1'b0;
      cal_done <= 1'b0;
    end else if (!cal_done) begin
      cal_en <= 1'b1;
      case (phase)
        SETUP: begin
          setup <= setup + 2'd1;
          if (setup == 2'd2) begin
            phase <= BITS;
            trim  <= 5'd16;
          end
        end
        BITS: begin
          trial <= trial >> 1;
          if (trial == 5'b00001) begin
            // the SAR's code; the redundant trial looks one code up (31 stays 31)
            base  <= sar_code;
            trim  <= (sar_code == 5'd31) ? sar_code : sar_code + 5'd1;
            phase <= UP;
          end else begin
            trim <= sar_code;
          end
        end
        UP: begin
          if (cmp) trim <= base;
          phase <= VOTE;
        end
        VOTE: begin
          if (votes != VW'(VOTES - 1)) begin
            votes <= votes + 1'b1;
            ones  <= ones_next;
          end else begin
            if (2 * int'(ones_next) > VOTES && trim != 5'd0) trim <= trim - 5'd1;
            cal_en   <= 1'b0;
            cal_done <= 1'b1;
          end
        end
        default: phase <= SETUP;
      endcase
    end
  end

endmodule
