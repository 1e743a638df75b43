// Transmit lane

module sicfwd_tx_lane (
  input  logic        clk,
  input  logic        clk_tx,
  input  logic        rst_ni,
  input  logic        tx_rst_ni,

  input  logic        data_select_i,
  input  logic [15:0] pattern_word_i,
  input  logic [15:0] keystream_i,
  input  logic [15:0] data_i,

  output logic [7:0]  word_o
);

  logic [15:0] word;

  // Scramble the user word with the keystream shared by all lanes, or take the shared pattern
  // word. The gearbox registers the result, so the user word is taken on the clk edge that ends
  // its cycle.
  assign word = data_select_i ? (data_i ^ keystream_i) : pattern_word_i;

  sicfwd_tx_gearbox u_gearbox (
    .clk      (clk),
    .clk_tx   (clk_tx),
    .rst_ni   (rst_ni),
    .tx_rst_ni(tx_rst_ni),
    .word_i   (word),
    .word_o   (word_o)
  );

endmodule
