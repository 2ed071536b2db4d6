// ogl_stepper
`timescale 1ns/1ps

module ogl_stepper #(
  parameter int WAKE_CYCLES         = 4,  // 2 us: bias start-up
  parameter int STEP_READY_CYCLES   = 1,  // 0.5 us: one-code step settles in < 300 ns
  parameter int DIRECT_READY_CYCLES = 4,  // 2 us: the 0 <-> 127 jump settles in 2 us
  parameter int PD_READY_CYCLES     = 5   // with the synchroniser: >= 3 us after pd falls
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous assert, released through two flops
  input  logic [6:0] target,    // binary code asked for (synchronous to clk)
  input  logic       direct,    // 1: load target at once instead of walking
  input  logic       pd_req,    // power-down request, may be asynchronous and short
  output logic [6:0] gray,      // to the DAC's G6..G0
  output logic       pd,        // to the DAC's PD (bias, buffer), combinational
  output logic       ready      // output settled at target
);

  localparam int CW = 3;  // counter width: every *_CYCLES parameter is 1..7

  // Reset synchroniser: asserts at once, releases two clock edges after rst_n rises.
  logic [1:0] rst_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};
  wire rst_ni   = rst_q[1];
  wire in_reset = !rst_ni;

  // Analog power-down: no synchroniser on the way to the bias (it would cost 1-1.5 us of wake).
  assign pd = pd_req | in_reset;

  // Wake synchroniser: set asynchronously by pd (catches a pulse shorter than a clock),
  // released through two flops; pd_s is the synchronised copy that the hold counts from.
  logic [1:0] pd_q;
  always_ff @(posedge clk or posedge pd)
    if (pd) pd_q <= 2'b11;
    else    pd_q <= {pd_q[0], 1'b0};
  wire pd_s = pd_q[1];

  // Hold: reloaded while pd_s is high, then counts WAKE_CYCLES clocks down.
  logic [CW-1:0] hold_cnt;
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni)            hold_cnt <= CW'(WAKE_CYCLES);
    else if (pd_s)          hold_cnt <= CW'(WAKE_CYCLES);
    else if (hold_cnt != 0) hold_cnt <= hold_cnt - 1'b1;
  wire frozen = pd_s || (hold_cnt != 0);

  // A direct request met while frozen waits for the hold to end (direct may be one clock long).
  logic dir_pend;
  wire  do_direct = (direct || dir_pend) && !frozen;
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni)                 dir_pend <= 1'b0;
    else if (direct && frozen)   dir_pend <= 1'b1;
    else if (do_direct)          dir_pend <= 1'b0;

  // Code register: one step per clock toward target, or target at once on direct.
  logic [6:0] bin;
  logic [6:0] bin_next;
  always_comb begin
    bin_next = bin;
    if (!frozen) begin
      if (do_direct)           bin_next = target;
      else if (bin < target)   bin_next = bin + 7'd1;
      else if (bin > target)   bin_next = bin - 7'd1;
    end
  end
  wire moved  = (bin_next != bin);
  wire walked = moved && !do_direct;

  // gray is registered from the same next value as bin, so pins and bin never disagree and
  // the pins change only on a clock edge (one Gray bit per walked step).
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) begin
      bin  <= 7'd0;
      gray <= 7'd0;
    end else begin
      bin  <= bin_next;
      gray <= bin_next ^ (bin_next >> 1);
    end

  // Settle counter: loaded with the wait a change needs, less the one clock of the ready flop,
  // and counts down; ready's flop sets on the edge after it reaches zero.
  logic [CW-1:0] wait_cnt;
  logic [CW-1:0] wait_dec;
  logic [CW-1:0] wait_load;
  always_comb begin
    wait_dec  = (wait_cnt != 0) ? wait_cnt - 1'b1 : '0;
    wait_load = '0;
    if (do_direct && moved) wait_load = CW'(DIRECT_READY_CYCLES - 1);
    else if (walked)        wait_load = CW'(STEP_READY_CYCLES - 1);
  end
  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni)    wait_cnt <= CW'(PD_READY_CYCLES - 1);
    else if (pd_s)  wait_cnt <= CW'(PD_READY_CYCLES - 1);
    else            wait_cnt <= (wait_load > wait_dec) ? wait_load : wait_dec;

  // ready's flop: set only from a state where the code stays put on this edge (bin == target,
  // not frozen), so it never rises on the edge that moves the code. pd clears it at once
  // (pd covers reset too: pd = pd_req | in_reset).
  wire  ready_d = !frozen && !dir_pend && (wait_cnt == 0) && (bin == target);
  logic ready_q;
  always_ff @(posedge clk or posedge pd)
    if (pd) ready_q <= 1'b0;
    else    ready_q <= ready_d;

  // Gated by the present state: low at once when target moves away from the code.
  assign ready = ready_q && (bin == target);

endmodule
