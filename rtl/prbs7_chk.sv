// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker with a saturating error count
//
// Each received bit is predicted from the seven received before it, so the checker needs
// no seed and follows the stream after seven clean bits. A single wrong bit is counted
// three times: at itself and at the two later bits whose prediction uses it.

module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] word,
  input  logic        clear,
  output logic [15:0] errors,
  output logic        in_sync
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;
  logic [16:0] total;

  // oldest bit first: the previous word's last seven bits, then this word
  assign stream = {word, history};

  always_comb begin
    mismatch_count = '0;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
      mismatch_count = mismatch_count + 5'(mismatch[i]);
    end
  end

  assign total = {1'b0, errors} + 17'(mismatch_count);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      errors <= '0;
      in_sync <= 1'b0;
    end else begin
      history <= word[15:9];
      in_sync <= enable && mismatch_count == 0;
      if (clear)
        errors <= '0;
      else if (enable)
        errors <= total[16] ? 16'hFFFF : total[15:0];
    end

endmodule
