// PRBS7 generator, x^7 + x^6 + 1

module sicfwd_prbs7_gen (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        enable_i,
  output logic [15:0] word_o
);

  // state_q holds the last seven bits sent, bit 0 the latest
  logic [6:0]  state_q, state_next;
  logic [15:0] word_q, word_next;

  always_comb begin
    state_next = state_q;
    for (int i = 0; i < 16; i++) begin
      word_next[i] = state_next[5] ^ state_next[6];
      state_next   = {state_next[5:0], word_next[i]};
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
      word_q  <= 16'h0000;
    end else if (enable_i) begin
      state_q <= state_next;
      word_q  <= word_next;
    end
  end

  assign word_o = word_q;

endmodule
