// Integrator 1 of the model driven from a file, one line per cycle: the differential input (V)
// and sel in hex. Each output line is x1 at the end of that cycle's phi2.

`timescale 1ns / 1ps

module tb_int1_replay;

  import snirot_params::*;

  logic            clk = 1'b0;
  logic            rst_n = 1'b0;
  real             u = 0.0;
  logic [7:0]      sel = 8'd0;
  longint unsigned seed = 64'd1;
  real             x1;

  string params_path, stimulus_path, out_path;
  int    stimulus, out, cycles, found;
  real   input_v;
  logic [7:0] sel_read;

  snirot_int1 #(.POINTS(POINTS)) dut (
    .clk, .rst_n, .u, .sel, .unit_p, .unit_n, .cint(cint1), .vrefp, .vrefn, .vcm,
    .vout_curve(vout_curve1), .gain_curve(gain_curve1), .points(points1),
    .settle_error(settle_error1), .noise_rms(noise_rms1), .flicker_rms(flicker_rms1), .seed, .x1
  );

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 64'd1;
    load_replay(params_path);

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "cannot open '%s'", stimulus_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write '%s'", out_path);

    #1 clk = 1'b1;
    #1 clk = 1'b0;
    rst_n = 1'b1;

    cycles = 0;
    forever begin
      found = $fscanf(stimulus, "%g %h", input_v, sel_read);
      if (found != 2 && $feof(stimulus)) break;
      if (found != 2) $fatal(1, "%s: line %0d is not '<volts> <sel in hex>'", stimulus_path, cycles + 1);
      u = input_v;
      sel = sel_read;
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      $fwrite(out, "%.10e\n", x1);
      cycles++;
    end

    $fclose(stimulus);
    $fclose(out);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
