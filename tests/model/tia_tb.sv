// TIA model testbench: photocurrent and g_low from a file, ta and td to a file, one line a step

`timescale 1ps / 1fs

module tia_tb;

  logic tick;
  real current;
  logic g_low;
  real ta;
  real td;

  tia dut (.tick, .current, .g_low, .ta, .td);

  initial begin
    tick = 0;
    forever #(model_params::DT * 0.5e12) tick = ~tick;
  end

  // Stimulus line k is applied after the k-th rising tick, so trace line k shows the
  // output after the tick that took stimulus line k - 1.
  initial begin
    string stimulus_path;
    string trace_path;
    int stimulus;
    int trace;
    int count;
    real value;
    int level;
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "tia_tb: no +stimulus=FILE given");
    if (!$value$plusargs("trace=%s", trace_path))
      $fatal(1, "tia_tb: no +trace=FILE given");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "tia_tb: cannot open %s", stimulus_path);
    trace = $fopen(trace_path, "w");
    if (trace == 0)
      $fatal(1, "tia_tb: cannot write %s", trace_path);

    // the first tick already takes the first line
    count = $fscanf(stimulus, "%g %d", value, level);
    current = value;
    g_low = level != 0;
    while (count == 2) begin
      @(negedge tick);
      $fwrite(trace, "%.9e %.9e\n", ta, td);
      current = value;
      g_low = level != 0;
      count = $fscanf(stimulus, "%g %d", value, level);
    end
    $fclose(stimulus);
    $fclose(trace);
    $finish;
  end

endmodule
