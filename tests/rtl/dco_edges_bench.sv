// Check of the DCO model's restart, divided edges and fine-code response against their equations.
`timescale 1ps/1fs

module dco_edges_bench;

  // CONSTANTS
  localparam real PeriodPs   = 10000.0;
  localparam real RefDelayPs = 123.4;    // source edge to the reference pin
  localparam real StartPs    = -6.0;
  localparam real KFineHz    = 75.0e3;
  localparam real FPresetHz  = 2.4e9;
  localparam int  FineStep   = 16;
  localparam real TolPs      = 0.01;

  // DUT
  logic       ref_pin   = 1'b0;
  logic       release_n = 1'b0;
  logic [8:0] fine      = 9'd256;
  logic       div_pin   = 1'b1;
  logic       q1;

  dco_edges #(
    .F_PRESET_HZ(FPresetHz), .FINE_PRESET(256), .K_FINE_HZ(KFineHz), .PERIOD_PS(PeriodPs),
    .START_ERROR_PS(StartPs), .PATH_GUESS_PS(150.0)
  ) dut (
    .release_n, .fine, .ref_pin, .div_pin, .q1
  );

  // q1 to the div pin, off the model's guess of 150 ps either way, so that the calibration edge comes
  // after the reference edge or before it
  real PathPs = 187.3;

  initial if ($test$plusargs("short_path")) PathPs = 91.7;

  always @(q1) div_pin <= #(PathPs) q1;

  // REFERENCE
  // rising edges at the pin at k * PeriodPs + PeriodPs / 2 + RefDelayPs
  function automatic realtime reference(input int k);
    return k * PeriodPs + PeriodPs / 2.0 + RefDelayPs;
  endfunction

  initial begin
    #(reference(0) - PeriodPs / 2.0);
    forever begin
      ref_pin = 1'b0;
      #(PeriodPs / 2.0) ref_pin = 1'b1;
      #(PeriodPs / 2.0);
    end
  end

  // EDGE RECORD
  realtime rises[$];
  realtime falls[$];

  always @(posedge div_pin) rises.push_back($realtime);
  always @(negedge div_pin) falls.push_back($realtime);

  // CHECKS
  int failures = 0;

  task automatic expect_time(input string what, input realtime got, input realtime wanted);
    if (got - wanted > TolPs || wanted - got > TolPs) begin
      $display("FAIL at %0t: %s at %.4f ps, expected %.4f ps", $realtime, what, got, wanted);
      failures++;
    end
  endtask

  // Icarus does not wake a wait on a queue's size, so the count is polled.
  task automatic wait_rises(input int count);
    while (rises.size() < count) #(100.0);
  endtask

  real     faster_hz;
  real     phase_at_step;
  realtime step_time;
  realtime first;
  realtime wanted;

  initial begin
    // release 300 ps after reference edge 8, as the logic's output cells do
    #(reference(8) + 300.0) release_n = 1'b1;

    // calibration edge and the first compared edge at reference edge 10
    wait_rises(2);
    expect_time("first compared edge", rises[1], reference(10) + StartPs);
    first = rises[1] - PathPs;

    // at the preset the divided period is 24 DCO cycles of 2.4 GHz
    wait_rises(4);
    expect_time("second edge at the preset", rises[2], reference(11) + StartPs);
    expect_time("third edge at the preset", rises[3], reference(12) + StartPs);
    expect_time("fall after 12 DCO cycles", falls[falls.size() - 1], rises[3] - PeriodPs / 2.0);

    // a fine step 300 ps after reference edge 12: the phase runs on, faster by FineStep codes
    #(reference(12) + 300.0 - $realtime);
    step_time     = $realtime;
    phase_at_step = (step_time - first) * 1.0e-12 * FPresetHz;
    fine          = 9'(256 + FineStep);
    faster_hz     = FPresetHz + FineStep * KFineHz;
    wait_rises(7);
    foreach (falls[i]) begin
      if (falls[i] > step_time && falls[i] < rises[4]) begin
        wanted = step_time + (2.5 * 24.0 - phase_at_step) / faster_hz * 1.0e12 + PathPs;
        expect_time("fall pending at the fine step", falls[i], wanted);
      end
    end
    for (int m = 4; m < 7; m++) begin
      wanted = step_time + ((m - 1) * 24.0 - phase_at_step) / faster_hz * 1.0e12 + PathPs;
      expect_time($sformatf("edge %0d after the fine step", m), rises[m], wanted);
      // a higher code gives earlier edges, about 5 ps a cycle for 16 codes
      if (rises[m] > reference(m + 9) + StartPs - 4.0 * (m - 3)) begin
        $display("FAIL: edge %0d after the fine step is not early enough (%.3f ps)", m,
                 rises[m] - reference(m + 9) - StartPs);
        failures++;
      end
    end

    // a restart holds q1 high and aligns the compared edge again
    fine = 9'd256;
    #(reference(17) + 300.0 - $realtime) release_n = 1'b0;
    #(2.0 * PeriodPs);
    if (q1 !== 1'b1 || rises.size() != 9) begin
      $display("FAIL: q1 is %b with %0d rises while the divider is held", q1, rises.size());
      failures++;
    end
    #(reference(20) + 300.0 - $realtime) release_n = 1'b1;
    wait_rises(11);
    expect_time("first compared edge after a restart", rises[10], reference(22) + StartPs);

    // an unknown fine code while running must be reported
    if ($test$plusargs("unknown_fine")) begin
      fine = 'x;
      #(PeriodPs);
    end

    if (failures == 0) $display("PASS");
    else $display("FAIL: %0d checks", failures);
    $finish;
  end

  initial begin
    #(40.0 * PeriodPs);
    $display("FAIL: time-out with %0d rises", rises.size());
    $finish;
  end

endmodule
