// Counts cnt_clk edges over a window of p logic clock cycles, across two clock domains.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module freq_count #(
    parameter int PW = 16              // width of p and of the count
) (
    input  logic          clk,
    input  logic          rst_n,       // clk domain, released synchronously
    input  logic          cnt_clk,     // f/128, asynchronous, may be dead
    input  logic [PW-1:0] p,           // window in clk cycles, taken with start
    input  logic          start,       // taken when ready
    output logic          ready,
    output logic          done,        // one-cycle pulse: m and timeout valid
    output logic [PW-1:0] m,           // edges in the last window, 0 on timeout
    output logic          timeout
);

  // CNT_CLK DOMAIN
  logic          rc1, rc2;             // reset release
  logic          rst_c_n;
  logic          win_s1, win_s2, win_s3;
  logic          ack_s1, ack_s2;
  logic [PW-1:0] cnt_c;                // stable while req_c is high
  logic          req_c;
  logic          open_c;               // inside a window
  logic          win;                  // clk domain
  logic          ack;                  // clk domain

  // Asserted with rst_n whether or not cnt_clk runs, released on cnt_clk.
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
      open_c <= 1'b0;
    end else begin
      win_s1 <= win;
      win_s2 <= win_s1;
      win_s3 <= win_s2;
      // win_s1..3 as they stand after this edge. It takes win beside win_s1, so that a cnt_clk
      // that stops just after taking a window still shows the counter inside it.
      open_c <= win | win_s1 | win_s2;
      ack_s1 <= ack;
      ack_s2 <= ack_s1;

      // count edges, saturating
      if (win_s2 && !win_s3)      cnt_c <= {{(PW-1){1'b0}}, 1'b1};
      else if (win_s2 && ~&cnt_c) cnt_c <= cnt_c + 1'b1;

      // A new window clears a request that a timed-out handshake left high.
      if (win_s2 && !win_s3)      req_c <= 1'b0;
      else if (!win_s2 && win_s3) req_c <= 1'b1;
      else if (ack_s2)            req_c <= 1'b0;
    end
  end

  // CLK DOMAIN
  typedef enum logic [2:0] {S_IDLE, S_WIN, S_REQ, S_ACK, S_FLUSH} state_t;
  state_t        state;
  logic          req_s1, req_s2;
  logic          open_s1, open_s2;
  logic          req_low;              // request seen low since this window opened
  logic [PW-1:0] p_win;                // p of the open window
  logic [PW:0]   timer;                // saturates
  logic          win_end, time_out;

  // timer >= p - 1 and timer >= 2p - 1, without underflow at p = 0
  assign win_end  = ({1'b0, timer} + 1'b1) >= {2'b00, p_win};
  assign time_out = ({1'b0, timer} + 1'b1) >= {1'b0, p_win, 1'b0};
  assign ready    = (state == S_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      req_s1  <= 1'b0;
      req_s2  <= 1'b0;
      open_s1 <= 1'b0;
      open_s2 <= 1'b0;
    end else begin
      req_s1  <= req_c;
      req_s2  <= req_s1;
      open_s1 <= open_c;
      open_s2 <= open_s1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= S_IDLE;
      win     <= 1'b0;
      ack     <= 1'b0;
      req_low <= 1'b0;
      p_win   <= '0;
      timer   <= '0;
      done    <= 1'b0;
      m       <= '0;
      timeout <= 1'b0;
    end else begin
      done <= 1'b0;
      if (state != S_IDLE && ~&timer) timer <= timer + 1'b1;
      if (!req_s2) req_low <= 1'b1;

      case (state)
        // cnt_clk stopped inside the last window: a window opened now could add to its count,
        // so this one stays shut and times out, and the counter sees win low when it restarts.
        S_IDLE: if (start) begin
          p_win   <= p;
          timer   <= '0;
          req_low <= 1'b0;
          if (open_s2) begin
            state <= S_FLUSH;
          end else begin
            win   <= 1'b1;
            state <= S_WIN;
          end
        end

        S_WIN: if (win_end || time_out) begin
          win   <= 1'b0;
          state <= S_REQ;
        end

        // A request still high from a window that timed out is not this window's count.
        S_REQ: if (req_s2 && req_low) begin
          m       <= cnt_c;
          timeout <= 1'b0;
          done    <= 1'b1;
          ack     <= 1'b1;
          state   <= S_ACK;
        end else if (time_out) begin
          m       <= '0;
          timeout <= 1'b1;
          done    <= 1'b1;
          state   <= S_IDLE;
        end

        S_ACK: if (!req_s2 || time_out) begin
          ack   <= 1'b0;
          state <= S_IDLE;
        end

        S_FLUSH: if (time_out) begin
          m       <= '0;
          timeout <= 1'b1;
          done    <= 1'b1;
          state   <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
