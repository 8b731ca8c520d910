// Two modules in one file
`timescale 1ns / 1ps
module rc_invf_1 (output wire Y, input wire A, input wire SLEEP_B);
  assign Y = (!SLEEP_B && A) ? 1'bz : !A;
endmodule
module rc_invf_2 (output wire Y, input wire A, input wire SLEEP_B);
  assign Y = (!SLEEP_B && A) ? 1'bz : !A;
endmodule
