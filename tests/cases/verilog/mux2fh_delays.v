// Bench for the timed rc_mux2fh_1: SLEEP and SLEEP_B switch together, in
// both orders within the time step, and each line prints the delay in ns and
// the level that X reaches
`timescale 1ns / 1ps
module mux2fh_delays;
  reg a0 = 1'b1;
  reg a1 = 1'b0;
  reg s = 1'b0;
  reg sleep = 1'b1;
  reg sleep_b = 1'b0;
  wire x;
  realtime start;

  rc_mux2fh_1 dut (.X(x), .A0(a0), .A1(a1), .S(s), .SLEEP(sleep), .SLEEP_B(sleep_b));

  task automatic measure(input [8*8-1:0] name);
    begin
      start = $realtime;
      @(x);
      $display("%0s %0.3f %b", name, $realtime - start, x);
      #10;
    end
  endtask

  initial begin
    #10;
    sleep = 1'b0; sleep_b = 1'b1;  measure("tz1");
    sleep_b = 1'b0; sleep = 1'b1;  measure("t1z");
    sleep_b = 1'b1; sleep = 1'b0;  measure("tz1_late");
    sleep = 1'b1; sleep_b = 1'b0;  measure("t1z_late");
    a0 = 1'b0;
    a1 = 1'b1;
    #10;
    sleep = 1'b0; sleep_b = 1'b1;  measure("tz0");
    sleep_b = 1'b0; sleep = 1'b1;  measure("t0z");
    $finish;
  end
endmodule
