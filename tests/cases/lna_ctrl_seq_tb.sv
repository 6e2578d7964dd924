// Sequence test of lna_ctrl: counts, break-before-make and power-down with the clock stopped.
`timescale 1ns/1ps
module lna_ctrl_seq_tb;

  localparam int WAKE   = 16;
  localparam int SETTLE = 8;
  localparam int PAD    = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b1;
  logic test_mode = 1'b0;
  logic pd_core, pd_test, sel_pad, test_ready;
  int   errors = 0;

  lna_ctrl dut (.*);

  logic clk_run = 1'b1;
  int   edges = 0;

  always #13.0208 if (clk_run) clk = ~clk;
  always @(posedge clk) edges++;

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      errors++;
      $display("FAIL at %0t: %s (pd_core=%b pd_test=%b sel_pad=%b test_ready=%b)",
               $time, what, pd_core, pd_test, sel_pad, test_ready);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  int waited;

  // RESET
  initial begin
    #1 rst_n = 1'b0;
    #4;
    check((^{pd_core, pd_test, sel_pad, test_ready}) !== 1'bx, "outputs known in reset");
    check(pd_core && pd_test && !sel_pad && !test_ready, "everything off in reset");

    // Release reset with test_mode already high: the wake count must run first.
    test_mode = 1'b1;
    pd = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    waited = 0;
    while (pd_core && waited < 10) begin cycles(1); waited++; end
    check(!pd_core, "pd_core falls after reset and pd release");
    check(pd_test, "test path still off during the wake count");
    waited = 0;
    while (pd_test && waited < 100) begin cycles(1); waited++; end
    check(waited >= WAKE - 1, $sformatf("pd_test waits for the wake count (%0d cycles)", waited));

    // SETTLE AND PAD COUNTS
    waited = 0;
    while (!sel_pad && waited < 100) begin cycles(1); waited++; end
    check(waited == SETTLE, $sformatf("sel_pad %0d cycles after pd_test falls", waited));
    check(!test_ready, "test_ready low while the pad settles");
    waited = 0;
    while (!test_ready && waited < 100) begin cycles(1); waited++; end
    check(waited == PAD, $sformatf("test_ready %0d cycles after sel_pad rises", waited));

    // TEST EXIT, BREAK BEFORE MAKE
    test_mode = 1'b0;
    waited = 0;
    while (sel_pad && waited < 10) begin cycles(1); waited++; end
    check(!sel_pad && !test_ready, "sel_pad and test_ready fall together on exit");
    check(!pd_test, "detector still powered while the pad opens");
    cycles(1);
    check(pd_test, "pd_test rises one cycle after the pad opens");
    check(!pd_core, "core stays on after test exit");

    // POWER-DOWN FROM TEST MODE WITH THE CLOCK STOPPED
    test_mode = 1'b1;
    waited = 0;
    while (!test_ready && waited < 100) begin cycles(1); waited++; end
    check(test_ready, "test mode entered again");
    @(negedge clk);
    #1 clk_run = 1'b0;
    waited = edges;
    #5 pd = 1'b1;
    #2;
    check(pd_core && pd_test && !sel_pad && !test_ready, "everything off without a clk edge after pd rises");
    check(edges == waited, "no clk edge while stopped");
    clk_run = 1'b1;

    // POWER-DOWN HELD THROUGH RESET, THEN RELEASED WITH test_mode HIGH
    rst_n = 1'b0;
    #20;
    check(pd_core && pd_test && !sel_pad, "reset during power-down keeps everything off");
    rst_n = 1'b1;
    cycles(3);
    pd = 1'b0;
    waited = 0;
    while (!test_ready && waited < 200) begin cycles(1); waited++; end
    check(waited >= WAKE + SETTLE + PAD, $sformatf("test_ready after wake, settle and pad counts (%0d cycles)", waited));

    // RESET IN TEST MODE
    #3 rst_n = 1'b0;
    #1;
    check(pd_core && pd_test && !sel_pad && !test_ready, "asynchronous reset turns everything off");

    if (errors == 0) $display("PASS lna_ctrl sequence");
    else $display("FAILED lna_ctrl sequence with %0d errors", errors);
    $finish;
  end

endmodule
