// Self-synchronising PRBS7 checker

module sicfwd_prbs7_check #(
  parameter bit Training = 1'b0
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic        valid_i = 1'b1,
  input  logic        ones_i = 1'b0,
  input  logic        hold_i = 1'b0,
  input  logic [15:0] word_i,
  output logic [15:0] errors_o,
  output logic [4:0]  pending_o,
  output logic        locked_o
);

  logic [6:0] history_q, history_next;
  logic       history_valid_q, locked_q;
  logic [15:0] mismatch, counted;
  logic [1:0]  pairs [8];
  logic [2:0]  quads [4];
  logic [3:0]  octets [2];
  logic [4:0]  mismatches;
  logic [7:0]  pending_q;
  logic        counting_ones, holding, ones_q;
  logic [10:0] addend;

  // Predict every bit from the seven received before it. Seven equal zeros never
  // occur in PRBS7, so an all-zero history counts as a mismatch to keep a dead
  // lane from passing.
  always_comb begin
    history_next = history_q;
    for (int i = 0; i < 16; i++) begin
      mismatch[i]  = (word_i[i] != (history_next[5] ^ history_next[6])) || (history_next == 7'h00);
      history_next = {history_next[5:0], word_i[i]};
    end
  end

  // Add the mismatches, or the word's own ones, in a tree
  // The first octet takes the even bits and the second the odd bits. ones_i and hold_i are read
  // only with Training, so a checker without it needs no drive on them.
  assign counting_ones = Training && ones_i;
  assign holding       = Training && hold_i;
  assign counted       = counting_ones ? word_i : mismatch;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      pairs[i]     = {1'b0, counted[4*i]} + {1'b0, counted[4*i+2]};
      pairs[i + 4] = {1'b0, counted[4*i+1]} + {1'b0, counted[4*i+3]};
    end
    for (int i = 0; i < 4; i++) begin
      quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
    end
    for (int i = 0; i < 2; i++) begin
      octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
    end
    mismatches = {1'b0, octets[0]} + {1'b0, octets[1]};
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q       <= 7'h00;
      history_valid_q <= 1'b0;
      locked_q        <= 1'b0;
    end else if (!enable_i) begin
      history_valid_q <= 1'b0;
      locked_q        <= 1'b0;
    end else if (valid_i) begin
      history_q       <= history_next;
      history_valid_q <= 1'b1;
      if (history_valid_q && (mismatch == 16'h0000)) begin
        locked_q <= 1'b1;
      end
    end
  end

  // Hold the word's mismatches for one cycle before the count adds them
  // The popcount and the 16-bit saturating add do not fit one clk period at the slow corner.
  // A clear empties this stage too, so the count covers exactly the words it did without it.
  // With ones_i the stage holds the ones of the even and odd bits instead, and the count adds
  // them to bits 6:0 and 13:7. Each field stays below 128 over up to 15 words, so no carry
  // crosses between them and the count never saturates.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      pending_q <= 8'd0;
      ones_q    <= 1'b0;
    end else if (clear_i) begin
      pending_q <= 8'd0;
      ones_q    <= 1'b0;
    end else if (holding) begin
      pending_q <= pending_q;
    end else if (counting_ones) begin
      pending_q <= {octets[1], octets[0]};
      ones_q    <= 1'b1;
    end else if (!(enable_i && valid_i && locked_q)) begin
      pending_q <= 8'd0;
      ones_q    <= 1'b0;
    end else begin
      pending_q <= {3'd0, mismatches};
      ones_q    <= 1'b0;
    end
  end

  // Add nothing while held, so that the count and the pending stage keep the values of the hold's
  // first cycle
  always_comb begin
    if (holding) begin
      addend = 11'd0;
    end else if (ones_q) begin
      addend = {pending_q[7:4], 3'd0, pending_q[3:0]};
    end else begin
      addend = {6'd0, pending_q[4:0]};
    end
  end

  // Count after lock
  sicfwd_counter_sat #(
    .Width   (16),
    .AddWidth(11)
  ) u_errors (
    .clk        (clk),
    .rst_ni     (rst_ni),
    .clear_i    (clear_i),
    .increment_i(1'b0),
    .add_i      (addend),
    .count_o    (errors_o)
  );

  assign pending_o = pending_q[4:0];
  assign locked_o  = locked_q;

endmodule
