// Self-checking testbench of the DWA against vectors from the Python reference

`timescale 1ns / 1ps

module dwa_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] therm = 8'd0;
  logic [7:0] sel;
  logic [2:0] pointer;

  dwa dut (.clk(clk), .rst_n(rst_n), .therm(therm), .sel(sel), .pointer(pointer));

  string  path;
  integer file;
  integer fields;
  integer vectors = 0;
  integer mismatches = 0;
  logic [7:0] pattern;
  logic [7:0] expected_sel;
  logic [2:0] expected_pointer;

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // reset
    #5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    #10;

    fields = $fscanf(file, "%h %h %h\n", pattern, expected_sel, expected_pointer);
    while (fields != -1) begin
      if (fields != 3)
        $fatal(1, "unreadable vector %0d in %s", vectors, path);
      if ((^{pattern, expected_sel, expected_pointer}) === 1'bx)
        $fatal(1, "unknown value in vector %0d of %s", vectors, path);

      // selection before the edge
      therm = pattern;
      #20;
      if (sel !== expected_sel) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("vector %0d: therm %b sel %b, expected %b", vectors, pattern, sel, expected_sel);
      end

      // pointer after the edge
      clk = 1'b1;
      #20;
      if (pointer !== expected_pointer) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("vector %0d: pointer %0d, expected %0d", vectors, pointer, expected_pointer);
      end
      clk = 1'b0;
      #10;
      vectors = vectors + 1;
      fields = $fscanf(file, "%h %h %h\n", pattern, expected_sel, expected_pointer);
    end

    $fclose(file);
    $display("vectors = %0d", vectors);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
