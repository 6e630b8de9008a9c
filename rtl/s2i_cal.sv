// Trim search of the held output against the reference: five single-shot bit trials, then an
// up/down tracking phase whose final code is the mean of the 32 codes it tried.
// 3 set-up cycles + 5 bit trials + 32 tracking trials = 40 cycles from reset release to cal_done.
// Recalibration on request: a rising edge of req seen at a clk edge starts the same search afresh,
// counting that edge as the first after release, so cal_done rises 39 edges later. A request
// during a search starts it again; a request held high starts one search; reset overrides req.
module s2i_cal (
  input  logic       clk,      // p1b, rising edge
  input  logic       rst_n,
  input  logic       cmp,      // 1: output above reference
  input  logic       req,      // recalibration request, sampled at clk's rising edge
  output logic [4:0] trim,
  output logic       cal_en,
  output logic       cal_done
);

  // STEPS
  // 0: enable the comparator, 1-2: wake-up, decisions ignored, 3-7: bit trials MSB first,
  // 8-39: tracking trials
  localparam logic [5:0] STEP_FIRST_TRIAL = 6'd3;
  localparam logic [5:0] STEP_LAST_TRIAL  = 6'd7;
  localparam logic [5:0] STEP_LAST_TRACK  = 6'd39;

  logic [5:0]  step;
  logic [4:0]  trial;     // bit decided at this edge
  logic [4:0]  sar_code;  // code after this edge's bit trial
  logic [5:0]  pos;       // tracking position 0-32; 32 is tried at code 31
  logic [5:0]  pos_next;
  logic [10:0] sum;       // sum of the positions tried so far, at most 32 * 32
  logic [10:0] sum_next;
  logic [5:0]  mean;      // floor of the mean of the 32 positions tried
  logic        req_q;     // req at the last edge
  logic        start;     // a rising edge of req: the search starts afresh

  assign trial    = (step >= STEP_FIRST_TRIAL && step <= STEP_LAST_TRIAL)
                  ? (5'b10000 >> (step - STEP_FIRST_TRIAL)) : 5'b00000;
  assign sar_code = (cmp ? (trim & ~trial) : trim) | (trial >> 1);

  // TRACKING
  // Each trial steps one code down on cmp = 1 and one up on cmp = 0, so the position dithers
  // about the code where the output crosses the reference and half an LSB; the noise of the
  // decisions dithers it, and the mean of the positions tried rounds the crossing to the code
  // whose held error is nearest zero. Position 32 is tried at code 31 but counts as 32, so the
  // mean is not pulled down at the top of the window.
  assign pos_next = cmp ? ((pos == 6'd0) ? pos : pos - 6'd1)
                        : ((pos == 6'd32) ? pos : pos + 6'd1);
  assign sum_next = sum + {5'd0, pos};
  assign mean     = sum_next[10:5];

  // REQUEST
  // Only a rising edge starts a search. req_q resets high, so a request already high at release
  // is no edge: the power-up search runs once.
  assign start    = req & ~req_q;

  // SEARCH
  // The first edge after release changes only step[0] and cal_en, so a release
  // close to a clock edge delays the search by one cycle and cannot corrupt it.
  // Code 16 is loaded again before the first trial, so the search does not
  // depend on the reset having reached trim.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step     <= 6'd0;
      trim     <= 5'd16;
      pos      <= 6'd16;
      sum      <= 11'd0;
      cal_en   <= 1'b0;
      cal_done <= 1'b0;
      req_q    <= 1'b1;
    end else if (start) begin
      // as the first edge after release: the comparator wakes and the present code stays until
      // step 2 loads code 16
      step     <= 6'd1;
      pos      <= 6'd16;
      sum      <= 11'd0;
      cal_en   <= 1'b1;
      cal_done <= 1'b0;
      req_q    <= 1'b1;
    end else if (!cal_done) begin
      step   <= step + 6'd1;
      cal_en <= 1'b1;
      req_q  <= req;
      if (step == STEP_FIRST_TRIAL - 6'd1) begin
        trim <= 5'd16;
        sum  <= 11'd0;
      end else if (trial != 5'b00000) begin
        trim <= sar_code;
        pos  <= {1'b0, sar_code};
      end else if (step > STEP_LAST_TRIAL) begin
        sum  <= sum_next;
        pos  <= pos_next;
        trim <= pos_next[5] ? 5'd31 : pos_next[4:0];
        if (step == STEP_LAST_TRACK) begin
          trim     <= mean[5] ? 5'd31 : mean[4:0];
          cal_en   <= 1'b0;
          cal_done <= 1'b1;
        end
      end
    end else begin
      req_q  <= req;
    end
  end

endmodule
