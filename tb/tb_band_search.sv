`timescale 1ns / 1fs

module tb_band_search;

  // ---- DESIGN NUMBERS
  localparam int  P0         = 1024;       // reset value of P
  localparam int  IDLE       = 32;
  localparam int  SETTLE_CYC = 250;
  localparam int  TAIL_SETTLE = 8;
  localparam int  COARSE_LIFT = 2;
  localparam real U_FIXED    = 12.0;       // tail units always on
  localparam real U_LSB      = 3.0;        // tail units a code step
  localparam real U_TRIP     = 31.5;       // units at 16 GHz for the trip: from tail code 7 up
  localparam real T_CLK      = 8.0;        // ns
  localparam real CLK_PHASE  = 1.734567;   // ns, against the oscillator's start
  localparam real F_TARGET   = 16.0;       // GHz
  localparam real COUNT_GHZ  = F_TARGET / P0;  // one count at P = 1024, 15.625 MHz
  localparam real OSC_START  = 1000.0;     // ns, bias_en to the first oscillation
  localparam real OSC_SETTLE = 100.0;      // ns, code change to the new frequency
  localparam real T_LOCK     = 3000.0;     // ns, hold release to phase lock
  localparam real REACH      = 0.225;      // GHz, vtune's reach on each side of vmid
  // search without restart, 7 windows of (IDLE + P) plus handshakes of under 16 cycles
  localparam real T_SEARCH_MIN = 7.0 * (IDLE + P0) * T_CLK / 1000.0;          // us
  localparam real T_SEARCH_MAX = 7.0 * (IDLE + P0 + 16) * T_CLK / 1000.0;
  localparam real T_START      = SETTLE_CYC * T_CLK / 1000.0;
  localparam real T_CHECK_MAX  = (IDLE + P0 + 24) * T_CLK / 1000.0;
  // dead oscillator: the coarse trim keeps 15 at once, then two searches of seven windows each
  // ended by the 2P time-out
  localparam real T_DEAD_MAX   = T_START + (TAIL_SETTLE + 4) * T_CLK / 1000.0 +
                                 2.0 * 7.0 * (IDLE + 2 * P0 + 16) * T_CLK / 1000.0;

  localparam logic [3:0] A_BAND = 4'd0, A_ICP = 4'd1, A_P = 4'd2, A_THR = 4'd3, A_LOCK = 4'd4;
  localparam logic [3:0] A_TAIL = 4'd5;
  localparam logic [3:0] A_STATUS = 4'd8, A_COUNT = 4'd9;

  // expected outcome of a case
  localparam int X_ANY      = -1;          // loop mode, only the checks that need no expectation
  localparam int X_DONE     = 0;
  localparam int X_OUTSIDE  = 1;           // target outside the bank, restart then cal_fail
  localparam int X_DEAD     = 2;           // no oscillation, cal_fail within the time-outs
  localparam int X_OVERTHR  = 3;           // best error over the threshold, restart then cal_fail
  localparam int X_OVERRIDE = 4;           // band override, cal_done without a search

  // scenarios run beside the search
  localparam int SC_NONE     = 0;
  localparam int SC_OVERRIDE = 1;
  localparam int SC_WRITES   = 2;          // DR-27
  localparam int SC_LOCKLOSS = 3;

  // ---- DUT
  logic        clk = 1'b0, rst_n = 1'b0, cnt_clk = 1'b0, amp_hi = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0, reg_rdata;
  logic        bias_en, amp_en, hold, cal_done, cal_fail, locked, lol;
  logic [5:0]  band;
  logic [3:0]  tail;
  logic [2:0]  icp;

  herzlock_ctrl #(.SETTLE_CYC(SETTLE_CYC), .IDLE(IDLE), .TAIL_SETTLE(TAIL_SETTLE),
                  .COARSE_LIFT(COARSE_LIFT)) dut (
    .clk, .rst_n, .cnt_clk, .amp_hi, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .amp_en, .hold, .band, .tail, .icp, .cal_done, .cal_fail, .locked, .lol
  );

  // ---- CLOCK
  initial begin
    #(CLK_PHASE);
    forever #(T_CLK / 2.0) clk = ~clk;
  end

  // ---- OSCILLATOR
  // f(code) from the table while hold is high. T_LOCK after the release the loop pulls it to
  // 16 GHz plus `slip`, within REACH of f(code), and `osc_dead` stops it.
  real        ftab [0:63];                 // GHz, -1 for a code a partial table lacks
  int         tbl_gen = 0;
  bit         partial = 1'b0;
  logic [5:0] band_osc;
  logic       osc_on = 1'b0;
  logic       loop_on = 1'b0;
  logic       osc_dead = 1'b0;
  real        slip = 0.0;                  // GHz
  int         slip_gen = 0;

  always @(band) band_osc <= #(OSC_SETTLE) band;

  always @(bias_en) begin
    if (bias_en !== 1'b1) osc_on = 1'b0;
    else begin
      #(OSC_START);
      if (bias_en === 1'b1) osc_on = 1'b1;
    end
  end

  always @(hold or cal_done) begin
    if (hold !== 1'b0 || cal_done !== 1'b1) loop_on = 1'b0;
    else begin
      #(T_LOCK);
      if (hold === 1'b0 && cal_done === 1'b1) loop_on = 1'b1;
    end
  end

  function automatic real f_osc();
    real f, f_lock;
    if (!osc_on || osc_dead || $isunknown(band_osc)) return 0.0;
    if (ftab[band_osc] < 0.0) begin
      $display("need = %0d", band_osc);
      $finish(0);
    end
    f = ftab[band_osc];
    if (loop_on && f > 0.0) begin
      f_lock = F_TARGET + slip;
      if (f_lock > f + REACH)      f = f + REACH;
      else if (f_lock < f - REACH) f = f - REACH;
      else                         f = f_lock;
    end
    return f;
  endfunction

  real f_now = 0.0, f_next;
  int  f_gen = 0;                          // bumps on every change of f_now
  always begin
    f_next = f_osc();
    if (f_next != f_now) f_gen++;
    f_now = f_next;
    if (f_now <= 0.0) @(band_osc or osc_on or tbl_gen or loop_on or osc_dead or slip_gen);
    else #(64.0 / f_now) cnt_clk = ~cnt_clk;   // half period of f/128, ns
  end

  // ---- PEAK DETECTOR
  // The swing goes as the tail's units and f^2: over the trip at 16 GHz from tail code 7 up, at
  // band 0 (about 18.2 GHz) from code 5 up. It follows a change 5 ns later, and its output is
  // low while amp_en is low.
  function automatic bit over_trip(input int x, input real f);
    return f > 0.0 && (U_FIXED + U_LSB * x) * (f / F_TARGET) * (f / F_TARGET) >= U_TRIP;
  endfunction

  always @(tail or f_gen or amp_en) amp_hi <= #(5.0) amp_en === 1'b1 && over_trip(tail, f_now);

  // The trim's rule at f: from 15 down while over the trip, the last code over it kept (15 when
  // none is, 0 when all are), and the time its decisions take.
  function automatic int kept_tail(input real f);
    int x;
    x = 15;
    while (x > 0 && over_trip(x, f)) x--;
    if (over_trip(x, f)) return x;
    return x == 15 ? 15 : x + 1;
  endfunction

  // the search's tail, COARSE_LIFT codes above the coarse trim's at band 0 and at most 15
  function automatic int lifted_tail();
    int x;
    x = kept_tail(ftab[0]) + COARSE_LIFT;
    return x > 15 ? 15 : x;
  endfunction

  function automatic real trim_us(input real f);
    int kept, steps;
    kept  = kept_tail(f);
    steps = (kept == 15 && !over_trip(15, f)) ? 1 : (kept == 0 && over_trip(0, f)) ? 16 : 17 - kept;
    return steps * TAIL_SETTLE * T_CLK / 1000.0;
  endfunction

  // ---- TABLE READER
  // Loop variables are declared apart, because a declaration with an initialiser inside this
  // loop crashes vvp 13.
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

  // ---- REGISTER PORT
  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = a;
    reg_wdata = d;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [15:0] d);
    @(negedge clk);
    reg_addr = a;
    @(negedge clk);
    d = reg_rdata;
  endtask

  // register contents as written (applied at the clock edge that takes the write)
  typedef struct packed {
    logic [5:0]  band_code;
    logic        band_ovr;
    logic [3:0]  tail_code;
    logic        tail_ovr;
    logic [2:0]  icp;
    logic [15:0] p;
    logic [7:0]  thr;
    logic [7:0]  tol;
    logic [3:0]  k;
  } shadow_t;
  shadow_t sh, sh_prev;

  function automatic shadow_t shadow_reset();
    shadow_t s;
    s.band_code = 6'd0;
    s.band_ovr  = 1'b0;
    s.tail_code = 4'd15;
    s.tail_ovr  = 1'b0;
    s.icp       = 3'd3;
    s.p         = 16'(P0);
    s.thr       = 8'd4;
    s.tol       = 8'd2;
    s.k         = 4'd4;
    return s;
  endfunction

  // ---- REFERENCE MODEL AND WINDOW MONITOR (DR-20)
  // The search model latches P and THR when hold rises and follows the search's rules: keep the
  // trial bit when M > P, best = least |M - P| with the lower code on a tie, after the 7th window
  // done when best <= THR, else one restart, else fail. The lock model latches P, tolerance and
  // K at each window's start. Both take M from the DUT, and the count itself is checked against f.
  bit          monitoring = 1'b0;
  bit          quiet = 1'b0;
  int          n_win, n_lock, n_lock_starts, n_search_starts, n_timeouts;
  int          n_win_bad, n_hold_bad, n_unknown, m_exact, n_exact, n_model_bad, n_amp_bad;
  int          last_m;
  bit          last_timeout;
  bit          hold_seen;
  // search model
  int          ms_p, ms_thr, ms_code, ms_k, ms_win, ms_expect, ms_best_code, ms_best_err;
  int          ms_outcome;                 // 0 running, 1 done, 2 fail
  bit          ms_restarted, ms_override;
  bit          check_best;
  int          exp_best_code, exp_best_err;
  // lock model
  int          lw_p, lw_tol, lw_k, ml_run;
  bit          ml_locked, ml_lol, lock_bad_seen;
  // check window: P and THR taken at its start, the searched code at the fine trim's kept tail
  int          n_check, n_check_miss, chk_p, chk_thr;
  int          search_tail;                // tail at the search's first start
  // window in flight
  real         win_f;
  int          win_gen, win_p;
  bit          win_search, win_check;

  function automatic void model_disagrees(input string what);
    n_model_bad++;
    if (!quiet) $display("  model: %s (t = %.3f us)", what, $realtime / 1000.0);
  endfunction

  function automatic void model_search_begin();
    ms_code      = 0;
    ms_k         = 5;
    ms_win       = 0;
    ms_best_code = 0;
    ms_best_err  = 1 << 30;
    ms_expect    = 32;
  endfunction

  function automatic void model_reset();
    hold_seen     = 1'b0;
    ms_outcome    = 0;
    ms_restarted  = 1'b0;
    ms_override   = 1'b0;
    ms_p          = P0;
    ms_thr        = 4;
    model_search_begin();
    check_best    = 1'b0;
    ml_run        = 0;
    ml_locked     = 1'b0;
    ml_lol        = 1'b0;
    lock_bad_seen = 1'b0;
    lw_p          = P0;
    lw_tol        = 2;
    lw_k          = 4;
    win_p         = P0;
    win_search    = 1'b0;
    win_check     = 1'b0;
    chk_p         = P0;
    chk_thr       = 4;
    search_tail   = -1;
    win_f         = 0.0;
    win_gen       = 0;
  endfunction

  function automatic void model_search_window(input int mm);
    int  err;
    bit  above;
    if (ms_override || ms_outcome != 0) begin
      model_disagrees("a search window after the search ended or with the override on");
      return;
    end
    if (band != 6'(ms_expect))
      model_disagrees($sformatf("trial code %0d, model %0d", band, ms_expect));
    above = mm > ms_p;
    err   = above ? mm - ms_p : ms_p - mm;
    if (err < ms_best_err || (err == ms_best_err && ms_expect < ms_best_code)) begin
      ms_best_err  = err;
      ms_best_code = ms_expect;
    end
    check_best    = 1'b1;
    exp_best_code = ms_best_code;
    exp_best_err  = ms_best_err;
    if (ms_win < 6) begin
      if (above) ms_code = ms_expect;
      if (ms_k == 0) ms_expect = ms_code;
      else begin
        ms_k--;
        ms_expect = ms_code | (1 << ms_k);
      end
      ms_win++;
    end else if (ms_best_err <= ms_thr) begin
      ms_outcome = 1;
    end else if (!ms_restarted) begin
      ms_restarted = 1'b1;
      model_search_begin();
    end else begin
      ms_outcome = 2;
    end
  endfunction

  function automatic void model_lock_window(input int mm);
    int err;
    err = mm > lw_p ? mm - lw_p : lw_p - mm;
    if (err <= lw_tol) begin
      if (ml_run < 15) ml_run++;
      if (ml_run >= (lw_k == 0 ? 1 : lw_k)) ml_locked = 1'b1;
    end else begin
      ml_run = 0;
      if (ml_locked) ml_lol = 1'b1;
      ml_locked = 1'b0;
    end
    lock_bad_seen = 1'b0;
  endfunction

  always @(posedge clk) begin
    if (monitoring) begin
      if ($isunknown({bias_en, amp_en, hold, band, icp, cal_done, cal_fail, locked, lol, reg_rdata}))
        n_unknown++;

      // Peak detector: on at every trim decision, off from the check window on, in lock, on
      // cal_fail and with the tail override.
      if (dut.u_seq.state == dut.u_seq.Q_TRIM && amp_en !== 1'b1) begin
        n_amp_bad++;
        if (!quiet) $display("  amp_en low in a trim (t = %.3f us)", $realtime / 1000.0);
      end
      if (amp_en !== 1'b0 && (dut.u_search.checking || dut.check_start || dut.u_seq.rerun || cal_done ||
                              cal_fail || locked || dut.u_seq.tail_fixed)) begin
        n_amp_bad++;
        if (!quiet) $display("  amp_en high after the fine trim (t = %.3f us)", $realtime / 1000.0);
      end

      // Search start. band_search takes P and THR at this edge and seq took the override at the
      // last one (hold is already high from the bias's rise).
      if ((dut.search_start || dut.u_seq.fixed) && !hold_seen) begin
        hold_seen   = 1'b1;
        if (dut.search_start && !sh_prev.tail_ovr) begin
          search_tail = tail;
          if (tail != 4'(lifted_tail()))
            model_disagrees($sformatf("search started at tail %0d, the coarse trim at band 0 keeps %0d, so the search runs at %0d",
                                      tail, kept_tail(ftab[0]), lifted_tail()));
        end
        ms_p        = sh.p;
        ms_thr      = sh.thr;
        ms_override = sh_prev.band_ovr;
        if (ms_override) begin
          ms_outcome   = 1;
          ms_best_code = sh_prev.band_code;
        end
      end

      if (check_best) begin
        check_best = 1'b0;
        if (dut.u_search.best_code != 6'(exp_best_code) || dut.u_search.best_err != 16'(exp_best_err))
          model_disagrees($sformatf("best code %0d error %0d, model %0d error %0d",
                                    dut.u_search.best_code, dut.u_search.best_err,
                                    exp_best_code, exp_best_err));
      end

      // lock flags agree with the model outside the edge that judges a window
      if (!dut.fc_done && !lock_bad_seen && (locked !== ml_locked || lol !== ml_lol)) begin
        lock_bad_seen = 1'b1;
        model_disagrees($sformatf("locked %b lol %b, model %b %b", locked, lol, ml_locked, ml_lol));
      end

      // Check start, taken by band_search at the next edge as the search's start is.
      if (dut.check_start) begin
        chk_p   = sh.p;
        chk_thr = sh.thr;
      end

      // Window start. freq_count takes its start at this edge and lock_detect latched at the last.
      if (dut.fc_start) begin
        win_f      = f_now;
        win_gen    = f_gen;
        win_check  = dut.u_search.checking;
        win_search = hold && !win_check;
        if (win_check) begin
          win_p = chk_p;
          if (band != 6'(ms_best_code) || tail != 4'(kept_tail(ftab[ms_best_code])))
            model_disagrees($sformatf("check window on band %0d tail %0d, model %0d tail %0d", band, tail,
                                      ms_best_code, kept_tail(ftab[ms_best_code])));
        end else if (hold) begin
          n_search_starts++;
          win_p = ms_p;
        end else begin
          n_lock_starts++;
          lw_p   = sh_prev.p;
          lw_tol = sh_prev.tol;
          lw_k   = sh_prev.k;
          win_p  = lw_p;
        end
      end

      if (dut.fc_done) begin
        real x;
        int  mm;
        mm           = dut.fc_m;
        last_m       = mm;
        last_timeout = dut.fc_timeout;
        if (dut.fc_timeout) n_timeouts++;
        if (win_check) begin
          n_check++;
          if ((mm > chk_p ? mm - chk_p : chk_p - mm) > chk_thr) n_check_miss++;
        end else if (win_search) begin
          n_win++;
          if (!hold) n_hold_bad++;
          model_search_window(mm);
        end else begin
          n_lock++;
          model_lock_window(mm);
        end
        // the count against f, when f held still over the window
        if (win_gen == f_gen) begin
          x = win_p * win_f / F_TARGET;
          if (win_f == 0.0 ? (mm != 0 || !dut.fc_timeout)
                           : (real'(mm) < $floor(x) || real'(mm) > $ceil(x) || dut.fc_timeout)) begin
            n_win_bad++;
            if (!quiet)
              $display("  window %0d: code %0d f = %.6f GHz P = %0d: M = %0d, expected %.3f (timeout %0b)",
                       n_win + n_lock, band, win_f, win_p, mm, x, dut.fc_timeout);
          end
          if (win_f == F_TARGET && win_search) begin   // M = P at exactly 16.000 GHz (DR-9)
            n_exact++;
            if (mm != win_p) m_exact = mm;
          end
        end
      end
    end

    sh_prev = sh;
    if (reg_we === 1'b1)
      case (reg_addr)
        A_BAND: begin
          sh.band_code = reg_wdata[5:0];
          sh.band_ovr  = reg_wdata[8];
        end
        A_TAIL: begin
          sh.tail_code = reg_wdata[3:0];
          sh.tail_ovr  = reg_wdata[8];
        end
        A_ICP:  sh.icp = reg_wdata[2:0];
        A_P:    sh.p   = reg_wdata;
        A_THR:  sh.thr = reg_wdata[7:0];
        A_LOCK: begin
          sh.tol = reg_wdata[7:0];
          sh.k   = reg_wdata[11:8];
        end
        default: ;
      endcase
  end

  // ---- WAITS
  // Each wait is bounded and returns ok = 0 when the limit passed first.
  task automatic wait_lock_windows(input int n, input real limit_us, output bit ok);
    int  target;
    real t_end;
    target = n_lock + n;
    t_end  = $realtime + 1000.0 * limit_us;
    while (n_lock < target && $realtime < t_end) @(posedge clk);
    ok = (n_lock >= target);
  endtask

  task automatic wait_lock_start(input real limit_us, output bit ok);
    int  target;
    real t_end;
    target = n_lock_starts + 1;
    t_end  = $realtime + 1000.0 * limit_us;
    while (n_lock_starts < target && $realtime < t_end) @(posedge clk);
    ok = (n_lock_starts >= target);
  endtask

  task automatic wait_locked(input int max_windows, output bit ok);
    int target;
    target = n_lock + max_windows;
    ok = 1'b1;
    while (!locked && ok) begin
      @(posedge clk);
      if (n_lock >= target) ok = 1'b0;
    end
  endtask

  // ---- SCENARIOS AFTER CAL_DONE
  int failures = 0, unreachable_flagged = 0, reset_unknowns = 0;

  // a window of P = 2048 with its time-out lasts < 4200 cycles
  localparam real LIMIT_WIN_US = 4200.0 * T_CLK / 1000.0;

  task automatic lock_writes(inout int nfail, inout string why);
    bit ok, all_ok;
    all_ok = 1'b1;
    // P = 512 since mid-search, lock at that P
    wait_locked(8, ok);
    if (!ok) begin nfail++; why = {why, " no-lock"}; end
    // P to 2048 in a window of 512, then back to 1024 late in a window of 2048 (DR-27)
    wait_lock_start(LIMIT_WIN_US, ok);
    all_ok &= ok;
    repeat (200) @(posedge clk);
    reg_write(A_P, 16'd2048);
    wait_lock_start(LIMIT_WIN_US, ok);
    all_ok &= ok;
    repeat (1500) @(posedge clk);
    reg_write(A_P, 16'd1024);
    wait_lock_windows(3, 3 * LIMIT_WIN_US, ok);
    all_ok &= ok;
    if (!locked || lol) begin nfail++; why = {why, " lock-lost-on-P-write"}; end
    // the loop slips by 1.5 counts, inside a tolerance of 2
    slip = 1.5 * COUNT_GHZ;
    slip_gen++;
    wait_lock_windows(3, 3 * LIMIT_WIN_US, ok);
    all_ok &= ok;
    if (!locked || lol) begin nfail++; why = {why, " slip-judged-outside"}; end
    // tolerance to 0 in a window, judged at 2 in that window and at 0 in the next
    wait_lock_start(LIMIT_WIN_US, ok);
    all_ok &= ok;
    repeat (300) @(posedge clk);
    reg_write(A_LOCK, 16'h0400);
    wait_lock_windows(1, LIMIT_WIN_US, ok);
    all_ok &= ok;
    @(posedge clk);
    if (!locked || lol) begin nfail++; why = {why, " live-tolerance"}; end
    wait_lock_windows(1, LIMIT_WIN_US, ok);
    all_ok &= ok;
    @(posedge clk);
    if (locked || !lol) begin nfail++; why = {why, " no-lol"}; end
    // back within tolerance, locked again while lol stays
    reg_write(A_LOCK, 16'h0402);
    slip = 0.0;
    slip_gen++;
    wait_lock_windows(6, 6 * LIMIT_WIN_US, ok);
    all_ok &= ok;
    if (!locked || !lol) begin nfail++; why = {why, " relock-or-lol-not-sticky"}; end
    if (!all_ok) begin nfail++; why = {why, " lock-watch-stalled"}; end
  endtask

  task automatic lock_loss(inout int nfail, inout string why);
    bit ok, all_ok;
    all_ok = 1'b1;
    wait_locked(8, ok);
    if (!ok) begin nfail++; why = {why, " no-lock"}; end
    // stop the oscillator while the count's handshake is under way
    @(posedge clk);
    while (!dut.fc_done) @(posedge clk);
    osc_dead = 1'b1;
    wait_lock_windows(3, 3 * LIMIT_WIN_US, ok);
    all_ok &= ok;
    @(posedge clk);
    if (locked || !lol || !last_timeout || last_m != 0) begin
      nfail++;
      why = {why, " dead-oscillator-not-flagged"};
    end
    osc_dead = 1'b0;
    wait_lock_windows(7, 7 * LIMIT_WIN_US, ok);
    all_ok &= ok;
    if (!locked || !lol) begin nfail++; why = {why, " relock-or-lol-not-sticky"}; end
    if (!all_ok) begin nfail++; why = {why, " lock-watch-stalled"}; end
  endtask

  task automatic lock_plain(input int windows, inout int nfail, inout string why);
    bit ok;
    wait_lock_windows(windows, windows * LIMIT_WIN_US, ok);
    if (!ok) begin nfail++; why = {why, " lock-watch-stalled"}; end
    if (!locked || lol) begin nfail++; why = {why, " no-lock"}; end
  endtask

  // ---- ONE CASE
  // the code of least |f - 16 GHz| in the table, the lower one on a tie as the search takes it
  function automatic int ideal_code();
    int best = -1;
    for (int c = 0; c < 64; c++)
      if (ftab[c] >= 0.0 && (best < 0 || $abs(ftab[c] - F_TARGET) < $abs(ftab[best] - F_TARGET)))
        best = c;
    return best;
  endfunction

  // every register reads back as written, STATUS and COUNT match the outputs
  task automatic check_registers(inout int nfail, inout string why);
    logic [15:0] d, want;
    logic [15:0] st;
    int          bad;
    bad = 0;
    reg_read(A_BAND, d);
    if (d !== {7'd0, sh.band_ovr, 2'd0, sh.band_code}) bad++;
    reg_read(A_ICP, d);
    if (d !== {13'd0, sh.icp} || icp !== sh.icp) bad++;
    reg_read(A_P, d);
    if (d !== sh.p) bad++;
    reg_read(A_THR, d);
    if (d !== {8'd0, sh.thr}) bad++;
    reg_read(A_LOCK, d);
    if (d !== {4'd0, sh.k, sh.tol}) bad++;
    reg_read(A_TAIL, d);
    if (d !== {tail, 3'd0, sh.tail_ovr, 4'd0, sh.tail_code}) bad++;
    reg_read(4'd15, d);
    if (d !== 16'd0) bad++;
    // STATUS and COUNT as the outputs stood when the read was taken
    @(negedge clk);
    reg_addr = A_STATUS;
    want = {2'd0, band, 1'b0, dut.fc_timeout, dut.s_busy, lol, locked, dut.s_restarted,
            cal_fail, cal_done};
    @(negedge clk);
    st = reg_rdata;
    if (st !== want || st[5] !== 1'b0 || st[2] !== ms_restarted) bad++;
    @(negedge clk);
    reg_addr = A_COUNT;
    want = dut.fc_m;
    @(negedge clk);
    if (reg_rdata !== want || int'(reg_rdata) != last_m) bad++;
    if (bad != 0) begin
      nfail++;
      why = {why, " registers"};
    end
  endtask

  task automatic run_case(input string name, input string fn, input int expect_out,
                          input int want_code, input bit want_exact, input int scenario,
                          input int lock_windows, output int code, output bit failed_flag);
    real   t_rel, t_hold, t_end, t_search, t_total, tmax, t_extra, t_check_min, t_check_max;
    real   t_coarse, t_fine;
    int    fine;
    int    ideal, nfail, restarts;
    bit    ok, wrote;
    string why;
    load_table(fn);
    nfail = 0;
    why   = "";

    // reset between clk edges, outputs known at once
    rst_n    = 1'b0;
    osc_dead = 1'b0;
    slip     = 0.0;
    slip_gen++;
    #(37.123);
    if ($isunknown({bias_en, amp_en, hold, band, icp, cal_done, cal_fail, locked, lol, reg_rdata})) begin
      reset_unknowns++;
      nfail++;
      why = {why, " unknown-after-reset"};
    end
    if (bias_en || amp_en || hold || cal_done || cal_fail || locked || lol) begin
      nfail++;
      why = {why, " reset-state"};
    end
    n_win = 0; n_lock = 0; n_lock_starts = 0; n_search_starts = 0; n_timeouts = 0;
    n_check = 0; n_check_miss = 0;
    n_win_bad = 0; n_hold_bad = 0; n_unknown = 0; n_model_bad = 0; n_amp_bad = 0; m_exact = P0; n_exact = 0;
    last_m = 0; last_timeout = 1'b0;
    sh = shadow_reset();
    sh_prev = sh;
    model_reset();
    #(3.0 * T_CLK);
    rst_n = 1'b1;
    t_rel = $realtime;
    monitoring = 1'b1;

    if (scenario == SC_OVERRIDE) begin
      repeat (50) @(posedge clk);
      reg_write(A_BAND, 16'h0100 | 16'(want_code));
    end

    tmax   = t_rel + 1000.0 * (T_DEAD_MAX + 5.0);
    t_hold = -1.0;
    wrote  = 1'b0;
    while (!(cal_done || cal_fail) && $realtime < tmax) begin
      @(posedge clk);
      if (hold && !bias_en) begin nfail++; why = {why, " hold-before-bias"}; end
      // the search's time runs from its first start, while hold rises earlier with the bias
      if (dut.search_start && t_hold < 0.0) t_hold = $realtime;
      // P and THR written 300 cycles into the third window of the search (DR-27)
      if (scenario == SC_WRITES && !wrote && n_search_starts == 3 && n_win == 2) begin
        wrote = 1'b1;
        repeat (300) @(posedge clk);
        reg_write(A_P, 16'd512);
        repeat (5) @(posedge clk);
        reg_write(A_THR, 16'd3);
      end
    end
    if (!(cal_done || cal_fail))
      $fatal(1, "case %s: neither cal_done nor cal_fail %.1f us after reset", name,
             ($realtime - t_rel) / 1000.0);
    t_end = $realtime;
    repeat (4) @(posedge clk);
    t_total   = (t_end - t_rel) / 1000.0;
    t_search  = (t_end - t_hold) / 1000.0;
    restarts  = dut.s_restarted;
    ideal     = ideal_code();
    code      = band;
    failed_flag = cal_fail;
    fine      = kept_tail(ftab[code]);
    t_coarse  = trim_us(ftab[0]);
    t_fine    = trim_us(ftab[code]);

    // checks that need no expectation
    if (cal_done && cal_fail) begin nfail++; why = {why, " both-flags"}; end
    if (n_win_bad != 0) begin nfail++; why = {why, " count-error"}; end
    if (n_hold_bad != 0) begin nfail++; why = {why, " window-without-hold"}; end
    if (icp !== 3'd3) begin nfail++; why = {why, " icp"}; end
    if (lock_windows == 0 && scenario == SC_NONE && (locked || lol)) begin
      nfail++;
      why = {why, " early-lock-flags"};
    end
    if (cal_done && hold) begin nfail++; why = {why, " hold-not-released"}; end
    if (cal_fail && !hold) begin nfail++; why = {why, " hold-released-on-fail"}; end
    // the search's outcome against the reference model
    if (ms_outcome == 0) model_disagrees("search still running in the model");
    if (ms_outcome == 1 && !(cal_done && !cal_fail)) model_disagrees("cal_done expected");
    if (ms_outcome == 2 && !(cal_fail && !cal_done)) model_disagrees("cal_fail expected");
    if (ms_outcome != 0 && code != ms_best_code)
      model_disagrees($sformatf("band %0d, model %0d", code, ms_best_code));
    if (restarts != int'(ms_restarted)) model_disagrees("restart");
    // the chosen code, least |f - 16 GHz| or within one count of it (not for a dead oscillator)
    if (expect_out != X_DEAD && ideal >= 0 && ftab[code] > 0.0 &&
        $abs(ftab[code] - F_TARGET) > $abs(ftab[ideal] - F_TARGET) + COUNT_GHZ) begin
      nfail++;
      why = {why, " code"};
    end
    if (want_code >= 0 && code != want_code) begin nfail++; why = {why, " not-the-case's-code"}; end
    if (want_exact && (n_exact == 0 || m_exact != P0)) begin nfail++; why = {why, " M!=P-at-16GHz"}; end

    // checks against the expected outcome
    case (expect_out)
      X_DONE: begin
        // a window that timed out (oscillator not started at that code) lasts 2P, not P
        t_extra = n_timeouts * P0 * T_CLK / 1000.0;
        // the check window runs with P of its own start
        t_check_min = (IDLE + chk_p) * T_CLK / 1000.0;
        t_check_max = (IDLE + chk_p + 24) * T_CLK / 1000.0;
        if (!cal_done) begin nfail++; why = {why, " no-cal_done"}; end
        if (n_win != 7 || restarts != 0) begin nfail++; why = {why, " restart-or-windows"}; end
        if (n_check != 1 || n_check_miss != 0 || tail != 4'(fine) || search_tail != lifted_tail()) begin
          nfail++;
          why = {why, " trim-or-check"};
        end
        if (t_search < T_SEARCH_MIN + t_fine + t_check_min + t_extra ||
            t_search > T_SEARCH_MAX + t_fine + t_check_max + t_extra ||
            t_total > T_START + t_coarse + T_SEARCH_MAX + t_fine + t_check_max + t_extra + 0.1) begin
          nfail++;
          why = {why, " time"};
        end
      end
      X_OUTSIDE, X_OVERTHR: begin
        if (!cal_fail) begin nfail++; why = {why, " no-cal_fail"}; end
        else if (expect_out == X_OUTSIDE) unreachable_flagged++;
        if (restarts != 1 || n_win != 14) begin nfail++; why = {why, " restart-or-windows"}; end
        if (n_check != 0 || tail != 4'(lifted_tail())) begin nfail++; why = {why, " trim-or-check"}; end
      end
      X_DEAD: begin
        if (!cal_fail) begin nfail++; why = {why, " no-cal_fail"}; end
        if (n_win != 14) begin nfail++; why = {why, " fail-windows"}; end
        if (n_check != 0 || tail != 4'd15) begin nfail++; why = {why, " trim-or-check"}; end
        if (t_total > T_DEAD_MAX) begin nfail++; why = {why, " timeout-too-long"}; end
      end
      X_OVERRIDE: begin
        if (!cal_done || n_win != 0 || restarts != 0) begin nfail++; why = {why, " override"}; end
        if (n_check != 1 || tail != 4'(fine) || search_tail >= 0) begin nfail++; why = {why, " trim-or-check"}; end
        if (t_total > T_START + t_fine + T_CHECK_MAX + (IDLE + 16) * T_CLK / 1000.0) begin
          nfail++;
          why = {why, " time"};
        end
      end
      default: ;
    endcase

    // lock watch
    if (cal_done) begin
      case (scenario)
        SC_WRITES:   lock_writes(nfail, why);
        SC_LOCKLOSS: lock_loss(nfail, why);
        SC_OVERRIDE: begin
          lock_plain(lock_windows, nfail, why);
          reg_write(A_BAND, 16'h0100 | 16'd10);   // taken at the next reset only
          wait_lock_windows(1, LIMIT_WIN_US, ok);
          if (band != 6'(want_code) || !locked) begin nfail++; why = {why, " override-not-latched"}; end
        end
        default: if (lock_windows > 0) lock_plain(lock_windows, nfail, why);
      endcase
    end

    check_registers(nfail, why);
    monitoring = 1'b0;
    if (n_unknown != 0) begin nfail++; why = {why, " unknown-outputs"}; end
    if (n_amp_bad != 0) begin nfail++; why = {why, " amp_en"}; end
    if (n_model_bad != 0) begin nfail += n_model_bad; why = {why, " model"}; end

    failures += nfail;
    if (!quiet)
      $display("case %-8s %s code = %0d (ideal %0d, %.4f GHz) windows = %0d restarts = %0d search tail = %0d tail = %0d checks = %0d t = %.3f us (search %.3f us) lock windows = %0d locked = %0b lol = %0b : %s%s",
               name, cal_done ? "cal_done" : "cal_fail", code, ideal, ftab[code], n_win, restarts,
               search_tail, tail, n_check, t_total, t_search, n_lock, locked, lol, nfail == 0 ? "pass" : "FAIL", why);
  endtask

  // ---- MAIN
  initial begin
    string table_fn, dir;
    int    code;
    bit    fl;
    quiet   = $test$plusargs("quiet");
    partial = $test$plusargs("partial");
    if ($value$plusargs("table=%s", table_fn)) begin
      run_case("table", table_fn, X_ANY, -1, 1'b0, SC_NONE, 0, code, fl);
      $display("failures = %0d", failures);
      $display("code = %0d", code);
      $display("cal_fail = %0d", fl);
    end else begin
      if (!$value$plusargs("cases=%s", dir)) dir = "tests/cases";
      run_case("typical",  {dir, "/band_typical.txt"}, X_DONE,     -1, 1'b0, SC_NONE,     6, code, fl);
      run_case("exact",    {dir, "/band_exact.txt"},   X_DONE,     36, 1'b1, SC_NONE,     6, code, fl);
      run_case("lowside",  {dir, "/band_lowside.txt"}, X_DONE,     -1, 1'b0, SC_NONE,     0, code, fl);
      run_case("top",      {dir, "/band_top.txt"},     X_DONE,      0, 1'b0, SC_NONE,     0, code, fl);
      run_case("bottom",   {dir, "/band_bottom.txt"},  X_DONE,     63, 1'b0, SC_NONE,     0, code, fl);
      run_case("deadtop",  {dir, "/band_deadtop.txt"}, X_DONE,     -1, 1'b0, SC_NONE,     0, code, fl);
      run_case("above",    {dir, "/band_above.txt"},   X_OUTSIDE,   0, 1'b0, SC_NONE,     0, code, fl);
      run_case("below",    {dir, "/band_below.txt"},   X_OUTSIDE,  63, 1'b0, SC_NONE,     0, code, fl);
      run_case("dead",     {dir, "/band_dead.txt"},    X_DEAD,     -1, 1'b0, SC_NONE,     0, code, fl);
      run_case("tie",      {dir, "/band_tie.txt"},     X_DONE,     30, 1'b0, SC_NONE,     0, code, fl);
      run_case("atthr",    {dir, "/band_atthr.txt"},   X_DONE,     31, 1'b0, SC_NONE,     0, code, fl);
      run_case("overthr",  {dir, "/band_overthr.txt"}, X_OVERTHR,  31, 1'b0, SC_NONE,     0, code, fl);
      run_case("override", {dir, "/band_exact.txt"},   X_OVERRIDE, 36, 1'b0, SC_OVERRIDE, 6, code, fl);
      run_case("writes",   {dir, "/band_atthr.txt"},   X_DONE,     31, 1'b0, SC_WRITES,   0, code, fl);
      run_case("lockloss", {dir, "/band_exact.txt"},   X_DONE,     36, 1'b0, SC_LOCKLOSS, 0, code, fl);
      $display("failures = %0d", failures);
      $display("unreachable_flagged = %0d", unreachable_flagged);
      $display("reset_unknowns = %0d", reset_unknowns);
    end
    $finish(0);               // no closing note, so code and cal_fail stay the last lines
  end

endmodule
