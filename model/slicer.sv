// StrongARM slicer: jittered sampling of lo, offset and a zone of random decisions

`timescale 1ps / 1fs

module slicer #(
  parameter int STREAM = 50
) (
  input  logic tick,
  input  logic ck,
  input  real  lo,
  output logic q
);

  localparam int SAMPLE_LAG_STEPS = 4;
  localparam int HISTORY = 8;
  localparam real JITTER_RMS = 10e-12;
  localparam real LO_LIMIT = 2.0;

  // The history spans 7 steps. With the 4-step lag and an edge up to one step after
  // the newest value, a sampling instant more than 3 steps from its nominal place
  // would fall outside it, so such draws (beyond 4.8 sigma) are drawn again.
  localparam real JITTER_LIMIT = 3.0 * model_params::DT;

  real offset, sensitivity, one_sign;
  real past[HISTORY];
  realtime newest;
  // The linter does not count a ref argument of the package's draws as a read.
  /* verilator lint_off UNUSEDSIGNAL */
  longint unsigned state;
  /* verilator lint_on UNUSEDSIGNAL */

  initial begin
    offset = model_params::ranged("slicer_offset", -20e-3, 20e-3);
    sensitivity = model_params::ranged("slicer_sensitivity", 0.0, 20e-3);
    one_sign = model_params::ranged("slicer_one_sign", -1.0, 1.0);
    assert (one_sign == 1.0 || one_sign == -1.0)
      else $fatal(1, "slicer: slicer_one_sign = %g is not +1 or -1", one_sign);
    state = model_params::seed_state(STREAM);
    foreach (past[i]) past[i] = 0.0;
    newest = 0;
    q = 1'b0;
  end

  always @(posedge tick) begin
    assert (lo <= LO_LIMIT && lo >= -LO_LIMIT)
      else $fatal(1, "slicer: lo = %g V lies outside +-%g V", lo, LO_LIMIT);
    for (int i = 1; i < HISTORY; i++)
      past[i] <= past[i - 1];
    past[0] <= lo;
    newest <= $realtime;
  end

  always @(posedge ck) begin
    real jitter, back, position, fraction, sampled;
    int index;

    do
      jitter = JITTER_RMS * model_params::gauss(state);
    while (jitter > JITTER_LIMIT || jitter < -JITTER_LIMIT);

    // steps back from the newest value to the sampling instant (1 ps time unit)
    back = ($realtime - newest) * 1e-12;
    position = (SAMPLE_LAG_STEPS * model_params::DT - back - jitter) / model_params::DT;
    assert (position >= 0.0 && position <= HISTORY - 1)
      else $fatal(1, "slicer: sampling instant %g steps back lies outside the history", position);
    index = int'($floor(position));
    if (index == HISTORY - 1)
      index = HISTORY - 2;
    fraction = position - index;
    sampled = past[index] + fraction * (past[index + 1] - past[index]) - offset;

    if (sampled >= sensitivity || sampled <= -sensitivity)
      q <= (sampled * one_sign > 0.0);
    else
      q <= (model_params::uniform(state) < 0.5);
  end

endmodule
