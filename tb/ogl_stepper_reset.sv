// ogl_stepper: reset test
`timescale 1ns/1ps

module ogl_stepper_reset;
  localparam real TCLK = 500.0;  // 2 MHz

  logic clk = 1'bx, rst_n = 1'bx, direct = 1'bx, pd_req = 1'bx;
  logic [6:0] target = 7'bx;
  wire  [6:0] gray;
  wire  pd, ready;

  ogl_stepper dut (.clk, .rst_n, .target, .direct, .pd_req, .gray, .pd, .ready);

  bit running = 0;
  always #(TCLK/2) if (running) clk = ~clk;

  // every output bit, every 10 ns (5 ns off the inputs' steps), from the reset's assertion on
  bit judging = 0;
  int samples = 0, unknowns = 0;
  initial #5 forever #10 if (judging) begin
    samples++;
    for (int i = 0; i < 7; i++)
      if ($isunknown(gray[i])) begin
        unknowns++;
        if (unknowns <= 20) $display("UNKNOWN at %0.0f ns: gray[%0d] = %b", $realtime, i, gray[i]);
      end
    if ($isunknown(pd)) begin
      unknowns++;
      if (unknowns <= 20) $display("UNKNOWN at %0.0f ns: pd = %b", $realtime, pd);
    end
    if ($isunknown(ready)) begin
      unknowns++;
      if (unknowns <= 20) $display("UNKNOWN at %0.0f ns: ready = %b", $realtime, ready);
    end
  end

  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  // inputs unknown, then reset asserted with a falling edge; inputs known from mid-reset on
  task automatic reset_case(input bit pd_during, input bit direct_during, input bit [6:0] code);
    target = 7'bx; direct = 1'bx; pd_req = 1'bx;
    clocks(3);
    #100;
    rst_n = 0;
    judging = 1;
    clocks(2);
    target = code; direct = direct_during; pd_req = pd_during;
    clocks(2);
    #123;
    rst_n = 1;
    // after release: the same inputs, then the other way, then walking
    clocks(10);
    direct = !direct_during; pd_req = !pd_during;
    clocks(10);
    direct = 0; pd_req = 0;
    clocks(12);
    target = ~code;
    direct = 1;
    clocks(1);
    direct = 0;
    clocks(12);
    // leave the inputs unknown: what follows is not judged until the next reset asserts
    judging = 0;
  endtask

  initial begin
    // before any reset: every input and the clock unknown
    #100;
    rst_n = 0;
    judging = 1;
    #200;
    clk = 0;
    running = 1;
    clocks(1);
    target = 7'd0; direct = 0; pd_req = 0;
    clocks(2);
    rst_n = 1;
    clocks(20);
    judging = 0;
    // pd_req and direct both ways during reset and after it
    for (int p = 0; p < 2; p++)
      for (int d = 0; d < 2; d++)
        reset_case(p, d, 7'(37 + 29 * (2 * p + d)));
    // reset asserted while the clock stops unknown
    target = 7'bx; direct = 1'bx; pd_req = 1'bx;
    running = 0;
    clk = 1'bx;
    #300;
    rst_n = 0;
    judging = 1;
    #1000;
    clk = 0;
    running = 1;
    target = 7'd5; direct = 0; pd_req = 0;
    clocks(2);
    rst_n = 1;
    clocks(20);
    judging = 0;
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test done");
    $finish;
  end
endmodule
