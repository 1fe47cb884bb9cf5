// freq_count: counts edges of cnt_clk (f/128, its own clock domain) during a window of p cycles
// of the 125 MHz logic clock clk. M = p at 16.000 GHz; one count is 15.625 MHz (DR-9).
//
// Crossings:
//   clk -> cnt_clk : the window enable `win` through a two-flop synchroniser.
//   cnt_clk -> clk : the count, by a four-phase handshake after the window closes; `req` enters
//                    clk through two flops, `ack` enters cnt_clk through two flops. The count is
//                    stable from the cnt_clk edge before `req` rises until the next window opens.
// The cnt_clk domain is reset asynchronously (cnt_clk may be dead at reset) and released through
// its own two-flop synchroniser on cnt_clk. A window whose handshake has not returned 2p clk
// cycles after it opened ends with m = 0 and timeout = 1 (DR-11), so a dead oscillator can not
// hang the search.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module freq_count #(
    parameter int PW = 16              // width of p and of the count
) (
    input  logic          clk,         // 125 MHz logic clock
    input  logic          rst_n,       // clk-domain reset, active low, released synchronously
    input  logic          cnt_clk,     // f/128 from the divider chain; may be dead
    input  logic [PW-1:0] p,           // window length in clk cycles (>= 2)
    input  logic          start,       // one-cycle pulse: open a window (taken when ready)
    output logic          ready,       // idle: a start is taken
    output logic          done,        // one-cycle pulse: m and timeout valid
    output logic [PW-1:0] m,           // edges of cnt_clk in the last window, 0 on timeout
    output logic          timeout      // the last window timed out
);

  // ---------------------------------------------------------------- cnt_clk domain
  logic          rc1, rc2;             // reset synchroniser of the cnt_clk domain
  logic          rst_c_n;
  logic          win_s1, win_s2, win_s3; // window synchroniser (s1, s2) and edge detector (s3)
  logic          ack_s1, ack_s2;       // acknowledge synchroniser
  logic [PW-1:0] cnt_c;                // edge count, stable while req_c is high
  logic          req_c;                // count ready
  logic          win;                  // window enable, clk domain
  logic          ack;                  // acknowledge, clk domain

  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n) begin
      rc1 <= 1'b0;
      rc2 <= 1'b0;
    end else begin
      rc1 <= 1'b1;
      rc2 <= rc1;
    end
  end
  assign rst_c_n = rc2;

  always_ff @(posedge cnt_clk or negedge rst_c_n) begin
    if (!rst_c_n) begin
      win_s1 <= 1'b0;
      win_s2 <= 1'b0;
      win_s3 <= 1'b0;
      ack_s1 <= 1'b0;
      ack_s2 <= 1'b0;
      cnt_c  <= '0;
      req_c  <= 1'b0;
    end else begin
      win_s1 <= win;
      win_s2 <= win_s1;
      win_s3 <= win_s2;
      ack_s1 <= ack;
      ack_s2 <= ack_s1;
      // count the cnt_clk edges at which the synchronised window is high
      if (win_s2 && !win_s3)      cnt_c <= {{(PW-1){1'b0}}, 1'b1};   // first edge of a window
      else if (win_s2 && ~&cnt_c) cnt_c <= cnt_c + 1'b1;             // saturate, never wrap
      // request: raised one edge after the last count, dropped on acknowledge; a new window
      // clears a request left over from a timed-out handshake
      if (win_s2 && !win_s3)      req_c <= 1'b0;
      else if (!win_s2 && win_s3) req_c <= 1'b1;
      else if (ack_s2)            req_c <= 1'b0;
    end
  end

  // ---------------------------------------------------------------- clk domain
  typedef enum logic [1:0] {S_IDLE, S_WIN, S_REQ, S_ACK} state_t;
  state_t        state;
  logic          req_s1, req_s2;       // request synchroniser
  logic [PW:0]   timer;                // clk cycles since the window opened, up to 2p
  logic          win_end, time_out;

  assign win_end  = (timer == {1'b0, p} - 1'b1);
  assign time_out = (timer == {p, 1'b0} - 1'b1);
  assign ready    = (state == S_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_s1 <= 1'b0;
      req_s2 <= 1'b0;
    end else begin
      req_s1 <= req_c;
      req_s2 <= req_s1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      win     <= 1'b0;
      ack     <= 1'b0;
      timer   <= '0;
      done    <= 1'b0;
      m       <= '0;
      timeout <= 1'b0;
    end else begin
      done <= 1'b0;
      if (state != S_IDLE && ~&timer) timer <= timer + 1'b1;
      case (state)
        S_IDLE: if (start) begin       // win is high for exactly p clk cycles
          win   <= 1'b1;
          timer <= '0;
          state <= S_WIN;
        end
        S_WIN: if (win_end) begin
          win   <= 1'b0;
          state <= S_REQ;
        end
        S_REQ: if (req_s2) begin       // count stable: take it, acknowledge
          m       <= cnt_c;
          timeout <= 1'b0;
          done    <= 1'b1;
          ack     <= 1'b1;
          state   <= S_ACK;
        end else if (time_out) begin   // no count returned: record M = 0 (DR-11)
          m       <= '0;
          timeout <= 1'b1;
          done    <= 1'b1;
          state   <= S_IDLE;
        end
        S_ACK: if (!req_s2 || time_out) begin  // request dropped (or cnt_clk died mid-way)
          ack   <= 1'b0;
          state <= S_IDLE;
        end
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
