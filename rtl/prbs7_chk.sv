// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker with a saturating error count
//
// Each received bit is predicted from the seven received before it, so the checker needs
// no seed and follows the stream after seven clean bits. A single wrong bit breaks three
// predictions: its own and those of the two later bits that use it. An all-zero stream
// satisfies the prediction too, so a bit is also wrong when it is the seventh zero or the
// eighth one in a row, which PRBS7 never holds. A dark or stuck input then counts every bit.

module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] word,
  input  logic        clear,
  output logic [15:0] errors,
  output logic        in_sync
);

  // PRBS7 holds at most six zeros and seven ones in a row
  localparam int ZERO_RUN = 7;
  localparam int ONE_RUN = 8;

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] wrong;
  logic [4:0]  wrong_count;
  logic [16:0] total;

  // oldest bit first: the previous word's last seven bits, then this word
  assign stream = {word, history};

  // word bit i is stream bit i + 7, and each test looks back from it
  always_comb begin
    wrong_count = '0;
    for (int i = 0; i < 16; i++) begin
      wrong[i] = (stream[i + 7] ^ stream[i + 1] ^ stream[i])
                 || stream[i + 8 - ZERO_RUN +: ZERO_RUN] == '0
                 || stream[i + 8 - ONE_RUN +: ONE_RUN] == '1;
      wrong_count = wrong_count + 5'(wrong[i]);
    end
  end

  assign total = {1'b0, errors} + 17'(wrong_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      errors <= '0;
      in_sync <= 1'b0;
    end else begin
      history <= word[15:9];
      in_sync <= enable && wrong_count == 0;
      if (clear)
        errors <= '0;
      else if (enable)
        errors <= total[16] ? 16'hFFFF : total[15:0];
    end

endmodule
