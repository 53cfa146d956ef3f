// Data weighted averaging for the eight DAC unit elements.
// The ones in therm are counted (any pattern, not only a clean thermometer code) and that many
// elements are selected, starting at the pointer and wrapping from element 7 to element 0.
// The pointer then moves past the last selected element on the rising edge of clk.

`timescale 1ns / 1ps

module dwa (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] therm,
  output logic [7:0] sel,
  output logic [2:0] pointer
);

  logic [3:0]  count;
  logic [7:0]  mask;
  logic [15:0] rotated;

  // ones count
  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 8; i++)
      count = count + {3'd0, therm[i]};
  end

  // selection window
  assign mask    = count[3] ? 8'hff : 8'((9'd1 << count[2:0]) - 9'd1);
  assign rotated = {8'd0, mask} << pointer;
  assign sel     = rotated[15:8] | rotated[7:0];

  // pointer register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      pointer <= 3'd0;
    else
      pointer <= pointer + count[2:0];
  end

endmodule
