// Automatic start of aborot_logic around a cycle-level DCO, divider, TDC and PFD model.
`timescale 1ps / 1ps

module test_logic_start;

  // MODEL CONSTANTS
  localparam int  ReferenceHalfPeriod = 5000;  // ps, 100 MHz
  localparam int  RetimeDelay         = 3000;  // ps
  localparam real StepPs              = 9.0;   // TDC step
  localparam real TargetHz            = 2.4e9;
  localparam real CoarseStepHz        = 15.0e6;
  localparam real FineStepHz          = 75.6e3;  // G = 0.035 steps a cycle per fine step
  localparam int  LockLimit           = 1000;    // cycles from reset release, 10 us
  localparam real HalfStep            = 0.5 * CoarseStepHz + 0.6e6;

  // DUT
  logic        clk_ref = 1'b0;
  logic        clk_retime;
  logic        rst_n = 1'b0;
  logic [43:0] tdc_q = '0;
  logic        pfd_sign = 1'b0;
  logic        dir_sense = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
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
    .tdc_q(tdc_q), .pfd_up(1'b0), .pfd_dn(1'b0), .pfd_sign(pfd_sign), .dir_sense(dir_sense),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .coarse(coarse), .fine(fine),
    .dco_en(dco_en), .dco_dir(dco_dir), .div_rst_n(div_rst_n), .tdc_clear(tdc_clear),
    .tdc_dither(tdc_dither), .locked(locked), .lol(lol), .cal_fail(cal_fail)
  );

  always #(ReferenceHalfPeriod) clk_ref = ~clk_ref;
  assign #(RetimeDelay) clk_retime = clk_ref;

  `include "logic_bus.svh"

  // PLANT
  // The band at fine 256 rises by CoarseStepHz a coarse code and meets the target at coarse band_at.
  // The divided edge moves by 24/f - 24/f_target each cycle. After a divider release it comes
  // restart_ps late, less a fraction of a DCO period that depends on the DCO phase at the release.
  real band_at;
  real gain_scale;
  real offset_hz;
  real restart_ps;
  real step_ps;          // reference step after the first acquisition release
  bit  stepped;
  bit  acquire_restarted;
  real phase_ps;
  bit  divider_was_running;
  int  applied;
  int  code;
  int  cycle;
  int  unsigned lcg = 1;

  function automatic real dco_hz();
    return TargetHz + CoarseStepHz * (coarse - band_at) + gain_scale * FineStepHz * (int'(fine) - 256) + offset_hz;
  endfunction

  function automatic real dco_fraction();
    lcg = lcg * 32'd1103515245 + 32'd12345;
    return (lcg >> 8) / 16777216.0;
  endfunction

  function automatic logic [43:0] thermometer(input int count);
    logic [43:0] word;
    for (int i = 0; i < 44; i++) word[i] = i < count;
    return word;
  endfunction

  always @(posedge clk_ref) begin
    applied = tdc_dither;
    if (rst_n) cycle++;
    #1000;
    if (!dco_en || !divider_was_running) begin
      code = 44;
      pfd_sign = 1'b0;
      phase_ps = restart_ps - dco_fraction() * 1.0e12 / dco_hz();
    end else begin
      code = $rtoi((phase_ps - applied * StepPs / 4.0) / StepPs + 22.5 + 1000.0) - 1000;
      if (code < 0) code = 0;
      if (code > 44) code = 44;
      pfd_sign = phase_ps > 0.0;
      phase_ps = phase_ps + 24.0e12 / dco_hz() - 24.0e12 / TargetHz;
      if (!stepped && acquire_restarted) begin
        phase_ps = phase_ps - step_ps;
        stepped = 1'b1;
      end
    end
    tdc_q = thermometer(code);
    divider_was_running = dco_en && div_rst_n;
    if (dut.state_code == 4'd8 && !div_rst_n) acquire_restarted = 1'b1;
  end

  always @(posedge tdc_clear) #100 tdc_q = '0;


  // TRIAL CODES
  // Every divider release in band search must follow a divider reset at the trial code.
  int trials_seen;
  int trial_mismatches;

  always @(posedge clk_ref) begin
    if (dut.state_code == 4'd7 && dut.band_release) begin
      trials_seen++;
      if (coarse !== dut.band_search.trial_code || div_rst_n !== 1'b0) trial_mismatches++;
    end
  end

  // STATE LOG
  int state_entry[16];

  always @(negedge clk_ref) begin
    if (rst_n && state_entry[dut.state_code] < 0) state_entry[dut.state_code] = cycle;
  end

  task automatic reset_run(input real position, input real scale, input real restart_late_ps);
    rst_n = 1'b0;
    band_at = position;
    gain_scale = scale;
    offset_hz = 0.0;
    restart_ps = restart_late_ps;
    step_ps = 0.0;
    stepped = 1'b0;
    acquire_restarted = 1'b0;
    divider_was_running = 1'b0;
    cycle = 0;
    foreach (state_entry[i]) state_entry[i] = -1;
    repeat (3) @(posedge clk_ref);
    #2000 rst_n = 1'b1;
  endtask

  // CASES
  logic [15:0] word;
  int          band;
  int          lock_cycle;
  real         residual_hz;
  int          gain;
  int          norm;

  task automatic lock_case(input real position, input real scale, input real restart_late_ps,
                           input real residual_limit_hz);
    reset_run(position, scale, restart_late_ps);
    lock_cycle = -1;
    while (lock_cycle < 0 && cycle < 2 * LockLimit && !cal_fail) begin
      @(posedge clk_ref);
      #500 if (locked) lock_cycle = cycle;
    end
    bus_read(4'd14, word);
    band = word[4:0];
    residual_hz = CoarseStepHz * (band - band_at);
    bus_read(4'd15, word);
    gain = $signed(word[11:0]);
    bus_read(4'd7, word);
    norm = word[9:0];
    $display("band at %5.2f gain x%4.2f restart %5.1f ps: band %0d (%+6.2f MHz) gain %0d norm %0d lock at cycle %0d",
             position, scale, restart_late_ps, band, residual_hz / 1.0e6, gain, norm, lock_cycle);
    $display("  entries: band search %0d acquisition %0d settle %0d normalisation %0d tracking %0d",
             state_entry[7], state_entry[8], state_entry[9], state_entry[10], state_entry[6]);
    check(lock_cycle > 0 && lock_cycle <= LockLimit, $sformatf("lock at cycle %0d within %0d", lock_cycle, LockLimit));
    check(residual_hz <= residual_limit_hz && residual_hz >= -residual_limit_hz,
          $sformatf("band residual %0.2f MHz within %0.2f MHz", residual_hz / 1.0e6, residual_limit_hz / 1.0e6));
    // The four quantised readings leave about 2.5 % rms on the measured gain.
    check(gain > 0 && $itor(gain) > 0.92 * 143.4 * scale && $itor(gain) < 1.08 * 143.4 * scale,
          $sformatf("measured gain %0d for %0.1f", gain, 143.4 * scale));
    check(norm > 0 && $itor(norm) > 0.92 * 256.0 / scale && $itor(norm) < 1.08 * 256.0 / scale,
          $sformatf("norm %0d for %0.1f", norm, 256.0 / scale));
    check(!cal_fail && !lol, "no calibration failure or loss of lock");
  endtask

  int first_start_coarse;
  int second_start_coarse;
  int starts;
  int fine_held;

  always @(posedge dco_en) begin
    starts++;
    if (starts == 1) first_start_coarse = coarse;
    if (starts == 2) second_start_coarse = coarse;
  end

  initial begin
    // band positions across a step, at nominal gain, with the divider restart centred on the reference
    lock_case(16.0, 1.0, 208.0, HalfStep);
    lock_case(16.25, 1.0, 208.0, HalfStep);
    lock_case(16.45, 1.0, 208.0, HalfStep);
    lock_case(16.55, 1.0, 208.0, HalfStep);
    lock_case(16.75, 1.0, 208.0, HalfStep);
    lock_case(3.4, 1.0, 208.0, HalfStep);
    lock_case(28.6, 1.0, 208.0, HalfStep);

    // raw loop gain off nominal
    lock_case(16.5, 0.6, 208.0, HalfStep);
    lock_case(16.5, 1.6, 208.0, HalfStep);
    lock_case(16.5, 2.0, 208.0, HalfStep);

    // divider restarts late by up to 0.3 ns, and by 0.8 to 1.2 ns, outside the TDC range
    lock_case(16.3, 1.0, 300.0, HalfStep);
    lock_case(16.7, 1.0, 300.0, HalfStep);
    lock_case(16.45, 1.0, 300.0, HalfStep);
    lock_case(16.55, 1.0, 300.0, HalfStep);
    lock_case(16.25, 1.0, 1200.0, 7.0e6);
    lock_case(16.75, 1.0, 1200.0, 7.0e6);
    lock_case(16.25, 1.0, -1000.0, 7.0e6);
    lock_case(16.75, 1.0, -1000.0, 7.0e6);

    // the reference steps 6.25 ns late as acquisition starts: the phase is realigned
    reset_run(16.25, 1.0, 208.0);
    step_ps = 6250.0;
    lock_cycle = -1;
    while (lock_cycle < 0 && cycle < LockLimit && !cal_fail) begin
      @(posedge clk_ref);
      #500 if (locked) lock_cycle = cycle;
    end
    $display("phase step: lock at cycle %0d after %0d realignments", lock_cycle, dut.sequencer.realignments);
    check(lock_cycle > 0 && dut.sequencer.realignments != 0, "lock after a realignment");

    // a ring in an upper mode reads fast at every code: one ring restart at coarse 0, then cal_fail
    starts = 0;
    reset_run(16.0, 1.0, 208.0);
    offset_hz = 3.4e9;
    while (!cal_fail && cycle < 3000) @(posedge clk_ref);
    bus_read(4'd14, word);
    $display("no band: cal_fail at cycle %0d, %0d ring starts, second start at coarse %0d, band register %h",
             cycle, starts, second_start_coarse, word);
    check(cal_fail === 1'b1, "no band sets cal_fail");
    check(starts == 2 && second_start_coarse == 0, "one ring restart, at coarse 0");
    check(word[6] === 1'b1 && word[7] === 1'b1, "band register shows no band after the ring restart");
    fine_held = fine;
    repeat (20) @(posedge clk_ref);
    check(int'(fine) == fine_held && !locked, "loop held open");

    // a band beyond the fine range sends the settled integrator to a rail
    reset_run(16.0, 1.0, 208.0);
    while (dut.state_code != 4'd8 && cycle < 2000) @(posedge clk_ref);
    offset_hz = -40.0e6;
    while (!cal_fail && cycle < 3000) @(posedge clk_ref);
    bus_read(4'd4, word);
    $display("rail: cal_fail at cycle %0d, integrator %0d", cycle, word[8:0]);
    check(cal_fail === 1'b1 && word[8:0] == 9'd511, "integrator at the top rail sets cal_fail");

    // a frequency jump after lock: loss of lock, a new band search and lock again
    lock_case(3.4, 1.0, 208.0, HalfStep);
    offset_hz = -22.0e6;
    while (!lol && cycle < 3000) @(posedge clk_ref);
    check(lol === 1'b1, "frequency jump raises lol");
    lock_cycle = -1;
    while (lock_cycle < 0 && cycle < 4000 && !cal_fail) begin
      @(posedge clk_ref);
      #500 if (locked) lock_cycle = cycle;
    end
    bus_read(4'd14, word);
    $display("jump: relock at cycle %0d in band %0d", lock_cycle, word[4:0]);
    check(lock_cycle > 0 && lol === 1'b0, "lock again after the band search");
    check(word[4:0] == 5'd5, "the new band is two codes faster");
    check(trials_seen > 80 && trial_mismatches == 0,
          $sformatf("%0d of %0d band trials ran at another code", trial_mismatches, trials_seen));

    if (failures == 0) $display("PASS");
    else $display("FAIL: %0d checks", failures);
    $finish;
  end

endmodule
