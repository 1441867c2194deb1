// TDC start dither from a 16-bit Fibonacci LFSR.
module aborot_dither (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [1:0] tdc_dither,
  output logic [1:0] dither_applied  // dither on the START edge of the comparison now in the retiming register
);

  localparam logic [15:0] Seed = 16'hACE1;

  // LFSR
  // x^16 + x^14 + x^13 + x^11 + 1, shifted right with the feedback into bit 15
  logic [15:0] lfsr;
  logic [15:0] lfsr_next;
  logic [1:0]  setting;

  assign lfsr_next = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr    <= Seed;
      setting <= 2'b00;
    end else if (enable) begin
      lfsr    <= lfsr_next;
      setting <= lfsr_next[1:0];
    end else begin
      setting <= 2'b00;
    end
  end

  // OUTPUT ON THE FALLING EDGE
  // START passes the dither stage about 0.3 ns after the reference edge, as late as a rising-edge
  // flop would change the setting, so the setting leaves half a cycle later.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) tdc_dither <= 2'b00;
    else        tdc_dither <= setting;
  end

  // APPLIED DITHER
  // A setting made on one reference edge delays START on the next one. That comparison is in the
  // retiming register one edge later still, so the add-back uses the setting from two edges back.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dither_applied <= 2'b00;
    else        dither_applied <= setting;
  end

endmodule
