// Sideband transmitter

module sicfwd_sb_tx (
  input  logic       clk,
  input  logic       rst_ni,
  input  logic [7:0] data_i,
  input  logic       valid_i,
  output logic       ready_o,
  output logic       sb_o
);

  logic [9:0] frame_d, frame_q;
  logic [3:0] bits_left_d, bits_left_q;
  logic [2:0] tick_d, tick_q;
  logic       bit_end;

  assign bit_end = (tick_q == 3'd7);

  // Take a new byte in the last cycle of a stop bit, so frames can run back to back
  assign ready_o = (bits_left_q == 4'd0) || ((bits_left_q == 4'd1) && bit_end);

  always_comb begin
    frame_d     = frame_q;
    bits_left_d = bits_left_q;
    tick_d      = tick_q;

    if (bits_left_q != 4'd0) begin
      tick_d = tick_q + 3'd1;
      if (bit_end) begin
        frame_d     = {1'b1, frame_q[9:1]};
        bits_left_d = bits_left_q - 4'd1;
      end
    end

    if (valid_i && ready_o) begin
      frame_d     = {1'b1, data_i, 1'b0};
      bits_left_d = 4'd10;
      tick_d      = 3'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      frame_q     <= '1;
      bits_left_q <= 4'd0;
      tick_q      <= 3'd0;
    end else begin
      frame_q     <= frame_d;
      bits_left_q <= bits_left_d;
      tick_q      <= tick_d;
    end
  end

  assign sb_o = frame_q[0];

endmodule
