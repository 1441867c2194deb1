// Reset test: every output bit of aborot_logic must be known in reset and after its release.
`timescale 1ps / 1ps

module logic_reset;

  localparam int ReferenceHalfPeriod = 5000;
  localparam int RetimeDelay         = 3000;

  logic        clk_ref = 1'b0;
  logic        clk_retime;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_rdata;
  logic [4:0]  coarse;
  logic [8:0]  fine;
  logic        dco_en;
  logic        dco_dir;
  logic        div_rst_n;
  logic        tdc_clear;
  logic [1:0]  tdc_dither;
  logic        locked;
  logic        lol;
  logic        cal_fail;

  aborot_logic dut (
    .clk_ref(clk_ref), .clk_retime(clk_retime), .rst_n(rst_n),
    .tdc_q('0), .pfd_up(1'b0), .pfd_dn(1'b0), .pfd_sign(1'b0), .dir_sense(1'b0),
    .reg_addr(reg_addr), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine(fine), .dco_en(dco_en), .dco_dir(dco_dir), .div_rst_n(div_rst_n),
    .tdc_clear(tdc_clear), .tdc_dither(tdc_dither), .locked(locked), .lol(lol), .cal_fail(cal_fail)
  );

  always #(ReferenceHalfPeriod) clk_ref = ~clk_ref;
  assign #(RetimeDelay) clk_retime = clk_ref;

  // UNKNOWN BITS
  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [31:0] word);
    int count = 0;
    for (int i = 0; i < 32; i++) if ($isunknown(word[i])) count++;
    return count;
  endfunction

  task automatic count_outputs();
    unknown_outputs += unknown_bits({coarse, fine, dco_en, dco_dir, div_rst_n, tdc_clear, tdc_dither,
                                     locked, lol, cal_fail});
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #10;
      unknown_outputs += unknown_bits({16'd0, reg_rdata});
    end
  endtask

  // SEQUENCE
  // Outputs are read between edges, in reset and again after the release.
  initial begin
    repeat (4) @(posedge clk_ref);
    #(ReferenceHalfPeriod / 2);
    count_outputs();
    rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    #(ReferenceHalfPeriod / 2);
    count_outputs();
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
