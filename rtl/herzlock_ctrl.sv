// Control logic of the PLL at 125 MHz: sequencer, band search, tail trim, counter, lock watch, registers.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module herzlock_ctrl #(
    parameter int SETTLE_CYC  = 250,   // 2 us oscillator start-up at 8 ns
    parameter int IDLE        = 32,    // oscillator settle after a code change, cycles
    // 64 ns a tail step pays for the second trim. The tail settles to 2 % of a step in 4.4 ns
    // and the peak detector follows in 3 to 5 ns, both over six times within it even after
    // amp_hi's two synchroniser cycles.
    parameter int TAIL_SETTLE = 8,     // tail settle after a tail step, cycles
    // The tank's resistance at band 0 is about 1.32 times that at 16 GHz. With 12 + 3x tail
    // units, 1.32 times the units of codes 1 to 3 lies two codes up (transistor runs: coarse
    // 1, 2, 3, 1 against fine 3, 4, 5, 3), so the search runs near the code the fine trim keeps.
    parameter int COARSE_LIFT = 2      // search's tail over the coarse code
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cnt_clk,
    input  logic        amp_hi,        // peak detector, asynchronous level
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        bias_en,
    output logic        amp_en,        // peak detector enable
    output logic        hold,
    output logic [5:0]  band,
    output logic [3:0]  tail,
    output logic [2:0]  icp,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        locked,
    output logic        lol
);

  localparam int PW = 16;

  // RESET RELEASE
  logic rs1, rs2;
  logic rst_s_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rs1 <= 1'b0;
      rs2 <= 1'b0;
    end else begin
      rs1 <= 1'b1;
      rs2 <= rs1;
    end
  end
  assign rst_s_n = rs2;

  // PEAK DETECTOR
  logic amp_s1, amp_s2;

  always_ff @(posedge clk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      amp_s1 <= 1'b0;
      amp_s2 <= 1'b0;
    end else begin
      amp_s1 <= amp_hi;
      amp_s2 <= amp_s1;
    end
  end

  // REGISTERS
  logic [5:0]    r_band_code;
  logic          r_band_override;
  logic [3:0]    r_tail_code;
  logic          r_tail_override;
  logic [PW-1:0] r_p;
  logic [7:0]    r_thr, r_lock_tol;
  logic [3:0]    r_lock_k;
  logic          s_busy, s_restarted;
  logic          fc_timeout;
  logic [PW-1:0] fc_m;

  regs u_regs (
    .clk           (clk),
    .rst_n         (rst_s_n),
    .we            (reg_we),
    .addr          (reg_addr),
    .wdata         (reg_wdata),
    .rdata         (reg_rdata),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .restarted     (s_restarted),
    .locked        (locked),
    .lol           (lol),
    .busy          (s_busy),
    .timeout       (fc_timeout),
    .code          (band),
    .count         (fc_m),
    .tail          (tail),
    .band_code     (r_band_code),
    .band_override (r_band_override),
    .tail_code     (r_tail_code),
    .tail_override (r_tail_override),
    .icp           (icp),
    .p             (r_p),
    .thr           (r_thr),
    .lock_tol      (r_lock_tol),
    .lock_k        (r_lock_k)
  );

  // COUNTER
  logic          fc_start, fc_ready, fc_done;
  logic [PW-1:0] fc_p;
  logic          s_fc_start, l_fc_start, l_active;
  logic [PW-1:0] s_fc_p, l_fc_p;

  assign fc_start = s_fc_start | l_fc_start;
  assign fc_p     = l_active ? l_fc_p : s_fc_p;

  freq_count #(.PW(PW)) u_count (
    .clk     (clk),
    .rst_n   (rst_s_n),
    .cnt_clk (cnt_clk),
    .p       (fc_p),
    .start   (fc_start),
    .ready   (fc_ready),
    .done    (fc_done),
    .m       (fc_m),
    .timeout (fc_timeout)
  );

  // BAND SEARCH
  logic       search_start, s_done, s_fail;
  logic [5:0] s_band;
  logic       check_start, s_checked, s_check_ok;
  logic [5:0] check_code;

  band_search #(.PW(PW), .IDLE(IDLE)) u_search (
    .clk        (clk),
    .rst_n      (rst_s_n),
    .start      (search_start),
    .p          (r_p),
    .thr        (r_thr),
    .check      (check_start),
    .check_code (check_code),
    .fc_start   (s_fc_start),
    .fc_p       (s_fc_p),
    .fc_ready   (fc_ready),
    .fc_done    (fc_done & ~l_active),
    .fc_m       (fc_m),
    .band       (s_band),
    .busy       (s_busy),
    .done       (s_done),
    .fail       (s_fail),
    .restarted  (s_restarted),
    .checked    (s_checked),
    .check_ok   (s_check_ok)
  );

  // SEQUENCER
  logic lock_start;

  seq #(.SETTLE_CYC(SETTLE_CYC), .IDLE(IDLE), .TAIL_SETTLE(TAIL_SETTLE), .COARSE_LIFT(COARSE_LIFT)) u_seq (
    .clk           (clk),
    .rst_n         (rst_s_n),
    .band_override (r_band_override),
    .band_code     (r_band_code),
    .tail_override (r_tail_override),
    .tail_code     (r_tail_code),
    .amp_hi        (amp_s2),
    .search_start  (search_start),
    .search_done   (s_done),
    .search_fail   (s_fail),
    .search_band   (s_band),
    .check_start   (check_start),
    .check_code    (check_code),
    .checked       (s_checked),
    .check_ok      (s_check_ok),
    .lock_start    (lock_start),
    .bias_en       (bias_en),
    .amp_en        (amp_en),
    .hold          (hold),
    .band          (band),
    .tail          (tail),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

  // LOCK WATCH
  lock_detect #(.PW(PW)) u_lock (
    .clk      (clk),
    .rst_n    (rst_s_n),
    .start    (lock_start),
    .p        (r_p),
    .tol      (r_lock_tol),
    .k        (r_lock_k),
    .fc_start (l_fc_start),
    .fc_p     (l_fc_p),
    .fc_ready (fc_ready),
    .fc_done  (fc_done),
    .fc_m     (fc_m),
    .active   (l_active),
    .locked   (locked),
    .lol      (lol)
  );

endmodule
