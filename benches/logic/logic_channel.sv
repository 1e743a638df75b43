// Link model channel for one lane
`timescale 1ps/1ps

module logic_channel #(
  parameter int Index = 0
) (
  input  logic       clk_tx,
  input  logic [7:0] tx_word,
  input  logic       cal_en,
  input  logic [5:0] trim_even,
  input  logic [5:0] trim_odd,
  input  logic [6:0] deskew,
  input  int         drift_ps,
  output logic       word_clk,
  output logic [7:0] rx_word
);

  localparam int Ui = 500;
  localparam int PhaseBins = 500;
  localparam int ResidualBins = 32;
  localparam int BufferBits = 8192;
  localparam int ConfigWords = 10 + 128 + 63 + 63;

  // Configuration written by the bench runner
  logic [31:0] config_words [ConfigWords];
  logic [31:0] table_words [2 * PhaseBins * ResidualBins];
  logic        bits [BufferBits];

  int          enabled, latency_ps, start_decision, reference_ps, odd_offset_ps;
  int          offset_even_uv, offset_odd_uv, step_uv, seed, skew_ps;
  longint      first_edge_ps, captured;
  bit          started;

  initial begin
    string folder;
    word_clk = 1'b0;
    rx_word  = 8'h00;
    started  = 1'b0;
    captured = 0;
    if (!$value$plusargs("channel_dir=%s", folder)) begin
      $fatal(1, "channel %0d: no +channel_dir", Index);
    end
    $readmemh($sformatf("%s/channel_%0d.mem", folder, Index), config_words);
    enabled = config_words[0];
    if (enabled != 0) begin
      $readmemh($sformatf("%s/table_%0d.mem", folder, Index), table_words);
    end
    latency_ps      = config_words[1];
    start_decision  = config_words[2];
    reference_ps    = config_words[3];
    odd_offset_ps   = $signed(config_words[4]);
    offset_even_uv  = $signed(config_words[5]);
    offset_odd_uv   = $signed(config_words[6]);
    step_uv         = config_words[7];
    seed            = config_words[8];
    skew_ps         = $signed(config_words[9]);
  end

  // Record the far die's bits; a word is launched from the falling edge after it appears
  always @(negedge clk_tx) begin
    if (enabled != 0) begin
      if (!started) begin
        first_edge_ps = $time;
        started = 1'b1;
      end
      for (int i = 0; i < 8; i++) begin
        bits[(captured * 8 + i) % BufferBits] = tx_word[i];
      end
      captured = captured + 1;
    end
  end

  function automatic int signed_trim(logic [5:0] trim);
    return trim[5] ? int'(trim[4:0]) : -int'(trim[4:0]);
  endfunction

  function automatic int residual_bin(int offset_uv, logic [5:0] trim);
    int residual, bin;
    residual = offset_uv - signed_trim(trim) * step_uv;
    bin = (residual + 64000 + 2000) / 4000;
    if (residual + 64000 + 2000 < 0) bin = 0;
    if (bin > ResidualBins - 1) bin = ResidualBins - 1;
    return bin;
  endfunction

  // One decision of word w: the bit whose main cursor is nearest, with its error probability
  function automatic logic decide(longint decision, int delay_ps);
    longint relative, bit_index, launched;
    int phase_bin, residual, offset_uv;
    logic [5:0] trim;
    logic sent;
    logic [31:0] draw;
    bit odd;
    odd = decision[0];
    trim = odd ? trim_odd : trim_even;
    offset_uv = odd ? offset_odd_uv : offset_even_uv;
    draw = $random(seed);
    if (cal_en) begin
      return draw < config_words[(odd ? 201 : 138) + signed_trim(trim) + 31];
    end
    relative = longint'(delay_ps) + decision * Ui + (odd ? odd_offset_ps : 0) - reference_ps - skew_ps;
    bit_index = (relative + Ui / 2 >= 0) ? (relative + Ui / 2) / Ui : -1;
    phase_bin = int'(relative + Ui / 2 - bit_index * Ui);
    if (phase_bin < 0) phase_bin = 0;
    if (phase_bin > PhaseBins - 1) phase_bin = PhaseBins - 1;
    launched = captured * 8;
    sent = (bit_index >= 0 && bit_index < launched) ? bits[bit_index % BufferBits] : 1'b0;
    residual = residual_bin(offset_uv, trim);
    return sent ^ (draw < table_words[(int'(sent) * PhaseBins + phase_bin) * ResidualBins + residual]);
  endfunction

  // Decide each word after its last decision, and deliver it after the analog latency
  initial begin
    longint word, next_ps;
    int delay_ps;
    logic [7:0] value;
    #1;
    if (enabled != 0) begin
      wait (started);
      word = 0;
      forever begin
        delay_ps = config_words[10 + deskew] + drift_ps;
        next_ps = first_edge_ps + delay_ps + (word * 8 + start_decision + 7) * Ui + 1;
        if (next_ps <= $time) begin
          next_ps = $time + 1000;
        end
        #(next_ps - $time);
        delay_ps = config_words[10 + deskew] + drift_ps;
        for (int i = 0; i < 8; i++) begin
          value[i] = decide(word * 8 + start_decision + i, delay_ps);
        end
        rx_word  <= #(latency_ps) value;
        word_clk <= #(latency_ps + 200) 1'b1;
        word_clk <= #(latency_ps + 2200) 1'b0;
        word = word + 1;
      end
    end
  end

endmodule
