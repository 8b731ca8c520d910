// A model whose comments name specify and endmodule
`timescale 1ns / 1ps
/* endmodule here is a comment, and so is specify */
module rc_invf_1 (output wire Y, input wire A, input wire SLEEP_B);
  // the specify block goes before endmodule
  assign Y = (!SLEEP_B && A) ? 1'bz : !A; endmodule
