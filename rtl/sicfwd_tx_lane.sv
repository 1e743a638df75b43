// Transmit lane

module sicfwd_tx_lane
  import sicfwd_pkg::*;
(
  input  logic        clk,
  input  logic        clk_tx,
  input  logic        rst_ni,

  input  pattern_e    pattern_i,
  input  logic        seed_i,
  input  logic        advance_i,
  input  logic [15:0] data_i,

  output logic [7:0]  word_o
);

  logic [15:0] prbs_word, scrambled, word_d, word_q;
  pattern_e    pattern_q;
  logic        prbs_enable;

  // Connect ports by plain signals; Icarus mishandles package constants in port expressions
  assign prbs_enable = (pattern_i == PatPrbs);

  sicfwd_prbs7_gen u_prbs (
    .clk     (clk),
    .rst_ni  (rst_ni),
    .enable_i(prbs_enable),
    .word_o  (prbs_word)
  );

  sicfwd_scrambler u_scrambler (
    .clk      (clk),
    .rst_ni   (rst_ni),
    .seed_i   (seed_i),
    .advance_i(advance_i),
    .data_i   (data_i),
    .data_o   (scrambled)
  );

  // Select the word one cycle after the pattern, as the scrambler output is registered
  always_comb begin
    unique case (pattern_q)
      PatIdle:   word_d = WordIdle;
      PatPrbs:   word_d = prbs_word;
      PatMarker: word_d = WordMarker;
      PatAlign:  word_d = WordAlign;
      PatData:   word_d = scrambled;
      default:   word_d = WordIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      pattern_q <= PatIdle;
      word_q    <= WordIdle;
    end else begin
      pattern_q <= pattern_i;
      word_q    <= word_d;
    end
  end

  sicfwd_tx_gearbox u_gearbox (
    .clk   (clk),
    .clk_tx(clk_tx),
    .rst_ni(rst_ni),
    .word_i(word_q),
    .word_o(word_o)
  );

endmodule
