// Digital loop logic of the Aborot PLL.
module aborot_logic #(
  parameter int N = 44,
  parameter int K = 22
) (
  input  logic         clk_ref,
  input  logic         clk_retime,
  input  logic         rst_n,
  input  logic [N-1:0] tdc_q,
  /* verilator lint_off UNUSEDSIGNAL */
  // The PFD serves band search and acquisition, which are not built yet.
  input  logic         pfd_up,
  input  logic         pfd_dn,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic         pfd_sign,
  input  logic         dir_sense,
  input  logic [3:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_we,
  output logic [15:0]  reg_rdata,
  output logic [4:0]   coarse,
  output logic [8:0]   fine,
  output logic         dco_en,
  output logic         dco_dir,
  output logic         div_rst_n,
  output logic         tdc_clear,
  output logic         locked,
  output logic         lol,
  output logic         cal_fail
);

  localparam int CodeWidth  = $clog2(N + 1);
  localparam int ErrorWidth = CodeWidth + 1;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // RETIMING
  logic [N-1:0] tdc_q_retimed;
  /* verilator lint_off UNUSEDSIGNAL */
  logic         pfd_sign_retimed;  // for band search
  /* verilator lint_on UNUSEDSIGNAL */

  aborot_retime #(.N(N)) retime (
    .clk_retime      (clk_retime),
    .rst_n           (reset_n),
    .tdc_q           (tdc_q),
    .pfd_sign        (pfd_sign),
    .tdc_q_retimed   (tdc_q_retimed),
    .pfd_sign_retimed(pfd_sign_retimed),
    .tdc_clear       (tdc_clear)
  );

  // DECODE
  logic [CodeWidth-1:0]         tdc_code;
  logic signed [ErrorWidth-1:0] error;

  aborot_decode #(.N(N), .K(K), .CodeWidth(CodeWidth)) decode (
    .thermometer(tdc_q_retimed),
    .code       (tdc_code),
    .error      (error)
  );

  // REGISTERS
  logic       enable;
  logic       manual;
  logic       direction;
  logic       restart;
  logic [4:0] coarse_preset;
  logic [8:0] fine_preset;
  logic [8:0] integrator_preset;
  logic [7:0] alpha;
  logic [7:0] rho;
  logic [9:0] norm;
  logic [7:0] lock_count;
  logic [3:0] lock_threshold;
  logic [3:0] loss_threshold;
  logic [7:0] dir_wait;

  logic [3:0] state_code;
  logic       dir_sense_sync;
  logic       dir_fault;
  logic [1:0] restarts;
  logic [8:0] integrator_integer;

  aborot_regs #(.CodeWidth(CodeWidth)) regs (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_we            (reg_we),
    .reg_rdata         (reg_rdata),
    .locked            (locked),
    .lol               (lol),
    .cal_fail          (cal_fail),
    .dir_fault         (dir_fault),
    .dir_sense_sync    (dir_sense_sync),
    .restarts          (restarts),
    .state_code        (state_code),
    .fine              (fine),
    .integrator_integer(integrator_integer),
    .tdc_code          (tdc_code),
    .enable            (enable),
    .manual            (manual),
    .direction         (direction),
    .restart           (restart),
    .coarse_preset     (coarse_preset),
    .fine_preset       (fine_preset),
    .integrator_preset (integrator_preset),
    .alpha             (alpha),
    .rho               (rho),
    .norm              (norm),
    .lock_count        (lock_count),
    .lock_threshold    (lock_threshold),
    .loss_threshold    (loss_threshold),
    .dir_wait          (dir_wait)
  );

  // SEQUENCER
  logic load;
  logic use_presets;
  logic run;
  logic idle;

  aborot_sequencer sequencer (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .enable        (enable),
    .manual        (manual),
    .direction     (direction),
    .restart       (restart),
    .dir_wait      (dir_wait),
    .dir_sense     (dir_sense),
    .coarse_preset (coarse_preset),
    .state_code    (state_code),
    .dco_en        (dco_en),
    .dco_dir       (dco_dir),
    .div_rst_n     (div_rst_n),
    .coarse        (coarse),
    .load          (load),
    .use_presets   (use_presets),
    .run           (run),
    .idle          (idle),
    .dir_sense_sync(dir_sense_sync),
    .dir_fault     (dir_fault),
    .restarts      (restarts),
    .cal_fail      (cal_fail)
  );

  // LOOP FILTER
  aborot_filter #(.K(K), .CodeWidth(CodeWidth)) filter (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .code              (tdc_code),
    .run               (run),
    .load              (load),
    .use_presets       (use_presets),
    .fine_preset       (fine_preset),
    .integrator_preset (integrator_preset),
    .alpha             (alpha),
    .rho               (rho),
    .norm              (norm),
    .fine              (fine),
    .integrator_integer(integrator_integer)
  );

  // LOCK DETECTOR
  aborot_lock #(.ErrorWidth(ErrorWidth)) lock (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .clear             (idle),
    .run               (run),
    .error             (error),
    .lock_threshold    (lock_threshold),
    .loss_threshold    (loss_threshold),
    .lock_count        (lock_count),
    .integrator_integer(integrator_integer),
    .locked            (locked),
    .lol               (lol)
  );

endmodule
