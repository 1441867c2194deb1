// Retiming register and TDC clear pulse on the TDC done clock.
module aborot_retime #(
  parameter int N = 44
) (
  input  logic         clk_retime,
  input  logic         rst_n,
  input  logic [N-1:0] tdc_q,
  input  logic         pfd_sign,
  output logic [N-1:0] tdc_q_retimed,
  output logic         pfd_sign_retimed,
  output logic         tdc_clear
);

  // CAPTURE
  // clk_retime is the reference delayed by about 3 ns, so the clk_ref domain reads these flops
  // directly. This is a fixed phase relation, not an asynchronous crossing, and needs no synchroniser.
  always_ff @(posedge clk_retime or negedge rst_n) begin
    if (!rst_n) begin
      tdc_q_retimed    <= '0;
      pfd_sign_retimed <= 1'b0;
    end else begin
      tdc_q_retimed    <= tdc_q;
      pfd_sign_retimed <= pfd_sign;
    end
  end

  // CLEAR PULSE
  // Only one toggle flop changes at each edge of clk_retime, so the XOR cannot glitch.
  // clk_retime is the TDC's own done edge, which falls only after a clear. The clear is therefore
  // held through reset, or a TDC left set before reset would never give another edge.
  logic toggle_rise;
  logic toggle_fall;

  always_ff @(posedge clk_retime or negedge rst_n) begin
    if (!rst_n) toggle_rise <= 1'b0;
    else        toggle_rise <= ~toggle_rise;
  end

  always_ff @(negedge clk_retime or negedge rst_n) begin
    if (!rst_n) toggle_fall <= 1'b0;
    else        toggle_fall <= toggle_rise;
  end

  assign tdc_clear = (toggle_rise ^ toggle_fall) | ~rst_n;

endmodule
