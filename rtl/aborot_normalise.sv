// Loop gain measurement from the TDC drift under fine code steps, and the gain normalisation.
module aborot_normalise #(
  parameter int ErrorWidth = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         active,
  input  logic signed [ErrorWidth-1:0] error,         // quarter TDC steps
  input  logic                         saturated,
  output logic signed [9:0]            fine_offset,
  output logic                         done,
  output logic                         fail,          // with done, a saturated reading or a drift of the wrong sign
  output logic signed [11:0]           gain,          // 1/4096 TDC step per cycle per fine step
  output logic [9:0]                   norm,
  output logic                         norm_write
);

  // SEQUENCE
  // With the integrator held, the fine code steps by +Step for Segment cycles, -Step for twice that
  // and +Step again, which brings the phase back. The weighted sum of the four phase readings cancels
  // any residual frequency and equals 16 * Segment * Step * G quarter steps, which is 4096 * G with
  // these values. The readings lag the fine code by two cycles.
  localparam int          Segment       = 8;
  localparam logic [9:0]  Step          = 10'd32;
  localparam logic [15:0] NormNumerator = 16'd36700;   // 256 * 4096 * 0.035, for G nominal = 0.035

  localparam logic [6:0] ReadFirst   = 7'd2;
  localparam logic [6:0] ReadSecond  = 7'(Segment + 2);
  localparam logic [6:0] ReadThird   = 7'(3 * Segment + 2);
  localparam logic [6:0] ReadFourth  = 7'(4 * Segment + 2);
  localparam logic [6:0] DivideStart = 7'(4 * Segment + 3);
  localparam logic [6:0] Divided     = 7'(4 * Segment + 3 + 17);

  logic [6:0]         count;
  logic signed [11:0] sum;
  logic               clipped;  // a reading beyond the TDC range
  logic               stepping;
  logic               raising;

  assign stepping    = active && count < 7'(4 * Segment);
  assign raising     = count < 7'(Segment) || count >= 7'(3 * Segment);
  assign fine_offset = !stepping ? '0 : raising ? $signed(Step) : -$signed(Step);

  // WEIGHTED SUM
  logic signed [11:0] reading;

  assign reading = 12'(error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      sum     <= '0;
      clipped <= 1'b0;
    end else if (!active) begin
      count   <= '0;
      sum     <= '0;
      clipped <= 1'b0;
    end else begin
      if (count != Divided) count <= count + 7'd1;
      if (count >= ReadFirst && count <= ReadFourth && saturated) clipped <= 1'b1;
      case (count)
        ReadFirst:  sum <= sum + reading;
        ReadSecond: sum <= sum - (reading <<< 1);
        ReadThird:  sum <= sum + (reading <<< 1);
        ReadFourth: sum <= sum - reading;
        default: ;
      endcase
    end
  end

  // DIVISION
  // Restoring division of the numerator by the sum, one quotient bit a cycle, rounded to nearest.
  logic [15:0] remainder;
  logic [15:0] dividend;
  logic [15:0] quotient;
  logic [16:0] trial_remainder;
  logic        dividing;

  assign dividing        = active && count > DivideStart && count < Divided;
  assign trial_remainder = {remainder, dividend[15]} - {5'd0, sum};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      dividend  <= '0;
      quotient  <= '0;
    end else if (active && count == DivideStart) begin
      remainder <= '0;
      dividend  <= NormNumerator + 16'(sum >>> 1);
      quotient  <= '0;
    end else if (dividing) begin
      dividend <= {dividend[14:0], 1'b0};
      if (!trial_remainder[16]) begin
        remainder <= trial_remainder[15:0];
        quotient  <= {quotient[14:0], 1'b1};
      end else begin
        remainder <= {remainder[14:0], dividend[15]};
        quotient  <= {quotient[14:0], 1'b0};
      end
    end
  end

  // RESULT
  logic sum_positive;

  assign sum_positive = sum > 0;
  assign done         = active && count == Divided;
  assign fail         = clipped || !sum_positive;
  assign norm_write   = done && !fail;
  assign norm         = (quotient > 16'd1023) ? 10'd1023 : (quotient == '0) ? 10'd1 : quotient[9:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)    gain <= '0;
    else if (done) gain <= sum;
  end

endmodule
