// Start-up sequencer: ring direction check with restarts, code load and tracking.
module aborot_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       direction,        // 0 = clockwise
  input  logic       restart,
  input  logic [7:0] dir_wait,
  input  logic       dir_sense,
  input  logic [4:0] coarse_preset,
  output logic [3:0] state_code,
  output logic       dco_en,
  output logic       dco_dir,
  output logic       div_rst_n,
  output logic [4:0] coarse,
  output logic       load,
  output logic       use_presets,
  output logic       run,
  output logic       idle,
  output logic       dir_sense_sync,
  output logic       dir_fault,
  output logic [1:0] restarts,
  output logic       cal_fail
);

  typedef enum logic [3:0] {
    Idle       = 4'd0,
    DirStart   = 4'd1,
    DirWait    = 4'd2,
    DirRestart = 4'd3,
    DirFault   = 4'd4,
    Load       = 4'd5,
    Track      = 4'd6
  } state_t;

  state_t state;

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
  logic [1:0] skip;
  logic       dir_match;
  logic       direction_right;
  logic [7:0] wait_last;
  logic       wait_done;

  assign dir_match       = dir_sense_sync == dco_dir;
  assign direction_right = &{match_history, dir_match};
  assign wait_last       = (dir_wait < 8'd4) ? 8'd3 : dir_wait - 8'd1;
  assign wait_done       = state == DirWait && count == wait_last;

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= Idle;
      dco_en        <= 1'b0;
      dco_dir       <= 1'b0;
      div_rst_n     <= 1'b0;
      coarse        <= 5'd16;
      count         <= '0;
      match_history <= '0;
      skip          <= '0;
      restarts      <= '0;
      dir_fault     <= 1'b0;
      cal_fail      <= 1'b0;
    end else if (!enable || restart) begin
      state         <= Idle;
      dco_en        <= 1'b0;
      div_rst_n     <= 1'b0;
      count         <= '0;
      match_history <= '0;
      skip          <= '0;
      restarts      <= '0;
      dir_fault     <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          state   <= DirStart;
          dco_en  <= 1'b1;
          dco_dir <= direction;
        end

        DirStart: begin
          state         <= DirWait;
          count         <= '0;
          match_history <= '0;
        end

        DirWait: begin
          match_history <= {match_history[1:0], dir_match};
          count         <= count + 8'd1;
          if (wait_done) begin
            count <= '0;
            if (direction_right) begin
              state  <= Load;
              coarse <= coarse_preset;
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
          end
        end

        DirFault: ;

        Load: begin
          state     <= Track;
          div_rst_n <= 1'b1;
          skip      <= 2'd2;
        end

        Track: begin
          if (skip != 2'd0) skip <= skip - 2'd1;
        end

        default: state <= Idle;
      endcase
    end
  end

  // FILTER CONTROL
  // The first two codes in tracking are dropped. The first was taken with the divider in reset and
  // the second holds the divider's first edge after release.
  assign load        = enable && !restart && wait_done && direction_right;
  assign use_presets = manual;
  assign run         = state == Track && skip == 2'd0;
  assign idle        = state == Idle;
  assign state_code  = state;

endmodule
