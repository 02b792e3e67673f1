// Transimpedance amplifier, main and dummy, at the gain that g_low selects

`timescale 1ps / 1fs

module tia #(
  parameter int STREAM = 10
) (
  input  logic tick,
  input  real  current,
  input  logic g_low,
  output real  ta,
  output real  td
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real NOISE_BAND = 1.25e9;
  localparam int HISTORY = 32;
  // settling after a switch ends within this share of the final swing
  localparam real SETTLED = 0.1;

  // per gain, index 0 high and 1 low
  real zt [2];
  real tau1 [2];
  real tau2 [2];
  real delay_steps [2];
  real dark [2];
  real offset [2];
  real vmin [2];
  real noise_step [2];
  real fade_tau [2];
  real input_cap;
  real input_headroom;
  real current_max;
  real supply;

  real history [HISTORY];
  real main1, main2, dummy1, dummy2;
  real delayed, noisy, target;
  real current_limit, excess;
  real fade, main_from, dummy_from;
  bit gain;
  bit gain_before;
  bit started;
  // read through gauss()'s ref argument, which the linter does not follow
  /* verilator lint_off UNUSEDSIGNAL */
  longint unsigned state;
  /* verilator lint_on UNUSEDSIGNAL */

  // After a switch the outputs fade from where they were into the new gain's response as
  // exp(-t / tau). From a step of the given size, in final swings, the fade is within SETTLED
  // of the swing after the block run's settling time. That time counts to the first bit
  // sampled inside the band, on average half a UI after the fade entered it.
  function automatic real switch_tau(string settle_name, string step_name);
    real time_in_band;
    real step;
    time_in_band = model_params::ranged(settle_name, 0.5e-9, 20e-9) - 0.5 * model_params::UI;
    step = model_params::ranged(step_name, 0.2, 100.0);
    return time_in_band / $ln(step / SETTLED);
  endfunction

  function automatic real pole_tau(string name);
    return 1.0 / (TWO_PI * model_params::ranged(name, 0.2e9, 20e9));
  endfunction

  // The input is delayed by up to HISTORY - 2 steps, interpolated between two samples.
  function automatic real delayed_current(real steps);
    int whole;
    real fraction;
    whole = int'($floor(steps));
    fraction = steps - whole;
    return (1.0 - fraction) * history[whole] + fraction * history[whole + 1];
  endfunction

  initial begin
    zt[0] = model_params::ranged("tia_zt_high", 1e3, 10e3);
    zt[1] = model_params::ranged("tia_zt_low", 100.0, 2e3);
    tau1[0] = pole_tau("tia_p1_high");
    tau2[0] = pole_tau("tia_p2_high");
    tau1[1] = pole_tau("tia_p1_low");
    tau2[1] = pole_tau("tia_p2_low");
    delay_steps[0] = model_params::ranged("tia_delay_high", 0.0, 400e-12) / model_params::DT;
    delay_steps[1] = model_params::ranged("tia_delay_low", 0.0, 400e-12) / model_params::DT;
    dark[0] = model_params::ranged("tia_dark_high", 0.3, 1.5);
    dark[1] = model_params::ranged("tia_dark_low", 0.3, 1.5);
    offset[0] = model_params::ranged("tia_offset_high", -0.1, 0.1);
    offset[1] = model_params::ranged("tia_offset_low", -0.1, 0.1);
    vmin[0] = model_params::ranged("tia_vmin_high", 0.0, 1.0);
    vmin[1] = model_params::ranged("tia_vmin_low", 0.0, 1.0);
    input_cap = model_params::ranged("tia_input_cap", 0.3e-12, 5e-12);
    input_headroom = model_params::ranged("tia_input_headroom", 0.1, 3.0);
    current_max = model_params::ranged("tia_current_max", 100e-6, 10e-3);
    supply = model_params::ranged("tia_supply", 1.5, 2.0);
    fade_tau[0] = switch_tau("tia_settle_to_high", "tia_switch_step_to_high");
    fade_tau[1] = switch_tau("tia_settle_to_low", "tia_switch_step_to_low");

    // White input current whose density gives the rms figure over the noise band. A sample
    // held for one step carries a one-sided density of 2 sigma^2 DT.
    noise_step[0] = model_params::ranged("tia_noise_high", 1e-9, 5e-6)
                    / $sqrt(2.0 * NOISE_BAND * model_params::DT);
    noise_step[1] = model_params::ranged("tia_noise_low", 1e-9, 5e-6)
                    / $sqrt(2.0 * NOISE_BAND * model_params::DT);
    state = model_params::seed_state(STREAM);
    started = 0;

    for (int index = 0; index < 2; index++)
      assert (dark[index] - vmin[index] > 0.1)
        else $fatal(1, "tia: lowest output %g V lies within 0.1 V of the dark level %g V",
                    vmin[index], dark[index]);
  end

  // The states advance in order within one step, so this block assigns them blocking.
  /* verilator lint_off BLKSEQ */
  always @(posedge tick) begin
    assert (current >= 0.0 && current <= current_max)
      else $fatal(1, "tia: input current %g A outside the characterised 0 .. %g A",
                  current, current_max);
    assert (!$isunknown(g_low))
      else $fatal(1, "tia: g_low is unknown");
    gain = g_low;

    if (!started) begin
      foreach (history[index])
        history[index] = current;
      main1 = dark[gain];
      main2 = dark[gain];
      dummy1 = dark[gain] - offset[gain];
      dummy2 = dummy1;
      excess = 0.0;
      fade = 0.0;
      main_from = main2;
      dummy_from = dummy2;
      gain_before = gain;
      started = 1;
    end

    // a switch starts the fade from the outputs as they stand
    if (gain != gain_before) begin
      fade = 1.0;
      main_from = ta;
      dummy_from = td;
    end
    gain_before = gain;

    for (int index = HISTORY - 1; index > 0; index--)
      history[index] = history[index - 1];
    history[0] = current;

    // main: delayed current plus noise, through the DC transfer and two poles
    delayed = delayed_current(delay_steps[gain]);
    noisy = delayed + noise_step[gain] * model_params::gauss(state);
    target = dark[gain] - zt[gain] * noisy;

    // Overload. Beyond the current that takes ta to its floor, the loop can no longer hold
    // the input, and the excess current charges the input node (photodiode and pad
    // included) until the pad clamps it. The output stays at its floor until that charge
    // has drained through the feedback, which at high gain takes several UI.
    current_limit = (dark[gain] - vmin[gain]) / zt[gain];
    excess = model_params::lowpass(excess, zt[gain] * (noisy - current_limit), zt[gain] * input_cap);
    if (excess < 0.0)
      excess = 0.0;
    if (excess > input_headroom)
      excess = input_headroom;
    if (excess > 0.0 || target < vmin[gain])
      target = vmin[gain];
    main1 = model_params::lowpass(main1, target, tau1[gain]);
    main2 = model_params::lowpass(main2, main1, tau2[gain]);

    // dummy: the dark level less the offset, moving with the gain through the same poles
    dummy1 = model_params::lowpass(dummy1, dark[gain] - offset[gain], tau1[gain]);
    dummy2 = model_params::lowpass(dummy2, dummy1, tau2[gain]);

    assert (main2 > 0.0 && main2 < supply && dummy2 > 0.0 && dummy2 < supply)
      else $fatal(1, "tia: output ta %g V or td %g V outside the rails", main2, dummy2);
    ta <= main2 + fade * (main_from - main2);
    td <= dummy2 + fade * (dummy_from - dummy2);
    fade = fade * $exp(-model_params::DT / fade_tau[gain]);
  end
  /* verilator lint_on BLKSEQ */

endmodule
