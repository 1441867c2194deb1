// Phase error register in quarter TDC steps, with the dither added back.
module aborot_error #(
  parameter int N          = 44,
  parameter int K          = 22,
  parameter int CodeWidth  = $clog2(N + 1),
  parameter int ErrorWidth = CodeWidth + 3
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [CodeWidth-1:0]         code,
  input  logic                         pfd_sign,        // retimed with the code, high when the divided clock is late
  input  logic [1:0]                   dither_applied,
  input  logic                         div_rst_n,
  output logic signed [ErrorWidth-1:0] error,           // t(div) - t(ref) in quarter steps
  output logic                         error_valid,
  output logic                         saturated
);

  // QUARTER STEPS
  // A saturated code gives no magnitude and can fold for an edge outside the period, so the PFD's
  // held sign stands in at full scale.
  logic                         code_saturated;
  logic signed [ErrorWidth-1:0] steps;
  logic signed [ErrorWidth-1:0] error_next;

  assign code_saturated = code == '0 || code == CodeWidth'(N);
  assign steps          = $signed({3'b000, code}) - $signed(ErrorWidth'(K));

  always_comb begin
    if (code_saturated) begin
      error_next = pfd_sign ? ErrorWidth'(4 * (N - K)) : -ErrorWidth'(4 * K);
    end else begin
      error_next = (steps <<< 2) + $signed(ErrorWidth'(dither_applied));
    end
  end

  // VALID CODES
  // The two comparisons after a divider release are dropped. The first was taken with the divider
  // in reset and the second holds the divider's first edge. A comparison still in the pipeline when
  // the divider restarts is dropped as well, because it belongs to the previous coarse code.
  logic [1:0] released;
  logic       captured_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) released <= 2'b00;
    else        released <= {released[0], div_rst_n};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error          <= '0;
      captured_valid <= 1'b0;
      saturated      <= 1'b0;
    end else begin
      error          <= error_next;
      captured_valid <= &released;
      saturated      <= code_saturated;
    end
  end

  assign error_valid = captured_valid && released[0] && div_rst_n;

endmodule
