// Two-die logic testbench
`timescale 1ps/1ps

module tb_logic #(
  parameter int unsigned NumLanes = 16
);
  import sicfwd_pkg::*;

  // Reset and APB of each die, driven by the cocotb cases
  logic        rst_a_n = 1'b0, rst_b_n = 1'b0;
  logic        psel_a = 1'b0, penable_a = 1'b0, pwrite_a = 1'b0;
  logic        psel_b = 1'b0, penable_b = 1'b0, pwrite_b = 1'b0;
  logic [11:0] paddr_a = 12'h000, paddr_b = 12'h000;
  logic [31:0] pwdata_a = 32'd0, pwdata_b = 32'd0;
  logic [31:0] prdata_a, prdata_b;
  logic        pready_a, pready_b, pslverr_a, pslverr_b;

  // Clock delay drift of each direction, in ps
  int          drift_into_a = 0, drift_into_b = 0;

  // User data source and sink
  logic [15:0] sink_mask_a = 16'h0000, sink_mask_b = 16'h0000;
  int          idle_words = 0;

  // Clocks: clk rises on a clk_tx rising edge; die B starts later by a plusarg
  logic        clk_a = 1'b0, clk_tx_a = 1'b0, clk_b = 1'b0, clk_tx_b = 1'b0;
  int          phase_b_ps;

  initial begin
    if (!$value$plusargs("phase_b_ps=%d", phase_b_ps)) begin
      phase_b_ps = 1300;
    end
    fork
      begin
        #1000;
        forever begin
          clk_tx_a = 1'b1;
          #2000 clk_tx_a = 1'b0;
          #2000;
        end
      end
      begin
        #1000;
        forever begin
          clk_a = 1'b1;
          #4000 clk_a = 1'b0;
          #4000;
        end
      end
      begin
        #(1000 + phase_b_ps);
        forever begin
          clk_tx_b = 1'b1;
          #2000 clk_tx_b = 1'b0;
          #2000;
        end
      end
      begin
        #(1000 + phase_b_ps);
        forever begin
          clk_b = 1'b1;
          #4000 clk_b = 1'b0;
          #4000;
        end
      end
    join_none
  end

  // Die signals
  logic                   sb_a_to_b, sb_b_to_a;
  logic [NumLanes-1:0][7:0]  tx_word_a, tx_word_b, rx_word_a, rx_word_b;
  logic [NumLanes-1:0]       word_clk_a, word_clk_b;
  logic [NumLanes-1:0]       gain_high_a, gain_high_b, dcoc_fast_a, dcoc_fast_b, cal_en_a, cal_en_b;
  logic [NumLanes-1:0][5:0]  trim_even_a, trim_even_b, trim_odd_a, trim_odd_b;
  logic [NumLanes-1:0][6:0]  deskew_a, deskew_b;
  logic [NumLanes-1:0][15:0] tx_data_a, tx_data_b, rx_data_a, rx_data_b;
  logic                   tx_ready_a, tx_ready_b, rx_valid_a, rx_valid_b, link_up_a, link_up_b;

  sicfwd_top #(
    .NumLanes(NumLanes)
  ) u_die_a (
    .clk        (clk_a),
    .clk_tx     (clk_tx_a),
    .rst_ni     (rst_a_n),
    .psel_i     (psel_a),
    .penable_i  (penable_a),
    .pwrite_i   (pwrite_a),
    .paddr_i    (paddr_a),
    .pwdata_i   (pwdata_a),
    .prdata_o   (prdata_a),
    .pready_o   (pready_a),
    .pslverr_o  (pslverr_a),
    .sb_i       (sb_b_to_a),
    .sb_o       (sb_a_to_b),
    .tx_word_o  (tx_word_a),
    .word_clk   (word_clk_a),
    .rx_word_i  (rx_word_a),
    .gain_high_o(gain_high_a),
    .dcoc_fast_o(dcoc_fast_a),
    .cal_en_o   (cal_en_a),
    .trim_even_o(trim_even_a),
    .trim_odd_o (trim_odd_a),
    .deskew_o   (deskew_a),
    .tx_data_i  (tx_data_a),
    .tx_ready_o (tx_ready_a),
    .rx_data_o  (rx_data_a),
    .rx_valid_o (rx_valid_a),
    .link_up_o  (link_up_a)
  );

  sicfwd_top #(
    .NumLanes(NumLanes)
  ) u_die_b (
    .clk        (clk_b),
    .clk_tx     (clk_tx_b),
    .rst_ni     (rst_b_n),
    .psel_i     (psel_b),
    .penable_i  (penable_b),
    .pwrite_i   (pwrite_b),
    .paddr_i    (paddr_b),
    .pwdata_i   (pwdata_b),
    .prdata_o   (prdata_b),
    .pready_o   (pready_b),
    .pslverr_o  (pslverr_b),
    .sb_i       (sb_a_to_b),
    .sb_o       (sb_b_to_a),
    .tx_word_o  (tx_word_b),
    .word_clk   (word_clk_b),
    .rx_word_i  (rx_word_b),
    .gain_high_o(gain_high_b),
    .dcoc_fast_o(dcoc_fast_b),
    .cal_en_o   (cal_en_b),
    .trim_even_o(trim_even_b),
    .trim_odd_o (trim_odd_b),
    .deskew_o   (deskew_b),
    .tx_data_i  (tx_data_b),
    .tx_ready_o (tx_ready_b),
    .rx_data_o  (rx_data_b),
    .rx_valid_o (rx_valid_b),
    .link_up_o  (link_up_b)
  );

  // Link model: lanes into die A are channels 0 to 15, into die B 16 to 31
  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_channel
    logic_channel #(.Index(lane)) u_into_a (
      .clk_tx   (clk_tx_b),
      .tx_word  (tx_word_b[lane]),
      .cal_en   (cal_en_a[lane]),
      .trim_even(trim_even_a[lane]),
      .trim_odd (trim_odd_a[lane]),
      .deskew   (deskew_a[lane]),
      .drift_ps (drift_into_a),
      .word_clk (word_clk_a[lane]),
      .rx_word  (rx_word_a[lane])
    );

    logic_channel #(.Index(lane + 16)) u_into_b (
      .clk_tx   (clk_tx_a),
      .tx_word  (tx_word_a[lane]),
      .cal_en   (cal_en_b[lane]),
      .trim_even(trim_even_b[lane]),
      .trim_odd (trim_odd_b[lane]),
      .deskew   (deskew_b[lane]),
      .drift_ps (drift_into_b),
      .word_clk (word_clk_b[lane]),
      .rx_word  (rx_word_b[lane])
    );
  end

  // Numbered user words from 1, after idle_words of zeros
  longint sent_a = 0, sent_b = 0;

  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_user
    assign tx_data_a[lane] = (sent_a < idle_words) ? 16'h0000 : {12'(sent_a - idle_words + 1), 4'(lane)};
    assign tx_data_b[lane] = (sent_b < idle_words) ? 16'h0000 : {12'(sent_b - idle_words + 1), 4'(lane)};
  end

  always @(posedge clk_a) if (tx_ready_a) sent_a <= sent_a + 1;
  always @(posedge clk_b) if (tx_ready_b) sent_b <= sent_b + 1;

  // Each word must arrive once, in order and unchanged
  longint idle_at_a = 0, idle_at_b = 0, numbered_at_a = 0, numbered_at_b = 0;
  longint wrong_at_a = 0, wrong_at_b = 0;

  // Expected word and sink mask of every lane, compared as whole words
  logic [NumLanes-1:0][15:0] expected_at_a, expected_at_b, mask_at_a, mask_at_b;

  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_sink
    assign expected_at_a[lane] = {12'(numbered_at_a + 1), 4'(lane)};
    assign expected_at_b[lane] = {12'(numbered_at_b + 1), 4'(lane)};
    assign mask_at_a[lane] = {16{sink_mask_a[lane]}};
    assign mask_at_b[lane] = {16{sink_mask_b[lane]}};
  end

  always @(posedge clk_a) begin
    if (rx_valid_a && sink_mask_a != 16'h0000) begin
      if ((rx_data_a & mask_at_a) == '0 && numbered_at_a == 0) begin
        idle_at_a = idle_at_a + 1;
      end else if (((rx_data_a ^ expected_at_a) & mask_at_a) == '0) begin
        numbered_at_a = numbered_at_a + 1;
      end else begin
        wrong_at_a = wrong_at_a + 1;
        if (wrong_at_a <= 3) begin
          $display("%0t: word %0d unexpected, lane 0 %h, expected %h", $time,
                   idle_at_a + numbered_at_a + wrong_at_a, rx_data_a[0], expected_at_a[0]);
        end
      end
    end
  end

  always @(posedge clk_b) begin
    if (rx_valid_b && sink_mask_b != 16'h0000) begin
      if ((rx_data_b & mask_at_b) == '0 && numbered_at_b == 0) begin
        idle_at_b = idle_at_b + 1;
      end else if (((rx_data_b ^ expected_at_b) & mask_at_b) == '0) begin
        numbered_at_b = numbered_at_b + 1;
      end else begin
        wrong_at_b = wrong_at_b + 1;
        if (wrong_at_b <= 3) begin
          $display("%0t: word %0d unexpected, lane 0 %h, expected %h", $time,
                   idle_at_b + numbered_at_b + wrong_at_b, rx_data_b[0], expected_at_b[0]);
        end
      end
    end
  end

  // Deskew sweep of die A's lane 0, for the training trace
  int trace_file = 0;
  string trace_path;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
    end
  end

  always @(posedge clk_a) begin
    if (trace_file != 0 && u_die_a.g_lane[0].u_rx_lane.sweep_done_q) begin
      $fdisplay(trace_file, "%0d %0d", u_die_a.g_lane[0].u_rx_lane.sweep_code_q,
                u_die_a.g_lane[0].u_rx_lane.sweep_errors_q);
      $fflush(trace_file);
    end
  end

endmodule
