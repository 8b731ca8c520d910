// A model that has its delays already
`timescale 1ns / 1ps
module rc_invf_1 (output wire Y, input wire A, input wire SLEEP_B);
  assign Y = (!SLEEP_B && A) ? 1'bz : !A;
  specify
    (A => Y) = (0.1, 0.1);
  endspecify
endmodule
