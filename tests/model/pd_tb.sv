// Unit bench of the photodiode model: one "1" of +amplitude_ua=N, its edges sampled

`timescale 1ps / 1fs

module pd_tb;
  localparam real TICK_PS = model_params::DT * 1e12;

  logic tick;
  logic light = 1'b0;
  real amplitude;
  real current;
  real amplitude_ua;

  pd u_pd (.tick, .light, .amplitude, .current);

  initial tick = 1'b0;
  always #(TICK_PS / 2) tick = ~tick;

  // the current after each step, in uA, from the step that sees light change
  initial begin
    if (!$value$plusargs("amplitude_ua=%f", amplitude_ua))
      $fatal(1, "pd_tb: no +amplitude_ua=N given");
    amplitude = amplitude_ua * 1e-6;
    @(negedge tick);
    light = 1'b1;
    repeat (50) begin
      @(negedge tick);
      $display("rise %.4f", current * 1e6);
    end
    light = 1'b0;
    repeat (50) begin
      @(negedge tick);
      $display("fall %.4f", current * 1e6);
    end
    $finish;
  end
endmodule
