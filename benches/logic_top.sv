// Cosim top of the logic bench: the clocks, and the logic's ports packed for one access a cycle.
module logic_top #(
  parameter int N             = 44,
  parameter int K             = 22,
  parameter int HALF_PERIOD   = 5000,  // ps
  parameter int RETIME_DELAY  = 3000,  // ps, reference edge to clk_retime
  parameter int CLEAR_SAMPLE  = 1000   // ps after clk_retime
);

  // CLOCKS
  logic clk_ref    = 1'b0;
  logic clk_retime = 1'b0;

  always #(HALF_PERIOD) clk_ref = ~clk_ref;
  always @(clk_ref) clk_retime <= #(RETIME_DELAY) clk_ref;

  // PACKED PORTS
  // drive:   reg_wdata, reg_addr, reg_we, rst_n, dir_sense, pfd_sign, pfd_dn, pfd_up, tdc_q (LSB)
  // observe: reg_rdata, cal_fail, lol, locked, clear_seen, tdc_dither, div_rst_n, dco_dir, dco_en,
  //          fine, coarse (LSB)
  logic [N+25:0] drive = '0;
  logic [38:0]   observe;

  logic [N-1:0] tdc_q;
  logic         pfd_up, pfd_dn, pfd_sign, dir_sense, rst_n, reg_we;
  logic [3:0]   reg_addr;
  logic [15:0]  reg_wdata;

  assign {reg_wdata, reg_addr, reg_we, rst_n, dir_sense, pfd_sign, pfd_dn, pfd_up, tdc_q} = drive;

  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [8:0]  fine;
  logic        dco_en, dco_dir, div_rst_n, tdc_clear, locked, lol, cal_fail;
  logic [1:0]  tdc_dither;
  logic        clear_seen = 1'b0;

  assign observe = {reg_rdata, cal_fail, lol, locked, clear_seen, tdc_dither, div_rst_n, dco_dir,
                    dco_en, fine, coarse};

  // The clear pulse lasts while clk_retime is high, so one sample shows whether the TDC was re-armed.
  always @(posedge clk_retime) begin
    #(CLEAR_SAMPLE);
    clear_seen = tdc_clear;
  end

  aborot_logic #(.N(N), .K(K)) dut (
    .clk_ref, .clk_retime, .rst_n, .tdc_q, .pfd_up, .pfd_dn, .pfd_sign, .dir_sense,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .coarse, .fine, .dco_en, .dco_dir, .div_rst_n,
    .tdc_clear, .tdc_dither, .locked, .lol, .cal_fail
  );

endmodule
