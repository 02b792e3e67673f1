// Register block on the host's synchronous bus. Writes take effect at the lclk edge with
// bus_wr high; read data for bus_addr appears on bus_rdata one cycle later.
//
// addr  name       bits                                          reset   access
// 0     CTRL       0 CAL_START  starts a calibration, reads 0     0x0000  W1 / RW
//                  1 OS_OVERRIDE  os_code from OS_CODE's value
//                  2 PRBS_GEN  generator runs on tx_word
//                  3 PRBS_CHK  checker counts into PRBS_ERR
// 1     STATUS     0 CAL_BUSY, waiting or running                 0x0001  R
//                  1 CAL_FAIL, cleared by the next calibration            R
//                  2 BURST_TIMEOUT, sticky                                R/W1C
//                  3 ACQ_TIMEOUT, sticky                                  R/W1C
//                  4 G_LOW, synchronised from the front end               R
//                  5 PRBS_SYNC, last checked word without error           R
// 2     OS_CODE    5:0 code in use on read, override value on write 0x0000 RW
// 3     MAX_BURST  15:0 burst time-out in lclk cycles, 0 is off   0x0400  RW
// 4     PRBS_ERR   15:0 saturating error count, any write clears  0x0000  R/W clears
//
// STATUS resets to 0x0001 because calibration starts at reset release. A calibration runs
// for 192 cycles and CAL_START is ignored while one waits or runs. A CAL_START during a
// burst waits for the guard that ends it, so the burst is received whole. tx_word is 0
// while PRBS_GEN is clear, and the generator restarts from all ones when it is set. Other
// addresses read 0.

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bus_wr,
  input  logic [2:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,

  input  logic        cal_busy,
  input  logic        cal_fail,
  input  logic        burst_timeout,
  input  logic        acq_timeout,
  input  logic        g_low,
  input  logic        prbs_sync,
  input  logic [5:0]  os_code,
  input  logic [15:0] prbs_errors,

  output logic        cal_start,
  output logic        os_override,
  output logic [5:0]  override_code,
  output logic        prbs_gen_enable,
  output logic        prbs_chk_enable,
  output logic [15:0] max_burst,
  output logic        prbs_clear
);

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] OS_CODE = 3'd2;
  localparam logic [2:0] MAX_BURST = 3'd3;
  localparam logic [2:0] PRBS_ERR = 3'd4;

  logic        burst_timeout_seen;
  logic        acq_timeout_seen;
  logic [15:0] read_value;

  assign prbs_clear = bus_wr && bus_addr == PRBS_ERR;

  // host writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_start <= 1'b0;
      os_override <= 1'b0;
      prbs_gen_enable <= 1'b0;
      prbs_chk_enable <= 1'b0;
      override_code <= '0;
      max_burst <= 16'h0400;
    end else begin
      cal_start <= bus_wr && bus_addr == CTRL && bus_wdata[0];
      if (bus_wr && bus_addr == CTRL) begin
        os_override <= bus_wdata[1];
        prbs_gen_enable <= bus_wdata[2];
        prbs_chk_enable <= bus_wdata[3];
      end
      if (bus_wr && bus_addr == OS_CODE)
        override_code <= bus_wdata[5:0];
      if (bus_wr && bus_addr == MAX_BURST)
        max_burst <= bus_wdata;
    end

  // sticky status, where a new event wins over a clear in the same cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      burst_timeout_seen <= 1'b0;
      acq_timeout_seen <= 1'b0;
    end else begin
      burst_timeout_seen <= burst_timeout
        || (burst_timeout_seen && !(bus_wr && bus_addr == STATUS && bus_wdata[2]));
      acq_timeout_seen <= acq_timeout
        || (acq_timeout_seen && !(bus_wr && bus_addr == STATUS && bus_wdata[3]));
    end

  always_comb
    case (bus_addr)
      CTRL:      read_value = {12'd0, prbs_chk_enable, prbs_gen_enable, os_override, 1'b0};
      STATUS:    read_value = {10'd0, prbs_sync, g_low, acq_timeout_seen, burst_timeout_seen,
                               cal_fail, cal_busy};
      OS_CODE:   read_value = {10'd0, os_code};
      MAX_BURST: read_value = max_burst;
      PRBS_ERR:  read_value = prbs_errors;
      default:   read_value = '0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bus_rdata <= '0;
    else
      bus_rdata <= read_value;

endmodule
