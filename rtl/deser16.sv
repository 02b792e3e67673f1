// 8:16 deserialiser on both lclk edges

module deser16 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  d,
  output logic [15:0] word
);

  logic [7:0] early;
  logic [7:0] late;

  // rising edge: bits 0 to 7 of the word
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      early <= '0;
    else
      early <= d;

  // falling edge: bits 8 to 15
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      late <= '0;
    else
      late <= d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      word <= '0;
    else
      word <= {late, early};

endmodule
