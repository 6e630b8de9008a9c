// Self-checking logic bench of the trim search (rtl/s2i_cal.sv) around the real-number model
// (model/s2i_sh.sv, module s2i_sh_model).
//
// Build and run (Icarus, from the project root; tests/logic/run_logic.py does both and checks the
// log):
//   iverilog -g2012 -o build/logic/tb_logic.vvp model/s2i_sh.sv rtl/s2i_cal.sv \
//     tests/logic/tb_logic.sv && vvp -n build/logic/tb_logic.vvp +params=model/params/ideal.par
//
// Clocks, in each 40 ns cycle: the search's clock (p1b) rises at 10 ns and falls at 19 ns; the
// model takes its sample and makes its decision at 30 ns (in phase 2), on the code the last p1b
// edge set, and the search reads that decision at the next p1b edge.
//
// A reference of the rule, written here from its description and not from the RTL, steps at every
// p1b edge on the same cmp bit the search sees: 3 set-up edges (code 16), 5 single-shot bit trials
// MSB first (cmp = 1 clears the bit on trial, then the next bit is set), then 32 tracking trials
// (cmp = 1: position one down, cmp = 0: one up, position held within 0-32, code = position, 31 for
// 32), the final code the floor of the mean of the 32 positions tried (at most 31), cal_en high
// from the first edge until the 40th, which raises cal_done. A recalibration request is a rising
// edge of req seen at a p1b edge (req high at that edge and low at the last one; taken as high
// at release, so a request already high then is none): that edge is the first of a fresh search
// whatever the search was doing (cal_en high, cal_done low, position 16, no positions tried), and
// the code it found stays through the first two edges, the comparator's wake-up, until the third
// sets code 16 as at power-up. Reset overrides a request. One nanosecond after each edge the
// search's trim, cal_en and cal_done must equal the reference's (cases that set ref_on).
//
// Each case prints one line "CASE NAME PASS|FAIL: detail", then a few "note:" lines for its first
// misses; the last line is "failures = N", the number of cases that failed. Every seed is fixed.
// A missing +params or a model that cannot load stops the bench with a non-zero exit.
`timescale 1ns / 1ps
module tb_logic;

  localparam int  SEARCH_EDGES = 40;       // edges from reset release to cal_done
  localparam int  MAX_EDGES    = 100;      // a search still running after this many has failed
  localparam real PERIOD       = 40.0;     // ns
  localparam real TIE_TOL      = 1e-12;    // A: floating-point ties at exactly half an LSB
  localparam int  MAX_NOTES    = 5;        // misses printed per case

  // DEVICE AND MODEL
  logic       clk = 1'b0;   // p1b
  logic       mclk = 1'b0;  // the model's decision clock, 30 ns into each cycle
  logic       rst_n = 1'b0;
  logic       req = 1'b0;   // recalibration request
  logic       cmp;          // the bit the search sees
  logic [4:0] trim;
  logic       cal_en, cal_done;
  logic       cmp_model;
  logic       noise_on = 1'b0;
  real        i_in;
  real        iout;

  // 0: the model's decision, 1: stuck high, 2: stuck low, 3: cmp_pattern
  int   cmp_mode = 0;
  logic cmp_pattern = 1'b0;
  assign cmp = (cmp_mode == 0) ? cmp_model :
               (cmp_mode == 1) ? 1'b1 :
               (cmp_mode == 2) ? 1'b0 : cmp_pattern;

  s2i_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .cmp      (cmp),
    .req      (req),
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
    .noise_on (noise_on),
    .iout     (iout),
    .cmp      (cmp_model)
  );

  initial begin
    forever begin
      #10 clk = 1'b1;
      #9  clk = 1'b0;
      #11 mclk = 1'b1;
      #5  mclk = 1'b0;
      #5;
    end
  end

  // REFERENCE OF THE RULE
  bit         ref_on = 1'b0;
  bit         ref_armed = 1'b0;  // set by a reset while ref_on, cleared at each case's start
  int         r_edge;       // edges since reset release
  logic [4:0] r_code;
  int         r_pos;
  int         r_sum;
  logic       r_en, r_done;
  int         r_positions [$];
  logic       r_req_q;      // req at the last edge, high out of reset
  int         r_starts;     // searches started by a request
  int         r_hits_0, r_hits_32;  // tracking trials tried at positions 0 and 32
  int         ref_misses = 0;
  string      ref_first = "";

  function automatic void ref_reset();
    r_edge = 0;
    r_code = 5'd16;
    r_pos = 16;
    r_sum = 0;
    r_en = 1'b0;
    r_done = 1'b0;
    r_positions.delete();
    r_req_q = 1'b1;
  endfunction

  function automatic void ref_step(input logic c);
    int bit_no;
    if (r_done) return;
    r_edge++;
    r_en = 1'b1;
    if (r_edge < 3) begin
      // wake-up: the code stays (16 out of reset, the last one found after a request)
    end else if (r_edge == 3) begin
      r_code = 5'd16;
    end else if (r_edge <= 8) begin
      bit_no = 8 - r_edge;                     // 4 at edge 4 ... 0 at edge 8
      if (c) r_code[bit_no] = 1'b0;
      if (bit_no > 0) r_code[bit_no - 1] = 1'b1;
      r_pos = r_code;
    end else begin
      r_positions.push_back(r_pos);
      if (r_pos == 0) r_hits_0++;
      if (r_pos == 32) r_hits_32++;
      r_sum += r_pos;
      if (c) r_pos = (r_pos > 0) ? r_pos - 1 : 0;
      else   r_pos = (r_pos < 32) ? r_pos + 1 : 32;
      r_code = (r_pos > 31) ? 5'd31 : r_pos[4:0];
      if (r_edge == SEARCH_EDGES) begin
        r_code = (r_sum / 32 > 31) ? 5'd31 : 5'(r_sum / 32);
        r_en = 1'b0;
        r_done = 1'b1;
      end
    end
  endfunction

  // one p1b edge after release: a request starts the search afresh with this edge as its first,
  // else the search steps on the cmp bit
  function automatic void ref_edge(input logic c, input logic rq);
    logic rose;
    rose = (rq === 1'b1 && r_req_q === 1'b0);
    r_req_q = rq;
    if (rose) begin
      r_edge = 1;
      r_en = 1'b1;
      r_done = 1'b0;
      r_pos = 16;
      r_sum = 0;
      r_positions.delete();
      r_starts++;
    end else begin
      ref_step(c);
    end
  endfunction

  always @(negedge rst_n) begin
    ref_reset();
    ref_armed = ref_on;
  end

  always @(posedge clk) begin
    logic c, rq;
    c = cmp;
    rq = req;
    if (ref_on && ref_armed && rst_n === 1'b1) ref_edge(c, rq);
    #1;
    if (ref_on && ref_armed && (trim !== r_code || cal_en !== r_en || cal_done !== r_done)) begin
      ref_misses++;
      if (ref_first == "")
        $sformat(ref_first, "at %0t ps, edge %0d of the search: trim %0d cal_en %b cal_done %b, reference %0d %b %b",
                 $time, r_edge, trim, cal_en, cal_done, r_code, r_en, r_done);
    end
  end

  // CASE BOOK-KEEPING
  int    failures = 0;
  int    cases = 0;
  int    case_misses;
  int    case_notes;
  string case_name;

  task automatic case_begin(input string name);
    case_name = name;
    case_misses = 0;
    case_notes = 0;
    ref_misses = 0;
    ref_first = "";
    ref_armed = 1'b0;
    r_hits_0 = 0;
    r_hits_32 = 0;
    r_starts = 0;
  endtask

  task automatic miss(input string what);
    case_misses++;
    if (case_notes < MAX_NOTES) $display("  note: %s: %s", case_name, what);
    case_notes++;
  endtask

  task automatic case_end(input string detail);
    cases++;
    if (ref_misses > 0) begin
      case_misses += ref_misses;
      $display("  note: %s: %0d edges differ from the reference, first %s", case_name, ref_misses,
               ref_first);
    end
    if (case_misses == 0) $display("CASE %s PASS: %s", case_name, detail);
    else begin
      failures++;
      $display("CASE %s FAIL: %0d misses; %s", case_name, case_misses, detail);
    end
  endtask

  // HELPERS
  function automatic real abs_r(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // the smallest |trimmed error| over all 32 codes, at the model's present e0
  function automatic real best_error();
    real best;
    best = abs_r(model.trimmed_error(5'd0));
    for (int k = 1; k < 32; k++)
      if (abs_r(model.trimmed_error(5'(k))) < best) best = abs_r(model.trimmed_error(5'(k)));
    return best;
  endfunction

  // the outputs in reset: code 16, cal_en and cal_done low
  task automatic check_reset_state(input string where);
    string s;
    if (trim !== 5'd16 || cal_en !== 1'b0 || cal_done !== 1'b0) begin
      $sformat(s, "%s: trim %0d cal_en %b cal_done %b, not the reset state", where, trim, cal_en,
               cal_done);
      miss(s);
    end
  endtask

  // pulls reset low in phase 2 (35 ns into a cycle), holds it over two p1b edges, checks the
  // reset state, and releases it 35 ns into the next cycle, 15 ns before a p1b edge
  task automatic reset_and_release();
    @(negedge mclk);
    rst_n = 1'b0;
    #1 check_reset_state("reset pulled low");
    repeat (2) @(posedge clk);
    @(negedge mclk);
    check_reset_state("reset held over two edges");
    rst_n = 1'b1;
  endtask

  // counts p1b edges until cal_done (from a release between edges), returns the code and edges
  task automatic run_to_done(output logic [4:0] code, output int edges);
    edges = 0;
    while (cal_done !== 1'b1 && edges < MAX_EDGES) begin
      @(posedge clk);
      #1 edges++;
    end
    code = trim;
  endtask

  // after cal_done: the code and the flags must hold for n edges
  task automatic check_hold(input logic [4:0] code, input int n);
    string s;
    for (int k = 0; k < n; k++) begin
      @(posedge clk);
      #1;
      if (trim !== code || cal_en !== 1'b0 || cal_done !== 1'b1) begin
        $sformat(s, "%0d edges after cal_done: trim %0d cal_en %b cal_done %b, held code %0d",
                 k + 1, trim, cal_en, cal_done, code);
        miss(s);
        return;
      end
    end
  endtask

  // one power-up at untrimmed error e0; checks 40 edges, nearest-zero code (when nearest is set),
  // two edges of hold
  task automatic power_up(input real e0, input bit nearest, output logic [4:0] code,
                          output real err);
    int edges;
    string s;
    model.e0 = e0;
    reset_and_release();
    run_to_done(code, edges);
    err = model.trimmed_error(code);
    if (edges != SEARCH_EDGES) begin
      $sformat(s, "e0 %.3f nA: cal_done after %0d edges", e0 * 1e9, edges);
      miss(s);
    end
    if (cal_en !== 1'b0) begin
      $sformat(s, "e0 %.3f nA: cal_en %b with cal_done", e0 * 1e9, cal_en);
      miss(s);
    end
    if (nearest && abs_r(err) > best_error() + TIE_TOL) begin
      $sformat(s, "e0 %.3f nA: code %0d leaves %.3f nA, the nearest code leaves %.3f nA", e0 * 1e9, code,
               err * 1e9, best_error() * 1e9);
      miss(s);
    end
    check_hold(code, 2);
  endtask

  // a release at a chosen offset from a p1b edge (ps; negative: before it). The search must reach
  // cal_done 40 edges after release counting that edge when it sees the release (39 periods
  // after it), or not counting it (40 periods after it); the first edge that counts changes only
  // step[0] and cal_en (the RTL's claim), and the code is the nearest one.
  task automatic release_near_edge(input string name, input int offset_ps, input real e0);
    realtime t_edge, t_done;
    int periods;
    logic [4:0] code;
    bit first_seen;
    string s;
    case_begin(name);
    model.e0 = e0;
    @(negedge mclk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge mclk);                       // 35 ns into a cycle: the next edge is 15 ns away
    t_edge = $realtime + 15.0;
    if (offset_ps < 0) #(15.0 + offset_ps / 1000.0) rst_n = 1'b1;
    else begin
      #15.0;
      if (offset_ps > 0) #(offset_ps / 1000.0);
      rst_n = 1'b1;
    end
    // the first edge that sees the release: the state right after each edge
    first_seen = 1'b0;
    fork
      begin : watch
        forever begin
          @(posedge clk);
          #1;
          if (!first_seen && dut.step !== 6'd0) begin
            first_seen = 1'b1;
            if (dut.step !== 6'd1 || dut.cal_en !== 1'b1 || dut.trim !== 5'd16 ||
                dut.pos !== 6'd16 || dut.sum !== 11'd0 || dut.cal_done !== 1'b0) begin
              $sformat(s, "first edge after release: step %0d cal_en %b trim %0d pos %0d sum %0d cal_done %b",
                       dut.step, dut.cal_en, dut.trim, dut.pos, dut.sum, dut.cal_done);
              miss(s);
            end
          end
        end
      end
      @(posedge cal_done);
    join_any
    disable watch;
    t_done = $realtime;
    periods = int'((t_done - t_edge) / PERIOD);
    if (offset_ps < 0 && periods != SEARCH_EDGES - 1) begin
      $sformat(s, "release %0d ps before the edge: cal_done %0d periods after it (39 expected)",
               -offset_ps, periods);
      miss(s);
    end
    if (offset_ps > 0 && periods != SEARCH_EDGES) begin
      $sformat(s, "release %0d ps after the edge: cal_done %0d periods after it (40 expected)",
               offset_ps, periods);
      miss(s);
    end
    if (offset_ps == 0 && periods != SEARCH_EDGES - 1 && periods != SEARCH_EDGES) begin
      $sformat(s, "release on the edge: cal_done %0d periods after it (39 or 40 expected)",
               periods);
      miss(s);
    end
    #1;
    code = trim;
    if (abs_r(model.trimmed_error(code)) > best_error() + TIE_TOL) begin
      $sformat(s, "code %0d leaves %.3f nA, the nearest code leaves %.3f nA", code,
               model.trimmed_error(code) * 1e9, best_error() * 1e9);
      miss(s);
    end
    check_hold(code, 2);
    if (offset_ps < 0) $sformat(s, "%0d ps before a p1b edge", -offset_ps);
    else if (offset_ps > 0) $sformat(s, "%0d ps after a p1b edge", offset_ps);
    else s = "on a p1b edge";
    $sformat(s, "release %0s, e0 %.1f nA: cal_done %0d periods after that edge, code %0d", s,
             e0 * 1e9, periods, code);
    case_end(s);
  endtask

  // reset pulled low after a number of edges of a search (between edges, 35 ns into a cycle),
  // held over hold_edges edges (0: a 2 ns pulse between edges), then released; the search must
  // restart from code 16 and finish in 40 edges on the nearest code
  task automatic reset_mid_search(input string name, input int after_edges, input int hold_edges,
                                  input real e0_before, input real e0_after);
    logic [4:0] code, code_at_reset;
    int edges;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    model.e0 = e0_before;
    reset_and_release();
    for (int k = 0; k < after_edges; k++) @(posedge clk);
    @(negedge mclk);
    code_at_reset = trim;
    model.e0 = e0_after;
    rst_n = 1'b0;
    #1 check_reset_state("reset pulled low in the search");
    if (hold_edges == 0) #1;
    else repeat (hold_edges) @(posedge clk);
    if (hold_edges > 0) begin
      @(negedge mclk);
      check_reset_state("reset held in the search");
    end
    rst_n = 1'b1;
    // code 16 until the first bit trial's edge (the fourth)
    for (int k = 1; k <= 3; k++) begin
      @(posedge clk);
      #1;
      if (trim !== 5'd16 || cal_en !== 1'b1 || cal_done !== 1'b0) begin
        $sformat(s, "edge %0d after the second release: trim %0d cal_en %b cal_done %b", k, trim,
                 cal_en, cal_done);
        miss(s);
      end
    end
    run_to_done(code, edges);
    edges += 3;
    if (edges != SEARCH_EDGES) begin
      $sformat(s, "cal_done %0d edges after the second release", edges);
      miss(s);
    end
    if (abs_r(model.trimmed_error(code)) > best_error() + TIE_TOL) begin
      $sformat(s, "code %0d leaves %.3f nA, the nearest code leaves %.3f nA", code,
               model.trimmed_error(code) * 1e9, best_error() * 1e9);
      miss(s);
    end
    check_hold(code, 2);
    ref_on = 1'b0;
    $sformat(s, "reset after %0d edges (code %0d), held over %0d edges; restarted at 16, e0 %.1f nA, code %0d after %0d edges",
             after_edges, code_at_reset, hold_edges, e0_after * 1e9, code, edges);
    case_end(s);
  endtask

  // comparator stuck at one level: the search must end on an end code, raise cal_done at edge
  // 40, drop cal_en, and hold the code for 50 edges while cmp stays stuck and 50 more while it
  // toggles
  task automatic stuck(input string name, input logic level, input logic [4:0] end_code);
    logic [4:0] code;
    int edges;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    model.e0 = 0.0;
    cmp_mode = level ? 1 : 2;
    reset_and_release();
    run_to_done(code, edges);
    if (edges != SEARCH_EDGES) begin
      $sformat(s, "cal_done after %0d edges", edges);
      miss(s);
    end
    if (code !== end_code) begin
      $sformat(s, "final code %0d, end code %0d expected", code, end_code);
      miss(s);
    end
    if (cal_en !== 1'b0) miss("cal_en still high with cal_done");
    check_hold(code, 50);
    ref_on = 1'b0;
    cmp_mode = 3;
    for (int k = 0; k < 50; k++) begin
      @(negedge mclk);
      cmp_pattern = (k % 3 != 1);
      @(posedge clk);
      #1;
      if (trim !== code || cal_en !== 1'b0 || cal_done !== 1'b1) begin
        $sformat(s, "toggling cmp, %0d edges after the stuck hold: trim %0d cal_en %b cal_done %b",
                 k + 1, trim, cal_en, cal_done);
        miss(s);
        break;
      end
    end
    cmp_mode = 0;
    $sformat(s, "cmp stuck %b: code %0d after %0d edges, held 50 edges stuck and 50 toggling",
             level, code, edges);
    case_end(s);
  endtask

  // tracking with seeded noise: every edge against the reference, the final code the floor of
  // the mean of the 32 positions the reference recorded from the same cmp bits
  task automatic tracking_noise(input string name, input longint unsigned seed,
                                input real sigma_each, input int n, input real e0_lo,
                                input real e0_hi);
    logic [4:0] code, mean_code;
    real err, e0;
    int sum, beyond;
    string s;
    case_begin(name);
    model.seed_noise(seed);
    model.sigma_frozen = sigma_each;
    model.sigma_hold = sigma_each;
    noise_on = 1'b1;
    ref_on = 1'b1;
    beyond = 0;
    for (int p = 0; p < n; p++) begin
      e0 = e0_lo + (p + 0.5) / n * (e0_hi - e0_lo);
      power_up(e0, 1'b0, code, err);
      if (r_positions.size() != 32) begin
        $sformat(s, "e0 %.3f nA: %0d tracking positions recorded", e0 * 1e9, r_positions.size());
        miss(s);
      end
      sum = 0;
      foreach (r_positions[k]) sum += r_positions[k];
      mean_code = (sum / 32 > 31) ? 5'd31 : 5'(sum / 32);
      if (code !== mean_code) begin
        $sformat(s, "e0 %.3f nA: code %0d, floor of the mean of the positions %0d (sum %0d)",
                 e0 * 1e9, code, mean_code, sum);
        miss(s);
      end
      if (abs_r(err) > 200e-9) beyond++;
    end
    ref_on = 1'b0;
    noise_on = 1'b0;
    model.sigma_frozen = 0.0;
    model.sigma_hold = 0.0;
    $sformat(s, "seed %0d, %.0f nA rms per decision, %0d power-ups, e0 %.1f to %.1f nA: %0d edges checked, positions 0 and 32 tried %0d and %0d times, %0d codes beyond 200 nA (noise, not judged)",
             seed, 1e9 * $sqrt(2.0) * sigma_each, n, e0_lo * 1e9, e0_hi * 1e9, n * SEARCH_EDGES,
             r_hits_0, r_hits_32, beyond);
    case_end(s);
  endtask

  // RECALIBRATION REQUESTS
  // A request is followed with the reference on: every edge of it is checked against the
  // reference, and these tasks check the timing and the final code beside.

  // one noiseless power-up at untrimmed error e0 with the reference armed: 40 edges, the nearest
  // code, then hold_edges edges of hold; returns the code
  task automatic powered_up(input real e0, input int hold_edges, output logic [4:0] code);
    int edges;
    string s;
    model.e0 = e0;
    reset_and_release();
    run_to_done(code, edges);
    if (edges != SEARCH_EDGES) begin
      $sformat(s, "power-up at e0 %.1f nA: cal_done after %0d edges", e0 * 1e9, edges);
      miss(s);
    end
    check_hold(code, hold_edges);
  endtask

  // raises req now, with untrimmed error e0 from then on; returns the time it rose
  task automatic raise_req(input real e0, output realtime t_req);
    model.e0 = e0;
    req = 1'b1;
    t_req = $realtime;
  endtask

  // the reference must have seen n requests in this case
  task automatic expect_starts(input int n);
    string s;
    if (r_starts != n) begin
      $sformat(s, "the reference saw %0d requests, %0d expected", r_starts, n);
      miss(s);
    end
  endtask

  // follows a request that rose at t_req (ns) and that the next p1b edge sees: that edge must
  // raise cal_en and clear cal_done, cal_done must rise 39 edges after it (SEARCH_EDGES - 1)
  // and within 40 periods of t_req, on the reference's code and, noiseless, on the nearest code
  // at the model's e0. req falls once it has been high over drop_after edges, the request's
  // included, at the time into the cycle it rose at or 1 ns after the edge if that is later (0:
  // req left as it is). Returns the code and the edges after the request's edge.
  task automatic follow_request(input string what, input realtime t_req, input int drop_after,
                                output logic [4:0] code, output int edges);
    realtime t_edge, t_done, into;
    string s;
    @(posedge clk);
    t_edge = $realtime;
    into = t_req - (t_edge - PERIOD);  // the request's time after the edge before it
    #1;
    if (cal_en !== 1'b1 || cal_done !== 1'b0) begin
      $sformat(s, "%s: the first p1b edge after the request (%.1f ns after it): cal_en %b cal_done %b",
               what, t_edge - t_req, cal_en, cal_done);
      miss(s);
    end
    edges = 0;
    t_done = t_edge;
    while (cal_done !== 1'b1 && edges < MAX_EDGES) begin
      if (drop_after > 0 && edges == drop_after - 1) begin
        if (into > 1.0) #(into - 1.0);
        req = 1'b0;
      end
      @(posedge clk);
      t_done = $realtime;
      #1 edges++;
    end
    if (drop_after > 0) req = 1'b0;                      // a search that ended early: req falls now
    code = trim;
    if (edges != SEARCH_EDGES - 1) begin
      $sformat(s, "%s: cal_done %0d edges after the request's edge (39 expected)", what, edges);
      miss(s);
    end
    if (t_done - t_req > SEARCH_EDGES * PERIOD) begin
      $sformat(s, "%s: cal_done %.1f ns after the request (at most %.1f)", what, t_done - t_req,
               SEARCH_EDGES * PERIOD);
      miss(s);
    end
    if (code !== r_code || !r_done) begin
      $sformat(s, "%s: code %0d, the reference's %0d (done %b)", what, code, r_code, r_done);
      miss(s);
    end
    if (abs_r(model.trimmed_error(code)) > best_error() + TIE_TOL) begin
      $sformat(s, "%s: code %0d leaves %.3f nA, the nearest code leaves %.3f nA", what, code,
               model.trimmed_error(code) * 1e9, best_error() * 1e9);
      miss(s);
    end
  endtask

  // raises req at a time into the 40 ns cycle (p1b rises at 10 ns) after a finished power-up,
  // with a new untrimmed error from then on; req is high over three edges
  task automatic request_in_phase(input string name, input real at_ns, input string phases,
                                  input real e0_before, input real e0_after);
    logic [4:0] code_before, code;
    int edges;
    realtime t_req, t_done;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    powered_up(e0_before, 3, code_before);
    @(posedge clk);                                      // 10 ns into a cycle
    #(at_ns > 10.0 ? at_ns - 10.0 : at_ns + 30.0);
    if (cal_en !== 1'b0 || cal_done !== 1'b1) miss("before the request: not done");
    raise_req(e0_after, t_req);
    follow_request("request", t_req, 3, code, edges);
    t_done = $realtime - 1.0;
    check_hold(code, 20);
    ref_on = 1'b0;
    $sformat(s, "req rising %.1f ns into the cycle (%0s), %.1f ns before the p1b edge that sees it; code %0d at e0 %.1f nA, then %0d at %.1f nA, cal_done %0d edges after the request's edge and %.1f ns after the request, held 20 edges",
             at_ns, phases, (at_ns < 10.0 ? 10.0 : 50.0) - at_ns, code_before, e0_before * 1e9,
             code, e0_after * 1e9, edges, t_done - t_req);
    case_end(s);
  endtask

  // requests in a search: one after the 6th edge of a power-up (in the bit trials), one after the
  // 35th edge of the search it starts (in the tracking trials, and past the edge at which the
  // power-up search would have ended); each starts it afresh, cal_done comes only 39 edges after
  // the last request's edge, and cal_en stays high throughout
  task automatic request_in_search(input string name, input real e0_a, input real e0_b,
                                   input real e0_c);
    logic [4:0] code;
    int edges, first_edges;
    realtime t_req;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    model.e0 = e0_a;
    reset_and_release();
    repeat (6) @(posedge clk);
    @(negedge mclk);                                     // 35 ns into the cycle
    raise_req(e0_b, t_req);
    // the first request: followed for 35 edges (req high over 3), then the second
    for (int k = 1; k <= 35; k++) begin
      if (k == 4) begin
        @(negedge mclk);
        req = 1'b0;
      end
      @(posedge clk);
      #1;
      if (cal_en !== 1'b1 || cal_done !== 1'b0) begin
        $sformat(s, "edge %0d after the request in the bit trials: cal_en %b cal_done %b", k,
                 cal_en, cal_done);
        miss(s);
      end
    end
    first_edges = r_edge;
    @(negedge mclk);
    raise_req(e0_c, t_req);
    follow_request("request in the tracking trials", t_req, 3, code, edges);
    check_hold(code, 10);
    expect_starts(2);
    ref_on = 1'b0;
    $sformat(s, "request 6 edges into the power-up search (e0 %.1f to %.1f nA), the reference restarted it and reached its edge %0d, then a request in its tracking trials (e0 %.1f nA): cal_done %0d edges after that request's edge, code %0d",
             e0_a * 1e9, e0_b * 1e9, first_edges, e0_c * 1e9, edges, code);
    case_end(s);
  endtask

  // a request in reset: a pulse over one edge in reset, then req high again in reset and held
  // through release and 60 edges of hold; the power-up search runs once, 40 edges from release
  task automatic request_in_reset(input string name, input real e0);
    logic [4:0] code;
    int edges;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    model.e0 = e0;
    @(negedge mclk);
    rst_n = 1'b0;
    @(negedge clk);
    req = 1'b1;                                          // a pulse over one edge in reset
    @(negedge clk);
    req = 1'b0;
    #1 check_reset_state("request pulse in reset");
    @(negedge clk);
    req = 1'b1;                                          // high again, held through release
    @(negedge mclk);
    check_reset_state("request high in reset");
    rst_n = 1'b1;
    run_to_done(code, edges);
    if (edges != SEARCH_EDGES) begin
      $sformat(s, "cal_done %0d edges after release (40 expected)", edges);
      miss(s);
    end
    if (abs_r(model.trimmed_error(code)) > best_error() + TIE_TOL) begin
      $sformat(s, "code %0d leaves %.3f nA, the nearest code leaves %.3f nA", code,
               model.trimmed_error(code) * 1e9, best_error() * 1e9);
      miss(s);
    end
    check_hold(code, 60);
    @(negedge mclk);
    req = 1'b0;
    check_hold(code, 5);
    expect_starts(0);
    ref_on = 1'b0;
    $sformat(s, "req pulsed over one edge in reset, then high in reset and held 100 edges past release: one power-up search, cal_done %0d edges after release, code %0d at e0 %.1f nA, held 65 edges",
             edges, code, e0 * 1e9);
    case_end(s);
  endtask

  // a request held high for 200 edges after a finished power-up: one search, then the code held
  // while req stays high; after req falls a new rising edge starts a search again
  task automatic request_held_high(input string name, input real e0_before, input real e0_held,
                                   input real e0_again);
    logic [4:0] code_before, code_held, code_again;
    int edges_held, edges_again;
    realtime t_req;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    powered_up(e0_before, 3, code_before);
    @(negedge mclk);
    raise_req(e0_held, t_req);
    follow_request("request held high", t_req, 0, code_held, edges_held);
    model.e0 = e0_before;                                // a search that started again would move
    check_hold(code_held, 150);
    @(negedge mclk);
    req = 1'b0;
    check_hold(code_held, 5);
    @(negedge mclk);
    raise_req(e0_again, t_req);
    follow_request("request after req fell", t_req, 3, code_again, edges_again);
    check_hold(code_again, 5);
    expect_starts(2);
    ref_on = 1'b0;
    $sformat(s, "req high 190 edges from 15 ns before an edge: one search (cal_done %0d edges after the request's edge, code %0d to %0d), the code held 150 edges with req high though the untrimmed error moved back; req low over 5 edges, then a new request: code %0d after %0d edges",
             edges_held, code_before, code_held, code_again, edges_again);
    case_end(s);
  endtask

  // a request rising as cal_done rises: 1 ns before the power-up search's 40th edge (that edge
  // sees it: cal_done does not rise, the search restarts) and 1 ns after it (cal_done rises, the
  // next edge sees the request and clears it); each search ends within 40 periods of its request
  task automatic request_as_done_rises(input string name, input real e0_a, input real e0_b);
    logic [4:0] code_before, code_after;
    int edges_before, edges_after;
    realtime t_req;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    model.e0 = e0_a;
    reset_and_release();
    repeat (SEARCH_EDGES - 1) @(posedge clk);
    #(PERIOD - 1.0);
    raise_req(e0_b, t_req);
    follow_request("request 1 ns before the edge that would raise cal_done", t_req, 3,
                   code_before, edges_before);
    check_hold(code_before, 5);
    model.e0 = e0_a;
    reset_and_release();
    repeat (SEARCH_EDGES) @(posedge clk);
    #1;
    if (cal_done !== 1'b1) miss("power-up search not done at its 40th edge");
    raise_req(e0_b, t_req);
    follow_request("request 1 ns after the edge that raised cal_done", t_req, 3, code_after,
                   edges_after);
    check_hold(code_after, 5);
    ref_on = 1'b0;
    $sformat(s, "req 1 ns before the 40th edge: cal_done %0d edges after it, code %0d; req 1 ns after it (the next edge sees it): cal_done %0d edges after that edge, code %0d (e0 %.1f to %.1f nA)",
             edges_before, code_before, edges_after, code_after, e0_a * 1e9, e0_b * 1e9);
    case_end(s);
  endtask

  // after cal_done, a 5 ns pulse between two edges (no edge sees it: nothing starts), then a
  // one-cycle pulse from 15 ns after an edge to 15 ns after the next (one edge sees it: one search)
  task automatic request_pulse(input string name, input real e0_before, input real e0_after);
    logic [4:0] code_before, code;
    int edges;
    realtime t_req;
    string s;
    case_begin(name);
    ref_on = 1'b1;
    powered_up(e0_before, 3, code_before);
    model.e0 = e0_after;
    @(posedge clk);
    #15 req = 1'b1;
    #5 req = 1'b0;
    check_hold(code_before, 10);
    @(posedge clk);
    #15 req = 1'b1;
    t_req = $realtime;
    #40 req = 1'b0;
    // the edge 25 ns after the rise saw it: edges counted after that one
    #1;
    if (cal_en !== 1'b1 || cal_done !== 1'b0) miss("the edge within the one-cycle pulse: no search");
    edges = 0;
    while (cal_done !== 1'b1 && edges < MAX_EDGES) begin
      @(posedge clk);
      #1 edges++;
    end
    code = trim;
    if (edges != SEARCH_EDGES - 1) begin
      $sformat(s, "cal_done %0d edges after the pulse's edge (39 expected)", edges);
      miss(s);
    end
    if ($realtime - 1.0 - t_req > SEARCH_EDGES * PERIOD) begin
      $sformat(s, "cal_done %.1f ns after the pulse rose", $realtime - 1.0 - t_req);
      miss(s);
    end
    if (code !== r_code || abs_r(model.trimmed_error(code)) > best_error() + TIE_TOL) begin
      $sformat(s, "code %0d, the reference's %0d, the nearest leaves %.3f nA", code, r_code,
               best_error() * 1e9);
      miss(s);
    end
    check_hold(code, 20);
    expect_starts(1);
    ref_on = 1'b0;
    $sformat(s, "a 5 ns pulse between edges: code %0d held 10 edges; a 40 ns pulse over one edge: one search, cal_done %0d edges after that edge, code %0d (e0 %.1f to %.1f nA), held 20 edges",
             code_before, edges, code, e0_before * 1e9, e0_after * 1e9);
    case_end(s);
  endtask

  // MAIN
  string params_file;
  real   lo, hi, e0, err, worst_in_window;
  logic [4:0] code;
  int    points;
  string s;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "tb_logic: +params=FILE missing");
    model.load(params_file);
    if (model.sigma_frozen != 0.0 || model.sigma_hold != 0.0)
      $fatal(1, "tb_logic: %s carries noise; the bench sets its own", params_file);
    model.seed_noise(1);
    i_in = model.i_mid;
    ref_reset();
    lo = model.window_low();
    hi = model.window_high();
    $display("tb_logic: params %s, trim window %.1f to %.1f nA", params_file, lo * 1e9, hi * 1e9);

    // 1. The untrimmed error swept in 1 nA steps from 500 nA below the window to 500 nA above it,
    // noiseless: each power-up ends on the code whose trimmed error is nearest zero (ties at
    // exactly half an LSB within 1 pA), in 40 edges, every edge as the reference.
    case_begin("sweep_nearest_code");
    ref_on = 1'b1;
    points = 0;
    worst_in_window = 0.0;
    while (lo - 500e-9 + points * 1e-9 <= hi + 500e-9 + 1e-13) begin
      e0 = lo - 500e-9 + points * 1e-9;
      power_up(e0, 1'b1, code, err);
      points++;
      if (e0 >= lo && e0 <= hi && abs_r(err) > worst_in_window) worst_in_window = abs_r(err);
    end
    ref_on = 1'b0;
    $sformat(s, "%0d untrimmed errors %.1f to %.1f nA in 1 nA steps, noiseless; worst trimmed error inside the window %.3f nA",
             points, (lo - 500e-9) * 1e9, (hi + 500e-9) * 1e9, worst_in_window * 1e9);
    case_end(s);

    // 2. Reset released 1 ps before, on, and 1 ps after a p1b edge.
    release_near_edge("release_1ps_before_edge", -1, 1.1e-6);
    release_near_edge("release_on_edge", 0, 1.1e-6);
    release_near_edge("release_1ps_after_edge", 1, 1.1e-6);

    // 3. Reset pulled low in the bit trials, in the tracking trials, as a 2 ns pulse with no edge,
    // and after cal_done; the search restarts from code 16 each time.
    reset_mid_search("reset_in_bit_trials", 6, 2, -2.3e-6, 1.6e-6);
    reset_mid_search("reset_in_tracking", 25, 2, 2.9e-6, -1.4e-6);
    reset_mid_search("reset_pulse_no_edge", 20, 0, 0.6e-6, -3.1e-6);
    reset_mid_search("reset_after_done", 45, 1, -0.8e-6, 3.3e-6);

    // 4. Comparator stuck high (every trial says above: code 0) and low (code 31).
    stuck("cmp_stuck_high", 1'b1, 5'd0);
    stuck("cmp_stuck_low", 1'b0, 5'd31);

    // 5. Tracking with seeded noise: 80 nA per decision over the window, and 1 uA per decision
    // near each end of the window, where the walk meets positions 0 and 32.
    tracking_noise("tracking_noise_window", 1, 80e-9 / $sqrt(2.0), 400, lo, hi);
    tracking_noise("tracking_noise_low_end", 2, 1e-6 / $sqrt(2.0), 100, lo - 1e-6, lo + 1e-6);
    tracking_noise("tracking_noise_high_end", 3, 1e-6 / $sqrt(2.0), 100, hi - 1e-6, hi + 1e-6);

    // 6. Recalibration requests: after a finished power-up, req rising at seven times into the
    // cycle; requests in the bit trials and in the tracking trials; in reset; held high; as
    // cal_done rises; a pulse between edges and a one-cycle pulse.
    request_in_phase("req_at_2ns", 2.0, "p1 and p1a high", -1.2e-6, 2.3e-6);
    request_in_phase("req_at_5ns", 5.0, "p1 and p1a high", 0.4e-6, -3.1e-6);
    request_in_phase("req_at_9p9ns", 9.9, "p1 high, 100 ps before p1b rises", 3.6e-6, -0.2e-6);
    request_in_phase("req_at_10p1ns", 10.1, "p1 and p1b high, 100 ps after p1b rose", -2.7e-6,
                     1.1e-6);
    request_in_phase("req_at_15ns", 15.0, "p1 and p1b high", 1.9e-6, -1.6e-6);
    request_in_phase("req_at_25ns", 25.0, "p2 high", -3.4e-6, 3.3e-6);
    request_in_phase("req_at_35ns", 35.0, "p2 high", 0.9e-6, 0.0);
    request_in_search("req_in_search", 2.3e-6, -1.7e-6, 0.6e-6);
    request_in_reset("req_in_reset", -0.9e-6);
    request_held_high("req_held_high", 1.4e-6, -2.2e-6, 2.8e-6);
    request_as_done_rises("req_as_done_rises", -1.9e-6, 3.1e-6);
    request_pulse("req_pulse_one_cycle", 2.6e-6, -0.7e-6);

    $display("tb_logic: %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs is stopped here and fails (no figure)
  initial begin
    #50ms;
    $fatal(1, "tb_logic: time-out at 50 ms of simulated time");
  end

endmodule
