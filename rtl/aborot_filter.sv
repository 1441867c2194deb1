// Proportional-integral loop filter that sets the fine code.
module aborot_filter #(
  parameter int K         = 22,
  parameter int CodeWidth = 6
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [CodeWidth-1:0]         code,
  input  logic                         run,          // a valid TDC code this cycle
  input  logic                         load,
  input  logic                         use_presets,  // manual mode
  input  logic [8:0]                   fine_preset,
  input  logic [8:0]                   integrator_preset,
  input  logic [7:0]                   alpha,        // 1/16 fine code per TDC step
  input  logic [7:0]                   rho,          // 1/4096 fine code per step per cycle
  input  logic [9:0]                   norm,         // 256 = 1.0
  output logic [8:0]                   fine,
  output logic [8:0]                   integrator_integer
);

  localparam int FractionBits    = 12;
  localparam int IntegratorWidth = 9 + FractionBits;
  localparam int SumWidth        = 28;

  localparam logic [8:0]                 MidScale       = 9'd256;
  localparam logic [IntegratorWidth-1:0] IntegratorMax  = '1;

  // GAIN NORMALISATION
  // The static gains and their offsets at code K are registered, so the update multiplies the
  // unsigned code and keeps the normalisation and the error sign off the path from the retiming register.
  logic [9:0]  alpha_normalised;
  logic [9:0]  rho_normalised;
  logic [18:0] fine_gain_next;
  logic [9:0]  rho_effective;
  logic [18:0] fine_gain;      // alpha_eff * 256 + rho_eff, in 1/4096 fine code per step
  logic [24:0] rho_offset;     // K * rho_eff
  logic [24:0] fine_offset;    // K * fine_gain

  assign alpha_normalised = 10'((18'(alpha) * 18'(norm)) >> 8);
  assign rho_normalised   = 10'((18'(rho) * 18'(norm)) >> 8);
  assign fine_gain_next   = {1'b0, alpha_normalised, 8'd0} + {9'd0, rho_normalised};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rho_effective <= '0;
      fine_gain     <= '0;
      rho_offset    <= '0;
      fine_offset   <= '0;
    end else begin
      rho_effective <= rho_normalised;
      fine_gain     <= fine_gain_next;
      rho_offset    <= 25'(K) * 25'(rho_normalised);
      fine_offset   <= 25'(K) * 25'(fine_gain_next);
    end
  end

  // UPDATE
  // The fine code adds the combined gain to the integrator before its clamp to keep the clamp off
  // the path. It differs from the clamped sum only while the integrator is at a rail.
  logic [IntegratorWidth-1:0] integrator;
  logic signed [SumWidth-1:0] integrator_sum;
  logic signed [SumWidth-1:0] fine_sum;
  logic signed [SumWidth-1:0] fine_rounded;
  logic [IntegratorWidth-1:0] integrator_next;
  logic [8:0]                 fine_next;

  assign integrator_sum = SumWidth'(integrator) + SumWidth'(code) * SumWidth'(rho_effective)
                        - SumWidth'(rho_offset);
  assign fine_sum       = SumWidth'(integrator) + SumWidth'(code) * SumWidth'(fine_gain)
                        - SumWidth'(fine_offset) + SumWidth'(1 << (FractionBits - 1));
  assign fine_rounded   = fine_sum >>> FractionBits;

  assign integrator_next = (integrator_sum < 0) ? '0
                         : (integrator_sum > $signed(SumWidth'(IntegratorMax))) ? IntegratorMax
                         : integrator_sum[IntegratorWidth-1:0];

  assign fine_next = (fine_rounded < 0) ? '0
                   : (fine_rounded > $signed(SumWidth'(511))) ? 9'd511
                   : fine_rounded[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {MidScale, {FractionBits{1'b0}}};
      fine       <= MidScale;
    end else if (load) begin
      integrator <= {(use_presets ? integrator_preset : MidScale), {FractionBits{1'b0}}};
      fine       <= use_presets ? fine_preset : MidScale;
    end else if (run) begin
      integrator <= integrator_next;
      fine       <= fine_next;
    end
  end

  assign integrator_integer = integrator[IntegratorWidth-1:FractionBits];

endmodule
