// Start-up sequencer: bias, oscillator settle, hold, band search or override, lock watch.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module seq #(
    parameter int SETTLE_CYC = 250,    // oscillator start-up after bias_en, cycles
    parameter int IDLE       = 32      // bank settle after the final code, before hold falls
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band_override,
    input  logic [5:0] band_code,
    // band_search
    output logic       search_start,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [5:0] search_band,
    // lock_detect
    output logic       lock_start,
    // outputs
    output logic       bias_en,
    output logic       hold,
    output logic [5:0] band,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int CW = 16;

  typedef enum logic [2:0] {Q_OFF, Q_SETTLE, Q_RELEASE, Q_SEARCH, Q_WATCH, Q_FAIL} state_t;
  state_t        state;
  logic [CW-1:0] cnt;
  logic          fixed;                // override code in use
  logic [5:0]    fixed_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Q_OFF;
      cnt          <= '0;
      fixed        <= 1'b0;
      fixed_code   <= '0;
      search_start <= 1'b0;
      lock_start   <= 1'b0;
      bias_en      <= 1'b0;
      hold         <= 1'b0;
      band         <= '0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      lock_start   <= 1'b0;
      band         <= fixed ? fixed_code : search_band;

      case (state)
        // Hold rises with the bias, so that the pump does not run vtune to a rail while the
        // oscillator starts at code 0.
        Q_OFF: begin
          bias_en <= 1'b1;
          hold    <= 1'b1;
          cnt     <= '0;
          state   <= Q_SETTLE;
        end

        // The override is taken once, here; later writes wait for the next reset.
        Q_SETTLE: begin
          if (cnt == CW'(SETTLE_CYC - 1)) begin
            cnt <= '0;
            if (band_override) begin
              fixed      <= 1'b1;
              fixed_code <= band_code;
              state      <= Q_RELEASE;
            end else begin
              search_start <= 1'b1;
              state        <= Q_SEARCH;
            end
          end else begin
            cnt <= cnt + 1'b1;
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

        // On cal_fail hold stays high: vtune stays at vmid rather than run to a rail.
        Q_SEARCH: begin
          if (search_done) begin
            cnt   <= '0;
            state <= Q_RELEASE;
          end else if (search_fail) begin
            cal_fail <= 1'b1;
            state    <= Q_FAIL;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
