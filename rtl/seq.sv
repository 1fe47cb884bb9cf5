// Start-up sequencer: bias, settle, hold, coarse trim, band search, fine trim and check, lock watch.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module seq #(
    parameter int SETTLE_CYC  = 250,   // oscillator start-up after bias_en, cycles
    parameter int IDLE        = 32,    // bank settle after the final code, before hold falls
    parameter int TAIL_SETTLE = 8,     // tail settle after a code step, cycles
    parameter int COARSE_LIFT = 2      // search's tail over the coarse code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band_override,
    input  logic [5:0] band_code,
    input  logic       tail_override,
    input  logic [3:0] tail_code,
    input  logic       amp_hi,         // synchronised
    // band_search
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [5:0] search_band,
    output logic       check_start,
    output logic [5:0] check_code,
    input  logic       checked,
    input  logic       check_ok,
    // lock_detect
    output logic       lock_start,
    // outputs
    output logic       bias_en,
    // The peak detector runs only for the trims: off in lock it neither draws current nor
    // disturbs the tank.
    output logic       amp_en,
    output logic       hold,
    output logic [5:0] band,
    output logic [3:0] tail,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int CW = 16;

  typedef enum logic [2:0] {
    Q_OFF, Q_SETTLE, Q_RELEASE, Q_SEARCH, Q_WATCH, Q_FAIL, Q_TRIM, Q_CHECK
  } state_t;
  state_t        state;
  logic [CW-1:0] cnt;
  logic          fixed;                // override code in use
  logic [5:0]    fixed_code;
  logic          tail_fixed;           // tail override in use
  logic          rerun;                // the search ran again after a missed check
  logic          coarse;               // the trim at code 0, before the search
  logic [3:0]    kept;                 // the trim's code at its end
  logic [4:0]    lifted;

  assign kept   = (!amp_hi && tail != 4'd15) ? tail + 1'b1 : tail;
  assign lifted = {1'b0, kept} + 5'(COARSE_LIFT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Q_OFF;
      cnt          <= '0;
      fixed        <= 1'b0;
      fixed_code   <= '0;
      tail_fixed   <= 1'b0;
      rerun        <= 1'b0;
      coarse       <= 1'b0;
      search_start <= 1'b0;
      check_start  <= 1'b0;
      check_code   <= '0;
      lock_start   <= 1'b0;
      bias_en      <= 1'b0;
      amp_en       <= 1'b0;
      hold         <= 1'b0;
      band         <= '0;
      tail         <= 4'd15;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      check_start  <= 1'b0;
      lock_start   <= 1'b0;
      band         <= fixed ? fixed_code : search_band;

      case (state)
        // Hold rises with the bias, so that the pump does not run vtune to a rail while the
        // oscillator starts at code 0.
        Q_OFF: begin
          bias_en <= 1'b1;
          amp_en  <= 1'b1;
          hold    <= 1'b1;
          tail    <= tail_override ? tail_code : 4'd15;
          cnt     <= '0;
          state   <= Q_SETTLE;
        end

        // Both overrides are taken once, here; later writes wait for the next reset. Until then
        // an overriding tail code follows the register.
        Q_SETTLE: begin
          tail <= tail_override ? tail_code : 4'd15;
          if (cnt == CW'(SETTLE_CYC - 1)) begin
            cnt        <= '0;
            tail_fixed <= tail_override;
            amp_en     <= !tail_override;
            if (band_override) begin
              fixed      <= 1'b1;
              fixed_code <= band_code;
              check_code <= band_code;
              if (tail_override) state <= Q_RELEASE;
              else               state <= Q_TRIM;
            end else if (tail_override) begin
              search_start <= 1'b1;
              state        <= Q_SEARCH;
            end else begin
              coarse <= 1'b1;
              state  <= Q_TRIM;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        // On cal_fail hold stays high: vtune stays at vmid rather than run to a rail. The
        // search's done is a level from its last run, so it counts only after this run's start.
        // The fine trim starts again from 15.
        Q_SEARCH: begin
          if (search_done && !search_start) begin
            cnt        <= '0;
            check_code <= search_band;
            if (tail_fixed)  state <= Q_RELEASE;
            else if (rerun)  begin
              check_start <= 1'b1;
              state       <= Q_CHECK;
            end else begin
              tail  <= 4'd15;
              state <= Q_TRIM;
            end
          end else if (search_fail && !search_start) begin
            amp_en   <= 1'b0;
            cal_fail <= 1'b1;
            state    <= Q_FAIL;
          end
        end

        // Down one code a settle while the swing stays over the trip, then the last code that
        // tripped: 15 when none did, 0 when every one did. The coarse trim at code 0 takes the
        // pair out of saturation before the search, because saturation pulls f down by 60 to
        // 100 MHz between tail 15 and the kept code at one band, about two band codes. At the
        // searched code the swing is smaller by (f / f0)^2, so the search runs COARSE_LIFT codes
        // above the coarse code (at most 15) and the fine trim sets the code that is kept.
        Q_TRIM: begin
          if (cnt == CW'(TAIL_SETTLE - 1)) begin
            cnt <= '0;
            if (amp_hi && tail != 4'd0) begin
              tail <= tail - 1'b1;
            end else begin
              coarse <= 1'b0;
              if (coarse) begin
                tail         <= lifted > 5'd15 ? 4'd15 : lifted[3:0];
                search_start <= 1'b1;
                state        <= Q_SEARCH;
              end else begin
                tail        <= kept;
                amp_en      <= 1'b0;
                check_start <= 1'b1;
                state       <= Q_CHECK;
              end
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        // One window on the chosen code at the kept tail. A miss runs the search once more with
        // the tail kept, and a miss after that rerun ends in cal_fail, so the calibration ends
        // within two searches. With the band overridden there is no search to run again, so a
        // miss still releases.
        Q_CHECK: begin
          if (checked) begin
            cnt <= '0;
            if (check_ok || fixed) begin
              state <= Q_RELEASE;
            end else if (!rerun) begin
              rerun        <= 1'b1;
              search_start <= 1'b1;
              state        <= Q_SEARCH;
            end else begin
              cal_fail <= 1'b1;
              state    <= Q_FAIL;
            end
          end
        end

        // The loop starts only once the bank has settled on the final code: IDLE cycles after
        // the last band change, on the search's path and the override's alike.
        Q_RELEASE: begin
          if (cnt == CW'(IDLE)) begin
            hold       <= 1'b0;
            cal_done   <= 1'b1;
            lock_start <= 1'b1;
            state      <= Q_WATCH;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
