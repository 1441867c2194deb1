// Lock and loss-of-lock detector on the registered phase error.
module aborot_lock #(
  parameter int ErrorWidth = 9
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         clear,         // outside tracking
  input  logic                         clear_flags,   // idle
  input  logic                         run,
  input  logic signed [ErrorWidth-1:0] error,         // quarter TDC steps
  input  logic [3:0]                   lock_threshold,
  input  logic [3:0]                   loss_threshold,
  input  logic [7:0]                   lock_count,
  input  logic                         integrator_rail,
  output logic                         locked,
  output logic                         lol,
  output logic                         lost           // one cycle at a loss of lock
);

  // ERROR CLASSES
  logic [ErrorWidth-1:0] magnitude;
  logic                  inside_lock;
  logic                  outside_loss;

  assign magnitude    = error < 0 ? ErrorWidth'(-error) : ErrorWidth'(error);
  assign inside_lock  = magnitude <= ErrorWidth'({lock_threshold, 2'b00});
  assign outside_loss = magnitude >= ErrorWidth'({loss_threshold, 2'b00});

  // LOSS WINDOW
  logic [6:0] window;
  logic [7:0] window_next;
  logic [3:0] loss_count;

  assign window_next = {window[6:0], outside_loss};

  always_comb begin
    loss_count = '0;
    for (int i = 0; i < 8; i++) begin
      loss_count = loss_count + 4'(window_next[i]);
    end
  end

  // FLAGS
  // Loss of lock is watched only once locked, so the pull-in cannot raise it. After a loss the
  // detector stops until the sequencer leaves tracking, and lol holds until the next lock.
  logic [7:0] lock_run;
  logic [7:0] lock_run_next;
  logic       stopped;

  assign lock_run_next = (lock_run == 8'hff) ? lock_run : lock_run + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_run <= '0;
      window   <= '0;
      locked   <= 1'b0;
      stopped  <= 1'b0;
      lost     <= 1'b0;
      lol      <= 1'b0;
    end else if (clear) begin
      lock_run <= '0;
      window   <= '0;
      locked   <= 1'b0;
      stopped  <= 1'b0;
      lost     <= 1'b0;
      if (clear_flags) lol <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (run) begin
        if (locked) begin
          window <= window_next[6:0];
          if (loss_count >= 4'd4 || integrator_rail) begin
            locked  <= 1'b0;
            stopped <= 1'b1;
            lost    <= 1'b1;
            lol     <= 1'b1;
          end
        end else if (!stopped) begin
          if (inside_lock) begin
            lock_run <= lock_run_next;
            if (lock_run_next >= lock_count) begin
              locked <= 1'b1;
              lol    <= 1'b0;
            end
          end else begin
            lock_run <= '0;
          end
        end
      end
    end
  end

endmodule
