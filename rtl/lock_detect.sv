// Lock watch: locked after K counts within tolerance, sticky loss of lock after one outside.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module lock_detect #(
    parameter int PW = 16
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,       // one-cycle pulse: watch until reset
    input  logic [PW-1:0] p,           // taken at each window's start
    input  logic [7:0]    tol,         // taken at each window's start
    input  logic [3:0]    k,           // taken at each window's start
    // freq_count
    output logic          fc_start,
    output logic [PW-1:0] fc_p,        // p of this window
    input  logic          fc_ready,
    input  logic          fc_done,
    input  logic [PW-1:0] fc_m,
    // flags
    output logic          active,
    output logic          locked,
    output logic          lol          // sticky until reset
);

  typedef enum logic [1:0] {L_IDLE, L_START, L_MEAS} state_t;
  state_t        state;
  logic [7:0]    tol_w;
  logic [3:0]    k_w;
  logic [3:0]    run;                  // windows in a row within tolerance
  logic [PW-1:0] err;
  logic          in_tol;
  logic [3:0]    run_next;
  logic [3:0]    k_min;

  assign err      = (fc_m > fc_p) ? (fc_m - fc_p) : (fc_p - fc_m);
  assign in_tol   = (err <= {{(PW-8){1'b0}}, tol_w});
  assign run_next = (&run) ? run : run + 1'b1;
  assign k_min    = (k_w == 4'd0) ? 4'd1 : k_w;
  assign active   = (state != L_IDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= L_IDLE;
      fc_start <= 1'b0;
      fc_p     <= '0;
      tol_w    <= '0;
      k_w      <= '0;
      run      <= '0;
      locked   <= 1'b0;
      lol      <= 1'b0;
    end else begin
      fc_start <= 1'b0;
      case (state)
        L_IDLE: if (start) state <= L_START;

        L_START: if (fc_ready) begin
          fc_p     <= p;
          tol_w    <= tol;
          k_w      <= k;
          fc_start <= 1'b1;
          state    <= L_MEAS;
        end

        L_MEAS: if (fc_done) begin
          if (in_tol) begin
            run <= run_next;
            if (run_next >= k_min) locked <= 1'b1;
          end else begin
            run    <= '0;
            locked <= 1'b0;
            if (locked) lol <= 1'b1;
          end
          state <= L_START;
        end

        default: state <= L_IDLE;
      endcase
    end
  end

endmodule
