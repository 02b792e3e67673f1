// Unit bench of the lim_amp and slicer models: one case a run, chosen by +case=NAME

`timescale 1ps / 1fs

module lim_amp_tb;

  // times in ps
  localparam real STEP = model_params::DT * 1e12;
  localparam real SETTLE = 4 * model_params::STEPS_PER_UI * STEP;
  localparam real CLOCK_PERIOD = 2 * model_params::UI * 1e12;
  localparam real FIRST_TICK = 1000.0;
  localparam real RAMP_SLOPE = 1e-3;
  localparam real SAMPLE_LAG = 4 * STEP;

  logic tick;
  logic ck;
  logic [5:0] os_code;
  real la;
  real lo;
  real slicer_in;
  logic q;

  string name;
  real level;
  real ramp_shift;
  int edges;
  int ones;

  initial begin
    tick = 1'b0;
    forever #(STEP / 2) tick = ~tick;
  end

  lim_amp amplifier (.tick(tick), .la(la), .os_code(os_code), .lo(lo));
  slicer #(.STREAM(50)) decision (.tick(tick), .ck(ck), .lo(slicer_in), .q(q));

  // Clock edges fall 4, 8, 12 and 16 ps after a tick in turn, the last on the next tick.
  function automatic real edge_time(int k);
    return FIRST_TICK + k * CLOCK_PERIOD + 4.0 * (k % 4 + 1);
  endfunction

  task automatic clock_edges(int count);
    for (int k = 0; k < count; k++) begin
      do @(posedge tick); while ($realtime < FIRST_TICK + k * CLOCK_PERIOD);
      case (k % 4)
        0: #4;
        1: #8;
        2: #12;
        default: #16;
      endcase
      ck = 1'b1;
      #(CLOCK_PERIOD / 2) ck = 1'b0;
      #1;
      ones += int'(q);
      edges++;
    end
  endtask

  // A ramp through zero at ramp_shift after each nominal sampling instant. It is
  // written for the next tick, where the slicer will store it.
  always @(posedge tick) begin
    if (name == "jitter") begin
      real next;
      int k;
      next = $realtime + STEP;
      k = int'($floor((next - FIRST_TICK) / CLOCK_PERIOD + 0.5));
      slicer_in <= RAMP_SLOPE * (next - (edge_time(k) - SAMPLE_LAG + ramp_shift));
    end
  end

  initial begin
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "lim_amp_tb: no +case=NAME");
    edges = 0;
    ones = 0;
    ck = 1'b0;
    os_code = 6'd0;
    la = 0.0;
    slicer_in = 0.0;

    case (name)
      "gain": begin
        la = 1e-4;
        #(SETTLE);
        $display("result lo_pos %.9e", lo);
        la = -1e-4;
        #(SETTLE);
        $display("result lo_neg %.9e", lo);
      end

      "swing": begin
        la = 0.3;
        #(SETTLE);
        $display("result lo_pos %.9e", lo);
        la = -0.3;
        #(SETTLE);
        $display("result lo_neg %.9e", lo);
      end

      "dac": begin
        for (int code = 0; code < 64; code++) begin
          os_code = code[5:0];
          #(SETTLE);
          $display("result code_%0d %.9e", code, lo);
        end
      end

      "step": begin
        #(SETTLE);
        @(posedge tick);
        #1 la = 1e-4;
        for (int i = 0; i < 40; i++) begin
          @(posedge tick);
          #1 $display("result step_%0d %.9e", i, lo);
        end
      end

      "overdrive": begin
        la = 0.9;
        #(SETTLE);
      end

      "decide": begin
        if (!$value$plusargs("level=%g", level))
          $fatal(1, "lim_amp_tb: decide needs +level=V");
        slicer_in = level;
        clock_edges(2000);
        $display("result ones %0d", ones);
        $display("result edges %0d", edges);
      end

      "jitter": begin
        if (!$value$plusargs("shift=%g", ramp_shift))
          $fatal(1, "lim_amp_tb: jitter needs +shift=PS");
        clock_edges(4000);
        $display("result ones %0d", ones);
        $display("result edges %0d", edges);
      end

      default: $fatal(1, "lim_amp_tb: unknown case %s", name);
    endcase
    $finish;
  end

endmodule
