// Unit cases of the level and gain detector models, picked by +case=NAME

`timescale 1ps / 1fs

module level_tb;

  localparam real DARK = 1.40;
  localparam real PS = 1e-12;
  localparam real UI_PS = model_params::UI / PS;

  logic tick;
  logic ck_e;
  logic burst_rst;
  logic level_hold_rst;
  real  ta;
  real  td;
  real  gain_hold;
  real  gain_td_f;

  real  la;
  real  hold;
  real  td_f;
  real  threshold;
  logic g_low;
  logic hold_rst;

  initial begin
    tick = 1'b0;
    ck_e = 1'b0;
    burst_rst = 1'b1;
    level_hold_rst = 1'b1;
    ta = DARK;
    td = DARK;
    gain_hold = DARK;
    gain_td_f = DARK;
  end

  always #(model_params::DT / PS / 2.0) tick = ~tick;
  always #(model_params::UI / PS) ck_e = ~ck_e;

  level_det level (.tick, .ta, .td, .hold_rst(level_hold_rst), .la, .hold, .td_f, .threshold);
  gain_det gain (.tick, .ck_e, .hold(gain_hold), .td_f(gain_td_f), .burst_rst, .g_low, .hold_rst);

  // g_low edges and the comparator's own decisions, for every case
  int   g_low_edges;
  real  g_low_rise;
  real  trip_difference;
  real  release_difference;
  logic g_low_last;
  logic trip_last;

  initial begin
    g_low_edges = 0;
    g_low_rise = -1.0;
    trip_difference = -1.0;
    release_difference = -1.0;
    g_low_last = 1'b0;
    trip_last = 1'b0;
  end

  always @(negedge tick) begin
    if (g_low && !g_low_last) begin
      g_low_edges <= g_low_edges + 1;
      if (g_low_rise < 0.0)
        g_low_rise <= $realtime;
    end
    if (gain.trip && !trip_last && trip_difference < 0.0)
      trip_difference <= gain_td_f - gain_hold;
    if (!gain.trip && trip_last && release_difference < 0.0)
      release_difference <= gain_td_f - gain_hold;
    g_low_last <= g_low;
    trip_last <= gain.trip;
  end

  task automatic wait_ps(real span);
    real deadline;
    deadline = $realtime + span;
    while ($realtime < deadline)
      @(negedge tick);
  endtask

  task automatic ticks(int count);
    repeat (count) @(negedge tick);
  endtask

  // release burst_rst, trip at once and count ck_e rises until hold_rst falls
  task automatic hold_rst_case();
    int rises;
    real fall;
    wait_ps(2000.0);
    $display("hold_rst_in_reset = %0d", hold_rst);
    burst_rst = 1'b0;
    ticks(2);
    $display("hold_rst_released = %0d", hold_rst);
    wait_ps(UI_PS);
    gain_hold = DARK - 0.5;
    @(posedge g_low);
    rises = 0;
    fork
      forever @(posedge ck_e) rises = rises + 1;
      @(negedge hold_rst);
    join_any
    disable fork;
    fall = $realtime;
    $display("hold_rst_rises = %0d", rises);
    $display("hold_rst_width_ui = %.4f", (fall - g_low_rise) / UI_PS);
  endtask

  // td_f - hold ramped at 2.5 mV/ns from 5 mV below the trip to top, held, then ramped
  // back to 0.37 V
  task automatic ramp_case(real top);
    real rate;
    rate = 2.5e-3 / 1000.0;
    wait_ps(2000.0);
    burst_rst = 1'b0;
    gain_hold = DARK - (model_params::get("gain_trip") - 5e-3);
    while (gain_td_f - gain_hold < top) begin
      @(negedge tick);
      gain_hold = gain_hold - rate * model_params::DT / PS;
    end
    gain_hold = DARK - top;
    wait_ps(2000.0);
    while (gain_td_f - gain_hold > 0.37) begin
      @(negedge tick);
      gain_hold = gain_hold + rate * model_params::DT / PS;
    end
    wait_ps(2000.0);
    $display("trip_difference = %.6f", trip_difference);
    $display("release_difference = %.6f", release_difference);
    $display("g_low_edges = %0d", g_low_edges);
    if (g_low_rise >= 0.0)
      $display("g_low_rise_ps = %.1f", g_low_rise);
  endtask

  // a step well past the trip, after the window has closed or inside it
  task automatic step_case(real delay);
    wait_ps(2000.0);
    burst_rst = 1'b0;
    wait_ps(delay);
    gain_hold = DARK - 0.6;
    wait_ps(20.0 * UI_PS);
    $display("g_low_edges = %0d", g_low_edges);
    $display("trip_difference = %.6f", trip_difference);
  endtask

  // a "1" of 120 mV after the hold's release, then dark again
  task automatic attack_case();
    real attack;
    real start;
    real final_level;
    attack = model_params::get("level_attack");
    wait_ps(2000.0);
    level_hold_rst = 1'b0;
    wait_ps(1000.0);
    ta = DARK - 0.12;
    start = level.held;
    ticks(int'(3.0 * attack / model_params::DT));
    $display("attack_fraction_3tau = %.6f", (start - level.held) / (start - level.bottom));
    wait_ps(30.0 * attack / PS);
    final_level = level.held;
    $display("held_minus_ta = %.7f", level.held - ta);
    $display("released_ui = %.4f", level.released / model_params::UI);
    $display("hold = %.6f", hold);
    $display("ta_f = %.6f", level.ta_f);
    wait_ps(20.0 * model_params::get("level_threshold_tau") / PS);
    $display("threshold_minus_middle = %.6f", threshold - 0.5 * (td_f + hold));
    $display("la_minus_swing = %.6f", la - (level.ta_f - threshold));
    ta = DARK;
    wait_ps(10000.0);
    $display("droop_v_per_s = %.6g", (level.held - final_level) / 10000.0 / PS);
  endtask

  // released in the dark, then a steady "1" from 2 UI on, to 13.1 us after the release
  task automatic rest_case();
    real released;
    real early;
    wait_ps(2000.0);
    level_hold_rst = 1'b0;
    released = $realtime;
    wait_ps(2.0 * UI_PS);
    ta = DARK - 0.12;
    wait_ps(released + 32.0 * UI_PS - $realtime);
    early = threshold;
    $display("rest_held_minus_ta = %.7f", level.held - ta);
    wait_ps(released + 1024.0 * UI_PS - $realtime);
    $display("rest_held_minus_ta_1024 = %.7f", level.held - ta);
    wait_ps(released + 16384.0 * UI_PS - $realtime);
    $display("rest_drift = %.7f", threshold - early);
  endtask

  // threshold settling after hold_rst pulls the hold back to ta
  task automatic threshold_case();
    real tau;
    real earlier;
    real later;
    tau = model_params::get("level_threshold_tau");
    wait_ps(2000.0);
    level_hold_rst = 1'b0;
    ta = DARK - 0.12;
    wait_ps(40.0 * tau / PS);
    ta = DARK;
    earlier = threshold;
    level_hold_rst = 1'b1;
    ticks(int'(tau / model_params::DT));
    later = threshold;
    $display("threshold_fraction_1tau = %.6f", (later - earlier) / (td_f - earlier));
  endtask

  // hold following a step of ta while hold_rst is high
  task automatic track_case();
    real tau;
    real earlier;
    tau = model_params::get("level_track_tau");
    wait_ps(2000.0);
    earlier = hold;
    ta = DARK - 0.2;
    ticks(int'(tau / model_params::DT));
    $display("track_fraction_1tau = %.6f", (earlier - hold) / (earlier - level.ta_f));
  endtask

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "level_tb: no +case=NAME given");
    case (name)
      "hold_rst":  hold_rst_case();
      "ramp":      ramp_case(0.42);
      "ramp_short": ramp_case(model_params::get("gain_trip") - 1e-3);
      "late":      step_case(8.0 * UI_PS);
      "early":     step_case(2.0 * UI_PS);
      "attack":    attack_case();
      "threshold": threshold_case();
      "track":     track_case();
      "rest":      rest_case();
      "overload":  begin wait_ps(1000.0); ta = 1.95; wait_ps(1000.0); end
      default:     $fatal(1, "level_tb: unknown case %s", name);
    endcase
    $display("done");
    $finish;
  end

endmodule
