// DWA with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module dwa_cosim (
  input  logic [9:0]  in,
  output logic [10:0] out
);

  // Vector order is {rst_n, clk, therm} in and {pointer, sel} out, because vlnggen
  // sorts the ports of the top module and would scramble separate ones.
  dwa core (
    .clk     (in[8]),
    .rst_n   (in[9]),
    .therm   (in[7:0]),
    .sel     (out[7:0]),
    .pointer (out[10:8])
  );

endmodule
