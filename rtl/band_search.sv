// Binary search of the 6-bit bank code by counting, a 7th window on the final code, and a check window.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module band_search #(
    parameter int PW   = 16,           // width of p and of the count
    parameter int IDLE = 32            // settle cycles after each code change (<= 255)
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,       // one-cycle pulse
    input  logic [PW-1:0] p,           // taken with start
    input  logic [7:0]    thr,         // taken with start or check
    input  logic          check,       // one-cycle pulse: one window on check_code
    input  logic [5:0]    check_code,
    // freq_count
    output logic          fc_start,
    output logic [PW-1:0] fc_p,        // p of this search
    input  logic          fc_ready,
    input  logic          fc_done,
    input  logic [PW-1:0] fc_m,
    // results
    output logic [5:0]    band,
    output logic          busy,
    output logic          done,        // level: best error within thr
    output logic          fail,        // level: best error above thr after the restart
    output logic          restarted,   // level
    output logic          checked,     // one-cycle pulse: check_ok valid
    output logic          check_ok     // the check's error within thr
);

  typedef enum logic [2:0] {S_IDLE, S_SETTLE, S_MEAS, S_EVAL, S_CHECK} state_t;
  state_t        state;
  logic [7:0]    thr_s;                // thr of this search
  logic [5:0]    code;                 // bits decided so far
  logic [2:0]    k;                    // bit on trial
  logic          last;                 // 7th window running
  logic          checking;             // the check's window running
  logic [5:0]    best_code;
  logic [PW-1:0] best_err;
  logic [7:0]    idle_cnt;
  logic [PW-1:0] err;
  logic          above;
  logic [5:0]    next_code;

  // Bank bits add capacitance: M > p means f is above target, so the trial bit stays.
  assign above     = (fc_m > fc_p);
  assign err       = above ? (fc_m - fc_p) : (fc_p - fc_m);
  assign next_code = above ? band : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      fc_p      <= '0;
      thr_s     <= '0;
      code      <= '0;
      k         <= 3'd5;
      last      <= 1'b0;
      best_code <= '0;
      best_err  <= '1;
      idle_cnt  <= '0;
      band      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      restarted <= 1'b0;
      fc_start  <= 1'b0;
      checking  <= 1'b0;
      checked   <= 1'b0;
      check_ok  <= 1'b0;
    end else begin
      fc_start <= 1'b0;
      checked  <= 1'b0;
      case (state)
        S_IDLE: if (start) begin
          fc_p      <= p;
          thr_s     <= thr;
          busy      <= 1'b1;
          done      <= 1'b0;
          fail      <= 1'b0;
          restarted <= 1'b0;
          code      <= '0;
          k         <= 3'd5;
          last      <= 1'b0;
          best_code <= '0;
          best_err  <= '1;
          band      <= 6'b100000;
          idle_cnt  <= '0;
          checking  <= 1'b0;
          state     <= S_SETTLE;
        end else if (check) begin
          fc_p     <= p;
          thr_s    <= thr;
          busy     <= 1'b1;
          band     <= check_code;
          idle_cnt <= '0;
          checking <= 1'b1;
          state    <= S_SETTLE;
        end

        S_SETTLE: begin
          if (idle_cnt != 8'(IDLE)) idle_cnt <= idle_cnt + 1'b1;
          else if (fc_ready) begin
            fc_start <= 1'b1;
            if (checking) state <= S_CHECK;
            else          state <= S_MEAS;
          end
        end

        // On a tie the lower code wins: less bank capacitance, more start-up margin.
        S_MEAS: if (fc_done) begin
          if (err < best_err || (err == best_err && band < best_code)) begin
            best_err  <= err;
            best_code <= band;
          end
          idle_cnt <= '0;
          if (last) begin
            state <= S_EVAL;
          end else begin
            code <= next_code;
            if (k == 3'd0) begin
              last <= 1'b1;
              band <= next_code;
            end else begin
              k    <= k - 1'b1;
              band <= next_code | (6'b000001 << (k - 1'b1));
            end
            state <= S_SETTLE;
          end
        end

        S_EVAL: begin
          band <= best_code;
          if (best_err <= {{(PW-8){1'b0}}, thr_s}) begin
            done  <= 1'b1;
            busy  <= 1'b0;
            state <= S_IDLE;
          end else if (!restarted) begin
            restarted <= 1'b1;
            code      <= '0;
            k         <= 3'd5;
            last      <= 1'b0;
            best_code <= '0;
            best_err  <= '1;
            band      <= 6'b100000;
            idle_cnt  <= '0;
            state     <= S_SETTLE;
          end else begin
            fail  <= 1'b1;
            busy  <= 1'b0;
            state <= S_IDLE;
          end
        end

        // The check's window leaves the search's best code and error as they stand.
        S_CHECK: if (fc_done) begin
          checking <= 1'b0;
          checked  <= 1'b1;
          check_ok <= err <= {{(PW-8){1'b0}}, thr_s};
          busy     <= 1'b0;
          state    <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
