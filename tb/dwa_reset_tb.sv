// Reset test of the DWA: no unknown output once reset has been asserted

`timescale 1ns / 1ps

module dwa_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] therm = 8'hff;
  logic [7:0] sel;
  logic [2:0] pointer;
  logic       armed = 1'b0;

  dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .pointer(pointer));

  integer seed = 31;
  integer checks = 0;
  integer unknowns = 0;
  integer reset_errors = 0;

  always #48.828125 clk = ~clk;

  task automatic check_known(input string where);
    checks = checks + 1;
    if ((^{sel, pointer}) === 1'bx) begin
      unknowns = unknowns + 1;
      if (unknowns <= 10)
        $display("%0t %s: sel %b pointer %b", $time, where, sel, pointer);
    end
  endtask

  task automatic check_cleared(input string where);
    checks = checks + 1;
    if (pointer !== 3'd0) begin
      reset_errors = reset_errors + 1;
      if (reset_errors <= 10)
        $display("%0t %s: pointer %b while reset is asserted", $time, where, pointer);
    end
  endtask

  // any change of an output
  always @(sel, pointer)
    if (armed)
      #0 check_known("output change");

  // both clock edges
  always @(clk)
    if (armed) begin
      #1 check_known("after clock edge");
      if (!rst_n)
        check_cleared("clock during reset");
    end

  initial begin
    // reset asserted between clock edges with every comparator high
    #30 rst_n = 1'b0;
    #1 armed = 1'b1;
    check_known("reset asserted");
    check_cleared("reset asserted");

    // inputs keep moving while reset is held over several clock edges
    repeat (6) begin
      @(negedge clk) therm = $random(seed);
      #3 check_known("input during reset");
      check_cleared("input during reset");
    end

    // release away from any clock edge
    #17 rst_n = 1'b1;
    #1 check_known("reset released");
    check_cleared("reset released");

    // run with arbitrary patterns
    repeat (40) begin
      @(negedge clk) therm = $random(seed);
      #5 check_known("running");
    end

    // assert again mid-cycle, asynchronously, and release on a clock edge
    @(posedge clk) #11 rst_n = 1'b0;
    #1 check_known("reset reasserted");
    check_cleared("reset reasserted");
    @(posedge clk) rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk) therm = $random(seed);
      #5 check_known("running after second reset");
    end

    armed = 1'b0;
    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $display("reset_errors = %0d", reset_errors);
    $finish;
  end

endmodule
