// Limiting amplifier with its offset DAC

`timescale 1ps / 1fs

module lim_amp (
  input  logic       tick,
  input  real        la,
  input  logic [5:0] os_code,
  output real        lo
);

  localparam int HISTORY = 16;

  real gain, swing, offset, tau1, tau2, delay;
  real la_limit;
  real lsb, range_pos, range_neg;
  real first, second;
  real past[HISTORY];
  int delay_steps;
  real delay_fraction;

  initial begin
    gain = model_params::ranged("la_gain", -1000.0, 1000.0);
    swing = model_params::ranged("la_swing", 0.05, 2.0);
    // the characterisation checks that the output stays limited out to this input
    la_limit = model_params::ranged("la_input_checked", 0.3, 1.0);
    offset = model_params::ranged("la_offset", -0.1, 0.1);
    tau1 = 1.0 / (2.0 * 3.141592653589793 * model_params::ranged("la_p1", 0.2e9, 50e9));
    tau2 = 1.0 / (2.0 * 3.141592653589793 * model_params::ranged("la_p2", 0.2e9, 50e9));
    delay = model_params::ranged("la_delay", 0.0, 200e-12);
    lsb = model_params::ranged("dac_lsb", 0.2e-3, 10e-3);
    range_pos = model_params::ranged("dac_range_pos", 0.0, 0.3);
    range_neg = model_params::ranged("dac_range_neg", -0.3, 0.0);
    assert (gain >= 10.0 || gain <= -10.0)
      else $fatal(1, "lim_amp: la_gain = %g is below 20 dB", gain);

    delay_steps = int'($floor(delay / model_params::DT));
    delay_fraction = delay / model_params::DT - delay_steps;
    first = 0.0;
    second = 0.0;
    foreach (past[i]) past[i] = 0.0;
    lo = 0.0;
  end

  // sign and magnitude, each side clipped to its measured full scale
  function automatic real dac(logic [5:0] code);
    real shift;
    shift = code[4:0] * lsb;
    if (code[5])
      return (-shift < range_neg) ? range_neg : -shift;
    return (shift > range_pos) ? range_pos : shift;
  endfunction

  always @(posedge tick) begin
    real limited, next_first, next_second;
    real delayed[HISTORY];
    assert (la <= la_limit && la >= -la_limit)
      else $fatal(1, "lim_amp: la = %g V lies outside +-%g V", la, la_limit);

    limited = swing * $tanh(gain * (la + offset + dac(os_code)) / swing);
    next_first = model_params::lowpass(first, limited, tau1);
    next_second = model_params::lowpass(second, next_first, tau2);

    // delay line, newest first
    delayed[0] = next_second;
    for (int i = 1; i < HISTORY; i++)
      delayed[i] = past[i - 1];

    first <= next_first;
    second <= next_second;
    past <= delayed;
    lo <= delayed[delay_steps] + delay_fraction * (delayed[delay_steps + 1] - delayed[delay_steps]);
  end

endmodule
