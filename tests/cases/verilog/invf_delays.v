// Bench for the timed rc_invf_1: one edge for each of the six transitions of
// Y, printing the delay in ns and the level that Y reaches
`timescale 1ns / 1ps
module invf_delays;
  reg a = 1'b1;
  reg sleep_b = 1'b1;
  wire y;
  realtime start;

  rc_invf_1 dut (.Y(y), .A(a), .SLEEP_B(sleep_b));

  task automatic measure(input [8*3-1:0] name);
    begin
      start = $realtime;
      @(y);
      $display("%s %0.3f %b", name, $realtime - start, y);
      #10;
    end
  endtask

  initial begin
    #10;
    a = 1'b0;        measure("t01");
    a = 1'b1;        measure("t10");
    sleep_b = 1'b0;  measure("t0z");
    a = 1'b0;        measure("tz1");
    a = 1'b1;        measure("t1z");
    sleep_b = 1'b1;  measure("tz0");
    $finish;
  end
endmodule
