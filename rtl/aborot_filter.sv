// Proportional-integral loop filter with a first-order sigma-delta on the fine code.
module aborot_filter #(
  parameter int ErrorWidth = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic signed [ErrorWidth-1:0] error,         // quarter TDC steps
  input  logic                         error_valid,
  input  logic                         load,
  input  logic [8:0]                   search_fine,   // fine code of a band search trial
  input  logic                         use_presets,   // manual mode
  input  logic [8:0]                   fine_preset,
  input  logic [8:0]                   integrator_preset,
  input  logic                         update,
  input  logic                         use_error,     // low during normalisation, which holds the integrator
  input  logic signed [9:0]            fine_offset,
  input  logic                         gear,          // acquisition gains
  input  logic                         handoff,       // last edge of the gear gains, one edge ahead
  input  logic [7:0]                   alpha,         // 1/16 fine code per TDC step
  input  logic [7:0]                   rho,           // 1/4096 fine code per step per cycle
  input  logic [9:0]                   norm,          // 256 = 1.0
  output logic [8:0]                   fine,
  output logic [8:0]                   integrator_integer
);

  localparam int FractionBits    = 16;
  localparam int IntegratorWidth = 9 + FractionBits;
  localparam int SumWidth        = 36;

  localparam logic [8:0]                 MidScale      = 9'd256;
  localparam logic [IntegratorWidth-1:0] IntegratorMax = '1;

  // GAINS
  // Both gains are scaled to 2^-16 fine code per quarter step and registered, so the normalisation
  // and gear multiplies stay off the update path. The proportional gain carries rho as well, because
  // the fine code adds it to the integrator before the integrator update.
  logic [21:0] alpha_scaled;
  logic [21:0] rho_scaled;
  logic [19:0] alpha_geared;
  logic [21:0] rho_geared;
  logic [17:0] alpha_norm;
  logic [17:0] rho_norm;
  logic [22:0] fine_gain;
  logic [22:0] integrator_gain;

  assign alpha_norm   = 18'(alpha) * 18'(norm);
  assign rho_norm     = 18'(rho) * 18'(norm);
  assign alpha_geared = gear ? 20'(alpha_norm) + 20'({alpha_norm, 1'b0}) : 20'(alpha_norm);
  assign rho_geared   = gear ? 22'(rho_norm) + 22'({rho_norm, 3'b000}) : 22'(rho_norm);
  assign alpha_scaled = {alpha_geared, 2'b00};
  assign rho_scaled   = 22'(rho_geared >> 6);

  // On the last gear edge the integrator also takes the two thirds of the proportional term that the
  // gear change removes, so the fine code does not step and the phase stays where the gear left it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_gain       <= '0;
      integrator_gain <= '0;
    end else begin
      fine_gain       <= 23'(alpha_scaled) + 23'(rho_scaled);
      integrator_gain <= handoff ? 23'({alpha_norm, 3'b000}) + 23'(rho_scaled) : 23'(rho_scaled);
    end
  end

  // UPDATE
  logic [IntegratorWidth-1:0] integrator;
  logic [FractionBits-1:0]    residue;       // sigma-delta state
  logic signed [ErrorWidth-1:0] error_used;
  logic signed [SumWidth-1:0] integrator_sum;
  logic signed [SumWidth-1:0] fine_sum;
  logic signed [SumWidth-1:0] fine_floor;
  logic [IntegratorWidth-1:0] integrator_next;
  logic [8:0]                 fine_next;

  assign error_used = (use_error && error_valid) ? error : '0;

  assign integrator_sum = $signed(SumWidth'(integrator))
                        + SumWidth'(error_used) * $signed(SumWidth'(integrator_gain));
  assign fine_sum       = $signed(SumWidth'(integrator))
                        + SumWidth'(error_used) * $signed(SumWidth'(fine_gain))
                        + $signed(SumWidth'(residue))
                        + (SumWidth'(fine_offset) <<< FractionBits);
  assign fine_floor     = fine_sum >>> FractionBits;

  assign integrator_next = (integrator_sum < 0) ? '0
                         : (integrator_sum > $signed(SumWidth'(IntegratorMax))) ? IntegratorMax
                         : integrator_sum[IntegratorWidth-1:0];

  assign fine_next = (fine_floor < 0) ? '0
                   : (fine_floor > $signed(SumWidth'(511))) ? 9'd511
                   : fine_floor[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {MidScale, {FractionBits{1'b0}}};
      residue    <= '0;
      fine       <= MidScale;
    end else if (load) begin
      integrator <= {(use_presets ? integrator_preset : MidScale), {FractionBits{1'b0}}};
      residue    <= '0;
      fine       <= use_presets ? fine_preset : search_fine;
    end else if (update) begin
      integrator <= integrator_next;
      residue    <= fine_sum[FractionBits-1:0];
      fine       <= fine_next;
    end
  end

  assign integrator_integer = integrator[IntegratorWidth-1:FractionBits];

endmodule
