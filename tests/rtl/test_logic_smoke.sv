// Smoke test of aborot_logic around a behavioural DCO and divider phase model.
`timescale 1ps / 1ps

module test_logic_smoke;

  // MODEL CONSTANTS
  localparam int    ReferenceHalfPeriod = 5000;  // ps, 100 MHz
  localparam int    RetimeDelay         = 3000;  // ps, TDC done after the reference edge
  localparam real   StepPs              = 9.0;   // TDC step
  localparam real   DriftPsPerCode      = 0.3125;  // 10 ns * 75 kHz / 2.4 GHz
  localparam int    LockFine            = 270;   // fine code at exactly 2.4 GHz
  localparam int    StartSteps          = 6;     // divided edge late by six steps at release
  localparam int    DirWait             = 16;

  // DUT
  logic        clk_ref = 1'b0;
  logic        clk_retime;
  logic        rst_n;
  logic [43:0] tdc_q = '0;
  logic        pfd_up = 1'b0;
  logic        pfd_dn = 1'b0;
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
    .tdc_q(tdc_q), .pfd_up(pfd_up), .pfd_dn(pfd_dn), .pfd_sign(pfd_sign), .dir_sense(dir_sense),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
    .reg_rdata(reg_rdata), .coarse(coarse), .fine(fine),
    .dco_en(dco_en), .dco_dir(dco_dir), .div_rst_n(div_rst_n), .tdc_clear(tdc_clear),
    .tdc_dither(tdc_dither), .locked(locked), .lol(lol), .cal_fail(cal_fail)
  );

  always #(ReferenceHalfPeriod) clk_ref = ~clk_ref;
  assign #(RetimeDelay) clk_retime = clk_ref;

  `include "logic_bus.svh"

  // EDGE COUNT FROM RESET RELEASE
  int edge_count = 0;
  int dco_en_edge = -1;
  int div_release_edge = -1;

  always @(posedge clk_ref) if (rst_n) edge_count++;  // before the phase model reads it
  always @(posedge dco_en) if (dco_en_edge < 0) dco_en_edge = edge_count;
  always @(posedge div_rst_n) if (div_release_edge < 0) div_release_edge = edge_count;

  // UNKNOWN OUTPUTS
  int unknown_outputs = 0;
  bit watch_unknowns = 1'b0;

  always @(negedge clk_ref) begin
    if (watch_unknowns && ^{reg_rdata, coarse, fine, dco_en, dco_dir, div_rst_n, tdc_clear,
                            tdc_dither, locked, lol, cal_fail} === 1'bx) begin
      unknown_outputs++;
      $display("FAIL at %0t ps: unknown output", $time);
    end
  end

  // PHASE MODEL
  // The divided edge at each reference edge is phase_ps late. The fine code held over a period
  // moves the next edge by DriftPsPerCode per code away from LockFine; a higher code runs faster.
  // The dither delays START by a quarter step a count, and the PFD sign follows the phase.
  real phase_ps = StartSteps * StepPs;
  bit  divider_was_running = 1'b0;
  int  forced_code = -1;
  int  driven_code = 44;
  int  code_at[0:4095];
  int  dither_at[0:4095];
  int  applied;

  function automatic int code_of(input real phase);
    int code;
    code = $rtoi(phase / StepPs + 22.5 + 1000.0) - 1000;
    if (code < 0) code = 0;
    if (code > 44) code = 44;
    return code;
  endfunction

  function automatic logic [43:0] thermometer(input int code);
    logic [43:0] word;
    for (int i = 0; i < 44; i++) word[i] = i < code;
    return word;
  endfunction

  // error in quarter steps that the logic should form from the comparison at an edge
  function automatic int quarter_error(input int edge_index);
    int code;
    code = code_at[edge_index];
    if (code == 0) return -88;
    if (code == 44) return 88;
    return 4 * (code - 22) + dither_at[edge_index];
  endfunction

  always @(posedge clk_ref) begin
    applied = tdc_dither;
    #1000;
    if (!divider_was_running) begin
      driven_code = 44;  // no stop edge: START wins every stage
      phase_ps = StartSteps * StepPs;
      pfd_sign = 1'b0;
    end else begin
      driven_code = forced_code >= 0 ? forced_code : code_of(phase_ps - applied * StepPs / 4.0);
      pfd_sign = forced_code >= 0 ? forced_code > 22 : phase_ps > 0.0;
      phase_ps = phase_ps - DriftPsPerCode * (fine - LockFine);
    end
    code_at[edge_count] = driven_code;
    dither_at[edge_count] = applied;
    tdc_q = thermometer(driven_code);
    divider_was_running = div_rst_n;
  end

  always @(posedge tdc_clear) #100 tdc_q = '0;


  // STIMULUS
  logic [15:0] word;
  int          inside_run;
  int          expected_lock_edge;
  int          lock_edge;
  int          fine_before;
  int          expected_fine;
  int          restarts_seen;
  int          release_edge;

  initial begin
    rst_n = 1'b0;
    #1000;
    watch_unknowns = 1'b1;
    #(4 * 2 * ReferenceHalfPeriod);

    // reset values
    check(dco_en === 1'b0 && div_rst_n === 1'b0 && tdc_clear === 1'b1, "reset drives, TDC held clear");
    check(locked === 1'b0 && lol === 1'b0 && cal_fail === 1'b0, "reset flags");
    check(coarse === 5'd16 && fine === 9'd256, "reset codes");
    check(tdc_dither === 2'b00, "dither off at reset");

    // release between edges; the bus works from the third edge
    #2000 rst_n = 1'b1;
    repeat (2) @(posedge clk_ref);

    // clear pulse from each rising to the next falling edge of clk_retime
    repeat (3) begin
      @(posedge clk_retime);
      #200 check(tdc_clear === 1'b1, "tdc_clear high after capture");
      @(negedge clk_retime);
      #200 check(tdc_clear === 1'b0, "tdc_clear low before the next reference edge");
    end

    // manual presets during the direction wait
    bus_write(4'd2, 16'd18);
    bus_write(4'd3, LockFine);
    bus_write(4'd4, LockFine);
    bus_write(4'd8, 16'd8);
    bus_write(4'd0, 16'h0013);
    bus_read(4'd0, word);
    check(word === 16'h0013, "control reads back");
    bus_read(4'd5, word);
    check(word === 16'd40, "alpha default");
    bus_read(4'd6, word);
    check(word === 16'd54, "rho default");
    check(dco_en_edge == 3, $sformatf("dco_en rose at edge %0d, not 3", dco_en_edge));
    check(dco_dir === 1'b0, "clockwise command");

    wait (div_rst_n === 1'b1);
    #500;
    release_edge = div_release_edge;
    check(release_edge == 5 + DirWait, $sformatf("div_rst_n rose at edge %0d, not %0d", release_edge, 5 + DirWait));
    check(coarse === 5'd18 && fine === 9'(LockFine), $sformatf("manual presets loaded: coarse %0d fine %0d", coarse, fine));
    bus_read(4'd1, word);
    check(word[11:8] === 4'd6 && word[3] === 1'b0 && word[6:5] === 2'd0, "direction passed, tracking");

    // The comparison two edges after the release_edge is the first one used, and it moves the fine code
    // two edges later: fine = preset + floor(e * (40 * 256 * 4 + 54 * 256 / 64) / 65536).
    while (edge_count < release_edge + 3) begin
      @(posedge clk_ref);
      #500 check(fine === 9'(LockFine), $sformatf("fine holds at edge %0d while the first codes are dropped", edge_count));
    end
    @(posedge clk_ref);
    expected_fine = LockFine + ((quarter_error(release_edge + 2) * 41176) >>> 16);
    #500 check(int'(fine) == expected_fine,
               $sformatf("first step fine %0d, expected %0d (code %0d, dither %0d)", fine, expected_fine,
                         code_at[release_edge + 2], dither_at[release_edge + 2]));
    check(quarter_error(release_edge + 2) > 16, "the start error is six steps late");

    // lock after eight valid cycles inside two steps, each comparison counted two edges after it
    inside_run = 0;
    expected_lock_edge = -1;
    lock_edge = -1;
    while (lock_edge < 0 && edge_count < release_edge + 200) begin
      inside_run = (quarter_error(edge_count - 1) >= -8 && quarter_error(edge_count - 1) <= 8) ? inside_run + 1 : 0;
      if (inside_run == 8 && expected_lock_edge < 0) expected_lock_edge = edge_count + 1;
      @(posedge clk_ref);
      #500;
      if (locked === 1'b1) lock_edge = edge_count;
    end
    check(lock_edge > 0 && lock_edge == expected_lock_edge,
          $sformatf("locked at edge %0d, expected %0d", lock_edge, expected_lock_edge));
    bus_read(4'd10, word);
    check(word[5:0] >= 6'd20 && word[5:0] <= 6'd24, "tdc code register near 22 in lock");

    // early edge lowers the fine code, late edges raise it and lose lock
    @(posedge clk_ref);
    forced_code = 0;
    @(posedge clk_ref);
    forced_code = -1;
    fine_before = fine;
    repeat (2) @(posedge clk_ref);
    #500 check(int'(fine) < fine_before, "code 0 lowers the fine code");
    forced_code = 44;
    repeat (3) @(posedge clk_ref);
    fine_before = fine;
    repeat (3) @(posedge clk_ref);
    forced_code = -1;
    #500 check(int'(fine) > fine_before, "code 44 with a late sign raises the fine code");
    repeat (2) @(posedge clk_ref);
    check(lol === 1'b1 && locked === 1'b0, "loss of lock after four wide errors");

    // wrong direction: three restarts, then a fault with the ring off
    dir_sense = 1'b1;
    restarts_seen = 0;
    bus_write(4'd0, 16'h000b);
    fork
      begin : count_starts
        forever @(posedge dco_en) restarts_seen++;
      end
      begin
        repeat (4 * (DirWait + 6) + 10) @(posedge clk_ref);
      end
    join_any
    disable count_starts;
    bus_read(4'd1, word);
    check(word[3] === 1'b1 && word[6:5] === 2'd3, "direction fault after three restarts");
    check(restarts_seen == 4, $sformatf("%0d ring starts, expected 4", restarts_seen));
    check(dco_en === 1'b0 && div_rst_n === 1'b0 && lol === 1'b0, "ring off and loop open on fault");

    // counter-clockwise command with a matching sense passes
    bus_write(4'd0, 16'h000f);
    repeat (DirWait + 6) @(posedge clk_ref);
    check(dco_dir === 1'b1 && div_rst_n === 1'b1, "counter-clockwise start passes");

    check(unknown_outputs == 0, "no unknown output");
    if (failures == 0) $display("PASS");
    else $display("FAIL: %0d checks", failures);
    $finish;
  end

endmodule
