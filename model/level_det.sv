// Level detector: matched followers, bottom hold of ta and the threshold divider

`timescale 1ps / 1fs

module level_det (
  input  logic tick,
  input  real  ta,
  input  real  td,
  input  logic hold_rst,
  output real  la,
  output real  hold,
  output real  td_f,
  output real  threshold
);

  // resting error and drift are read at these times after the hold's release
  localparam real REST_FIRST = 32 * model_params::UI;
  localparam real REST_LAST = 1024 * 16 * model_params::UI;

  // follower transfer, v(out) = gain * v(in) + shift, the same for all three twins
  real follower_gain;
  real follower_shift;
  real attack;
  real droop;
  real rest_error;
  real held_drift;
  real track_tau;
  real threshold_tau;
  real feedthrough;

  real  ta_f;
  real  dark_f;
  real  held;
  real  held_next;
  real  bottom;
  real  hold_next;
  real  released;
  real  drift_share;
  real  middle;
  real  threshold_next;
  real  divider;
  real  divider_next;
  real  ta_slow;
  real  ta_slow_next;
  logic started;

  initial begin
    follower_gain  = model_params::ranged("level_follower_gain", 0.5, 1.2);
    follower_shift = model_params::ranged("level_follower_shift", 0.0, 1.5);
    attack         = model_params::ranged("level_attack", 1e-12, 20e-9);
    droop          = model_params::ranged("level_droop", -1e8, 1e8);
    rest_error     = model_params::ranged("level_rest_error", -0.1, 0.1);
    // the threshold is half the held node after its follower
    held_drift     = 2.0 * model_params::ranged("level_drift", -0.1, 0.1) / follower_gain;
    track_tau      = model_params::ranged("level_track_tau", 1e-12, 10e-9);
    threshold_tau  = model_params::ranged("level_threshold_tau", 1e-12, 20e-9);
    feedthrough    = model_params::ranged("level_feedthrough", -0.1, 0.5);
    started = 1'b0;
    held = 0.0;
    released = 0.0;
    hold = 0.0;
    threshold = 0.0;
    divider = 0.0;
    ta_slow = 0.0;
    td_f = 0.0;
    la = 0.0;
  end

  always_comb begin
    ta_f = follower_gain * ta + follower_shift;
    dark_f = follower_gain * td + follower_shift;

    // The closed hold rests at ta plus the resting error, and from REST_FIRST after the
    // release that point drifts with the log of the time, as a subthreshold pull does, by
    // held_drift up to REST_LAST.
    drift_share = $ln((released > REST_FIRST ? released : REST_FIRST) / REST_FIRST)
                  / $ln(REST_LAST / REST_FIRST);
    bottom = ta + rest_error + held_drift * drift_share;

    // Tracking, the held node follows ta through its own switch. Holding, it falls towards
    // the bottom with the attack time constant and otherwise drifts at the droop.
    if (!started)
      held_next = ta;
    else if (hold_rst)
      held_next = model_params::lowpass(held, ta, track_tau);
    else if (bottom < held)
      held_next = model_params::lowpass(held, bottom, attack);
    else
      held_next = held + droop * model_params::DT;
    hold_next = follower_gain * held_next + follower_shift;

    // threshold, the midpoint of the dark level and the held bottom through the divider's RC
    middle = 0.5 * (dark_f + hold_next);
    if (!started) begin
      divider_next = middle;
      ta_slow_next = ta_f;
    end else begin
      divider_next = model_params::lowpass(divider, middle, threshold_tau);
      ta_slow_next = model_params::lowpass(ta_slow, ta_f, threshold_tau);
    end

    // The limiting amplifier's input pair couples la_p's data onto the high-impedance
    // threshold node, above the divider's corner, which closes the eye by that fraction.
    threshold_next = divider_next + feedthrough * (ta_f - ta_slow_next);
  end

  always @(posedge tick) begin
    // The TIA's outputs must stay in the range the followers were characterised over. The
    // first step is let through, because the blocks ahead have not updated yet.
    assert (!started || (ta > 0.0 && ta < 1.9 && td > 0.0 && td < 1.9))
      else $fatal(1, "level_det: ta = %g V or td = %g V outside 0 .. 1.9 V", ta, td);
    assert (!$isunknown(hold_rst))
      else $fatal(1, "level_det: hold_rst is unknown");

    td_f <= dark_f;
    held <= held_next;
    hold <= hold_next;
    released <= hold_rst ? 0.0 : released + model_params::DT;
    divider <= divider_next;
    ta_slow <= ta_slow_next;
    threshold <= threshold_next;
    la <= ta_f - threshold_next;
    started <= 1'b1;
  end

endmodule
