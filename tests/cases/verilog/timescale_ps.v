// A model whose time unit is 1 ps
`timescale 1ps / 1ps
module rc_invf_1 (output wire Y, input wire A, input wire SLEEP_B);
  assign Y = (!SLEEP_B && A) ? 1'bz : !A;
endmodule
