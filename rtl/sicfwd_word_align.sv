// Word alignment by bit-slip

module sicfwd_word_align #(
  parameter int unsigned RunLength = 8,
  parameter int unsigned SlipWait  = 6
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic        valid_i = 1'b1,
  input  logic [15:0] word_i,
  input  logic [15:0] marker_i,
  output logic [3:0]  rotation_o,
  output logic        found_o
);

  localparam int unsigned RunWidth = $clog2(RunLength);

  logic [3:0]          rotation_q;
  logic [RunWidth-1:0] run_q;
  logic [2:0] wait_q;
  logic       found_q;

  // Compare the rotated word with the marker and slip by one bit on a mismatch
  // A slip reaches word_i only after the FIFO's rotation stage, its delay line and its output
  // register, so the words of SlipWait cycles after a slip still carry the old rotation and
  // are skipped. Six cycles cover the longest read delay of 4 words.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      rotation_q <= 4'd0;
      run_q      <= '0;
      wait_q     <= 3'd0;
      found_q    <= 1'b0;
    end else if (clear_i) begin
      rotation_q <= 4'd0;
      run_q      <= '0;
      wait_q     <= 3'd0;
      found_q    <= 1'b0;
    end else if (!enable_i) begin
      run_q   <= '0;
      wait_q  <= 3'd0;
      found_q <= 1'b0;
    end else if (!found_q) begin
      if (wait_q != 3'd0) begin
        wait_q <= wait_q - 3'd1;
      end else if (valid_i) begin
        if (word_i == marker_i) begin
          // The run count wraps on the word that finds the marker, and is not read after it
          run_q <= run_q + 1'b1;
          if (run_q == RunWidth'(RunLength - 1)) begin
            found_q <= 1'b1;
          end
        end else begin
          run_q      <= '0;
          rotation_q <= rotation_q + 4'd1;
          wait_q     <= 3'(SlipWait);
        end
      end
    end
  end

  assign rotation_o = rotation_q;
  assign found_o    = found_q;

endmodule
