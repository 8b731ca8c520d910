// rc_mux2fh_1: X = S ? A1 : A0 while SLEEP is low and SLEEP_B high. Asleep,
// header and footer are off and X floats. A0 takes only always-on or
// isolated nets.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module rc_mux2fh_1 (
    output wire X,
    input  wire A0,
    input  wire A1,
    input  wire S,
    input  wire SLEEP,
    input  wire SLEEP_B
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

  assign X = (SLEEP || !SLEEP_B) ? 1'bz : (S ? A1 : A0);

endmodule
`endcelldefine

`default_nettype wire
