  // CHECKS
  int failures = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, message);
    end
  endtask

  // BUS
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #100;
    data = reg_rdata;
  endtask
