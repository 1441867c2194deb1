// Thermometer decode of the retimed TDC word with bubble correction.
module aborot_decode #(
  parameter int N         = 44,
  parameter int CodeWidth = $clog2(N + 1)
) (
  input  logic [N-1:0]         thermometer,
  output logic [CodeWidth-1:0] code
);

  // BUBBLE CORRECTION
  logic [N+1:0] padded;
  logic [N-1:0] corrected;

  assign padded = {1'b0, thermometer, 1'b1};

  always_comb begin
    for (int i = 0; i < N; i++) begin
      corrected[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) | (padded[i] & padded[i+2]);
    end
  end

  // ONES COUNT
  always_comb begin
    code = '0;
    for (int i = 0; i < N; i++) begin
      code = code + CodeWidth'(corrected[i]);
    end
  end

endmodule
