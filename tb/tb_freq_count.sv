`timescale 1ns / 1fs

module tb_freq_count;

  localparam int  PW    = 16;
  localparam real T_CLK = 8.0;
  localparam int  N_WIN = 600;

  logic          clk = 1'b0, rst_n = 1'b0, cnt_clk = 1'b0;
  logic [PW-1:0] p = 16'd64;
  logic          start = 1'b0;
  logic          ready, done, timeout;
  logic [PW-1:0] m;

  freq_count #(.PW(PW)) dut (.clk, .rst_n, .cnt_clk, .p, .start, .ready, .done, .m, .timeout);

  // ---- CLOCK
  always #(T_CLK / 2.0) clk = ~clk;

  // ---- OSCILLATOR
  bit  alive = 1'b1;
  real f_mhz = 125.0;
  int  osc_gen = 0;                        // bumps on every change of alive or f_mhz

  always begin
    if (!alive) @(alive);
    else #(500.0 / f_mhz) cnt_clk = ~cnt_clk;
  end

  task automatic set_osc(input bit a, input real f);
    if (a != alive || f != f_mhz) osc_gen++;
    alive = a;
    f_mhz = f;
  endtask

  // ---- WINDOW LENGTH
  int win_cycles;
  always @(posedge clk) if (dut.win) win_cycles++;

  // ---- WINDOWS
  int failures = 0, n_timeouts = 0, seed = 1;

  function automatic int urand(input int lo, input int hi);
    return lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("  %s (t = %.3f us)", what, $realtime / 1000.0);
  endtask

  initial begin
    int  pw, kind, at, limit, gen0, gen_done, cyc;
    bit  dead_throughout, prev_timeout;
    real x, f;
    void'($value$plusargs("seed=%d", seed));
    #(3.3 * T_CLK);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    gen_done     = osc_gen;
    prev_timeout = 1'b0;

    for (int w = 0; w < N_WIN; w++) begin
      pw   = (w % 50 == 7) ? urand(0, 3) : urand(16, 300);
      kind = urand(0, 19);
      f    = 110.0 + 30.0 * urand(0, 1000) / 1000.0;
      if (kind < 10)      set_osc(1'b1, f);         // alive throughout
      else if (kind < 13) set_osc(1'b0, f_mhz);     // dead throughout
      else if (kind < 17) set_osc(1'b1, f);         // dies during the window or handshake
      else                set_osc(1'b0, f);         // starts during the window
      at = urand(0, pw + 12);

      cyc = 0;
      while (!ready && cyc < 2000) begin
        @(negedge clk);
        cyc++;
      end
      if (!ready) begin
        fail($sformatf("window %0d: not ready 2000 cycles after the last done", w));
        break;
      end
      @(negedge clk);
      p          = 16'(pw);
      start      = 1'b1;
      gen0       = osc_gen;
      dead_throughout = !alive;
      @(negedge clk);
      start      = 1'b0;
      win_cycles = 0;

      // p changes halfway, the oscillator's event at `at`
      cyc = 0;
      limit = 2 * pw + 8;
      while (!done && cyc <= limit) begin
        if (cyc == pw / 2) p = 16'(urand(0, 600));
        if (cyc == at && kind >= 13) begin
          set_osc(kind < 17 ? 1'b0 : 1'b1, f_mhz);
          if (kind >= 17) dead_throughout = 1'b0;
        end
        @(posedge clk);
        #(0.1);
        cyc++;
      end

      if (!done) begin                     // hung, nothing further to check
        fail($sformatf("window %0d: no done within 2p + 8 = %0d cycles (p = %0d)", w, limit, pw));
        break;
      end
      if (timeout) n_timeouts++;
      if (win_cycles != (pw == 0 ? 1 : pw) && !(win_cycles == 0 && timeout))
        fail($sformatf("window %0d: open %0d cycles, p = %0d", w, win_cycles, pw));
      x = pw * T_CLK * f_mhz / 1000.0;
      if (osc_gen == gen0 && alive && pw >= 16 && !prev_timeout && gen0 == gen_done) begin
        if (timeout || real'(m) < $floor(x) || real'(m) > $ceil(x))
          fail($sformatf("window %0d: m = %0d timeout %0b, expected %.3f (p = %0d, %.3f MHz)",
                         w, m, timeout, x, pw, f_mhz));
      end else if (!timeout && real'(m) > $ceil(x) + 0.5) begin
        fail($sformatf("window %0d: m = %0d, more than the window's %.3f edges (p = %0d, %.3f MHz)",
                       w, m, x, pw, f_mhz));
      end
      if (dead_throughout && osc_gen == gen0 && (m != 0 || !timeout))
        fail($sformatf("window %0d: cnt_clk dead, m = %0d timeout %0b", w, m, timeout));
      gen_done     = osc_gen;
      prev_timeout = timeout;
    end

    $display("failures = %0d", failures);
    $display("windows = %0d", N_WIN);
    $display("timeouts = %0d", n_timeouts);
    $finish(0);
  end

endmodule
