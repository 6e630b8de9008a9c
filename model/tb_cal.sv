// Calibration bench of the real-number model: seeded power-ups of a trim search against the
// model's comparator decision, the untrimmed error spread evenly over the trim window.
//
// Build and run (Icarus; RULE names the search module, rtl/s2i_cal.sv's s2i_cal by default):
//   iverilog -g2012 -o build/model/tb_cal.vvp model/s2i_sh.sv rtl/s2i_cal.sv model/tb_cal.sv && \
//   vvp -n build/model/tb_cal.vvp +params=FILE +powerups=20000 +seed=1
// Another search with s2i_cal's ports: add its file and -DRULE=NAME (and, for a parameter,
// -DRULE_PARAMS='#(.VOTES(5))').
//
// Power-up p of P has the untrimmed error e0 = lo + (p + 0.5) / P * (hi - lo), where lo and hi are
// the untrimmed errors that codes 31 and 0 cancel (from the DAC weights of the parameter file;
// the file's own e0 is not used). With +e0=VALUE every power-up has that untrimmed error
// instead (for tests at a chosen point). The input is at midscale, the noise is that of the parameter
// file and fresh at every decision. Each power-up: two clock cycles in reset (code 16, cal_en and
// cal_done low are checked), release, one decision per clock until cal_done, then two more
// cycles in which the code must hold. A power-up fails when the trimmed error (noise-free held
// output at midscale at the final code, less the midscale input) exceeds 200 nA.
//
// Figures printed: cal_fail_ppm, cal_fail_count, cycles_mean, cycles_worst (clock edges from
// reset release to the edge that raises cal_done), trimmed_error_worst_a (largest |error|, A). A search that has not finished after
// MAX_CYCLES, a code that moves after cal_done, a wrong reset state or a missing plusarg stops
// the bench with a non-zero exit.
`timescale 1ns / 1ps
`ifndef RULE
`define RULE s2i_cal
`endif
`ifndef RULE_PARAMS
`define RULE_PARAMS
`endif
`define STR(x) `"x`"
module tb_cal;

  localparam int  MAX_CYCLES = 200;
  localparam real FAIL_LIMIT = 200e-9;  // A, largest trimmed error that passes

  logic       clk = 1'b0;   // the search's clock (p1b)
  logic       mclk = 1'b0;  // the model's sample clock: one decision per cycle, between edges
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] trim;
  logic       cal_en, cal_done;
  real        i_in;
  real        iout;

  `RULE `RULE_PARAMS rule (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .req      (1'b0),      // power-ups only: a request runs the same search afresh
    .trim     (trim),
    .cal_en   (cal_en),
    .cal_done (cal_done)
  );

  s2i_sh_model model (
    .clk      (mclk),
    .i_prev   (i_in),
    .i_now    (i_in),
    .i_next   (i_in),
    .trim     (trim),
    .noise_on (1'b1),
    .iout     (iout),
    .cmp      (cmp)
  );

  // one clock cycle: the model decides on the code the last edge set, then the search's edge
  task automatic cycle();
    #10 mclk = 1'b1;
    #10 mclk = 1'b0;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
  endtask

  string params_file;
  int    powerups, fails, cycles, cycles_sum, cycles_worst;
  longint unsigned seed;
  real   lo, hi, e0, e0_fixed, err, worst_err;
  bit    use_e0_fixed;
  logic [4:0] final_code;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_cal: +params=FILE missing");
    if (!$value$plusargs("powerups=%d", powerups)) $fatal(1, "tb_cal: +powerups=N missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_cal: +seed=N missing");
    if (powerups < 1) $fatal(1, "tb_cal: +powerups=%0d", powerups);
    use_e0_fixed = $value$plusargs("e0=%f", e0_fixed);

    model.load(params_file);
    model.seed_noise(seed);
    i_in = model.i_mid;
    lo = model.window_low();
    hi = model.window_high();
    $display("tb_cal: rule %s, %0d power-ups, seed %0d, params %s", `STR(`RULE), powerups, seed,
             params_file);
    if (use_e0_fixed)
      $display("tb_cal: untrimmed error %.4g A at every power-up (window %.4g to %.4g A)",
               e0_fixed, lo, hi);
    else
      $display("tb_cal: untrimmed errors spread over %.4g to %.4g A", lo, hi);
    $display("tb_cal: noise per decision %.4g A rms",
             $sqrt(model.sigma_frozen ** 2 + model.sigma_hold ** 2));

    fails = 0;
    cycles_sum = 0;
    cycles_worst = 0;
    worst_err = 0.0;
    for (int p = 0; p < powerups; p++) begin
      e0 = use_e0_fixed ? e0_fixed : lo + (p + 0.5) / powerups * (hi - lo);
      model.e0 = e0;

      // RESET
      rst_n = 1'b0;
      repeat (2) cycle();
      if (trim !== 5'd16 || cal_en !== 1'b0 || cal_done !== 1'b0)
        $fatal(1, "tb_cal: power-up %0d: in reset trim %0d, cal_en %b, cal_done %b",
               p, trim, cal_en, cal_done);

      // SEARCH: released between edges, counted in edges until cal_done
      #5 rst_n = 1'b1;
      cycles = 0;
      while (cal_done !== 1'b1) begin
        cycle();
        cycles++;
        if (cycles > MAX_CYCLES)
          $fatal(1, "tb_cal: power-up %0d: no cal_done after %0d cycles", p, MAX_CYCLES);
      end
      final_code = trim;
      repeat (2) cycle();
      if (trim !== final_code || cal_done !== 1'b1 || cal_en !== 1'b0)
        $fatal(1, "tb_cal: power-up %0d: code moved or flags changed after cal_done", p);

      err = model.trimmed_error(final_code);
      if (err > FAIL_LIMIT || err < -FAIL_LIMIT) fails++;
      if ((err < 0.0 ? -err : err) > worst_err) worst_err = (err < 0.0 ? -err : err);
      cycles_sum += cycles;
      if (cycles > cycles_worst) cycles_worst = cycles;
      #5;
    end

    $display("cal_fail_ppm = %.1f", 1.0e6 * fails / powerups);
    $display("cal_fail_count = %0d", fails);
    $display("cycles_mean = %.2f", real'(cycles_sum) / powerups);
    $display("cycles_worst = %0d", cycles_worst);
    $display("trimmed_error_worst_a = %.4g", worst_err);
    $finish;
  end

endmodule
