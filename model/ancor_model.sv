// Real-number model of the receiver slice from the photodiode to the demultiplexed bytes
//
// The block models make the front end, limiting amplifier and slicers, while the bench clock,
// divider and demultiplexer are ideal. +sample_delay_ps is the delay from the start of pad
// bit 0 to its sampling instant, so the even slicer decides the even pad bits. +lclk_lag is
// the number of ck_e rises from a byte's first sample to the lclk edge that captures it.

`timescale 1ps / 1fs

module ancor_model (
  input  logic       tick,
  input  logic       light,
  input  real        amplitude,
  input  real        offset_inject,
  input  logic       rst_b,
  input  logic       burst_rst,
  input  logic [5:0] os_code,
  output logic       lclk,
  output logic [7:0] d,
  output logic       g_low,
  output real        la,
  output real        hold,
  output real        threshold,
  output real        ta,
  output real        td
);
  import model_params::*;

  localparam real HALF_PERIOD_PS = UI * 1e12;
  localparam real BURST_RST_DELAY_PS = 1000.0;
  // the slicer samples lo 4 model steps before its clock edge
  localparam real SLICER_LAG_PS = 4 * DT * 1e12;
  localparam int HISTORY = 64;

  real current;
  real la_front;
  real td_f;
  real lo;
  logic burst_rst_front;
  logic hold_rst;
  logic ck_e;
  logic ck_o;
  logic q_even;
  logic q_odd;
  logic [2:0] count;
  logic ck2;
  logic wclk;

  // Power-up order. A block's outputs are zero until its first step, so each block starts
  // one step after the block that feeds it and first sees its inputs' start-up values.
  int started_steps;
  logic tick_level;
  logic tick_back;

  initial started_steps = 0;

  always @(negedge tick)
    if (started_steps < 2)
      started_steps <= started_steps + 1;

  assign tick_level = tick && started_steps >= 1;
  assign tick_back = tick && started_steps >= 2;

  // front end
  pd u_pd (.tick, .light, .amplitude, .current);
  tia u_tia (.tick, .current, .g_low, .ta, .td);
  level_det u_level (.tick(tick_level), .ta, .td, .hold_rst, .la(la_front), .hold, .td_f,
                     .threshold);
  gain_det u_gain (.tick(tick_back), .ck_e, .hold, .td_f, .burst_rst(burst_rst_front), .g_low,
                   .hold_rst);

  // limiting amplifier and slicers
  assign la = la_front + offset_inject;
  lim_amp u_lim (.tick(tick_back), .la, .os_code, .lo);
  slicer #(.STREAM(50)) u_even (.tick(tick_back), .ck(ck_e), .lo, .q(q_even));
  slicer #(.STREAM(51)) u_odd (.tick(tick_back), .ck(ck_o), .lo, .q(q_odd));

  // burst_rst reaches the front end through the routed logic's delay
  initial burst_rst_front = 1'b1;

  always @(posedge burst_rst) burst_rst_front <= #(BURST_RST_DELAY_PS) 1'b1;
  always @(negedge burst_rst) burst_rst_front <= #(BURST_RST_DELAY_PS) 1'b0;

  // bench clock
  real sample_delay_ps;
  int lclk_lag;

  initial begin
    if (!$value$plusargs("sample_delay_ps=%f", sample_delay_ps))
      $fatal(1, "ancor_model: no +sample_delay_ps=N given");
    if (!$value$plusargs("lclk_lag=%d", lclk_lag))
      lclk_lag = 6;
    assert (sample_delay_ps >= 0.0 && sample_delay_ps <= 4.0 * HALF_PERIOD_PS)
      else $fatal(1, "ancor_model: sample_delay_ps %g lies outside 0 .. 4 UI", sample_delay_ps);
    // a byte must be complete two ck_e rises ahead of the edge that captures it
    assert (lclk_lag >= 6 && lclk_lag <= 9)
      else $fatal(1, "ancor_model: lclk_lag %0d lies outside 6 .. 9", lclk_lag);
    count = 3'(4 - lclk_lag);
    ck_e = 1'b0;
    ck_o = 1'b1;

    #(sample_delay_ps + SLICER_LAG_PS);
    forever begin
      ck_e = 1'b1;
      ck_o = 1'b0;
      #(HALF_PERIOD_PS);
      ck_e = 1'b0;
      ck_o = 1'b1;
      #(HALF_PERIOD_PS);
    end
  end

  // divider: ck2, wclk and lclk are the bits of one counter on ck_e
  // rst_b also gates the demultiplexer's load, which only looks at it on a clock edge
  /* verilator lint_off SYNCASYNCNET */
  always @(posedge ck_e or negedge rst_b)
    if (!rst_b)
      count <= 3'(4 - lclk_lag);
    else
      count <= count + 3'd1;
  /* verilator lint_on SYNCASYNCNET */

  assign ck2 = count[0];
  assign wclk = count[1];
  assign lclk = count[2];

  // Demultiplexer. Decisions are filed by the ck_e rise they follow, each on its own
  // slicer's falling clock edge, where q has settled.
  logic even_bits [HISTORY];
  logic odd_bits [HISTORY];
  int even_rise;
  int odd_rise;

  initial begin
    even_rise = 0;
    odd_rise = -1;
  end

  always @(negedge ck_o) begin
    if (odd_rise >= 0)
      odd_bits[odd_rise % HISTORY] = q_odd;
    odd_rise++;
  end

  // in divider state 2 the byte that started lclk_lag - 2 rises ago goes out
  initial d = 8'd0;

  always @(negedge ck_e) begin
    int first;
    even_bits[even_rise % HISTORY] = q_even;
    first = even_rise - (lclk_lag - 2);
    if (rst_b && !ck2 && wclk && first >= 0)
      for (int pair = 0; pair < 4; pair++) begin
        d[2 * pair] <= even_bits[(first + pair) % HISTORY];
        d[2 * pair + 1] <= odd_bits[(first + pair) % HISTORY];
      end
    even_rise++;
  end

endmodule
