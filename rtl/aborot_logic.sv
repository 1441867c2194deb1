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
  // The held sign carries what the loop needs from the PFD.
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
  output logic [1:0]   tdc_dither,
  output logic         locked,
  output logic         lol,
  output logic         cal_fail
);

  localparam int CodeWidth  = $clog2(N + 1);
  localparam int ErrorWidth = CodeWidth + 3;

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
  logic         pfd_sign_retimed;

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
  logic [CodeWidth-1:0] tdc_code;

  aborot_decode #(.N(N), .CodeWidth(CodeWidth)) decode (
    .thermometer(tdc_q_retimed),
    .code       (tdc_code)
  );

  // DITHER
  logic       dither_on;
  logic [1:0] dither_applied;

  aborot_dither dither (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .enable        (dither_on),
    .tdc_dither    (tdc_dither),
    .dither_applied(dither_applied)
  );

  // ERROR REGISTER
  logic signed [ErrorWidth-1:0] error;
  logic                         error_valid;
  logic                         saturated;

  aborot_error #(.N(N), .K(K), .CodeWidth(CodeWidth), .ErrorWidth(ErrorWidth)) error_register (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .code          (tdc_code),
    .pfd_sign      (pfd_sign_retimed),
    .dither_applied(dither_applied),
    .div_rst_n     (div_rst_n),
    .error         (error),
    .error_valid   (error_valid),
    .saturated     (saturated)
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
  logic [7:0] gear_cycles;
  logic [6:0] band_window;

  logic [3:0]         state_code;
  logic               dir_sense_sync;
  logic               dir_fault;
  logic [1:0]         restarts;
  logic               ring_restarted;
  logic [8:0]         integrator_integer;
  logic [4:0]         band;
  logic               band_moved;
  logic               band_missing;
  logic signed [11:0] gain;
  logic [9:0]         norm_measured;
  logic               norm_write;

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
    .band              (band),
    .band_moved        (band_moved),
    .band_missing      (band_missing),
    .ring_restarted    (ring_restarted),
    .gain              (gain),
    .norm_measured     (norm_measured),
    .norm_write        (norm_write),
    .enable            (enable),
    .manual            (manual),
    .direction         (direction),
    .restart           (restart),
    .dither_on         (dither_on),
    .coarse_preset     (coarse_preset),
    .fine_preset       (fine_preset),
    .integrator_preset (integrator_preset),
    .alpha             (alpha),
    .rho               (rho),
    .norm              (norm),
    .lock_count        (lock_count),
    .lock_threshold    (lock_threshold),
    .loss_threshold    (loss_threshold),
    .dir_wait          (dir_wait),
    .gear_cycles       (gear_cycles),
    .band_window       (band_window)
  );

  // SEQUENCER CONTROLS
  logic load;
  logic use_presets;
  logic update;
  logic use_error;
  logic gear;
  logic handoff;
  logic tracking;
  logic idle;
  logic integrator_rail;
  logic lost;

  // BAND SEARCH
  logic       band_start;
  logic       band_trial;
  logic       band_release;
  logic [4:0] band_code;
  logic [8:0] band_fine;
  logic       band_done;
  logic       band_found;

  aborot_band #(.K(K), .ErrorWidth(ErrorWidth)) band_search (
    .clk            (clk_ref),
    .rst_n          (reset_n),
    .start          (band_start),
    .cancel         (idle),
    .window         (band_window),
    .pfd_sign       (pfd_sign_retimed),
    .error          (error),
    .saturated      (saturated),
    .trial          (band_trial),
    .release_divider(band_release),
    .code           (band_code),
    .fine           (band_fine),
    .done           (band_done),
    .found          (band_found),
    .band           (band),
    .moved          (band_moved),
    .no_band        (band_missing)
  );

  // GAIN NORMALISATION
  logic              normalising;
  logic              normalise_done;
  logic              normalise_fail;
  logic signed [9:0] fine_offset;

  aborot_normalise #(.ErrorWidth(ErrorWidth)) normalise (
    .clk        (clk_ref),
    .rst_n      (reset_n),
    .active     (normalising),
    .error      (error),
    .saturated  (saturated),
    .fine_offset(fine_offset),
    .done       (normalise_done),
    .fail       (normalise_fail),
    .gain       (gain),
    .norm       (norm_measured),
    .norm_write (norm_write)
  );

  // SEQUENCER
  assign integrator_rail = integrator_integer == 9'd0 || integrator_integer == 9'd511;

  aborot_sequencer #(.ErrorWidth(ErrorWidth)) sequencer (
    .clk            (clk_ref),
    .rst_n          (reset_n),
    .enable         (enable),
    .manual         (manual),
    .direction      (direction),
    .restart        (restart),
    .dir_wait       (dir_wait),
    .dir_sense      (dir_sense),
    .coarse_preset  (coarse_preset),
    .gear_cycles    (gear_cycles),
    .lock_threshold (lock_threshold),
    .error          (error),
    .error_valid    (error_valid),
    .saturated      (saturated),
    .integrator_rail(integrator_rail),
    .lost           (lost),
    .band_trial     (band_trial),
    .band_release   (band_release),
    .band_code      (band_code),
    .band_done      (band_done),
    .band_found     (band_found),
    .band_start     (band_start),
    .normalise_done (normalise_done),
    .normalise_fail (normalise_fail),
    .normalising    (normalising),
    .state_code     (state_code),
    .dco_en         (dco_en),
    .dco_dir        (dco_dir),
    .div_rst_n      (div_rst_n),
    .coarse         (coarse),
    .load           (load),
    .use_presets    (use_presets),
    .update         (update),
    .use_error      (use_error),
    .gear           (gear),
    .handoff        (handoff),
    .tracking       (tracking),
    .idle           (idle),
    .dir_sense_sync (dir_sense_sync),
    .dir_fault      (dir_fault),
    .restarts       (restarts),
    .ring_restarted (ring_restarted),
    .cal_fail       (cal_fail)
  );

  // LOOP FILTER
  aborot_filter #(.ErrorWidth(ErrorWidth)) filter (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .error             (error),
    .error_valid       (error_valid),
    .load              (load),
    .search_fine       (band_fine),
    .use_presets       (use_presets),
    .fine_preset       (fine_preset),
    .integrator_preset (integrator_preset),
    .update            (update),
    .use_error         (use_error),
    .fine_offset       (fine_offset),
    .gear              (gear),
    .handoff           (handoff),
    .alpha             (alpha),
    .rho               (rho),
    .norm              (norm),
    .fine              (fine),
    .integrator_integer(integrator_integer)
  );

  // LOCK DETECTOR
  aborot_lock #(.ErrorWidth(ErrorWidth)) lock (
    .clk            (clk_ref),
    .rst_n          (reset_n),
    .clear          (!tracking),
    .clear_flags    (idle),
    .run            (tracking && error_valid),
    .error          (error),
    .lock_threshold (lock_threshold),
    .loss_threshold (loss_threshold),
    .lock_count     (lock_count),
    .integrator_rail(integrator_rail),
    .locked         (locked),
    .lol            (lol),
    .lost           (lost)
  );

endmodule
