// Lock and loss-of-lock detector on the TDC error.
module aborot_lock #(
  parameter int ErrorWidth = 7
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         clear,
  input  logic                         run,
  input  logic signed [ErrorWidth-1:0] error,
  input  logic [3:0]                   lock_threshold,
  input  logic [3:0]                   loss_threshold,
  input  logic [7:0]                   lock_count,
  input  logic [8:0]                   integrator_integer,
  output logic                         locked,
  output logic                         lol
);

  // ERROR CLASSES
  logic [ErrorWidth-1:0] magnitude;
  logic                  inside_lock;
  logic                  outside_loss;

  assign magnitude    = error < 0 ? ErrorWidth'(-error) : ErrorWidth'(error);
  assign inside_lock  = magnitude <= ErrorWidth'(lock_threshold);
  assign outside_loss = magnitude >= ErrorWidth'(loss_threshold);

  // LOSS WINDOW
  logic [6:0] window;
  logic [7:0] window_next;
  logic [3:0] loss_count;
  logic       integrator_rail;

  assign window_next     = {window[6:0], outside_loss};
  assign integrator_rail = integrator_integer == 9'd0 || integrator_integer == 9'd511;

  always_comb begin
    loss_count = '0;
    for (int i = 0; i < 8; i++) begin
      loss_count = loss_count + 4'(window_next[i]);
    end
  end

  // FLAGS
  // Loss of lock is watched only once locked, so the pull-in from the start phase cannot raise it.
  // It then holds until the sequencer restarts.
  logic [7:0] lock_run;
  logic [7:0] lock_run_next;

  assign lock_run_next = (lock_run == 8'hff) ? lock_run : lock_run + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_run <= '0;
      window    <= '0;
      locked    <= 1'b0;
      lol       <= 1'b0;
    end else if (clear) begin
      lock_run <= '0;
      window    <= '0;
      locked    <= 1'b0;
      lol       <= 1'b0;
    end else if (run) begin
      if (locked) begin
        window <= window_next[6:0];
        if (loss_count >= 4'd4 || integrator_rail) begin
          locked <= 1'b0;
          lol    <= 1'b1;
        end
      end else if (!lol) begin
        if (inside_lock) begin
          lock_run <= lock_run_next;
          if (lock_run_next >= lock_count) locked <= 1'b1;
        end else begin
          lock_run <= '0;
        end
      end
    end
  end

endmodule
