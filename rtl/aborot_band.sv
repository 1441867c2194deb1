// Coarse band search: binary search on the PFD sign, then a neighbour comparison on the TDC drift.
module aborot_band #(
  parameter int K          = 22,
  parameter int ErrorWidth = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         start,
  input  logic                         cancel,
  input  logic [6:0]                   window,        // cycles from the divider release to the sign read
  input  logic                         pfd_sign,      // retimed, high when the DCO is slow
  input  logic signed [ErrorWidth-1:0] error,         // quarter TDC steps
  input  logic                         saturated,
  output logic                         trial,         // a trial starts on this edge
  output logic                         release_divider,
  output logic [4:0]                   code,          // trial code with trial, band with done
  output logic [8:0]                   fine,          // fine code of the trial
  output logic                         done,
  output logic                         found,
  output logic [4:0]                   band,
  output logic                         moved,         // the band is not the last code of the binary search
  output logic                         no_band
);

  // A higher coarse code switches capacitance out, so a slow DCO keeps the trial bit.
  typedef enum logic [1:0] {
    Off     = 2'd0,
    Search  = 2'd1,
    Compare = 2'd2,
    Span    = 2'd3
  } phase_t;

  localparam int         DriftWidth = ErrorWidth + 2;
  localparam logic [7:0] FirstRead  = 8'd3;   // the first divided edge after the release
  localparam logic [2:0] Retries    = 3'd4;

  phase_t     phase;
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [4:0] trial_code;
  logic [7:0] count;
  logic [7:0] sign_read;

  assign sign_read = (window < 7'd8) ? 8'd9 : 8'(window) + 8'd1;

  // DRIFT
  // The drift is the change of the phase error over four cycles, taken from the first run of
  // consecutive readings inside the TDC range, so it does not depend on the phase at which the
  // divider restarts. A pair gives four times its one-cycle difference, a third reading twice its
  // two-cycle difference, and a fifth reading its four-cycle difference. The longer spans resolve a
  // quarter of a TDC step a cycle, which a target near the middle of two bands needs at the slow
  // corner's step. Unlike the loop filter, the search reads the divider's first edge, because a code
  // two steps from the target can cross the whole range in the next two cycles.
  logic signed [ErrorWidth-1:0] run_start;       // first reading of the run
  logic [2:0]                   run_length;      // readings in the run
  logic                         measured;
  logic                         refining;
  logic signed [DriftWidth-1:0] drift;
  logic signed [DriftWidth-1:0] run_change;
  logic                         reading_window;
  logic                         reading_valid;   // in range and taken at fine 256

  assign reading_window = count >= FirstRead && count <= sign_read;
  assign run_change     = DriftWidth'(error) - DriftWidth'(run_start);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_start  <= '0;
      run_length <= '0;
      measured   <= 1'b0;
      refining   <= 1'b0;
      drift      <= '0;
    end else if (trial) begin
      run_length <= '0;
      measured   <= 1'b0;
      refining   <= 1'b0;
    end else if (reading_window) begin
      if (!reading_valid) begin
        run_length <= '0;
        refining   <= 1'b0;
      end else if (!measured || refining) begin
        if (run_length == 3'd0) run_start <= error;
        run_length <= run_length + 3'd1;
        case (run_length)
          3'd1: begin
            measured <= 1'b1;
            refining <= 1'b1;
            drift    <= run_change <<< 2;
          end
          3'd2: drift <= run_change <<< 1;
          3'd4: begin
            refining <= 1'b0;
            drift    <= run_change;
          end
          default: ;
        endcase
      end
    end
  end

  function automatic logic [DriftWidth-1:0] magnitude_of(input logic signed [DriftWidth-1:0] value);
    return value < 0 ? DriftWidth'(-value) : DriftWidth'(value);
  endfunction

  // BRACKET
  // The binary search ends on a code (first) whose neighbour (second) lies on the other side of the
  // target. The code with the smaller drift is the band. A code without a drift is tried again, four
  // times at most in all, because its restart phase moves with the DCO phase at the release.
  logic [4:0]                   first_code;
  logic                         first_slow;
  logic                         first_measured;
  logic signed [DriftWidth-1:0] first_drift;
  logic [4:0]                   second_code;
  logic                         second_tried;
  logic                         second_measured;
  logic signed [DriftWidth-1:0] second_drift;
  logic [2:0]                   retries_left;

  // TRIAL END
  // A comparison trial ends once its drift is in. A span trial also ends once its phase sits beyond the
  // range on the side it drifts to, which no later reading can change. The first trial at code 0 runs
  // its whole window without steering, because its sign also decides whether there is a band at all.
  logic trial_late;      // the code in trial drifts late (it is slow)
  logic drift_ready;
  logic runaway;
  logic sign_needed;
  logic ending;
  logic reading;

  assign trial_late  = (trial_code == first_code) ? first_slow
                     : (trial_code == second_code) ? !first_slow
                     : (first_measured ? first_slow : !first_slow);
  assign drift_ready = measured && !refining;
  assign runaway     = count > FirstRead && saturated && !measured && ((error > 0) == trial_late);
  assign sign_needed = phase == Compare && !second_tried && trial_code == 5'd0;
  assign ending      = (phase == Compare && !sign_needed && drift_ready)
                     || (phase == Span && (drift_ready || runaway));
  assign reading     = phase != Off && (count == sign_read || ending);

  // STEERING
  // A code close to the target drifts slowly, so a restart outside the TDC range can stay there for the
  // whole trial, and a code on target lands on the same phase at every restart. A comparison trial
  // therefore pulls a saturated phase back with the fine code at the rail that moves it towards zero,
  // about 75 ps a cycle, until a reading lies within half the range. The other half takes the two
  // cycles at the rail that are still in the pipeline. Their readings are dropped, and the drift is
  // taken from the readings after them.
  localparam logic signed [ErrorWidth-1:0] SteerLimit = ErrorWidth'(2 * K);

  logic       steering;
  logic       steer_late;       // the phase was late, so the fine code is at the top
  logic [1:0] steered_left;     // readings still taken at the rail
  logic       steer_next;
  logic       steer_late_next;
  logic       steer_allowed;
  logic       inside_limit;

  assign steer_allowed = phase == Compare && !sign_needed;
  assign inside_limit  = !saturated && error >= -SteerLimit && error <= SteerLimit;
  assign reading_valid = !saturated && !steering && steered_left == 2'd0;

  always_comb begin
    steer_next      = steering;
    steer_late_next = steer_late;
    if (trial || done || !steer_allowed) begin
      steer_next = 1'b0;
    end else if (reading_window && !measured) begin
      if (steering) begin
        if (inside_limit) steer_next = 1'b0;
      end else if (steered_left == 2'd0 && saturated) begin
        steer_next      = 1'b1;
        steer_late_next = error > 0;
      end
    end
  end

  assign fine = !steer_next ? 9'd256 : steer_late_next ? 9'd511 : 9'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      steering     <= 1'b0;
      steer_late   <= 1'b0;
      steered_left <= '0;
    end else begin
      steering   <= steer_next;
      steer_late <= steer_late_next;
      if (trial)                       steered_left <= '0;
      else if (steering && !steer_next) steered_left <= 2'd2;
      else if (steered_left != 2'd0)   steered_left <= steered_left - 2'd1;
    end
  end

  // SPAN
  // Where only one code of the bracket gets a drift (the other one drifts too fast to be steered and
  // read), the code beyond the measured one gives the coarse step S as the difference of the two drifts.
  // The unmeasured code is closer when the measured drift exceeds S/2.
  logic                         first_now;       // the trial just read belongs to the first code
  logic                         first_known;
  logic                         second_known;
  logic signed [DriftWidth-1:0] first_value;
  logic signed [DriftWidth-1:0] second_value;
  logic [4:0]                   measured_code;
  logic [4:0]                   unmeasured_code;
  logic signed [DriftWidth-1:0] measured_drift;
  logic [4:0]                   span_code;
  logic                         span_possible;
  logic signed [DriftWidth:0]   step_drift;
  logic [DriftWidth:0]          step_magnitude;
  logic [4:0]                   closer_code;
  logic [4:0]                   span_choice;

  assign first_now    = phase == Compare && trial_code == first_code;
  assign first_known  = first_measured || (first_now && measured);
  assign second_known = second_measured || (phase == Compare && !first_now && measured);
  assign first_value  = (first_now && measured) ? drift : first_drift;
  assign second_value = (phase == Compare && !first_now && measured) ? drift : second_drift;

  assign measured_code   = first_known ? first_code : second_code;
  assign unmeasured_code = first_known ? second_code : first_code;
  assign measured_drift  = first_known ? first_value : second_value;
  assign span_possible   = measured_code > unmeasured_code ? measured_code != 5'd31 : measured_code != 5'd0;
  assign span_code       = measured_code > unmeasured_code ? measured_code + 5'd1 : measured_code - 5'd1;
  assign closer_code     = magnitude_of(second_value) < magnitude_of(first_value) ? second_code : first_code;

  assign step_drift     = (DriftWidth + 1)'(drift) - (DriftWidth + 1)'(measured_drift);
  assign step_magnitude = step_drift < 0 ? (DriftWidth + 1)'(-step_drift) : (DriftWidth + 1)'(step_drift);
  assign span_choice    = (measured && {magnitude_of(measured_drift), 1'b0} > step_magnitude) ?
                          unmeasured_code : measured_code;

  // DECISIONS
  logic       slow;
  logic [4:0] result_next;
  logic       retry;
  logic       spanning;

  assign slow        = pfd_sign;
  assign result_next = slow ? (result | (5'd1 << bit_index)) : result;

  always_comb begin
    trial           = 1'b0;
    release_divider = phase != Off && count == 8'd0;
    done            = 1'b0;
    found           = 1'b0;
    retry           = 1'b0;
    spanning        = 1'b0;
    code            = trial_code;
    if (start) begin
      trial = 1'b1;
      code  = 5'b10000;
    end else if (reading && phase == Search) begin
      if (bit_index != 3'd0) begin
        trial = 1'b1;
        code  = result_next | (5'd1 << (bit_index - 3'd1));
      end else if (slow && trial_code == 5'd31) begin
        done = 1'b1;
      end else begin
        trial = 1'b1;
        code  = slow ? trial_code + 5'd1 : trial_code - 5'd1;
      end
    end else if (reading && phase == Compare) begin
      if (sign_needed && !slow) begin
        done = 1'b1;
      end else if (first_known && second_known) begin
        done  = 1'b1;
        found = 1'b1;
        code  = closer_code;
      end else if (retries_left != 3'd0) begin
        trial = 1'b1;
        retry = 1'b1;
        code  = second_known ? first_code : second_code;
      end else if ((first_known || second_known) && span_possible) begin
        trial    = 1'b1;
        spanning = 1'b1;
        code     = span_code;
      end else begin
        done  = 1'b1;
        found = 1'b1;
        code  = (first_known || second_known) ? measured_code : first_code;
      end
    end else if (reading && phase == Span) begin
      done  = 1'b1;
      found = 1'b1;
      code  = span_choice;
    end
  end

  // TRIALS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= Off;
      bit_index       <= '0;
      result          <= '0;
      trial_code      <= '0;
      count           <= '0;
      first_code      <= '0;
      first_slow      <= 1'b0;
      first_measured  <= 1'b0;
      first_drift     <= '0;
      second_code     <= '0;
      second_tried    <= 1'b0;
      second_measured <= 1'b0;
      second_drift    <= '0;
      retries_left    <= '0;
      band            <= '0;
      moved           <= 1'b0;
      no_band         <= 1'b0;
    end else begin
      if (count != 8'hff) count <= count + 8'd1;

      if (cancel) begin
        phase <= Off;
      end else if (start) begin
        phase     <= Search;
        bit_index <= 3'd4;
        result    <= '0;
        moved     <= 1'b0;
        no_band   <= 1'b0;
      end else if (reading && phase == Search) begin
        result    <= result_next;
        bit_index <= bit_index - 3'd1;
        if (bit_index == 3'd0) begin
          first_code      <= trial_code;
          first_slow      <= slow;
          first_measured  <= measured;
          first_drift     <= drift;
          second_code     <= code;
          second_tried    <= 1'b0;
          second_measured <= 1'b0;
          retries_left    <= Retries;
          if (done) phase <= Off;
          else      phase <= Compare;
        end
      end else if (reading && phase == Compare) begin
        if (first_now) begin
          first_measured <= first_known;
          first_drift    <= first_value;
        end else begin
          second_tried    <= 1'b1;
          second_measured <= second_known;
          second_drift    <= second_value;
        end
        if (retry)    retries_left <= retries_left - 3'd1;
        if (done)     phase <= Off;
        if (spanning) phase <= Span;
      end else if (reading) begin
        phase <= Off;
      end

      if (done && found) begin
        band  <= code;
        moved <= code != first_code;
      end
      if (done && !found) no_band <= 1'b1;

      if (trial) begin
        trial_code <= code;
        count      <= '0;
      end
    end
  end

endmodule
