// Channel word path against its per-decision reference
`timescale 1ps/1ps

module channel_harness;

  localparam int Pairs = 4;
  localparam int Clean = 4;
  localparam int Rising = 5;

  logic        clk_tx = 1'b0;
  logic [7:0]  tx_word = 8'h00;
  logic [6:0]  prbs = 7'h7f;
  logic        cal_en = 1'b1;
  logic [5:0]  trim_even = 6'd32, trim_odd = 6'd32;
  logic [6:0]  deskew = 7'd0;
  int          drift_ps = 0;

  logic [Pairs-1:0]      word_clk, reference_clk;
  logic [Pairs-1:0][7:0] rx_word, reference_word;
  logic                  clean_clk, rising_clk;
  logic [7:0]            clean_word, rising_word, rising_mask;

  int pass_code, fail_code, cal_trim, phase_words;
  int words, mismatches, cal_decisions, cal_ones, pass_words, pass_differ, fail_words, fail_differ;
  int rising_words, rising_same;
  int phase;

  // Far-end bits: PRBS7, eight a word on the falling edge's word
  initial begin
    #1000;
    forever begin
      clk_tx = 1'b1;
      #2000 clk_tx = 1'b0;
      #2000;
    end
  end

  always @(posedge clk_tx) begin
    for (int i = 0; i < 8; i++) begin
      tx_word[i] <= prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    end
  end

  // Word paths and references, and one noise-free copy of pair 0
  for (genvar pair = 0; pair < Pairs; pair++) begin : g_pair
    logic_channel #(.Index(pair)) u_word (
      .clk_tx(clk_tx), .tx_word(tx_word), .cal_en(cal_en), .trim_even(trim_even), .trim_odd(trim_odd),
      .deskew(deskew), .drift_ps(drift_ps), .word_clk(word_clk[pair]), .rx_word(rx_word[pair])
    );

    logic_channel #(.Index(pair), .PerDecision(1'b1)) u_reference (
      .clk_tx(clk_tx), .tx_word(tx_word), .cal_en(cal_en), .trim_even(trim_even), .trim_odd(trim_odd),
      .deskew(deskew), .drift_ps(drift_ps), .word_clk(reference_clk[pair]), .rx_word(reference_word[pair])
    );

    always @(posedge word_clk[pair]) begin
      words++;
      if (rx_word[pair] !== reference_word[pair]) begin
        mismatches++;
        if (mismatches <= 4) begin
          $display("%0t: pair %0d word %h, reference %h", $time, pair, rx_word[pair], reference_word[pair]);
        end
      end
    end
  end

  logic_channel #(.Index(Clean)) u_clean (
    .clk_tx(clk_tx), .tx_word(tx_word), .cal_en(cal_en), .trim_even(trim_even), .trim_odd(trim_odd),
    .deskew(deskew), .drift_ps(drift_ps), .word_clk(clean_clk), .rx_word(clean_word)
  );

  // Noise-free copy whose table flips every bit launched on a rising edge
  logic_channel #(.Index(Rising)) u_rising (
    .clk_tx(clk_tx), .tx_word(tx_word), .cal_en(cal_en), .trim_even(trim_even), .trim_odd(trim_odd),
    .deskew(deskew), .drift_ps(drift_ps), .word_clk(rising_clk), .rx_word(rising_word)
  );

  always @(posedge clean_clk) begin
    if (phase == 2) begin
      if (rising_words == 0) rising_mask = rising_word ^ clean_word;
      if ((rising_word ^ clean_word) == rising_mask) rising_same++;
      rising_words++;
    end
  end

  // Ones of pair 1 in calibration, and words of pair 0 that noise changed at a passing and a failing code
  always @(posedge word_clk[1]) begin
    if (phase == 1) begin
      cal_decisions += 8;
      cal_ones += $countones(rx_word[1]);
    end
  end

  always @(posedge word_clk[0]) begin
    case (phase)
      2: begin
        pass_words++;
        if (rx_word[0] !== clean_word) pass_differ++;
      end
      3: begin
        fail_words++;
        if (rx_word[0] !== clean_word) fail_differ++;
      end
      default: ;
    endcase
  end

  task automatic hold(input int count);
    repeat (count) @(posedge clk_tx);
  endtask

  // Count only once the words decided under the new setting have arrived
  task automatic measure(input int number);
    hold(16);
    phase = number;
    hold(phase_words);
    phase = 0;
  endtask

  initial begin
    if (!$value$plusargs("pass_code=%d", pass_code) || !$value$plusargs("fail_code=%d", fail_code) ||
        !$value$plusargs("cal_trim=%d", cal_trim) || !$value$plusargs("phase_words=%d", phase_words)) begin
      $fatal(1, "channel harness: +pass_code, +fail_code, +cal_trim and +phase_words are needed");
    end
    phase = 0;

    // Calibration at one trim, then every trim code
    trim_even = 6'(cal_trim);
    trim_odd  = 6'(cal_trim);
    measure(1);
    for (int code = 0; code < 64; code++) begin
      trim_even = 6'(code);
      trim_odd  = 6'(63 - code);
      hold(3);
    end

    // Data: a sweep of every code with drift, then a passing and a failing code
    cal_en    = 1'b0;
    trim_even = 6'd33;
    trim_odd  = 6'd33;
    for (int code = 0; code < 128; code++) begin
      deskew   = 7'(code);
      drift_ps = code % 7 - 3;
      hold(6);
    end
    drift_ps = 0;
    deskew = 7'(pass_code);
    measure(2);
    deskew = 7'(fail_code);
    measure(3);

    // Calibration and data in turn with trims and codes moving
    for (int step = 0; step < 60; step++) begin
      cal_en    = step[0];
      trim_even = 6'(step * 5);
      trim_odd  = 6'(step * 3 + 7);
      deskew    = 7'(step * 37);
      hold(5);
    end
    hold(8);

    $display("words compared: %0d", words);
    $display("word mismatches: %0d", mismatches);
    $display("calibration ones: %0d of %0d", cal_ones, cal_decisions);
    $display("passing code words changed: %0d of %0d", pass_differ, pass_words);
    $display("failing code words changed: %0d of %0d", fail_differ, fail_words);
    $display("rising-edge flips: %02h in %0d of %0d words", rising_mask, rising_same, rising_words);
    $finish;
  end

endmodule
