// tb_band_search: self-checking Icarus bench of herzlock_ctrl's start-up sequence, band search and
// frequency counter.
//
// A behavioural oscillator gives cnt_clk = f(code) / 128, with f(code) read from a band table
// (`code f_ghz` per line for codes 0..63, # starts a comment; f = 0 means no oscillation). It
// starts OSC_START after bias_en rises and follows a code change after OSC_SETTLE. The 125 MHz
// logic clock comes from a separate source at an unrelated phase.
//
// Modes:
//   (no +table)              the suite: every case of tests/cases/band_*.txt below (folder by
//                            +cases=DIR); prints one line per case, then failures = N,
//                            unreachable_flagged = N, reset_unknowns = N
//   +table=FILE [+quiet]     one table; the last three lines are `failures = N` (the bench's
//                            own checks on this run), `code = N` and `cal_fail = 0|1` (+quiet
//                            prints nothing else); for the loop bench
//   +table=FILE +partial     as above, but codes may be missing from the table (not yet
//                            simulated): when the oscillator is first asked for one, the run
//                            ends with `need = N` as its last line. The loop bench simulates
//                            that code, adds it and runs again, so that only the codes the
//                            search visits are simulated.
// A missing or garbled table, or a search that neither ends nor fails, stops with $fatal
// (non-zero exit). Failed checks are counted, printed and do not stop the run.
`timescale 1ns / 1fs

module tb_band_search;

  // ------------------------------------------------------------------ design numbers
  localparam int  P          = 1024;       // window, clk cycles (architecture)
  localparam int  THR        = 4;          // accepted |M - P|, counts
  localparam int  IDLE       = 32;         // settle cycles after a code change
  localparam int  SETTLE_CYC = 250;        // 2 us start-up before hold
  localparam real T_CLK      = 8.0;        // ns, 125 MHz logic clock
  localparam real CLK_PHASE  = 1.734567;   // ns, phase of clk against the oscillator's start
  localparam real F_TARGET   = 16.0;       // GHz
  localparam real COUNT_GHZ  = F_TARGET / P;  // one count: 15.625 MHz
  localparam real OSC_START  = 1000.0;     // ns from bias_en to the first oscillation
  localparam real OSC_SETTLE = 100.0;      // ns from a code change to the new frequency
  // search time without restart: 7 windows of (IDLE + P) plus the handshakes (< 16 cycles each)
  localparam real T_SEARCH_MIN = 7.0 * (IDLE + P) * T_CLK / 1000.0;           // 59.136 us
  localparam real T_SEARCH_MAX = 7.0 * (IDLE + P + 16) * T_CLK / 1000.0;      // 60.03 us
  localparam real T_START      = SETTLE_CYC * T_CLK / 1000.0;                 // 2 us
  // dead oscillator: two searches of seven windows, each ended by the 2P timeout
  localparam real T_DEAD_MAX   = T_START + 2.0 * 7.0 * (IDLE + 2 * P + 16) * T_CLK / 1000.0;

  // ------------------------------------------------------------------ DUT
  logic       clk = 1'b0, rst_n = 1'b0, cnt_clk = 1'b0;
  logic       bias_en, hold, cal_done, cal_fail, locked, lol;
  logic [5:0] band;
  logic [2:0] icp;

  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;

  herzlock_ctrl #(.SETTLE_CYC(SETTLE_CYC), .IDLE(IDLE)) dut (
    .clk, .rst_n, .cnt_clk, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .hold, .band, .icp, .cal_done, .cal_fail, .locked, .lol
  );

  // ------------------------------------------------------------------ sources
  initial begin
    #(CLK_PHASE);
    forever #(T_CLK / 2.0) clk = ~clk;
  end

  real        ftab [0:63];                 // GHz; -1: not in a partial table
  int         tbl_gen = 0;                 // bumps on every table load
  bit         partial = 1'b0;              // +partial: missing codes end the run with `need`
  logic [5:0] band_osc;                    // code as the tank sees it, after OSC_SETTLE
  logic       osc_on = 1'b0;               // tail current on and oscillation started

  always @(band) band_osc <= #(OSC_SETTLE) band;
  always @(bias_en) begin
    if (bias_en !== 1'b1) osc_on = 1'b0;
    else begin
      #(OSC_START);
      if (bias_en === 1'b1) osc_on = 1'b1;
    end
  end

  function automatic real f_osc();
    if (!osc_on || $isunknown(band_osc)) return 0.0;
    if (ftab[band_osc] < 0.0) begin        // partial table: this code is not simulated yet
      $display("need = %0d", band_osc);
      $finish(0);
    end
    return ftab[band_osc];
  endfunction

  real f_now;
  always begin
    f_now = f_osc();
    if (f_now <= 0.0) @(band_osc or osc_on or tbl_gen);   // dead: wait for a change
    else #(64.0 / f_now) cnt_clk = ~cnt_clk;                // half period of f/128, ns
  end

  // ------------------------------------------------------------------ table reader
  // (loop variables are declared apart: a declaration with an initialiser inside this loop
  //  crashes vvp 13)
  function automatic bit is_blank_or_comment(input string s);
    int  i;
    byte ch;
    for (i = 0; i < s.len(); i++) begin
      ch = s[i];
      if (ch == "#") return 1'b1;
      if (ch != " " && ch != "\t" && ch != "\n" && ch != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  // loads ftab from fn; stops the run with a clear message on a missing or garbled file
  task automatic load_table(input string fn);
    int    fd, n, code, lineno;
    real   f;
    string line, extra;
    bit    seen [0:63];
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "band table %s: cannot open", fn);
    foreach (seen[i]) seen[i] = 1'b0;
    lineno = 0;
    while ($fgets(line, fd) != 0) begin
      lineno++;
      if (is_blank_or_comment(line)) continue;
      n = $sscanf(line, "%d %f %s", code, f, extra);
      if (n != 2 || $isunknown(code))
        $fatal(1, "band table %s line %0d: garbled, want `code f_ghz`: %s", fn, lineno, line);
      if (code < 0 || code > 63)
        $fatal(1, "band table %s line %0d: code %0d outside 0..63", fn, lineno, code);
      if (!(f >= 0.0 && f <= 100.0))
        $fatal(1, "band table %s line %0d: frequency %f GHz outside 0..100", fn, lineno, f);
      if (seen[code])
        $fatal(1, "band table %s line %0d: code %0d given twice", fn, lineno, code);
      seen[code] = 1'b1;
      ftab[code] = f;
    end
    $fclose(fd);
    foreach (seen[i])
      if (!seen[i]) begin
        if (!partial) $fatal(1, "band table %s: code %0d missing", fn, i);
        ftab[i] = -1.0;
      end
    tbl_gen++;
  endtask

  // ------------------------------------------------------------------ window monitor
  int  n_win, n_timeouts, n_win_bad, n_hold_bad, n_unknown, m_exact, n_exact;
  bit  monitoring = 1'b0;
  bit  quiet = 1'b0;

  always @(posedge clk) begin
    if (monitoring) begin
      if ($isunknown({bias_en, hold, band, icp, cal_done, cal_fail, locked, lol})) n_unknown++;
      if (dut.fc_done) begin
        real x, f;
        int  mm;
        f  = ftab[band];                   // band is still the code the window measured
        x  = P * f / F_TARGET;             // expected count; the window gives floor or ceil
        mm = dut.fc_m;
        n_win++;
        if (dut.fc_timeout) n_timeouts++;
        if (!hold) n_hold_bad++;
        if (f == 0.0 ? (mm != 0 || !dut.fc_timeout)
                     : (real'(mm) < $floor(x) || real'(mm) > $ceil(x) || dut.fc_timeout)) begin
          n_win_bad++;
          if (!quiet)
            $display("  window %0d: code %0d f = %.6f GHz: M = %0d, expected %.3f (timeout %0b)",
                     n_win, band, f, mm, x, dut.fc_timeout);
        end
        if (f == F_TARGET) begin           // DR-9: M = P at exactly 16.000 GHz
          n_exact++;
          if (mm != P) m_exact = mm;
        end
      end
    end
  end

  // ------------------------------------------------------------------ one case
  int failures = 0, unreachable_flagged = 0, reset_unknowns = 0;

  // the code of least |f - 16 GHz| in the table (ties: the lower code, as the search's rule)
  function automatic int ideal_code();
    int best = -1;
    for (int c = 0; c < 64; c++)
      if (ftab[c] >= 0.0 && (best < 0 || $abs(ftab[c] - F_TARGET) < $abs(ftab[best] - F_TARGET)))
        best = c;
    return best;
  endfunction

  // expect: 0 = cal_done, 1 = cal_fail (target outside the bank), 2 = cal_fail (dead),
  //         -1 = not known (loop mode: checks that need no expectation only)
  task automatic run_case(input string name, input string fn, input int expect_fail,
                          input bit want_exact, output int code, output bit failed_flag);
    real   t_rel, t_hold, t_end, t_search, t_total, tmax, t_extra;
    int    ideal, nfail, restarts;
    string why;
    load_table(fn);
    nfail = 0;
    why   = "";
    // reset: asserted asynchronously, between clk edges; outputs must be known at once
    rst_n = 1'b0;
    #(37.123);
    if ($isunknown({bias_en, hold, band, icp, cal_done, cal_fail, locked, lol})) begin
      reset_unknowns++;
      nfail++;
      why = {why, " unknown-after-reset"};
    end
    if (bias_en || hold || cal_done || cal_fail) begin
      nfail++;
      why = {why, " reset-state"};
    end
    n_win = 0; n_timeouts = 0; n_win_bad = 0; n_hold_bad = 0; n_unknown = 0; m_exact = P; n_exact = 0;
    #(3.0 * T_CLK);
    rst_n = 1'b1;
    t_rel = $realtime;
    monitoring = 1'b1;
    tmax = t_rel + 1000.0 * (T_DEAD_MAX + 5.0);
    t_hold = -1.0;
    while (!(cal_done || cal_fail) && $realtime < tmax) begin
      @(posedge clk);
      if (hold && t_hold < 0.0) begin
        t_hold = $realtime;
        if (!bias_en) begin nfail++; why = {why, " hold-before-bias"}; end
      end
    end
    if (!(cal_done || cal_fail))
      $fatal(1, "case %s: neither cal_done nor cal_fail %.1f us after reset", name,
             ($realtime - t_rel) / 1000.0);
    t_end = $realtime;
    repeat (4) @(posedge clk);             // outputs settle after the flag
    monitoring = 1'b0;
    t_total   = (t_end - t_rel) / 1000.0;
    t_search  = (t_end - t_hold) / 1000.0;
    restarts  = dut.s_restarted;
    ideal     = ideal_code();
    code      = band;
    failed_flag = cal_fail;

    // checks that need no expectation
    if (cal_done && cal_fail) begin nfail++; why = {why, " both-flags"}; end
    if (n_unknown != 0) begin nfail++; why = {why, " unknown-outputs"}; end
    if (n_win_bad != 0) begin nfail++; why = {why, " count-error"}; end
    if (n_hold_bad != 0) begin nfail++; why = {why, " window-without-hold"}; end
    if (icp != 3'd3 || locked || lol) begin nfail++; why = {why, " static-outputs"}; end
    if (cal_done && hold) begin nfail++; why = {why, " hold-not-released"}; end
    if (cal_fail && !hold) begin nfail++; why = {why, " hold-released-on-fail"}; end
    if (cal_done && (n_win != 7 || restarts != 0)) begin nfail++; why = {why, " restart-or-windows"}; end
    if (cal_fail && n_win != 14) begin nfail++; why = {why, " fail-windows"}; end
    // the chosen code: least |f - 16 GHz| or within one count of it (not for a dead oscillator)
    // (with +partial, among the codes the search visited: the others were never simulated)
    if (expect_fail != 2 && ideal >= 0 && ftab[code] > 0.0 &&
        $abs(ftab[code] - F_TARGET) > $abs(ftab[ideal] - F_TARGET) + COUNT_GHZ) begin
      nfail++;
      why = {why, " code"};
    end
    if (want_exact) begin                  // DR-9
      if (n_exact == 0 || m_exact != P) begin nfail++; why = {why, " M!=P-at-16GHz"}; end
    end
    // checks against the expected outcome
    if (expect_fail == 0) begin
      // a window that timed out (oscillator not started at that code) lasts 2P, not P
      t_extra = n_timeouts * P * T_CLK / 1000.0;
      if (!cal_done) begin nfail++; why = {why, " no-cal_done"}; end
      if (t_search < T_SEARCH_MIN + t_extra || t_search > T_SEARCH_MAX + t_extra ||
          t_total > T_START + T_SEARCH_MAX + t_extra + 0.1) begin
        nfail++;
        why = {why, " time"};
      end
    end else if (expect_fail == 1) begin
      if (!cal_fail) begin nfail++; why = {why, " no-cal_fail"}; end
      else unreachable_flagged++;
      if (restarts != 1) begin nfail++; why = {why, " no-restart"}; end
    end else if (expect_fail == 2) begin
      if (!cal_fail) begin nfail++; why = {why, " no-cal_fail"}; end
      if (t_total > T_DEAD_MAX) begin nfail++; why = {why, " timeout-too-long"}; end
    end

    failures += nfail;
    if (!quiet)
      $display("case %-8s %s code = %0d (ideal %0d, %.4f GHz) windows = %0d restarts = %0d t = %.3f us (search %.3f us) : %s%s",
               name, cal_done ? "cal_done" : "cal_fail", code, ideal, ftab[code], n_win, restarts,
               t_total, t_search, nfail == 0 ? "pass" : "FAIL", why);
  endtask

  // ------------------------------------------------------------------ main
  initial begin
    string table_fn, dir;
    int    code;
    bit    fl;
    quiet = $test$plusargs("quiet");
    partial = $test$plusargs("partial");
    if ($value$plusargs("table=%s", table_fn)) begin
      run_case("table", table_fn, -1, 1'b0, code, fl);
      $display("failures = %0d", failures);
      $display("code = %0d", code);
      $display("cal_fail = %0d", fl);
    end else begin
      if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
      run_case("typical", {dir, "/band_typical.txt"}, 0, 1'b0, code, fl);
      run_case("exact",   {dir, "/band_exact.txt"},   0, 1'b1, code, fl);
      run_case("lowside", {dir, "/band_lowside.txt"}, 0, 1'b0, code, fl);
      run_case("top",     {dir, "/band_top.txt"},     0, 1'b0, code, fl);
      run_case("bottom",  {dir, "/band_bottom.txt"},  0, 1'b0, code, fl);
      run_case("deadtop", {dir, "/band_deadtop.txt"}, 0, 1'b0, code, fl);
      run_case("above",   {dir, "/band_above.txt"},   1, 1'b0, code, fl);
      run_case("below",   {dir, "/band_below.txt"},   1, 1'b0, code, fl);
      run_case("dead",    {dir, "/band_dead.txt"},    2, 1'b0, code, fl);
      $display("failures = %0d", failures);
      $display("unreachable_flagged = %0d", unreachable_flagged);
      $display("reset_unknowns = %0d", reset_unknowns);
    end
    $finish(0);               // (0: no closing note, so code and cal_fail stay the last lines)
  end

endmodule
