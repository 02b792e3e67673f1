// Gain detector: comparator with hysteresis, ck_e counters for the arming window and hold_rst

`timescale 1ps / 1fs

module gain_det (
  input  logic tick,
  input  logic ck_e,
  input  real  hold,
  input  real  td_f,
  input  logic burst_rst,
  output logic g_low,
  output logic hold_rst
);

  localparam int MAX_DELAY_STEPS = 250;

  real trip_level;
  real hysteresis;
  real latch_delay;
  int  delay_steps;
  int  arm_cycles;
  int  blank_cycles;

  // comparator on td_f - hold, its delay line, and the two ck_e counters
  real                        difference;
  logic                       trip;
  logic                       trip_next;
  logic [MAX_DELAY_STEPS-1:0] trip_history;
  logic                       trip_late;
  logic                       ck_last;
  logic                       ck_rise;
  logic                       armed;
  logic                       g_low_next;
  int                         window_count;
  int                         window_next;
  int                         blank_count;
  int                         blank_next;
  logic                       started;

  // counters quantise the measured windows to whole ck_e cycles of 2 UI
  function automatic int cycles(real ui);
    return int'(ui / 2.0);
  endfunction

  initial begin
    trip_level   = model_params::ranged("gain_trip", 0.2, 0.6);
    hysteresis   = model_params::ranged("gain_hysteresis", 0.0, 0.05);
    latch_delay  = model_params::ranged("gain_latch_delay", 0.0, 3e-9);
    arm_cycles   = cycles(model_params::ranged("gain_arm_ui", 1.0, 20.0));
    blank_cycles = cycles(model_params::ranged("gain_hold_rst_ui", 2.0, 40.0));
    delay_steps  = int'(latch_delay / model_params::DT);
    assert (delay_steps < MAX_DELAY_STEPS)
      else $fatal(1, "gain_det: latch delay of %0d steps exceeds the delay line", delay_steps);
    trip = 1'b0;
    trip_history = '0;
    ck_last = 1'b0;
    window_count = 0;
    blank_count = 0;
    g_low = 1'b0;
    hold_rst = 1'b1;
    started = 1'b0;
  end

  always_comb begin
    difference = td_f - hold;
    if (!trip && difference > trip_level)
      trip_next = 1'b1;
    else if (trip && difference < trip_level - hysteresis)
      trip_next = 1'b0;
    else
      trip_next = trip;

    // The comparator's delay sits ahead of the window gate, as it does in the circuit, so a
    // trip late in the window can miss it.
    trip_late = (delay_steps == 0) ? trip_next : trip_history[delay_steps - 1];

    // The rise that completes the count closes the window at once, because the counter's
    // flops take it on that edge.
    ck_rise = ck_e && !ck_last;
    armed = !burst_rst && window_count + int'(ck_rise) < arm_cycles;

    if (burst_rst) begin
      g_low_next = 1'b0;
      window_next = 0;
      blank_next = 0;
    end else begin
      g_low_next = g_low || (armed && trip_late);
      window_next = (ck_rise && window_count < arm_cycles) ? window_count + 1 : window_count;
      blank_next = (g_low && ck_rise && blank_count < blank_cycles) ? blank_count + 1 : blank_count;
    end
  end

  always @(posedge tick) begin
    assert (!$isunknown(burst_rst) && !$isunknown(ck_e))
      else $fatal(1, "gain_det: burst_rst or ck_e is unknown");
    // the level detector's outputs are valid from its first step on
    assert (!started || (hold > 0.0 && hold < 1.9 && td_f > 0.0 && td_f < 1.9))
      else $fatal(1, "gain_det: hold = %g V or td_f = %g V outside 0 .. 1.9 V", hold, td_f);
    // g_low is frozen outside the arming window until the next burst_rst
    assert (burst_rst || armed || g_low_next == g_low)
      else $fatal(1, "gain_det: g_low changed outside the arming window");

    trip <= trip_next;
    trip_history <= {trip_history[MAX_DELAY_STEPS-2:0], trip_next};
    ck_last <= ck_e;
    window_count <= window_next;
    blank_count <= blank_next;
    g_low <= g_low_next;
    hold_rst <= burst_rst || (g_low_next && blank_next < blank_cycles);
    started <= 1'b1;
  end

endmodule
