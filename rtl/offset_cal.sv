// Offset calibration of the limiting amplifier by successive approximation
//
// We reset the front end in the dark (high gain, hold tracking ta), then release it so that
// the bottom-hold loop closes, and wait until the hold rests where it will at the start of a
// burst. We then try os_code in six steps: first the sign at magnitude 0, then magnitude bits
// 4 down to 0, keeping a bit while the decisions keep the sign they had untrimmed. Each step
// waits out the data path, then takes the majority of 64 decisions (four words). The search
// runs after reset release and on every start strobe, and a strobe that comes during a burst
// waits for the guard that ends it. It fails when the magnitude ends at 31 with the sign
// never changed.

module offset_cal #(
  // burst_rst held for the front end's return to high gain and the hold's tracking
  parameter int RESET_CYCLES = 16,
  // In the dark the closed hold can only rise by its bleed, about 40 uV/ns, so a hold-loop
  // offset of 30 mV needs about 1 us to reach its resting point. 128 cycles are 1.64 us.
  parameter int SETTLE_CYCLES = 128,
  // A new code reaches the DAC at once, and lo settles within about 2 UI. The decisions
  // reach word about 28 UI (model, tt) after they are taken, so the first word collected
  // four cycles after the change holds only decisions made at least 30 UI after it.
  parameter int LATENCY_CYCLES = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        receiving,
  input  logic        guard,
  input  logic [15:0] word,
  output logic [5:0]  code,
  output logic        busy,
  output logic        active,
  output logic        front_reset,
  output logic        fail
);

  // A "1" decision is light, and light gives a negative lo. Mostly-1 decisions in the dark
  // therefore mean a negative offset at lo, which the DAC corrects with the sign bit clear.
  localparam logic SIGN_WHEN_ONES = 1'b0;

  localparam int LONGEST_WAIT = SETTLE_CYCLES > RESET_CYCLES ? SETTLE_CYCLES : RESET_CYCLES;
  localparam int WAIT_BITS = $clog2(LONGEST_WAIT > LATENCY_CYCLES ? LONGEST_WAIT : LATENCY_CYCLES);

  typedef enum logic [2:0] {IDLE, RESET, SETTLE, WAIT, COLLECT} state_t;

  state_t               state;
  logic                 pending;
  logic                 begin_search;
  logic [WAIT_BITS-1:0] wait_count;
  logic [1:0]           word_count;
  logic [6:0]           ones;
  logic [6:0]           ones_next;
  logic [2:0]           step;
  logic                 untrimmed;
  logic                 decision;
  logic                 sign;
  logic [4:0]           magnitude;
  logic [4:0]           trial_bit;
  logic [4:0]           popcount;
  logic [4:0]           kept;

  always_comb begin
    popcount = '0;
    for (int i = 0; i < 16; i++)
      popcount = popcount + 5'(word[i]);
  end

  // majority of 64: a tie counts as zeros
  assign ones_next = ones + 7'(popcount);
  assign decision = ones_next > 7'd32;

  assign kept = decision == untrimmed ? magnitude | trial_bit : magnitude;

  // step 1 tries magnitude 0, steps 2 to 6 add bits 4 down to 0
  assign trial_bit = step == 3'd0 ? 5'd0 : 5'd1 << (3'd5 - step);

  // a request waits while a burst is under way, up to the guard that ends it
  assign begin_search = (start || pending) && (guard || !receiving);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= RESET;
      pending <= 1'b0;
      busy <= 1'b1;
      active <= 1'b1;
      front_reset <= 1'b1;
      fail <= 1'b0;
      code <= '0;
      sign <= 1'b0;
      magnitude <= '0;
      untrimmed <= 1'b0;
      step <= '0;
      wait_count <= '0;
      word_count <= '0;
      ones <= '0;
    end else begin
      case (state)
        IDLE:
          if (begin_search) begin
            state <= RESET;
            pending <= 1'b0;
            busy <= 1'b1;
            active <= 1'b1;
            front_reset <= 1'b1;
            fail <= 1'b0;
            code <= '0;
            sign <= 1'b0;
            magnitude <= '0;
            step <= '0;
            wait_count <= '0;
          end else if (start) begin
            pending <= 1'b1;
            busy <= 1'b1;
          end

        // burst_rst: high gain, hold tracking ta
        RESET:
          if (wait_count == WAIT_BITS'(RESET_CYCLES - 1)) begin
            state <= SETTLE;
            front_reset <= 1'b0;
            wait_count <= '0;
          end else begin
            wait_count <= wait_count + 1'b1;
          end

        // hold loop closed, settling in the dark
        SETTLE:
          if (wait_count == WAIT_BITS'(SETTLE_CYCLES - 1)) begin
            state <= WAIT;
            wait_count <= '0;
          end else begin
            wait_count <= wait_count + 1'b1;
          end

        // the trial code reaches the words
        WAIT:
          if (wait_count == WAIT_BITS'(LATENCY_CYCLES - 1)) begin
            state <= COLLECT;
            word_count <= '0;
            ones <= '0;
          end else begin
            wait_count <= wait_count + 1'b1;
          end

        COLLECT: begin
          ones <= ones_next;
          word_count <= word_count + 2'd1;
          if (word_count == 2'd3) begin
            wait_count <= '0;
            step <= step + 3'd1;
            if (step == 3'd0) begin
              untrimmed <= decision;
              sign <= decision ? SIGN_WHEN_ONES : !SIGN_WHEN_ONES;
              code <= {decision ? SIGN_WHEN_ONES : !SIGN_WHEN_ONES, 5'b10000};
              state <= WAIT;
            end else begin
              magnitude <= kept;
              if (step == 3'd5) begin
                code <= {sign, kept};
                fail <= kept == 5'd31;
                busy <= 1'b0;
                active <= 1'b0;
                state <= IDLE;
              end else begin
                code <= {sign, kept | (trial_bit >> 1)};
                state <= WAIT;
              end
            end
          end
        end

        default:
          state <= IDLE;
      endcase
    end

endmodule
