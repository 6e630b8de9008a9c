// Real-number model of s2i_sh: one held output per clock (40 ns, 25 MHz).
//
// The equations, as in model/README.md:
//
//   iout[n] = (2*i_mid - i[n]) + e0 + e1*x + e2*x^2 + e3*x^3
//             + k_prev*(i[n-1] - i[n]) + k_next*(i[n+1] - i[n])
//             + (sum_b trim[b]*w_b - w4)
//             + sigma_frozen*g1[n] + sigma_hold*g2[n]                x = i[n] - i_mid
//
//   cmp[n]  = (iout[n] + path > i_ref + i_half + thr)               (calibration path)
//
// g1, g2 are independent unit Gaussians, fresh each sample, from the model's own generator
// (splitmix64 seeding, xorshift64* steps, Box-Muller), so a seed gives the same sequence in
// Icarus and Verilator. The generator steps on every sample, with noise on or off, so switching
// the noise does not shift the sequence.
//
// The parameters are read from a text file (one `name value` pair a line, `#` starts a
// comment) by load(); every name must be there exactly once, and a missing, unknown, repeated
// or unreadable entry stops the simulation with $fatal. Nothing has a default.
module s2i_sh_model (
  input  logic       clk,       // one held sample per rising edge
  input  real        i_prev,    // A, input of sample n-1
  input  real        i_now,     // A, input of sample n
  input  real        i_next,    // A, input of sample n+1 (the move during this sample's hold)
  input  logic [4:0] trim,      // trim code, 16 is the reference
  input  logic       noise_on,  // 1: held noise added
  output real        iout,      // A, held output of sample n, out of the pin
  output logic       cmp        // 1: output above the reference (calibration decision)
);

  // PARAMETERS (from the parameter file)
  real i_mid;         // A, midscale input
  real i_ref;         // A, reference current drawn at the iref pin
  real e0;            // A, held error at midscale, trim code 16 (the untrimmed error)
  real e1;            // 1, held error slope against x = i - i_mid
  real e2;            // 1/A, held error curvature
  real e3;            // 1/A^2, held error cubic term
  real k_prev;        // 1, settling residue: fraction of (i_prev - i) carried into this sample
  real k_next;        // 1, fraction of (i_next - i) that reaches the held output
  real w [5];         // A, trim DAC bit weights, w[4] is the MSB
  real i_half;        // A, half LSB drawn from the comparator node in calibration
  real thr;           // A, comparator's effective threshold
  real path;          // A, calibration path current less held path current
  real sigma_frozen;  // A rms, held noise, frozen part (fine memory's gate noise at Sf's opening)
  real sigma_hold;    // A rms, held noise, hold part (output noise in phase 2)

  localparam int N_PARAMS = 18;
  function automatic string param_name(input int k);
    case (k)
      0: return "i_mid";   1: return "i_ref";   2: return "e0";      3: return "e1";
      4: return "e2";      5: return "e3";      6: return "k_prev";  7: return "k_next";
      8: return "w0";      9: return "w1";      10: return "w2";     11: return "w3";
      12: return "w4";     13: return "i_half"; 14: return "thr";    15: return "path";
      16: return "sigma_frozen";                17: return "sigma_hold";
      default: return "";
    endcase
  endfunction
  bit loaded = 1'b0;

  // NOISE GENERATOR
  localparam real TWO_PI   = 6.283185307179586;
  localparam real TWO_M53  = 1.0 / 9007199254740992.0;  // 2^-53
  logic [63:0] state = 64'h0;
  bit seeded = 1'b0;
  real g1;  // unit Gaussian of the frozen part, this sample
  real g2;  // unit Gaussian of the hold part, this sample

  // splitmix64 of the seed: any seed, zero included, gives a non-zero xorshift state
  task automatic seed_noise(input longint unsigned seed);
    logic [63:0] z;
    z = seed + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    state  = (z == 64'h0) ? 64'h1 : z;
    seeded = 1'b1;
  endtask

  // uniform on (0, 1): 53 bits of one xorshift64* step, offset by half a step from 0 and 1
  function automatic real next_uniform();
    logic [63:0] r;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    r = state * 64'h2545f4914f6cdd1d;
    return (real'(r >> 11) + 0.5) * TWO_M53;
  endfunction

  // one Box-Muller pair: two independent unit Gaussians
  task automatic next_gaussians(output real a, output real b);
    real u1, u2, radius;
    u1 = next_uniform();
    u2 = next_uniform();
    radius = $sqrt(-2.0 * $ln(u1));
    a = radius * $cos(TWO_PI * u2);
    b = radius * $sin(TWO_PI * u2);
  endtask

  // HELD OUTPUT
  // trim DAC against code 16
  function automatic real trim_current(input logic [4:0] code);
    real sum;
    sum = 0.0;
    for (int b = 0; b < 5; b++) if (code[b]) sum += w[b];
    return sum - w[4];
  endfunction

  // held error polynomial about midscale
  function automatic real held_error(input real x);
    return e0 + e1 * x + e2 * x * x + e3 * x * x * x;
  endfunction

  // held output without noise
  function automatic real held_noiseless(input real ip, input real in, input real inx,
                                         input logic [4:0] code);
    return (2.0 * i_mid - in) + held_error(in - i_mid)
           + k_prev * (ip - in) + k_next * (inx - in)
           + trim_current(code);
  endfunction

  // trimmed error at a code: noise-free held output at midscale less the midscale input
  function automatic real trimmed_error(input logic [4:0] code);
    return held_noiseless(i_mid, i_mid, i_mid, code) - i_mid;
  endfunction

  // the untrimmed errors the trim window reaches (sum of trim_b*w_b - w4 over codes 31 and 0)
  function automatic real window_low();
    return -trim_current(5'd31);
  endfunction
  function automatic real window_high();
    return -trim_current(5'd0);
  endfunction

  always @(posedge clk) begin
    if (!loaded) $fatal(1, "s2i_sh_model: clocked before a parameter file was loaded");
    if (!seeded) $fatal(1, "s2i_sh_model: clocked before the noise was seeded");
    next_gaussians(g1, g2);
    iout = held_noiseless(i_prev, i_now, i_next, trim);
    if (noise_on) iout += sigma_frozen * g1 + sigma_hold * g2;
    cmp = (iout + path > i_ref + i_half + thr);
  end

  // PARAMETER FILE
  function automatic bit is_space(input byte c);
    // space, tab, carriage return, line feed (as codes: not every simulator reads "\r")
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  // removes a `#` comment from a line
  function automatic string strip_comment(input string line);
    for (int k = 0; k < line.len(); k++) begin
      if (line[k] == "#") begin
        if (k == 0) return "";
        return line.substr(0, k - 1);
      end
    end
    return line;
  endfunction

  // splits a line into whitespace-separated words: the first two, and the full count
  task automatic split_words(input string line, output string word0, output string word1,
                             output int count);
    int start;
    count = 0;
    start = -1;
    word0 = "";
    word1 = "";
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || is_space(line[k])) begin
        if (start >= 0) begin
          if (count == 0) word0 = line.substr(start, k - 1);
          if (count == 1) word1 = line.substr(start, k - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = k;
      end
    end
  endtask

  // a decimal or exponent number and nothing else: [sign] digits [. digits] [e [sign] digits]
  function automatic bit is_number(input string s);
    int k, digits, exp_digits;
    k = 0;
    digits = 0;
    exp_digits = 0;
    if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
    while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; digits++; end
    if (k < s.len() && s[k] == ".") begin
      k++;
      while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
      k++;
      if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
      while (k < s.len() && s[k] >= "0" && s[k] <= "9") begin k++; exp_digits++; end
      if (exp_digits == 0) return 1'b0;
    end
    return k == s.len();
  endfunction

  // index of a parameter name, -1 if unknown
  function automatic int param_index(input string name);
    for (int k = 0; k < N_PARAMS; k++) if (param_name(k) == name) return k;
    return -1;
  endfunction

  task automatic set_param(input int k, input real value);
    case (k)
      0:  i_mid = value;
      1:  i_ref = value;
      2:  e0 = value;
      3:  e1 = value;
      4:  e2 = value;
      5:  e3 = value;
      6:  k_prev = value;
      7:  k_next = value;
      8:  w[0] = value;
      9:  w[1] = value;
      10: w[2] = value;
      11: w[3] = value;
      12: w[4] = value;
      13: i_half = value;
      14: thr = value;
      15: path = value;
      16: sigma_frozen = value;
      17: sigma_hold = value;
      default: $fatal(1, "s2i_sh_model: parameter index %0d", k);
    endcase
  endtask

  task automatic load(input string file_name);
    int fd, count, line_no, code, k, n_set;
    string line, name, value_text;
    bit seen [N_PARAMS];
    for (k = 0; k < N_PARAMS; k++) seen[k] = 1'b0;
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "s2i_sh_model: cannot open parameter file '%s'", file_name);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      line_no++;
      split_words(strip_comment(line), name, value_text, count);
      if (count == 0) continue;
      if (count != 2 || !is_number(value_text))
        $fatal(1, "s2i_sh_model: %s line %0d: not a `name value` pair: %s",
               file_name, line_no, line);
      k = param_index(name);
      if (k < 0)
        $fatal(1, "s2i_sh_model: %s line %0d: unknown parameter %s", file_name, line_no, name);
      if (seen[k])
        $fatal(1, "s2i_sh_model: %s line %0d: %s given twice", file_name, line_no, name);
      seen[k] = 1'b1;
      set_param(k, value_text.atoreal());
    end
    $fclose(fd);
    n_set = 0;
    for (k = 0; k < N_PARAMS; k++) begin
      if (seen[k]) n_set++;
      else $display("s2i_sh_model: %s lacks %s", file_name, param_name(k));
    end
    if (n_set != N_PARAMS)
      $fatal(1, "s2i_sh_model: %s gives %0d of the %0d parameters", file_name, n_set, N_PARAMS);
    if (sigma_frozen < 0.0 || sigma_hold < 0.0)
      $fatal(1, "s2i_sh_model: %s: a noise sigma is negative", file_name);
    loaded = 1'b1;
  endtask

endmodule
