// Prints the code of each TDC word in a file, as the logic's thermometer decode gives it.
module decode_words;

  localparam int N         = 44;
  localparam int MaxWords  = 128;
  localparam int CodeWidth = $clog2(N + 1);

  logic [N-1:0]         words [MaxWords];
  logic [N-1:0]         thermometer;
  logic [CodeWidth-1:0] code;
  string                path;
  int                   count;

  aborot_decode #(.N(N)) decode (
    .thermometer(thermometer),
    .code       (code)
  );

  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count) || count > MaxWords) begin
      $display("FAIL: give +words=FILE and +count=N with N at most %0d", MaxWords);
      $finish;
    end
    $readmemb(path, words, 0, count - 1);
    for (int i = 0; i < count; i++) begin
      thermometer = words[i];
      #1;
      $display("code %0d", code);
    end
    $finish;
  end

endmodule
