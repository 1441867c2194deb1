// Behavioural DCO and divider that give the divider's last-stage edges alone.
`timescale 1ps/1fs

module dco_edges #(
  parameter real F_PRESET_HZ    = 2.4e9,    // DCO frequency at FINE_PRESET
  parameter int  FINE_PRESET    = 256,
  parameter real K_FINE_HZ      = 75.0e3,   // a fine code
  parameter int  RATIO          = 24,
  parameter real PERIOD_PS      = 10000.0,  // reference period
  parameter real START_ERROR_PS = 0.0,      // t(div) - t(ref) at the pins on the first compared edge
  parameter real PATH_GUESS_PS  = 150.0     // q1 to the div pin, until the first edge measures it
) (
  input  logic       release_n,
  input  logic [8:0] fine,
  input  logic       ref_pin,
  input  logic       div_pin,
  output logic       q1
);

  // FREQUENCY
  // Only the phase is modelled, so no event falls between the divided edges and the analog solver takes
  // long steps there.
  real     frequency;
  real     phase;          // DCO cycles since the first compared edge
  realtime phase_time;
  bit      running;
  event    retuned;

  function automatic real tuned(input logic [8:0] code);
    return F_PRESET_HZ + K_FINE_HZ * (real'(code) - real'(FINE_PRESET));
  endfunction

  function automatic realtime due(input real target);
    return phase_time + (target - phase) / frequency * 1.0e12;
  endfunction

  // The phase runs at the old frequency up to a code change. An unknown code leaves the frequency as it
  // was and says so, and the bench voids the run on that line.
  always @(fine) begin
    if ($isunknown(fine)) begin
      if (running) $error("dco_edges: fine code %b is unknown", fine);
    end else begin
      if (running) begin
        phase      = phase + frequency * ($realtime - phase_time) * 1.0e-12;
        phase_time = $realtime;
      end
      frequency = tuned(fine);
      -> retuned;
    end
  end

  // REFERENCE AT THE PIN
  realtime reference;

  always @(posedge ref_pin) reference = $realtime;

  // RESTART
  // The divider restarts high. Its first edge after the release is one that the logic drops, so the
  // model drives it a guessed path ahead of the next reference edge and measures the path from q1 to
  // the div pin on it, and reads that reference edge a quarter period later, whichever of the two came
  // first. The next edge then reaches the pin START_ERROR_PS after the reference edge that follows, and
  // the DCO runs from that edge on.
  realtime origin;
  realtime path;
  realtime drive;
  real     target;

  initial begin
    q1        = 1'b1;
    running   = 1'b0;
    frequency = tuned(9'(FINE_PRESET));
    forever begin
      q1      = 1'b1;
      running = 1'b0;
      wait (release_n === 1'b1);
      origin = reference;

      // calibration edge
      drive = origin + PERIOD_PS + START_ERROR_PS - PATH_GUESS_PS;
      #(drive - PERIOD_PS / 2.0 - $realtime) q1 = 1'b0;
      #(drive - $realtime) q1 = 1'b1;
      @(posedge div_pin) path = $realtime - drive;
      #(drive + PERIOD_PS / 4.0 - $realtime) origin = reference;

      // first compared edge
      drive = origin + PERIOD_PS + START_ERROR_PS - path;
      #(drive - PERIOD_PS / 2.0 - $realtime) q1 = 1'b0;
      #(drive - $realtime) q1 = 1'b1;
      phase      = 0.0;
      phase_time = $realtime;
      running    = 1'b1;

      // HALF PERIODS
      // q1 falls RATIO/2 DCO cycles after each rise. A code change moves the pending edge.
      target = RATIO / 2;
      while (release_n === 1'b1) begin
        fork
          #(due(target) - $realtime);
          @(retuned);
          @(negedge release_n);
        join_any
        disable fork;
        if (release_n === 1'b1 && due(target) - $realtime < 1.0e-3) begin
          q1     = ~q1;
          target = target + RATIO / 2;
        end
      end
    end
  end

endmodule
