// Word alignment search

module sicfwd_word_align #(
  parameter int unsigned RunLength = 8
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        valid_i = 1'b1,
  input  logic [15:0] word_i,
  input  logic [15:0] marker_i,
  output logic [3:0]  rotation_o,
  output logic        found_o
);

  logic [15:0] previous_q;
  logic        previous_valid_q;
  logic [31:0] window;
  logic [15:0] match;
  logic [3:0]  run_q [16];
  logic [3:0]  run_d [16];
  logic        hit;
  logic [3:0]  hit_rotation;
  logic [3:0]  rotation_q;
  logic        found_q;

  // Compare every rotation of the last two words, bit 0 of the earlier word first
  assign window = {word_i, previous_q};

  always_comb begin
    hit          = 1'b0;
    hit_rotation = 4'd0;
    for (int r = 15; r >= 0; r--) begin
      match[r] = previous_valid_q && (window[r +: 16] == marker_i);
      run_d[r] = run_q[r];
      if (valid_i) begin
        if (!match[r]) begin
          run_d[r] = 4'd0;
        end else if (run_q[r] != 4'(RunLength)) begin
          run_d[r] = run_q[r] + 4'd1;
        end
      end
      if (run_d[r] == 4'(RunLength)) begin
        hit          = 1'b1;
        hit_rotation = 4'(r);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q       <= 16'h0000;
      previous_valid_q <= 1'b0;
      rotation_q       <= 4'd0;
      found_q          <= 1'b0;
      for (int r = 0; r < 16; r++) begin
        run_q[r] <= 4'd0;
      end
    end else if (!enable_i) begin
      previous_valid_q <= 1'b0;
      found_q          <= 1'b0;
      for (int r = 0; r < 16; r++) begin
        run_q[r] <= 4'd0;
      end
    end else begin
      if (valid_i) begin
        previous_q       <= word_i;
        previous_valid_q <= 1'b1;
      end
      for (int r = 0; r < 16; r++) begin
        run_q[r] <= run_d[r];
      end
      // Keep the first rotation found until enable_i falls
      if (hit && !found_q) begin
        found_q    <= 1'b1;
        rotation_q <= hit_rotation;
      end
    end
  end

  assign rotation_o = rotation_q;
  assign found_o    = found_q;

endmodule
