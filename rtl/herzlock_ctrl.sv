// herzlock_ctrl: the PLL's control logic at 125 MHz (reference / 4), first form.
//
// Sequencer: reset -> bias_en -> oscillator settle (SETTLE_CYC cycles) -> hold high -> band
// search -> hold released, cal_done. On cal_fail hold stays high: vtune stays tied to vmid and
// the PFD stays in reset, so a loop that can not reach 16 GHz does not drive vtune to a rail;
// band holds the code of least measured error.
// Reset: rst_n asserts asynchronously and is released synchronously to clk (two flops); the
// counter's cnt_clk domain has its own release inside freq_count.
// Not yet here: lock_detect (locked, lol are tied low until it lands) and the register block
// (band override, icp, P, threshold are parameters until then).
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module herzlock_ctrl #(
    parameter int SETTLE_CYC = 250,    // 2 us oscillator start-up after bias_en, at 8 ns
    parameter int P_WIN      = 1024,   // count window, clk cycles: M = P at 16 GHz (DR-9)
    parameter int THR        = 4,      // accepted |M - P|, counts (below the reach of DR-6)
    parameter int IDLE       = 32,     // oscillator settle after each code change, cycles
    parameter int ICP_DEF    = 3       // pump code: Icp = (1 + icp) x 60 uA = 240 uA
) (
    input  logic       clk,            // 125 MHz logic clock
    input  logic       rst_n,          // reset, active low
    input  logic       cnt_clk,        // f/128 from the divider chain
    output logic       bias_en,
    output logic       hold,
    output logic [5:0] band,
    output logic [2:0] icp,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       locked,
    output logic       lol
);

  localparam int PW = 16;

  // ---------------------------------------------------------------- reset release
  logic rs1, rs2;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rs1 <= 1'b0;
      rs2 <= 1'b0;
    end else begin
      rs1 <= 1'b1;
      rs2 <= rs1;
    end
  end
  logic rst_s_n;
  assign rst_s_n = rs2;

  // ---------------------------------------------------------------- band search and counter
  logic          search_start, fc_start, fc_ready, fc_done;
  logic [PW-1:0] fc_m;
  logic          s_done, s_fail;
  // status for the register block (next): read by the bench until then
  /* verilator lint_off UNUSEDSIGNAL */
  logic          fc_timeout, s_busy, s_restarted;
  /* verilator lint_on UNUSEDSIGNAL */

  freq_count #(.PW(PW)) u_count (
    .clk     (clk),
    .rst_n   (rst_s_n),
    .cnt_clk (cnt_clk),
    .p       (PW'(P_WIN)),
    .start   (fc_start),
    .ready   (fc_ready),
    .done    (fc_done),
    .m       (fc_m),
    .timeout (fc_timeout)
  );

  band_search #(.PW(PW), .IDLE(IDLE)) u_search (
    .clk       (clk),
    .rst_n     (rst_s_n),
    .start     (search_start),
    .p         (PW'(P_WIN)),
    .thr       (8'(THR)),
    .fc_start  (fc_start),
    .fc_ready  (fc_ready),
    .fc_done   (fc_done),
    .fc_m      (fc_m),
    .band      (band),
    .busy      (s_busy),
    .done      (s_done),
    .fail      (s_fail),
    .restarted (s_restarted)
  );

  // ---------------------------------------------------------------- sequencer
  typedef enum logic [2:0] {Q_OFF, Q_SETTLE, Q_CAL, Q_RUN, Q_FAIL} seq_t;
  seq_t        seq;
  logic [15:0] settle_cnt;

  always_ff @(posedge clk or negedge rst_s_n) begin
    if (!rst_s_n) begin
      seq          <= Q_OFF;
      bias_en      <= 1'b0;
      hold         <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      settle_cnt   <= '0;
    end else begin
      search_start <= 1'b0;
      case (seq)
        Q_OFF: begin                   // first cycle out of reset: bias on
          bias_en    <= 1'b1;
          settle_cnt <= '0;
          seq        <= Q_SETTLE;
        end
        Q_SETTLE: begin                // oscillator start-up
          if (settle_cnt == 16'(SETTLE_CYC - 1)) begin
            hold         <= 1'b1;
            search_start <= 1'b1;
            seq          <= Q_CAL;
          end else begin
            settle_cnt <= settle_cnt + 1'b1;
          end
        end
        Q_CAL: begin
          if (s_done) begin
            hold     <= 1'b0;
            cal_done <= 1'b1;
            seq      <= Q_RUN;
          end else if (s_fail) begin
            cal_fail <= 1'b1;          // hold stays high, see the header
            seq      <= Q_FAIL;
          end
        end
        default: ;                     // Q_RUN, Q_FAIL: wait for reset
      endcase
    end
  end

  assign icp    = 3'(ICP_DEF);
  // lock_detect comes next: until then locked and lol are tied low.
  assign locked = 1'b0;
  assign lol    = 1'b0;

endmodule
