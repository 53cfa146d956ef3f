// Modulator model with a coherent sine, writing code, sel, x1 and x2 of every recorded cycle

`timescale 1ns / 1ps

module tb_snirot;

  import snirot_params::*;

  localparam real PI = 3.141592653589793;

  logic            clk = 1'b0;
  logic            rst_n = 1'b0;
  real             u = 0.0;
  longint unsigned seed = 64'd1;
  logic [7:0]      therm, sel;
  logic [2:0]      pointer;
  real             x1, x2;

  string params_path, out_path;
  int    cycles, warmup, sine_bin, out, code;
  real   amplitude, offset, overload;
  int    overload_from, overload_to;

  snirot_model #(.POINTS(POINTS)) dut (
    .clk, .rst_n, .u, .vrefp, .vrefn, .vcm, .unit_p, .unit_n,
    .cint1, .vout_curve1, .gain_curve1, .points1, .settle_error1, .noise_rms1, .flicker_rms1,
    .cint2, .cx2, .cd2, .vout_curve2, .gain_curve2, .points2, .noise_rms2,
    .thresholds, .seed, .therm, .sel, .pointer, .x1, .x2
  );

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "no +cycles=N");
    if (!$value$plusargs("warmup=%d", warmup)) warmup = 0;
    if (!$value$plusargs("bin=%d", sine_bin)) sine_bin = 0;
    if (!$value$plusargs("amplitude=%g", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("offset=%g", offset)) offset = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 64'd1;

    // optional overload: a larger amplitude over cycles [overload_from, overload_to)
    if (!$value$plusargs("overload=%g", overload)) overload = amplitude;
    if (!$value$plusargs("overload_from=%d", overload_from)) overload_from = 0;
    if (!$value$plusargs("overload_to=%d", overload_to)) overload_to = 0;
    load(params_path);

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write '%s'", out_path);

    // reset
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst_n = 1'b1;

    // Each line holds the decision on x2 as it stands before the edge, the sel it makes, and
    // x1 and x2 after the edge.
    for (int k = -warmup; k < cycles; k++) begin
      u = offset + (k >= overload_from && k < overload_to ? overload : amplitude)
          * $sin(2.0 * PI * sine_bin * k / cycles);
      #1;
      code = $countones(therm);
      if (k >= 0) $fwrite(out, "%0d %02h", code, sel);
      clk = 1'b1;
      #1;
      if (k >= 0) $fwrite(out, " %.10e %.10e\n", x1, x2);
      clk = 1'b0;
    end

    $fclose(out);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
