// Additive scrambler, x^23 + x^18 + 1

module sicfwd_scrambler #(
  parameter logic [22:0] Seed = 23'h5a5a5a
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        seed_i,
  input  logic        advance_i,
  input  logic [15:0] data_i,
  output logic [15:0] data_o,
  output logic [15:0] keystream_o
);

  // state_q holds the last 23 keystream bits, bit 0 the latest
  logic [22:0] state_q, state_next;
  logic [15:0] keystream;
  logic [15:0] data_q;

  always_comb begin
    state_next = state_q;
    for (int i = 0; i < 16; i++) begin
      keystream[i] = state_next[17] ^ state_next[22];
      state_next   = {state_next[21:0], keystream[i]};
    end
  end

  // Pass data unchanged while the state is loaded or held
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
      data_q  <= 16'h0000;
    end else if (seed_i) begin
      state_q <= Seed;
      data_q  <= data_i;
    end else if (advance_i) begin
      state_q <= state_next;
      data_q  <= data_i ^ keystream;
    end else begin
      data_q  <= data_i;
    end
  end

  assign data_o      = data_q;
  assign keystream_o = keystream;

endmodule
