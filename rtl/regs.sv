// Register block of herzlock_ctrl: synchronous write port, registered read port.
`timescale 1ns / 1ps  // no delays here; for Icarus benches and co-simulation

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // status
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        restarted,
    input  logic        locked,
    input  logic        lol,
    input  logic        busy,
    input  logic        timeout,
    input  logic [5:0]  code,
    input  logic [15:0] count,
    input  logic [3:0]  tail,          // live tail code
    // fields
    output logic [5:0]  band_code,
    output logic        band_override,
    output logic [3:0]  tail_code,
    output logic        tail_override,
    output logic [2:0]  icp,
    output logic [15:0] p,
    output logic [7:0]  thr,
    output logic [7:0]  lock_tol,
    output logic [3:0]  lock_k
);

  localparam logic [3:0] A_BAND   = 4'd0;
  localparam logic [3:0] A_ICP    = 4'd1;
  localparam logic [3:0] A_P      = 4'd2;
  localparam logic [3:0] A_THR    = 4'd3;
  localparam logic [3:0] A_LOCK   = 4'd4;
  localparam logic [3:0] A_TAIL   = 4'd5;
  localparam logic [3:0] A_STATUS = 4'd8;
  localparam logic [3:0] A_COUNT  = 4'd9;

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_code     <= 6'd0;
      band_override <= 1'b0;
      tail_code     <= 4'd15;
      tail_override <= 1'b0;
      icp           <= 3'd3;
      p             <= 16'd1024;
      thr           <= 8'd4;
      lock_tol      <= 8'd2;
      lock_k        <= 4'd4;
    end else if (we) begin
      case (addr)
        A_BAND: begin
          band_code     <= wdata[5:0];
          band_override <= wdata[8];
        end
        A_TAIL: begin
          tail_code     <= wdata[3:0];
          tail_override <= wdata[8];
        end
        A_ICP:  icp <= wdata[2:0];
        A_P:    p   <= wdata;
        A_THR:  thr <= wdata[7:0];
        A_LOCK: begin
          lock_tol <= wdata[7:0];
          lock_k   <= wdata[11:8];
        end
        default: ;
      endcase
    end
  end

  // READ PORT
  logic [15:0] rmux;

  always_comb begin
    case (addr)
      A_BAND:   rmux = {7'd0, band_override, 2'd0, band_code};
      A_ICP:    rmux = {13'd0, icp};
      A_P:      rmux = p;
      A_THR:    rmux = {8'd0, thr};
      A_LOCK:   rmux = {4'd0, lock_k, lock_tol};
      A_TAIL:   rmux = {tail, 3'd0, tail_override, 4'd0, tail_code};
      A_STATUS: rmux = {2'd0, code, 1'd0, timeout, busy, lol, locked, restarted, cal_fail, cal_done};
      A_COUNT:  rmux = count;
      default:  rmux = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 16'd0;
    else        rdata <= rmux;
  end

endmodule
