// Power-down and test-mode sequencer of the 6.5 GHz LNA.
module lna_ctrl #(
  parameter int WAKE_CYCLES   = 16,  // bias start-up after pd_core falls
  parameter int SETTLE_CYCLES = 8,   // buffer and detector settle after pd_test falls
  parameter int PAD_CYCLES    = 16   // pad settles onto the detector after sel_pad rises
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic test_mode,
  output logic pd_core,
  output logic pd_test,
  output logic sel_pad,
  output logic test_ready
);

  localparam int MAX_CYCLES = (WAKE_CYCLES > PAD_CYCLES) ? WAKE_CYCLES : PAD_CYCLES;
  localparam int COUNT_BITS = $clog2(MAX_CYCLES + 1);

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    WAKE    = 3'd1,
    RECEIVE = 3'd2,
    SETTLE  = 3'd3,
    PAD     = 3'd4,
    READY   = 3'd5,
    LEAVE   = 3'd6
  } state_t;

  // ASYNCHRONOUS POWER-DOWN
  // pd clears every register at once, with or without clk. The detector's clear waits for sel_pad
  // and test_ready to be low, so pd_test rises only after the pad has been isolated.
  // always_comb rather than assign: it runs at time zero, so a clear held from power-on still gives
  // the flops a falling edge in simulation.
  logic clear_n;
  logic detector_clear_n;

  always_comb clear_n = rst_n & ~pd;
  always_comb detector_clear_n = clear_n | sel_pad | test_ready;

  // SYNCHRONISERS
  // The release of clear_n is asynchronous to clk. pd_meta takes it through two flops, and the
  // sequence registers load their cleared values until pd_sync falls, so a release close to a clk
  // edge cannot upset them.
  logic [1:0] pd_meta;
  logic [1:0] test_meta;
  logic       pd_sync;
  logic       test_sync;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      pd_meta   <= 2'b11;
      test_meta <= 2'b00;
    end else begin
      pd_meta   <= {pd_meta[0], 1'b0};
      test_meta <= {test_meta[0], test_mode};
    end
  end

  assign pd_sync   = pd_meta[1];
  assign test_sync = test_meta[1];

  // SEQUENCE
  state_t                state;
  state_t                state_next;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic                  count_done;

  assign count_done = (count == '0);

  always_comb begin
    state_next = state;
    count_next = count_done ? count : count - 1'b1;

    case (state)
      OFF: begin
        if (!pd_sync) begin
          state_next = WAKE;
          count_next = COUNT_BITS'(WAKE_CYCLES - 1);
        end
      end
      WAKE: begin
        if (count_done) state_next = RECEIVE;
      end
      RECEIVE: begin
        if (test_sync) begin
          state_next = SETTLE;
          count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
        end
      end
      SETTLE: begin
        if (!test_sync) begin
          state_next = LEAVE;
        end else if (count_done) begin
          state_next = PAD;
          count_next = COUNT_BITS'(PAD_CYCLES - 1);
        end
      end
      PAD: begin
        if (!test_sync)      state_next = LEAVE;
        else if (count_done) state_next = READY;
      end
      READY: begin
        if (!test_sync) state_next = LEAVE;
      end
      LEAVE: begin
        state_next = RECEIVE;
      end
      default: state_next = OFF;
    endcase
  end

  // Outputs are registered from the next state so that no decode glitch reaches the analog pins.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state   <= OFF;
      count   <= '0;
      pd_core <= 1'b1;
    end else begin
      state   <= state_next;
      count   <= count_next;
      pd_core <= (state_next == OFF);
    end
  end

  // PAD AND DETECTOR
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sel_pad    <= 1'b0;
      test_ready <= 1'b0;
    end else begin
      sel_pad    <= (state_next == PAD) || (state_next == READY);
      test_ready <= (state_next == READY);
    end
  end

  always_ff @(posedge clk or negedge detector_clear_n) begin
    if (!detector_clear_n) pd_test <= 1'b1;
    else                   pd_test <= !((state_next == SETTLE) || (state_next == PAD) || (state_next == READY) || (state_next == LEAVE));
  end

endmodule
