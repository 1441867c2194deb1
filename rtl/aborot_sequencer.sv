// Start-up sequencer: ring direction, band search, acquisition, normalisation and tracking.
module aborot_sequencer #(
  parameter int ErrorWidth = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic                         manual,
  input  logic                         direction,        // 0 = clockwise
  input  logic                         restart,
  input  logic [7:0]                   dir_wait,
  input  logic                         dir_sense,
  input  logic [4:0]                   coarse_preset,
  input  logic [7:0]                   gear_cycles,
  input  logic [3:0]                   lock_threshold,
  input  logic signed [ErrorWidth-1:0] error,            // quarter TDC steps
  input  logic                         error_valid,
  input  logic                         saturated,
  input  logic                         integrator_rail,
  input  logic                         lost,

  // band search
  input  logic                         band_trial,       // a trial starts on this edge
  input  logic                         band_release,     // the trial releases the divider on this edge
  input  logic [4:0]                   band_code,
  input  logic                         band_done,
  input  logic                         band_found,
  output logic                         band_start,

  // gain normalisation
  input  logic                         normalise_done,
  input  logic                         normalise_fail,
  output logic                         normalising,

  output logic [3:0]                   state_code,
  output logic                         dco_en,
  output logic                         dco_dir,
  output logic                         div_rst_n,
  output logic [4:0]                   coarse,
  output logic                         load,
  output logic                         use_presets,
  output logic                         update,
  output logic                         use_error,
  output logic                         gear,
  output logic                         handoff,
  output logic                         tracking,
  output logic                         idle,
  output logic                         dir_sense_sync,
  output logic                         dir_fault,
  output logic [1:0]                   restarts,
  output logic                         ring_restarted,
  output logic                         cal_fail
);

  typedef enum logic [3:0] {
    Idle        = 4'd0,
    DirStart    = 4'd1,
    DirWait     = 4'd2,
    DirRestart  = 4'd3,
    DirFault    = 4'd4,
    Load        = 4'd5,
    Track       = 4'd6,
    BandSearch  = 4'd7,
    Acquire     = 4'd8,
    Settle      = 4'd9,
    Normalise   = 4'd10,
    RingRestart = 4'd11,
    CalFail     = 4'd12
  } state_t;

  state_t state;

  localparam logic [7:0] SettleCycles  = 8'd8;    // in-lock cycles before normalisation
  localparam logic [7:0] SettleTimeout = 8'd255;
  localparam logic [4:0] RailCycles    = 5'd16;
  localparam logic [4:0] SlipCycles    = 5'd16;   // saturated errors before a phase realignment

  // DIRECTION SENSE SYNCHRONISER
  logic [1:0] dir_sense_meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) dir_sense_meta <= 2'b00;
    else        dir_sense_meta <= {dir_sense_meta[0], dir_sense};
  end

  assign dir_sense_sync = dir_sense_meta[1];

  // DIRECTION JUDGEMENT
  // A wait shorter than the four judged cycles is stretched to four, so that every judged
  // sample comes from this attempt.
  logic [7:0] count;
  logic [2:0] match_history;
  logic       dir_match;
  logic       direction_right;
  logic [7:0] wait_last;
  logic       wait_done;

  assign dir_match       = dir_sense_sync == dco_dir;
  assign direction_right = &{match_history, dir_match};
  assign wait_last       = (dir_wait < 8'd4) ? 8'd3 : dir_wait - 8'd1;
  assign wait_done       = state == DirWait && count == wait_last;

  // SETTLING
  logic [ErrorWidth-1:0] magnitude;
  logic                  inside_lock;
  logic [7:0]            settle_run;
  logic [4:0]            rail_run;
  logic                  remeasured;
  logic [4:0]            saturated_run;
  logic [1:0]            realignments;

  assign magnitude   = error < 0 ? ErrorWidth'(-error) : ErrorWidth'(error);
  assign inside_lock = error_valid && magnitude <= ErrorWidth'({lock_threshold, 2'b00});

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= Idle;
      dco_en         <= 1'b0;
      dco_dir        <= 1'b0;
      div_rst_n      <= 1'b0;
      coarse         <= 5'd16;
      count          <= '0;
      match_history  <= '0;
      settle_run     <= '0;
      rail_run       <= '0;
      restarts       <= '0;
      ring_restarted <= 1'b0;
      dir_fault      <= 1'b0;
      cal_fail       <= 1'b0;
      remeasured     <= 1'b0;
      saturated_run  <= '0;
      realignments   <= '0;
    end else if (!enable || restart) begin
      state          <= Idle;
      dco_en         <= 1'b0;
      div_rst_n      <= 1'b0;
      count          <= '0;
      match_history  <= '0;
      restarts       <= '0;
      ring_restarted <= 1'b0;
      dir_fault      <= 1'b0;
      cal_fail       <= 1'b0;
    end else begin
      case (state)
        // A manual start runs the ring in its preset band from switch-on and through the direction
        // check, following a preset written meanwhile, so that the ring has settled in the band that
        // it tracks when the divider starts.
        Idle: begin
          state   <= DirStart;
          dco_en  <= 1'b1;
          dco_dir <= direction;
          if (manual) coarse <= coarse_preset;
        end

        // DIRECTION
        DirStart: begin
          state         <= DirWait;
          count         <= '0;
          match_history <= '0;
          if (manual) coarse <= coarse_preset;
        end

        DirWait: begin
          match_history <= {match_history[1:0], dir_match};
          count         <= count + 8'd1;
          if (manual) coarse <= coarse_preset;
          if (wait_done) begin
            count <= '0;
            if (direction_right) begin
              if (manual) begin
                state  <= Load;
                coarse <= coarse_preset;
              end else begin
                state     <= BandSearch;
                coarse    <= band_code;
                div_rst_n <= 1'b0;
              end
            end else if (restarts == 2'd3) begin
              state     <= DirFault;
              dco_en    <= 1'b0;
              dir_fault <= 1'b1;
            end else begin
              state    <= DirRestart;
              dco_en   <= 1'b0;
              restarts <= restarts + 2'd1;
            end
          end
        end

        DirRestart: begin
          count <= count + 8'd1;
          if (count == 8'd3) begin
            state   <= DirStart;
            dco_en  <= 1'b1;
            dco_dir <= direction;
            if (manual) coarse <= coarse_preset;
          end
        end

        DirFault: ;

        // MANUAL START
        Load: begin
          state     <= Track;
          div_rst_n <= 1'b1;
        end

        // BAND SEARCH
        BandSearch: begin
          if (band_trial) begin
            coarse    <= band_code;
            div_rst_n <= 1'b0;
          end
          if (band_release) div_rst_n <= 1'b1;
          if (band_done) begin
            count <= '0;
            if (band_found) begin
              state         <= Acquire;
              coarse        <= band_code;
              div_rst_n     <= 1'b0;
              saturated_run <= '0;
              realignments  <= '0;
            end else if (!ring_restarted) begin
              state          <= RingRestart;
              dco_en         <= 1'b0;
              coarse         <= 5'd0;
              div_rst_n      <= 1'b0;
              restarts       <= '0;
              ring_restarted <= 1'b1;
            end else begin
              state    <= CalFail;
              cal_fail <= 1'b1;
            end
          end
        end

        // The ring restarts once at coarse 0, where the loss of the upper modes is highest.
        RingRestart: begin
          count <= count + 8'd1;
          if (count == 8'd3) begin
            state   <= DirStart;
            dco_en  <= 1'b1;
            dco_dir <= direction;
          end
        end

        // ACQUISITION
        // The divider is held for one cycle at the new band, and the gear counts from its release.
        // A phase error that keeps the TDC saturated would wind the integrator up while the phase
        // slews, so after SlipCycles such errors the divider restarts on the reference and the gear
        // starts again, at most three times.
        Acquire: begin
          count         <= count + 8'd1;
          div_rst_n     <= 1'b1;
          saturated_run <= (error_valid && saturated) ? saturated_run + 5'd1 : '0;
          if (saturated_run == SlipCycles && realignments != 2'd3) begin
            count         <= '0;
            div_rst_n     <= 1'b0;
            saturated_run <= '0;
            realignments  <= realignments + 2'd1;
          end else if (count == gear_cycles) begin
            state      <= Settle;
            count      <= '0;
            settle_run <= '0;
            rail_run   <= '0;
            remeasured <= 1'b0;
          end
        end

        Settle: begin
          count      <= count + 8'd1;
          settle_run <= inside_lock ? settle_run + 8'd1 : '0;
          rail_run   <= integrator_rail ? rail_run + 5'd1 : '0;
          if (rail_run == RailCycles || count == SettleTimeout) begin
            state    <= CalFail;
            cal_fail <= 1'b1;
          end else if (inside_lock && settle_run == SettleCycles - 8'd1) begin
            state <= Normalise;
          end
        end

        // GAIN NORMALISATION
        // A measurement that left the TDC range is repeated once from a settled loop.
        Normalise: begin
          if (normalise_done) begin
            if (!normalise_fail) begin
              state <= Track;
            end else if (!remeasured) begin
              state      <= Settle;
              count      <= '0;
              settle_run <= '0;
              rail_run   <= '0;
              remeasured <= 1'b1;
            end else begin
              state    <= CalFail;
              cal_fail <= 1'b1;
            end
          end
        end

        // TRACKING
        // A loss of lock sends the automatic start back to band search. A manual start holds its
        // codes and leaves the flag to the bus.
        Track: begin
          if (lost && !manual) begin
            state          <= BandSearch;
            coarse         <= band_code;
            div_rst_n      <= 1'b0;
            ring_restarted <= 1'b0;
          end
        end

        CalFail: ;

        default: state <= Idle;
      endcase
    end
  end

  // CONTROL OUTPUTS
  logic searching;

  assign searching   = state == BandSearch;
  assign band_start  = enable && !restart && ((wait_done && direction_right && !manual)
                                              || (state == Track && lost && !manual));
  assign load        = (enable && !restart && wait_done && direction_right) || searching;
  assign use_presets = manual;
  assign update      = state == Track || state == Acquire || state == Settle || state == Normalise;
  assign use_error   = state != Normalise;
  assign gear        = state == Acquire;
  assign handoff     = state == Acquire && count == gear_cycles;
  assign normalising = state == Normalise;
  assign tracking    = state == Track;
  assign idle        = state == Idle;
  assign state_code  = state;

endmodule
