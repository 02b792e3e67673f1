// Model parameters and seeded random numbers shared by the real-number models

`timescale 1ps / 1fs

// the package is named for its role, not its file
/* verilator lint_off DECLFILENAME */

package model_params;

  // fixed model step: 50 steps a UI
  localparam real UI = 800e-12;
  localparam real DT = 16e-12;
  localparam int STEPS_PER_UI = 50;

  real value[string];
  bit loaded = 0;

  // Parameters are "name value" lines in SI units, from block runs at the corner. Lines
  // starting with # are comments. The file is named by +params=FILE at run time, so one
  // build serves every corner.
  function automatic void load();
    string path;
    string line;
    string key;
    real number;
    int fd;
    int count;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line.getc(0) == "#")
        continue;
      count = $sscanf(line, "%s %g", key, number);
      if (count != 2)
        $fatal(1, "model: unreadable parameter line in %s: %s", path, line);
      if (value.exists(key))
        $fatal(1, "model: parameter %s given twice in %s", key, path);
      value[key] = number;
    end
    $fclose(fd);
    if (value.size() == 0)
      $fatal(1, "model: parameter file %s holds no parameters", path);
    loaded = 1;
  endfunction

  function automatic real get(string key);
    if (!loaded)
      load();
    if (!value.exists(key))
      $fatal(1, "model: parameter %s is missing", key);
    return value[key];
  endfunction

  // a parameter with its plausible range asserted
  function automatic real ranged(string key, real low, real high);
    real number;
    number = get(key);
    assert (number >= low && number <= high)
      else $fatal(1, "model: parameter %s = %g lies outside %g .. %g", key, number, low, high);
    return number;
  endfunction

  // Seeded random numbers. Each model keeps its own state, started from +seed=N and a
  // stream number of its own, so adding a noise source does not move the others.
  function automatic longint unsigned seed_state(int stream);
    int seed;
    longint unsigned state;
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    state = 64'h9E3779B97F4A7C15 * (longint'(seed) * 1000 + longint'(stream) + 1);
    if (state == 0)
      state = 64'h2545F4914F6CDD1D;
    return state;
  endfunction

  // xorshift64*
  function automatic real uniform(ref longint unsigned state);
    longint unsigned mixed;
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    mixed = state * 64'h2545F4914F6CDD1D;
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // standard normal by Box-Muller
  function automatic real gauss(ref longint unsigned state);
    real u1;
    real u2;
    u1 = uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // one step of a first-order low pass with time constant tau, exact for a held input
  function automatic real lowpass(real state, real target, real tau);
    return target + (state - target) * $exp(-DT / tau);
  endfunction

endpackage
