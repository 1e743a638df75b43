// Receive FIFO, 8 to 16 bits, word_clk to clk

module sicfwd_rx_fifo #(
  parameter int unsigned StartLevel = 2
) (
  input  logic        word_clk,
  input  logic        clk,
  input  logic        rst_ni,
  input  logic [7:0]  word_i,
  input  logic [3:0]  rotation_i,
  input  logic [2:0]  read_delay_i,
  output logic [15:0] word_o,
  output logic        valid_o,
  output logic [15:0] next_word_o,
  output logic        next_valid_o,
  output logic [15:0] raw_o,
  output logic        raw_valid_o
);

  localparam int unsigned Depth    = 8;
  localparam int unsigned MaxDelay = 4;

  function automatic logic [3:0] gray_to_binary(logic [3:0] gray);
    logic [3:0] binary;
    binary[3] = gray[3];
    for (int i = 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray[i];
    end
    return binary;
  endfunction

  logic [15:0] memory_q [Depth];
  logic [3:0]  write_binary_q, write_gray_q, read_gray_sync;
  logic [3:0]  read_binary_q, read_gray_q, write_gray_sync;

  // Release the write side on word_clk
  // The read side takes rst_ni as it is, so rst_ni must be released on a clk edge.
  logic write_rst_n;

  sicfwd_sync #(.Width(1)) u_write_reset (
    .clk   (word_clk),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (write_rst_n)
  );

  // Write side: pair bytes, earlier byte low
  logic       half_q;
  logic [7:0] low_q;
  logic       full_q, write;

  sicfwd_sync #(.Width(4)) u_read_pointer (
    .clk   (word_clk),
    .rst_ni(write_rst_n),
    .d_i   (read_gray_q),
    .q_o   (read_gray_sync)
  );

  // Register the full flag in the cycle before each write
  // The pointer moves only on a write, and a read pointer one cycle older can only make the
  // flag early, so a write never overtakes the read. The compare then stays off the path into
  // the memory's enables.
  assign write = half_q && !full_q;

  always_ff @(posedge word_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      half_q         <= 1'b0;
      full_q         <= 1'b0;
      write_binary_q <= 4'd0;
      write_gray_q   <= 4'd0;
    end else begin
      half_q <= ~half_q;
      full_q <= (write_gray_q == {~read_gray_sync[3:2], read_gray_sync[1:0]});
      if (write) begin
        write_binary_q <= write_binary_q + 4'd1;
        write_gray_q   <= (write_binary_q + 4'd1) ^ ((write_binary_q + 4'd1) >> 1);
      end
    end
  end

  // Entries are read only after their pointer has crossed
  always_ff @(posedge word_clk) begin
    if (!half_q) begin
      low_q <= word_i;
    end
    if (write) begin
      memory_q[write_binary_q[2:0]] <= {word_i, low_q};
    end
  end

  // Read side: start at StartLevel words, stop when empty
  logic [3:0]  level;
  logic        running_q, read;
  logic [15:0] raw;
  logic        raw_valid_q;

  sicfwd_sync #(.Width(4)) u_write_pointer (
    .clk   (clk),
    .rst_ni(rst_ni),
    .d_i   (write_gray_q),
    .q_o   (write_gray_sync)
  );

  assign level = gray_to_binary(write_gray_sync) - read_binary_q;
  assign read  = (level != 4'd0) && (running_q || (level >= 4'(StartLevel)));

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      read_binary_q <= 4'd0;
      read_gray_q   <= 4'd0;
      running_q     <= 1'b0;
      raw_valid_q   <= 1'b0;
    end else begin
      running_q   <= read;
      raw_valid_q <= read;
      if (read) begin
        read_binary_q <= read_binary_q + 4'd1;
        read_gray_q   <= (read_binary_q + 4'd1) ^ ((read_binary_q + 4'd1) >> 1);
      end
    end
  end

  // Keep the address of the word last read, stored inverted
  // The raw word comes from its memory entry in the cycle after the read. The write side can
  // reuse the entry only after the pointer's synchroniser and full flag, three word_clk edges or
  // more, so it holds until the clk edge that takes the word. A copy of its own, inverted so that
  // it is not merged back into the pointer, keeps the read mux from becoming an and-or decode.
  logic [2:0] last_address_n_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      last_address_n_q <= 3'b000;
    end else if (read) begin
      last_address_n_q <= ~read_binary_q[2:0];
    end
  end

  assign raw = memory_q[~last_address_n_q];

  // Rotate across the last two words, bit 0 of the earlier word first
  // These two keep their reset. Both load only with a valid word, and the first rotated word
  // takes bits of the previous one, so without it the first words on word_o would be unknown.
  logic [15:0] previous_q, rotated_q;
  logic        rotated_valid_q;
  logic [31:0] window;

  assign window = {raw, previous_q};

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q      <= 16'h0000;
      rotated_q       <= 16'h0000;
      rotated_valid_q <= 1'b0;
    end else begin
      rotated_valid_q <= raw_valid_q;
      if (raw_valid_q) begin
        previous_q <= raw;
        rotated_q  <= window[rotation_i +: 16];
      end
    end
  end

  // Delay by whole words for lane-to-lane alignment
  logic [15:0] delay_word_q [MaxDelay];
  logic        delay_valid_q [MaxDelay];
  logic [15:0] delayed_word, out_word_q;
  logic        delayed_valid, out_valid_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < MaxDelay; i++) begin
        delay_valid_q[i] <= 1'b0;
      end
    end else begin
      delay_valid_q[0] <= rotated_valid_q;
      for (int i = 1; i < MaxDelay; i++) begin
        delay_valid_q[i] <= delay_valid_q[i-1];
      end
    end
  end

  always_ff @(posedge clk) begin
    delay_word_q[0] <= rotated_q;
    for (int i = 1; i < MaxDelay; i++) begin
      delay_word_q[i] <= delay_word_q[i-1];
    end
  end

  // Select the tap one delay bit at a time, so 5 to 7 take the last tap
  always_comb begin
    if (read_delay_i[2]) begin
      delayed_word  = delay_word_q[3];
      delayed_valid = delay_valid_q[3];
    end else if (read_delay_i[1]) begin
      delayed_word  = read_delay_i[0] ? delay_word_q[2] : delay_word_q[1];
      delayed_valid = read_delay_i[0] ? delay_valid_q[2] : delay_valid_q[1];
    end else begin
      delayed_word  = read_delay_i[0] ? delay_word_q[0] : rotated_q;
      delayed_valid = read_delay_i[0] ? delay_valid_q[0] : rotated_valid_q;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      out_valid_q <= 1'b0;
    end else begin
      out_valid_q <= delayed_valid;
    end
  end

  always_ff @(posedge clk) begin
    out_word_q <= delayed_word;
  end

  assign word_o       = out_word_q;
  assign valid_o      = out_valid_q;
  assign next_word_o  = delayed_word;
  assign next_valid_o = delayed_valid;
  assign raw_o        = raw;
  assign raw_valid_o  = raw_valid_q;

endmodule
