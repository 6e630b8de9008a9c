// Stream bench of the real-number model: one held output per input sample, at a fixed trim code.
//
// Build and run from the project root (Icarus; the script builds into build/model/ when a source
// is newer, then runs vvp with the plusargs it is given):
//   model/run_stream.sh +params=FILE +input=FILE +output=FILE +trim=16 +noise=0
//   model/run_stream.sh +params=FILE +input=FILE +output=FILE +trim=16 +noise=1 +seed=1
//
// +params  parameter file of the model (all 18 names, model/README.md)
// +input   one input current a line, A; the file is one period of a periodic input, so sample 0's
//          previous sample is the last one and the last sample's next one is sample 0 (a coherent
//          sine record is exactly that)
// +output  written with one held output a line, A, same order as the input (17 significant
//          digits: the double read back is the one the model computed)
// +trim    trim code 0-31 held for the whole record
// +noise   0 or 1: held noise off or on
// +seed    noise seed (unsigned 64-bit decimal), required with +noise=1
// Every plusarg is required; a missing one, an unreadable file or line stops with a non-zero exit.
`timescale 1ns / 1ps
module tb_stream;

  localparam int MAX_SAMPLES = 1 << 20;

  logic       clk = 1'b0;
  real        i_prev, i_now, i_next;
  logic [4:0] trim;
  logic       noise_on;
  real        iout;
  logic       cmp;

  s2i_sh_model dut (
    .clk      (clk),
    .i_prev   (i_prev),
    .i_now    (i_now),
    .i_next   (i_next),
    .trim     (trim),
    .noise_on (noise_on),
    .iout     (iout),
    .cmp      (cmp)
  );

  real   samples [$];
  string params_file, input_file, output_file, line;
  int    trim_arg, noise_arg, fd, code, n, line_no;
  longint unsigned seed;
  real   value;
  string rest;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_stream: +params=FILE missing");
    if (!$value$plusargs("input=%s", input_file)) $fatal(1, "tb_stream: +input=FILE missing");
    if (!$value$plusargs("output=%s", output_file)) $fatal(1, "tb_stream: +output=FILE missing");
    if (!$value$plusargs("trim=%d", trim_arg)) $fatal(1, "tb_stream: +trim=CODE missing");
    if (!$value$plusargs("noise=%d", noise_arg)) $fatal(1, "tb_stream: +noise=0|1 missing");
    if (trim_arg < 0 || trim_arg > 31) $fatal(1, "tb_stream: +trim=%0d outside 0-31", trim_arg);
    if (noise_arg != 0 && noise_arg != 1) $fatal(1, "tb_stream: +noise=%0d is not 0 or 1", noise_arg);
    if (noise_arg == 1) begin
      if (!$value$plusargs("seed=%d", seed)) $fatal(1, "tb_stream: +seed=N missing with +noise=1");
    end else begin
      seed = 0;
    end

    dut.load(params_file);
    dut.seed_noise(seed);

    // INPUT: one number a line; blank lines and `#` comments are skipped, anything else stops
    fd = $fopen(input_file, "r");
    if (fd == 0) $fatal(1, "tb_stream: cannot open input file '%s'", input_file);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      line_no++;
      begin
        string word0, word1;
        int count;
        dut.split_words(dut.strip_comment(line), word0, word1, count);
        if (count == 0) continue;
        if (count != 1 || !dut.is_number(word0))
          $fatal(1, "tb_stream: %s line %0d: not one number: %s", input_file, line_no, line);
        samples.push_back(word0.atoreal());
      end
    end
    $fclose(fd);
    n = samples.size();
    if (n == 0) $fatal(1, "tb_stream: %s holds no sample", input_file);
    if (n > MAX_SAMPLES) $fatal(1, "tb_stream: %s holds more than %0d samples", input_file, MAX_SAMPLES);

    // RUN: one clock a sample
    fd = $fopen(output_file, "w");
    if (fd == 0) $fatal(1, "tb_stream: cannot write output file '%s'", output_file);
    trim     = trim_arg[4:0];
    noise_on = noise_arg[0];
    for (int k = 0; k < n; k++) begin
      i_prev = samples[(k + n - 1) % n];
      i_now  = samples[k];
      i_next = samples[(k + 1) % n];
      #20 clk = 1'b1;
      #1 $fwrite(fd, "%.16e\n", iout);
      #19 clk = 1'b0;
    end
    $fclose(fd);
    $display("tb_stream: %0d samples, trim %0d, noise %0d, seed %0d -> %s",
             n, trim_arg, noise_arg, seed, output_file);
    $finish;
  end

endmodule
