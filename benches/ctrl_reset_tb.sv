`timescale 1ns/1ps
module lna_ctrl_reset_tb;

  localparam real HALF    = 13.0208;   // 38.4 MHz
  localparam int  CASES   = 36;        // pd, test_mode, three clock modes, three starts
  localparam int  SAMPLES = 400;       // one every 5 ns from the reset edge on

  int unknown = 0;
  int checks = 0;

  // Every case has its own copy of lna_ctrl, so each starts from unknown flops.
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam bit PD_LEVEL   = index % 2;
    localparam bit TEST_LEVEL = (index / 2) % 2;
    localparam int CLOCK_MODE = (index / 4) % 3;   // running, stopped low, stopped high
    localparam int START      = index / 12;        // inputs unknown, reset from time zero, reset later

    // The first start leaves every input unknown until the reset edge, as from a host still starting.
    // The third holds pd from time zero and pulses rst_n later, so a clear made of both inputs gets no
    // edge of its own. The pins take their first values as initialisers, before any process runs.
    logic clk       = (CLOCK_MODE == 2);
    logic rst_n     = (START == 0) ? 1'bx : (START == 2);
    logic pd        = (START == 0) ? 1'bx : PD_LEVEL;
    logic test_mode = (START == 0) ? 1'bx : TEST_LEVEL;
    logic pd_core, pd_test, sel_pad, test_ready;

    lna_ctrl dut (.*);

    // STIMULUS
    initial begin
      if (START != 1) begin
        #5;
        rst_n     = 1'b0;
        pd        = PD_LEVEL;
        test_mode = TEST_LEVEL;
      end
      #60 rst_n = 1'b1;
    end

    if (CLOCK_MODE == 0) begin : clock
      always #(HALF) clk = ~clk;
    end

    // CHECKS
    initial begin
      if (START != 1) #5;
      repeat (SAMPLES) begin
        #5;
        checks++;
        if ((^{pd_core, pd_test, sel_pad, test_ready}) === 1'bx) begin   // $isunknown misreads here under Icarus 13
          unknown++;
          if (unknown <= 20)
            $display("unknown output at %0.1f ns in case %0d: pd_core pd_test sel_pad test_ready %b%b%b%b",
                     $realtime, index, pd_core, pd_test, sel_pad, test_ready);
        end
      end
    end
  end

  initial begin
    #(5 * SAMPLES + 20);
    $display("lna_ctrl_reset_tb result: unknown %0d checks %0d", unknown, checks);
    $finish;
  end

endmodule
