`timescale 1ns / 1fs

module tb_reset;

  localparam real T_CLK = 8.0;

  logic        clk = 1'bx, rst_n = 1'bx, cnt_clk = 1'bx, amp_hi = 1'bx;
  logic        reg_we = 1'bx;
  logic [3:0]  reg_addr = 4'bx;
  logic [15:0] reg_wdata = 16'bx, reg_rdata;
  logic        bias_en, amp_en, hold, cal_done, cal_fail, locked, lol;
  logic [5:0]  band;
  logic [3:0]  tail;
  logic [2:0]  icp;

  herzlock_ctrl dut (
    .clk, .rst_n, .cnt_clk, .amp_hi, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .amp_en, .hold, .band, .tail, .icp, .cal_done, .cal_fail, .locked, .lol
  );

  // ---- CLOCK
  bit clk_run = 1'b0;
  always begin
    wait (clk_run);
    #(T_CLK / 2.0) if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // ---- OSCILLATOR
  // 18.2 GHz at code 0 down to 14.8 GHz at 63 in hold, and 16 GHz once hold is released
  bit  osc_run = 1'b0;
  real f_ghz;
  always begin
    wait (osc_run);
    f_ghz = hold === 1'b0 && cal_done === 1'b1 ? 16.0
          : $isunknown(band) ? 16.0 : 18.2 - 3.4 * band / 63.0;
    #(64.0 / f_ghz) if (osc_run) cnt_clk = (cnt_clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // ---- PEAK DETECTOR
  // over the trip from tail code 7 up once the oscillator runs and amp_en is high, changing
  // between clk edges
  bit amp_run = 1'b0;
  always @(tail or amp_run or amp_en) if (amp_run) amp_hi <= #(2.3) (amp_en === 1'b1 && tail >= 4'd7);

  // ---- MONITOR
  logic [35:0] outs, seen;
  bit          checking = 1'b0;
  assign outs = {bias_en, amp_en, hold, band, tail, icp, cal_done, cal_fail, locked, lol, reg_rdata};

  function automatic logic [35:0] unknown_bits(input logic [35:0] v);
    logic [35:0] u;
    for (int i = 0; i < 36; i++) u[i] = (v[i] !== 1'b0 && v[i] !== 1'b1);
    return u;
  endfunction

  // clk can be X while reset is asserted, so the outputs are also sampled every 1 ns.
  always @(posedge clk or negedge clk) if (checking) seen |= unknown_bits(outs);
  always #(1.0) if (checking && rst_n !== 1'b1) seen |= unknown_bits(outs);

  // ---- READS
  bit reading = 1'b0;
  always @(negedge clk) if (reading) reg_addr <= reg_addr + 1'b1;

  // ---- RESET WITH X ON THE INPUTS
  task automatic reset_with_x();
    reading   = 1'b0;
    clk_run   = 1'b0;
    osc_run   = 1'b0;
    amp_run   = 1'b0;
    #(1.3);
    rst_n     = 1'b0;
    #(0.5);
    checking  = 1'b1;
    clk       = 1'bx;
    cnt_clk   = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 4'bx;
    reg_wdata = 16'bx;
    amp_hi    = 1'bx;
    #(50.0);
    // X edges on cnt_clk, then clk running with the inputs still X
    repeat (4) begin
      #(4.0) cnt_clk = 1'b1;
      #(4.0) cnt_clk = 1'bx;
    end
    clk = 1'b0;
    clk_run = 1'b1;
    repeat (6) @(posedge clk);
    // clean inputs, then release between clock edges
    @(negedge clk);
    reg_we    = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 16'd0;
    cnt_clk   = 1'b0;
    amp_hi    = 1'b0;
    osc_run   = 1'b1;
    amp_run   = 1'b1;
    #(1.7);
    rst_n   = 1'b1;
    reading = 1'b1;
  endtask

  // ---- RUN TO CAL_DONE AND A FEW LOCK WINDOWS
  task automatic run_until_lock(output bit reached);
    real t_end;
    t_end = $realtime + 200000.0;
    while (!(cal_done === 1'b1 || cal_fail === 1'b1) && $realtime < t_end) @(posedge clk);
    reached = (cal_done === 1'b1);
    repeat (5 * 1100) @(posedge clk);
  endtask

  // ---- TEST
  int n_done = 0, n_unknown;
  bit reached;

  initial begin
    seen = '0;
    reset_with_x();
    run_until_lock(reached);
    n_done += reached;

    // second reset in the middle of the search
    reset_with_x();
    repeat (250 + 3 * 1100) @(posedge clk);
    reset_with_x();
    run_until_lock(reached);
    n_done += reached;

    checking = 1'b0;
    n_unknown = $countones(seen);
    $display("reset_cal_done = %0d", n_done);
    $display("reset_unknowns = %0d", n_unknown);
    $finish(0);
  end

endmodule
