// Photodiode current at the pad

`timescale 1ps / 1fs

module pd (
  input  logic tick,
  input  logic light,
  input  real  amplitude,
  output real  current
);
  import model_params::*;

  localparam real EDGE = 0.2e-9;
  localparam real LARGEST = 2.5e-3;

  real start;
  real target;
  real elapsed;

  initial begin
    start = 0.0;
    target = 0.0;
    elapsed = EDGE;
    current = 0.0;
  end

  // each change of the light starts a linear ramp of EDGE from the present current
  always @(posedge tick) begin
    real wanted;
    assert (amplitude >= 0.0 && amplitude <= LARGEST)
      else $fatal(1, "pd: amplitude %g A lies outside 0 .. %g A", amplitude, LARGEST);
    wanted = light ? amplitude : 0.0;
    if (wanted != target) begin
      start = current;
      target = wanted;
      elapsed = 0.0;
    end
    elapsed += DT;
    current = (elapsed >= EDGE) ? target : start + (target - start) * elapsed / EDGE;
  end

endmodule
