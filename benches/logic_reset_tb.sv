// Reset test of ancor_logic: outputs known from reset release, with unknown inputs until then

`timescale 1ps / 1fs

module logic_reset_tb;

  localparam int LCLK_PS = 12800;
  localparam int CHECKED_CYCLES = 240;
  localparam int OUTPUT_BITS = 16 + 1 + 6 + 1 + 16 + 16;
  // two synchroniser edges, burst_rst, the hold's settling, then six steps of four cycles
  // and four words
  localparam logic [15:0] CAL_EDGES = 16'(2 + 16 + 128 + 6 * (4 + 4));
  localparam logic [15:0] CAL_RESET_EDGES = 16'(2 + 16);

  logic        lclk;
  logic        rst_n;
  logic [7:0]  d;
  logic        g_low;
  logic        burst_start;
  logic        bus_wr;
  logic [2:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic        burst_rst;
  logic [5:0]  os_code;
  logic        cal_busy;
  logic [15:0] word;
  logic [15:0] tx_word;

  ancor_logic dut (
    .lclk(lclk), .rst_n(rst_n), .d(d), .g_low(g_low), .burst_start(burst_start),
    .bus_wr(bus_wr), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
    .burst_rst(burst_rst), .os_code(os_code), .cal_busy(cal_busy), .word(word),
    .tx_word(tx_word));

  wire [OUTPUT_BITS-1:0] outputs = {bus_rdata, burst_rst, os_code, cal_busy, word, tx_word};
  logic [OUTPUT_BITS-1:0] ever_unknown;
  int value_failures = 0;
  int busy_edges = 0;
  int reset_edges = 0;

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    int count;
    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic expect_value(input string name, input logic [15:0] value,
                              input logic [15:0] expected);
    if (value !== expected) begin
      value_failures++;
      $display("FAIL reset: %s is %h, %h expected", name, value, expected);
    end
  endtask

  // lclk stays low until the divider runs
  initial begin
    lclk = 1'b0;
    #50000;
    forever #(LCLK_PS / 2) lclk = !lclk;
  end

  // the front end's bits are unknown until the clocks have run a few cycles
  logic [15:0] noise = 16'hACE1;
  initial begin
    d = 8'bx;
    g_low = 1'bx;
    #(50000 + 3 * LCLK_PS);
    g_low = 1'b0;
    forever begin
      @(posedge lclk or negedge lclk);
      #(LCLK_PS / 4);
      noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
      d = noise[7:0];
    end
  end

  // edges from rst_n's release up to the one that ends calibration
  initial begin
    @(posedge rst_n);
    do begin
      @(posedge lclk);
      #1;
      busy_edges++;
      if (burst_rst === 1'b1)
        reset_edges++;
    end while (cal_busy === 1'b1 && busy_edges < CHECKED_CYCLES);
  end

  initial begin
    int unknown;
    rst_n = 1'bx;
    burst_start = 1'bx;
    bus_wr = 1'bx;
    bus_addr = 3'bx;
    bus_wdata = 16'bx;
    ever_unknown = '0;

    // power-up: rst_n asserted before any clock
    #1000;
    rst_n = 1'b0;
    #10000;
    unknown = unknown_bits(outputs);
    $display("x_outputs_in_reset = %0d", unknown);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        ever_unknown[i] = 1'b1;
    expect_value("burst_rst in reset", {15'd0, burst_rst}, 16'd1);
    expect_value("cal_busy in reset", {15'd0, cal_busy}, 16'd1);
    expect_value("os_code in reset", {10'd0, os_code}, 16'd0);
    expect_value("word in reset", word, 16'd0);
    expect_value("tx_word in reset", tx_word, 16'd0);
    expect_value("bus_rdata in reset", bus_rdata, 16'd0);

    // release between edges, with the host's inputs idle from then on
    #(50000 + 8 * LCLK_PS + 3100);
    rst_n = 1'b1;
    burst_start = 1'b0;
    bus_wr = 1'b0;
    bus_addr = 3'd0;
    bus_wdata = 16'd0;
    repeat (CHECKED_CYCLES) begin
      @(negedge lclk);
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          ever_unknown[i] = 1'b1;
    end
    expect_value("cal_busy after calibration", {15'd0, cal_busy}, 16'd0);
    expect_value("burst_rst after calibration", {15'd0, burst_rst}, 16'd0);
    expect_value("tx_word with the generator off", tx_word, 16'd0);
    expect_value("lclk edges from reset release to the end of calibration", 16'(busy_edges),
                 CAL_EDGES);
    expect_value("lclk edges of calibration with burst_rst high", 16'(reset_edges),
                 CAL_RESET_EDGES);
    $display("reset_failures = %0d", value_failures);
    $display("x_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
