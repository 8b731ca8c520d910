// rc_xor2f_1: X = A ^ B while SLEEP_B is high. Asleep, the footer is off
// and a clamp holds X high in every input state.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module rc_xor2f_1 (
    output wire X,
    input  wire A,
    input  wire B,
    input  wire SLEEP_B
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

  assign X = !SLEEP_B || (A ^ B);

endmodule
`endcelldefine

`default_nettype wire
