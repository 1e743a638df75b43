// Reset test of one die
`timescale 1ps/1ps

module tb_reset;
  import sicfwd_pkg::*;

  logic                   clk = 1'b0, clk_tx = 1'b0, rst_n = 1'b0;
  logic [Lanes-1:0]       word_clk = '0;
  logic [Lanes-1:0][7:0]  rx_word = '0;
  logic [Lanes-1:0][15:0] tx_data = '0;

  logic [31:0]            prdata;
  logic                   pready, pslverr, sb_o, tx_ready, rx_valid, link_up;
  logic [Lanes-1:0][7:0]  tx_word;
  logic [Lanes-1:0]       gain_high, dcoc_fast, cal_en;
  logic [Lanes-1:0][5:0]  trim_even, trim_odd;
  logic [Lanes-1:0][6:0]  deskew;
  logic [Lanes-1:0][15:0] rx_data;

  sicfwd_top u_top (
    .clk        (clk),
    .clk_tx     (clk_tx),
    .rst_ni     (rst_n),
    .psel_i     (1'b0),
    .penable_i  (1'b0),
    .pwrite_i   (1'b0),
    .paddr_i    (12'h000),
    .pwdata_i   (32'd0),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .pslverr_o  (pslverr),
    .sb_i       (1'b1),
    .sb_o       (sb_o),
    .tx_word_o  (tx_word),
    .word_clk   (word_clk),
    .rx_word_i  (rx_word),
    .gain_high_o(gain_high),
    .dcoc_fast_o(dcoc_fast),
    .cal_en_o   (cal_en),
    .trim_even_o(trim_even),
    .trim_odd_o (trim_odd),
    .deskew_o   (deskew),
    .tx_data_i  (tx_data),
    .tx_ready_o (tx_ready),
    .rx_data_o  (rx_data),
    .rx_valid_o (rx_valid),
    .link_up_o  (link_up)
  );

  // Clocks; every word clock has its own fixed phase, as the dividers have no reset
  always #2000 clk_tx = ~clk_tx;
  initial begin
    #2000;
    forever begin
      clk = 1'b1;
      #4000 clk = 1'b0;
      #4000;
    end
  end

  for (genvar lane = 0; lane < Lanes; lane++) begin : g_word_clk
    initial begin
      #(lane * 237 + 100);
      forever begin
        word_clk[lane] = 1'b1;
        #2000 word_clk[lane] = 1'b0;
        #2000;
      end
    end
    always @(posedge word_clk[lane]) rx_word[lane] <= 8'(lane * 37 + 5);
  end

  int unknown, checked;

  // Count every output bit that is x or z
  task automatic count(input string name, input logic [1023:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      checked++;
      if ($isunknown(value[i])) begin
        unknown++;
        $display("unknown %s[%0d]", name, i);
      end
    end
  endtask

  initial begin
    unknown = 0;
    checked = 0;
    // Hold reset over several cycles of every clock, then run past the synchronisers
    #200000 rst_n = 1'b1;
    #2000000;
    count("prdata_o", prdata, 32);
    count("pready_o", pready, 1);
    count("pslverr_o", pslverr, 1);
    count("sb_o", sb_o, 1);
    count("tx_word_o", tx_word, Lanes * 8);
    count("gain_high_o", gain_high, Lanes);
    count("dcoc_fast_o", dcoc_fast, Lanes);
    count("cal_en_o", cal_en, Lanes);
    count("trim_even_o", trim_even, Lanes * 6);
    count("trim_odd_o", trim_odd, Lanes * 6);
    count("deskew_o", deskew, Lanes * 7);
    count("tx_ready_o", tx_ready, 1);
    count("rx_data_o", rx_data, Lanes * 16);
    count("rx_valid_o", rx_valid, 1);
    count("link_up_o", link_up, 1);
    $display("output bits checked: %0d", checked);
    $display("unknown output bits: %0d", unknown);
    $finish;
  end

endmodule
