`timescale 1ns/1ps
module lna_ctrl_tb;

  localparam int      WAKE   = 16;
  localparam int      SETTLE = 8;
  localparam int      PAD    = 16;
  localparam real     HALF   = 13.0208;   // 38.4 MHz
  localparam int      RANDOM_STEPS = 600;

  // PINS
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b1;
  logic test_mode = 1'b0;
  logic pd_core, pd_test, sel_pad, test_ready;

  lna_ctrl dut (.*);

  // CLOCK
  // The clock toggles on a fixed grid and holds its level while clock_run is low, so a stop and a
  // restart never shorten a phase.
  logic clock_run = 1'b1;
  int   rising_edges = 0;

  always #(HALF) if (clock_run) clk = ~clk;
  always @(posedge clk) rising_edges++;

  // REFERENCE MODEL
  // The model walks the sequence as a process that counts rising edges, and any assertion of rst_n
  // or pd kills the process and sets the power-down outputs at once.
  typedef enum int {OFF, WAKE_UP, RECEIVE, SETTLING, PAD_SETTLING, READY, LEAVING} phase_t;
  localparam int PHASES = 7;

  phase_t     phase = OFF;
  logic       model_core = 1'b1;
  logic       model_test = 1'b1;
  logic       model_sel = 1'b0;
  logic       model_ready = 1'b0;
  logic [1:0] test_seen = 2'b00;   // test_mode at the last two rising edges

  always @(posedge clk) test_seen <= {test_seen[0], test_mode};

  task automatic model_off();
    phase       = OFF;
    model_core  = 1'b1;
    model_sel   = 1'b0;
    model_ready = 1'b0;
    model_test  = 1'b1;
  endtask

  // One rising edge, and test_mode as the synchroniser held it before the edge
  task automatic step(output logic test_high);
    @(posedge clk);
    test_high = test_seen[1];
  endtask

  task automatic model_sequence();
    logic test_high;

    repeat (3) @(posedge clk);   // two synchroniser flops, then the state register
    phase      = WAKE_UP;
    model_core = 1'b0;
    repeat (WAKE) @(posedge clk);
    phase = RECEIVE;

    forever begin
      step(test_high);
      if (test_high) begin
        phase      = SETTLING;
        model_test = 1'b0;
        repeat (SETTLE) if (test_high) step(test_high);
        if (test_high) begin
          phase     = PAD_SETTLING;
          model_sel = 1'b1;
          repeat (PAD) if (test_high) step(test_high);
          if (test_high) begin
            phase       = READY;
            model_ready = 1'b1;
            while (test_high) step(test_high);
          end
        end
        phase       = LEAVING;
        model_sel   = 1'b0;
        model_ready = 1'b0;
        step(test_high);
        phase      = RECEIVE;
        model_test = 1'b1;
      end
    end
  endtask

  initial begin : model
    forever begin
      model_off();
      wait (rst_n === 1'b1 && pd === 1'b0);
      fork
        model_sequence();
        @(negedge rst_n or posedge pd);
      join_any
      disable fork;
    end
  end

  // CHECKS
  int checks = 0;
  int mismatches = 0;
  int overlaps = 0;
  int stray_edges = 0;
  int uncovered = 0;

  task automatic compare(input string where);
    checks++;
    if ({pd_core, pd_test, sel_pad, test_ready} !== {model_core, model_test, model_sel, model_ready}) begin
      mismatches++;
      if (mismatches <= 20)
        $display("mismatch at %0.3f ns, %s, phase %s: pd_core pd_test sel_pad test_ready %b%b%b%b, model %b%b%b%b",
                 $realtime, where, phase.name(), pd_core, pd_test, sel_pad, test_ready,
                 model_core, model_test, model_sel, model_ready);
    end
  endtask

  always @(negedge clk) compare("clock low");

  // The detector may be powered down only once the pad is isolated and test_ready is low. The check
  // runs on every change, so a zero-delay overlap inside one time step counts too.
  always @(pd_test or sel_pad or test_ready)
    if (pd_test === 1'b1 && (sel_pad !== 1'b0 || test_ready !== 1'b0)) begin
      overlaps++;
      if (overlaps <= 20)
        $display("overlap at %0.3f ns: pd_test high while sel_pad %b test_ready %b", $realtime, sel_pad, test_ready);
    end

  // STIMULUS
  typedef enum int {RUNNING, STOPPED_LOW, STOPPED_HIGH} clock_mode_t;
  localparam int CLOCK_MODES = 3;

  bit pd_covered [PHASES][CLOCK_MODES];
  bit test_through_reset;
  bit test_through_power_down;
  int seed = 5419;

  // Inputs change a few nanoseconds after a falling edge, well away from the rising one.
  task automatic after_fall();
    @(negedge clk);
    #3;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #3;
  endtask

  // Stops at once if the clock already sits at the level asked for
  task automatic stop_clock(input clock_mode_t clock_mode);
    if (clock_mode == STOPPED_HIGH && !clk) @(posedge clk);
    if (clock_mode == STOPPED_LOW && clk)   @(negedge clk);
    #1 clock_run = 1'b0;
  endtask

  task automatic start_clock();
    #20 clock_run = 1'b1;
  endtask

  task automatic wait_phase(input phase_t target);
    int limit = 200;
    while (phase != target && limit > 0) begin
      @(posedge clk);
      #1 limit--;
    end
    if (phase != target) begin
      mismatches++;
      $display("phase %s not reached at %0.3f ns", target.name(), $realtime);
    end
  endtask

  task automatic reset_pulse(input logic test_level);
    after_fall();
    rst_n     = 1'b0;
    pd        = 1'b1;
    test_mode = test_level;
    cycles(3);
    #2 compare("in reset");
    rst_n = 1'b1;
    cycles(2);
    pd = 1'b0;
  endtask

  // pd rises in the given phase, with the clock running or stopped at either level. Without a clock
  // the outputs must reach their power-down values, and pd must also be released and the clock
  // restarted without any old output coming back.
  task automatic power_down_in(input phase_t target, input clock_mode_t clock_mode);
    int edges;

    reset_pulse(target >= SETTLING);
    if (target == LEAVING) begin
      wait_phase(READY);
      after_fall();
      test_mode = 1'b0;
    end
    if (target == OFF) begin
      after_fall();
    end else begin
      wait_phase(target);
    end

    if (clock_mode == RUNNING) after_fall();
    else                       stop_clock(clock_mode);
    pd_covered[phase][clock_mode] = 1'b1;
    edges = rising_edges;
    #2 pd = 1'b1;
    #2 compare("pd raised");
    if ({pd_core, pd_test, sel_pad, test_ready} !== 4'b1100) begin
      mismatches++;
      $display("outputs %b%b%b%b, not powered down, %0d ns after pd in %s",
               pd_core, pd_test, sel_pad, test_ready, 2, target.name());
    end

    if (clock_mode == RUNNING) begin
      cycles(4);
    end else begin
      #50 compare("pd held, clock stopped");
      pd = 1'b0;
      #40 compare("pd released, clock stopped");
      if (rising_edges != edges) stray_edges++;
      start_clock();
    end

    // Release with test_mode still high in the test phases
    if (pd) begin
      after_fall();
      pd = 1'b0;
    end
    if (target >= SETTLING && target != LEAVING) begin
      wait_phase(READY);
      test_through_power_down = 1'b1;
    end else begin
      wait_phase(RECEIVE);
    end
    cycles(3);
  endtask

  // Random inputs from a fixed seed: test_mode toggles, pd and rst_n pulses short and long, and
  // clock stops, each checked against the model.
  task automatic random_steps();
    int choice;
    int length;

    repeat (RANDOM_STEPS) begin
      choice = $unsigned($random(seed)) % 8;
      length = $unsigned($random(seed)) % 40;
      case (choice)
        0, 1, 2: begin
          after_fall();
          test_mode = !test_mode;
          cycles(length);
        end
        3: begin
          after_fall();
          pd = 1'b1;
          #($unsigned($random(seed)) % 8 + 1);
          compare("random pd pulse");
          pd = 1'b0;
          cycles(length);
        end
        4: begin
          after_fall();
          pd = 1'b1;
          cycles(length % 4);
          pd = 1'b0;
          cycles(length);
        end
        5: begin
          stop_clock(clock_mode_t'($unsigned($random(seed)) % 2 + 1));
          pd_covered[phase][clk ? STOPPED_HIGH : STOPPED_LOW] = 1'b1;
          #7 pd = 1'b1;
          #($unsigned($random(seed)) % 30 + 1);
          compare("random pd, clock stopped");
          pd = 1'b0;
          #10 compare("random release, clock stopped");
          start_clock();
          cycles(length);
        end
        6: begin
          after_fall();
          rst_n = 1'b0;
          #($unsigned($random(seed)) % 8 + 1);
          compare("random reset pulse");
          rst_n = 1'b1;
          cycles(length);
        end
        default: begin
          cycles(length + 20);
        end
      endcase
    end
  endtask

  initial begin
    // Power-on reset released by rst_n, with test_mode already high
    test_mode = 1'b1;
    #2 pd = 1'b0;
    #3 compare("power-on reset");
    cycles(2);
    rst_n = 1'b1;
    wait_phase(READY);

    // Test exit and entry again
    after_fall();
    test_mode = 1'b0;
    wait_phase(RECEIVE);
    after_fall();
    test_mode = 1'b1;
    wait_phase(READY);

    // Reset in test mode, test_mode held high through it
    after_fall();
    rst_n = 1'b0;
    #2 compare("reset in test mode");
    cycles(2);
    rst_n = 1'b1;
    wait_phase(READY);
    test_through_reset = 1'b1;

    // pd in every phase, clock running and stopped
    for (int mode = 0; mode < CLOCK_MODES; mode++)
      for (int target = 0; target < PHASES; target++)
        power_down_in(phase_t'(target), clock_mode_t'(mode));

    random_steps();

    for (int target = 0; target < PHASES; target++)
      for (int mode = 0; mode < CLOCK_MODES; mode++)
        if (!pd_covered[target][mode]) begin
          uncovered++;
          $display("not covered: pd in phase %0d, clock mode %0d", target, mode);
        end
    if (!test_through_reset) uncovered++;
    if (!test_through_power_down) uncovered++;

    $display("lna_ctrl_tb result: failures %0d checks %0d (mismatches %0d, overlaps %0d, stray edges %0d, uncovered %0d)",
             mismatches + overlaps + stray_edges + uncovered, checks, mismatches, overlaps, stray_edges, uncovered);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("lna_ctrl_tb: simulation limit reached");
    $fatal(1);
  end

endmodule
