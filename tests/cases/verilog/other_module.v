// A model of another cell
`timescale 1ns / 1ps
module rc_inv_1 (output wire Y, input wire A, input wire SLEEP_B);
  assign Y = !A;
endmodule
