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
  logic        match;
  logic [3:0]  match_rotation;
  logic [3:0]  run_q, run_d;
  logic [3:0]  run_rotation_q, run_rotation_d;
  logic        hit;
  logic [3:0]  rotation_q;
  logic        found_q;

  // Compare every rotation of the last two words, bit 0 of the earlier word first
  // A marker such as 0x00FF matches at one rotation of a window at most, so one run count
  // with its rotation stands for a count per rotation. Where two rotations match, the lower wins.
  assign window = {word_i, previous_q};

  always_comb begin
    match          = 1'b0;
    match_rotation = 4'd0;
    for (int r = 15; r >= 0; r--) begin
      if (previous_valid_q && (window[r +: 16] == marker_i)) begin
        match          = 1'b1;
        match_rotation = 4'(r);
      end
    end
  end

  // Extend the run of the same rotation, start a new one, or drop it
  always_comb begin
    run_d          = run_q;
    run_rotation_d = run_rotation_q;
    if (valid_i) begin
      if (!match) begin
        run_d = 4'd0;
      end else if ((run_q != 4'd0) && (match_rotation == run_rotation_q)) begin
        if (run_q != 4'(RunLength)) begin
          run_d = run_q + 4'd1;
        end
      end else begin
        run_d          = 4'd1;
        run_rotation_d = match_rotation;
      end
    end
  end

  assign hit = (run_d == 4'(RunLength));

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q       <= 16'h0000;
      previous_valid_q <= 1'b0;
      rotation_q       <= 4'd0;
      found_q          <= 1'b0;
      run_q            <= 4'd0;
      run_rotation_q   <= 4'd0;
    end else if (!enable_i) begin
      previous_valid_q <= 1'b0;
      found_q          <= 1'b0;
      run_q            <= 4'd0;
    end else begin
      if (valid_i) begin
        previous_q       <= word_i;
        previous_valid_q <= 1'b1;
      end
      run_q          <= run_d;
      run_rotation_q <= run_rotation_d;
      // Keep the first rotation found until enable_i falls
      if (hit && !found_q) begin
        found_q    <= 1'b1;
        rotation_q <= run_rotation_d;
      end
    end
  end

  assign rotation_o = rotation_q;
  assign found_o    = found_q;

endmodule
