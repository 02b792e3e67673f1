// PRBS7 (x^7 + x^6 + 1) generator, 16 bits a cycle, word[0] first

module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [22:0] next;

  // Fibonacci form: each bit is the state's MSB, and s[6] ^ s[5] shifts in at the LSB.
  // Returns the state after 16 bits above the 16 bits.
  function automatic logic [22:0] advance(input logic [6:0] start);
    logic [6:0]  shift;
    logic [15:0] bits;
    shift = start;
    for (int i = 0; i < 16; i++) begin
      bits[i] = shift[6];
      shift = {shift[5:0], shift[6] ^ shift[5]};
    end
    return {shift, bits};
  endfunction

  assign next = advance(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7F;
      word <= '0;
    end else if (enable) begin
      state <= next[22:16];
      word <= next[15:0];
    end else begin
      state <= 7'h7F;
      word <= '0;
    end

endmodule
