// Control and status register block on the reference clock.
module aborot_regs #(
  parameter int CodeWidth = 6
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [3:0]           reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]          reg_wdata,  // no register uses bits 15:10
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                 reg_we,
  output logic [15:0]          reg_rdata,

  // live values
  input  logic                 locked,
  input  logic                 lol,
  input  logic                 cal_fail,
  input  logic                 dir_fault,
  input  logic                 dir_sense_sync,
  input  logic [1:0]           restarts,
  input  logic [3:0]           state_code,
  input  logic [8:0]           fine,
  input  logic [8:0]           integrator_integer,
  input  logic [CodeWidth-1:0] tdc_code,
  input  logic [4:0]           band,
  input  logic                 band_moved,
  input  logic                 band_missing,
  input  logic                 ring_restarted,
  input  logic signed [11:0]   gain,
  input  logic [9:0]           norm_measured,
  input  logic                 norm_write,

  // settings
  output logic                 enable,
  output logic                 manual,
  output logic                 direction,
  output logic                 restart,
  output logic                 dither_on,
  output logic [4:0]           coarse_preset,
  output logic [8:0]           fine_preset,
  output logic [8:0]           integrator_preset,
  output logic [7:0]           alpha,
  output logic [7:0]           rho,
  output logic [9:0]           norm,
  output logic [7:0]           lock_count,
  output logic [3:0]           lock_threshold,
  output logic [3:0]           loss_threshold,
  output logic [7:0]           dir_wait,
  output logic [7:0]           gear_cycles,
  output logic [6:0]           band_window
);

  // ADDRESSES
  localparam logic [3:0] AddrControl    = 4'd0;
  localparam logic [3:0] AddrStatus     = 4'd1;
  localparam logic [3:0] AddrCoarse     = 4'd2;
  localparam logic [3:0] AddrFine       = 4'd3;
  localparam logic [3:0] AddrIntegrator = 4'd4;
  localparam logic [3:0] AddrAlpha      = 4'd5;
  localparam logic [3:0] AddrRho        = 4'd6;
  localparam logic [3:0] AddrNorm       = 4'd7;
  localparam logic [3:0] AddrLockCount  = 4'd8;
  localparam logic [3:0] AddrThresholds = 4'd9;
  localparam logic [3:0] AddrTdcCode    = 4'd10;
  localparam logic [3:0] AddrDirWait    = 4'd11;
  localparam logic [3:0] AddrGear       = 4'd12;
  localparam logic [3:0] AddrBandWindow = 4'd13;
  localparam logic [3:0] AddrBand       = 4'd14;
  localparam logic [3:0] AddrGain       = 4'd15;

  // WRITE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable            <= 1'b1;
      manual            <= 1'b0;
      direction         <= 1'b0;
      restart           <= 1'b0;
      dither_on         <= 1'b0;
      coarse_preset     <= 5'd16;
      fine_preset       <= 9'd256;
      integrator_preset <= 9'd256;
      alpha             <= 8'd40;
      rho               <= 8'd54;
      norm              <= 10'd256;
      lock_count        <= 8'd32;
      lock_threshold    <= 4'd2;
      loss_threshold    <= 4'd8;
      dir_wait          <= 8'd16;
      gear_cycles       <= 8'd150;
      band_window       <= 7'd64;
    end else begin
      restart <= reg_we && reg_addr == AddrControl && reg_wdata[3];
      if (reg_we) begin
        case (reg_addr)
          AddrControl: begin
            enable     <= reg_wdata[0];
            manual     <= reg_wdata[1];
            direction  <= reg_wdata[2];
            dither_on  <= reg_wdata[4];
          end
          AddrCoarse:     coarse_preset     <= reg_wdata[4:0];
          AddrFine:       fine_preset       <= reg_wdata[8:0];
          AddrIntegrator: integrator_preset <= reg_wdata[8:0];
          AddrAlpha:      alpha             <= reg_wdata[7:0];
          AddrRho:        rho               <= reg_wdata[7:0];
          AddrNorm:       norm              <= reg_wdata[9:0];
          AddrLockCount:  lock_count        <= reg_wdata[7:0];
          AddrThresholds: begin
            lock_threshold <= reg_wdata[3:0];
            loss_threshold <= reg_wdata[7:4];
          end
          AddrDirWait:    dir_wait          <= reg_wdata[7:0];
          AddrGear:       gear_cycles       <= reg_wdata[7:0];
          AddrBandWindow: band_window       <= reg_wdata[6:0];
          default: ;
        endcase
      end
      if (norm_write) norm <= norm_measured;
    end
  end

  // READ
  always_comb begin
    reg_rdata = '0;
    case (reg_addr)
      AddrControl:    reg_rdata[4:0]  = {dither_on, restart, direction, manual, enable};
      AddrStatus:     reg_rdata[11:0] = {state_code, 1'b0, restarts, dir_sense_sync,
                                         dir_fault, cal_fail, lol, locked};
      AddrCoarse:     reg_rdata[4:0]  = coarse_preset;
      AddrFine:       reg_rdata[8:0]  = fine;
      AddrIntegrator: reg_rdata[8:0]  = integrator_integer;
      AddrAlpha:      reg_rdata[7:0]  = alpha;
      AddrRho:        reg_rdata[7:0]  = rho;
      AddrNorm:       reg_rdata[9:0]  = norm;
      AddrLockCount:  reg_rdata[7:0]  = lock_count;
      AddrThresholds: reg_rdata[7:0]  = {loss_threshold, lock_threshold};
      AddrTdcCode:    reg_rdata[CodeWidth-1:0] = tdc_code;
      AddrDirWait:    reg_rdata[7:0]  = dir_wait;
      AddrGear:       reg_rdata[7:0]  = gear_cycles;
      AddrBandWindow: reg_rdata[6:0]  = band_window;
      AddrBand:       reg_rdata[7:0]  = {ring_restarted, band_missing, band_moved, band};
      AddrGain:       reg_rdata[11:0] = gain;
      default: ;
    endcase
  end

endmodule
