// band_search: binary search of the 6-bit capacitor bank code by counting (architecture,
// "Frequency plan and search arithmetic"; Pan et al., section 3.2).
//
// Bank bits add capacitance, so f falls as the code rises. Starting from 000000, for bit k from
// MSB to LSB: set the bit, wait `IDLE` cycles for the oscillator to settle, count M over p
// cycles, and keep the bit when M > p (f still above 16 GHz: more capacitance is needed). A 7th
// window then measures the final code (DR-10). The chosen code is the measured code of least
// |M - p| among all seven windows; on a tie the lower code wins (less bank capacitance on, so
// more start-up margin, whose worst case is the bank all on). If that error exceeds `thr` the
// search restarts once; if it still does, `fail` rises. Either way `band` ends on the chosen
// code. A window that timed out counts M = 0 (DR-11): its trial bit is dropped, its error is p.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module band_search #(
    parameter int PW   = 16,           // width of p and of the count
    parameter int IDLE = 32            // settle cycles after each code change
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,       // one-cycle pulse: begin a search
    input  logic [PW-1:0] p,           // window length in clk cycles; M = p at 16 GHz
    input  logic [7:0]    thr,         // largest accepted |M - p|, counts
    // freq_count
    output logic          fc_start,
    input  logic          fc_ready,
    input  logic          fc_done,
    input  logic [PW-1:0] fc_m,
    // results
    output logic [5:0]    band,        // bank code to the oscillator
    output logic          busy,
    output logic          done,        // level: search ended within the threshold
    output logic          fail,        // level: best error above the threshold after one restart
    output logic          restarted    // level: this search needed its one restart
);

  typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_MEAS, S_EVAL} state_t;
  state_t        state;
  logic [5:0]    code;                 // bits decided so far
  logic [2:0]    k;                    // bit on trial
  logic          last;                 // the 7th window (final code) is running
  logic [5:0]    best_code;
  logic [PW-1:0] best_err;
  logic [7:0]    idle_cnt;             // counts to IDLE (<= 255)
  logic [PW-1:0] err;
  logic          above;                // M > p: f above 16 GHz
  logic [5:0]    next_code;

  assign above     = (fc_m > p);
  assign err       = above ? (fc_m - p) : (p - fc_m);
  assign next_code = above ? band : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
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
    end else begin
      fc_start <= 1'b0;
      case (state)
        S_IDLE: if (start) begin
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
          state     <= S_SETTLE;
        end
        S_SETTLE: begin
          if (idle_cnt != 8'(IDLE)) idle_cnt <= idle_cnt + 1'b1;
          else if (fc_ready) begin
            fc_start <= 1'b1;
            state    <= S_MEAS;
          end
        end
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
            if (k == 3'd0) begin       // all six bits decided: measure the final code
              last  <= 1'b1;
              band  <= next_code;
            end else begin
              k     <= k - 1'b1;
              band  <= next_code | (6'b000001 << (k - 1'b1));
            end
            state <= S_SETTLE;
          end
        end
        S_EVAL: begin
          band <= best_code;
          if (best_err <= {{(PW-8){1'b0}}, thr}) begin
            done  <= 1'b1;
            busy  <= 1'b0;
            state <= S_IDLE;
          end else if (!restarted) begin   // restart once, from 000000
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
        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
