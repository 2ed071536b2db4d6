// ogl_stepper: directed wake and ready cases
`timescale 1ns/1ps

module ogl_stepper_wake_cases;
  localparam real TCLK = 500.0;  // 2 MHz

  logic clk = 0, rst_n, direct = 0, pd_req = 0;
  initial #1 rst_n = 0;   // a falling edge, so the reset asserts as in silicon
  logic [6:0] target = 0;
  wire  [6:0] gray;
  wire  pd, ready;

  ogl_stepper dut (.clk, .rst_n, .target, .direct, .pd_req, .gray, .pd, .ready);

  always #(TCLK/2) clk = ~clk;

  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic [6:0] bin_of(input [6:0] g);
    bin_of[6] = g[6];
    for (int i = 5; i >= 0; i--) bin_of[i] = bin_of[i+1] ^ g[i];
  endfunction

  // Time of the last change of gray, of pd's last fall, and of ready's last rise
  realtime t_code = 0, t_pd_fall = 0, t_ready_rise = 0;
  always @(gray) t_code = $realtime;
  always @(negedge pd) t_pd_fall = $realtime;
  always @(posedge ready) t_ready_rise = $realtime;

  // Every rise of ready is checked against the rule of what came last
  realtime need_after_code = TCLK;   // after a walked step
  always @(posedge ready) begin
    check($realtime - t_pd_fall >= 3000.0, $sformatf("ready rose %0.0f ns after pd fell (< 3 us)",
                                                    $realtime - t_pd_fall));
    check($realtime - t_code >= need_after_code,
          $sformatf("ready rose %0.0f ns after the code changed (< %0.0f ns)",
                    $realtime - t_code, need_after_code));
  end

  // The code must not move while the hold runs: from pd's rise until pd's fall + 2 us
  realtime hold_until = 0;
  realtime t_first_known = 0;
  always @(gray) if (t_first_known == 0 && !$isunknown(gray)) #0 t_first_known = $realtime;
  // (the first change, from unknown to the reset code, is not a move)
  always @(gray)
    if (!$isunknown(gray) && $realtime > 0 && t_first_known > 0 && (pd || $realtime < hold_until))
      check(0, $sformatf("code moved to %0d during the wake hold", bin_of(gray)));

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic walk_to(input [6:0] code);
    target = code;
    wait (ready && bin_of(gray) == code);
    clocks(2);
  endtask

  initial begin
    // 1b: reset with pd_req low throughout, target asked for during reset
    target = 7'd50;
    #(3.3*TCLK);
    check(pd === 1'b1, "pd high during reset");
    check(ready === 1'b0, "ready low during reset");
    rst_n = 1;
    wait (!pd);
    hold_until = $realtime + 2000.0;
    check(gray === 7'd0, "code 0 after reset");
    wait (ready && bin_of(gray) == 7'd50);
    check($realtime - t_pd_fall >= 3000.0, "1b: ready >= 3 us after reset's pd release");

    // 3b: walked steps to code 100 (ready rule: one clock after the last step)
    walk_to(7'd100);
    check(ready === 1'b1, "ready high at 100");

    // 1a: pd_req pulse of 300 ns, 100 ns after a clock edge, while settled at 100
    @(posedge clk);
    #100;
    pd_req = 1;
    #1;
    check(pd === 1'b1, "1a: pd follows pd_req at once");
    check(ready === 1'b0, "1a: ready falls at once with pd_req");
    target = 7'd110;                   // the controller asks for more during the pulse
    #299;
    pd_req = 0;
    hold_until = $realtime + 2000.0;   // code held until the bias has settled
    #1;
    check(ready === 1'b0, "1a: ready still low after the pulse");
    wait (ready && bin_of(gray) == 7'd110);
    check($realtime - t_pd_fall >= 3000.0, "1a: ready >= 3 us after the pulse");

    // 3a: direct load 0 -> 127 (settle 2 us before ready)
    @(negedge clk); need_after_code = 2000.0; target = 7'd0; direct = 1; @(negedge clk); direct = 0;
    wait (ready);
    clocks(2);
    @(negedge clk); target = 7'd127; direct = 1; @(negedge clk); direct = 0;
    check(ready === 1'b0, "3a: ready low right after a direct load");
    wait (ready);
    check(bin_of(gray) == 7'd127, "3a: code 127 after the direct load");
    check($realtime - t_code >= 2000.0, "3a: ready >= 2 us after the direct load");
    need_after_code = TCLK;

    // 3c: power-down, released 1 ns before a clock edge
    @(negedge clk); pd_req = 1;
    clocks(4);
    #(TCLK - 1.0);
    pd_req = 0;
    hold_until = $realtime + 2000.0;
    wait (ready);
    check($realtime - t_pd_fall >= 3000.0, "3c: ready >= 3 us after pd release");
    check(bin_of(gray) == 7'd127, "3c: code held at 127 through the wake");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stuck case is a failure, never a pass
  initial begin
    #200_000;
    $display("FAIL: time-out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
