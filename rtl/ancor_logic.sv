// ANCOR logic on lclk: word assembly, burst sequencing, offset calibration, PRBS7 and registers
//
// rst_n is asserted asynchronously and released through a two-flop synchroniser, so every
// flop leaves reset on the same lclk edge. Calibration starts at that release and owns
// burst_rst until it ends. g_low is asynchronous to lclk and only read as status.

module ancor_logic (
  input  logic        lclk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  input  logic        g_low,
  input  logic        burst_start,
  input  logic        bus_wr,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        burst_rst,
  output logic [5:0]  os_code,
  output logic        cal_busy,
  output logic [15:0] word,
  output logic [15:0] tx_word
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [1:0]  g_low_sync;

  logic        cal_start;
  logic        cal_active;
  logic        cal_reset;
  logic        cal_fail;
  logic [5:0]  cal_code;
  logic        os_override;
  logic [5:0]  override_code;
  logic        prbs_gen_enable;
  logic        prbs_chk_enable;
  logic        prbs_clear;
  logic        prbs_sync;
  logic [15:0] prbs_errors;
  logic [15:0] max_burst;
  logic        guard;
  logic        receiving;
  logic        burst_timeout;
  logic        acq_timeout;

  // reset synchroniser
  always_ff @(posedge lclk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // g_low synchroniser
  always_ff @(posedge lclk or negedge reset_n)
    if (!reset_n)
      g_low_sync <= '0;
    else
      g_low_sync <= {g_low_sync[0], g_low};

  deser16 deser (
    .clk(lclk), .rst_n(reset_n), .d(d), .word(word));

  offset_cal calibration (
    .clk(lclk), .rst_n(reset_n), .start(cal_start), .receiving(receiving), .guard(guard),
    .word(word), .code(cal_code), .busy(cal_busy), .active(cal_active), .front_reset(cal_reset),
    .fail(cal_fail));

  // The search drives the DAC itself, and the override applies only outside it. A request
  // that waits for the end of a burst leaves the code in use alone.
  assign os_code = os_override && !cal_active ? override_code : cal_code;

  burst_seq sequencer (
    .clk(lclk), .rst_n(reset_n), .burst_start(burst_start), .calibrating(cal_active),
    .cal_reset(cal_reset), .max_burst(max_burst), .late_byte(word[15:8]), .guard(guard),
    .receiving(receiving), .burst_rst(burst_rst), .burst_timeout(burst_timeout),
    .acq_timeout(acq_timeout));

  prbs7_gen prbs_generator (
    .clk(lclk), .rst_n(reset_n), .enable(prbs_gen_enable), .word(tx_word));

  prbs7_chk prbs_checker (
    .clk(lclk), .rst_n(reset_n), .enable(prbs_chk_enable), .word(word), .clear(prbs_clear),
    .errors(prbs_errors), .in_sync(prbs_sync));

  regs registers (
    .clk(lclk), .rst_n(reset_n), .bus_wr(bus_wr), .bus_addr(bus_addr), .bus_wdata(bus_wdata),
    .bus_rdata(bus_rdata), .cal_busy(cal_busy), .cal_fail(cal_fail),
    .burst_timeout(burst_timeout), .acq_timeout(acq_timeout), .g_low(g_low_sync[1]),
    .prbs_sync(prbs_sync), .os_code(os_code), .prbs_errors(prbs_errors),
    .cal_start(cal_start), .os_override(os_override), .override_code(override_code),
    .prbs_gen_enable(prbs_gen_enable), .prbs_chk_enable(prbs_chk_enable),
    .max_burst(max_burst), .prbs_clear(prbs_clear));

endmodule
