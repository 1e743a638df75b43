// Link model channel for one lane
`timescale 1ps/1ps

module logic_channel #(
  parameter int Index = 0,
  parameter bit PerDecision = 1'b0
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
  localparam int BufferWords = 1024;
  localparam int ConfigWords = 10 + 128 + 63 + 63;

  // Configuration written by the bench runner
  logic [31:0] config_words [ConfigWords];
  // Thresholds by launch edge (rising first), sent bit, phase and residual
  logic [31:0] table_words [4 * PhaseBins * ResidualBins];
  logic [7:0]  sent_words [BufferWords];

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

  // Record the far die's words; a word is launched from the falling edge after it appears
  always @(negedge clk_tx) begin
    if (enabled != 0) begin
      if (!started) begin
        first_edge_ps = $time;
        started = 1'b1;
      end
      sent_words[captured[9:0]] = tx_word;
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

  // Bits of even index leave on the transmit clock's rising edge, odd ones on its falling edge
  function automatic int table_index(logic launch, logic sent, int phase_bin, int residual);
    return ((int'(launch) * 2 + int'(sent)) * PhaseBins + phase_bin) * ResidualBins + residual;
  endfunction

  function automatic logic sent_bit(longint bit_index);
    logic [7:0] sent;
    sent = sent_words[bit_index[12:3]];
    return sent[bit_index[2:0]];
  endfunction

  // One decision: the bit whose main cursor is nearest, with its error probability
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
    sent = (bit_index >= 0 && bit_index < launched) ? sent_bit(bit_index) : 1'b0;
    residual = residual_bin(offset_uv, trim);
    return sent ^ (draw < table_words[table_index(bit_index[0], sent, phase_bin, residual)]);
  endfunction

  // Eight steps of Icarus's $random generator (seed * 69069 + 1) at once. The channel test
  // checks words made with it against words drawn one decision at a time.
  localparam int JumpMultiplier = 32'h16c4_3621;
  localparam int JumpIncrement  = 32'h6313_2a58;

  // $random restarts a zero seed from 259341593, so a word whose seeds would reach zero
  // draws one at a time. Zero and the seven seeds that lead to it are consecutive states of
  // the generator, so their three low bits differ and index them.
  int zero_path [8];

  initial begin
    int inverse, path;

    // Inverse of 69069 modulo 2^32, by Newton's iteration
    inverse = 69069;
    repeat (5) inverse = inverse * (2 - 69069 * inverse);

    // Step back from zero
    path = 0;
    repeat (8) begin
      zero_path[path[2:0]] = path;
      path = (path - 1) * inverse;
    end
  end

  // Decide each word after its last decision, and deliver it after the analog latency
  // Decisions two apart share a slicer, a phase bin and thresholds and take consecutive bits, so
  // positions and thresholds are found again only when the delay or a trim moves. A word with
  // bits not recorded yet, and every word with PerDecision set, is decided one decision at a time.
  initial begin
    longint word, word_ps, decision_ps, first, sample_first, sample_second;
    longint index_first, index_second, index_base;
    int delay_ps, last_delay_ps, offset_first, offset_second, reach, shift;
    int phase_first, phase_second, cycle_first, cycle_second, i;
    logic [31:0] zero_first, one_first, zero_second, one_second, draw, window;
    logic [5:0] trim_first, trim_second;
    logic [7:0] sent, value;
    logic [9:0] word_index;
    bit odd, located, thresholds_valid, quiet, launch_first, launch_second;
    #1;
    if (enabled != 0) begin
      wait (started);
      odd = start_decision[0];
      cycle_first = (odd ? odd_offset_ps : 0) - reference_ps - skew_ps + Ui / 2;
      cycle_second = Ui + (odd ? 0 : odd_offset_ps) - reference_ps - skew_ps + Ui / 2;
      word = 0;
      decision_ps = longint'(start_decision) * Ui;
      word_ps = first_edge_ps + decision_ps + 7 * Ui + 1;
      located = 1'b0;
      thresholds_valid = 1'b0;
      forever begin
        delay_ps = config_words[10 + deskew] + drift_ps;
        if (word_ps + delay_ps <= $time) begin
          #1000;
        end else begin
          #(word_ps + delay_ps - $time);
        end
        delay_ps = config_words[10 + deskew] + drift_ps;

        // Calibration: ones with the probability of the signed trim
        if (cal_en) begin
          zero_first = config_words[(odd ? 201 : 138) + signed_trim(odd ? trim_odd : trim_even) + 31];
          zero_second = config_words[(odd ? 138 : 201) + signed_trim(odd ? trim_even : trim_odd) + 31];
          thresholds_valid = 1'b0;
          i = 0;
          repeat (4) begin
            draw = $random(seed);
            value[i] = draw < zero_first;
            draw = $random(seed);
            value[i + 1] = draw < zero_second;
            i += 2;
          end
        end else begin
          // Bit and phase bin of the first decision of each slicer
          if (!located || delay_ps != last_delay_ps) begin
            sample_first = longint'(delay_ps) + decision_ps + cycle_first;
            sample_second = longint'(delay_ps) + decision_ps + cycle_second;
            index_first = (sample_first >= 0) ? sample_first / Ui : (sample_first - Ui + 1) / Ui;
            index_second = (sample_second >= 0) ? sample_second / Ui : (sample_second - Ui + 1) / Ui;
            phase_first = int'(sample_first - index_first * Ui);
            phase_second = int'(sample_second - index_second * Ui);
            index_base = (index_first < index_second - 1) ? index_first : index_second - 1;
            launch_first = index_first[0];
            launch_second = index_second[0];
            offset_first = int'(index_first - index_base);
            offset_second = int'(index_second - 1 - index_base);
            reach = (offset_first + 6 > offset_second + 7) ? offset_first + 6 : offset_second + 7;
            last_delay_ps = delay_ps;
            located = 1'b1;
            thresholds_valid = 1'b0;
          end

          if (PerDecision || index_base < 0 || reach > 15 || ((index_base + reach) >> 3) >= captured) begin
            first = word * 8 + start_decision;
            i = 0;
            repeat (8) begin
              value[i] = decide(first + i, delay_ps);
              i += 1;
            end
          end else begin
            if (!thresholds_valid || trim_first != (odd ? trim_odd : trim_even) ||
                trim_second != (odd ? trim_even : trim_odd)) begin
              trim_first = odd ? trim_odd : trim_even;
              trim_second = odd ? trim_even : trim_odd;
              zero_first = table_words[table_index(launch_first, 1'b0, phase_first,
                                       residual_bin(odd ? offset_odd_uv : offset_even_uv, trim_first))];
              one_first = table_words[table_index(launch_first, 1'b1, phase_first,
                                      residual_bin(odd ? offset_odd_uv : offset_even_uv, trim_first))];
              zero_second = table_words[table_index(launch_second, 1'b0, phase_second,
                                        residual_bin(odd ? offset_even_uv : offset_odd_uv, trim_second))];
              one_second = table_words[table_index(launch_second, 1'b1, phase_second,
                                       residual_bin(odd ? offset_even_uv : offset_odd_uv, trim_second))];
              quiet = (zero_first | one_first | zero_second | one_second) == 32'd0;
              thresholds_valid = 1'b1;
            end

            // Sent bits of both slicers
            word_index = index_base[12:3];
            shift = int'(index_base[2:0]);
            window = {sent_words[word_index + 10'd3], sent_words[word_index + 10'd2],
                      sent_words[word_index + 10'd1], sent_words[word_index]};
            sent = (8'(window >> (shift + offset_first)) & 8'h55) | (8'(window >> (shift + offset_second)) & 8'haa);

            // A zero threshold never flips a bit, whatever the draw
            if (quiet && zero_path[seed[2:0]] != seed) begin
              value = sent;
              seed = seed * JumpMultiplier + JumpIncrement;
            end else begin
              i = 0;
              repeat (4) begin
                draw = $random(seed);
                value[i] = sent[i] ^ (draw < (sent[i] ? one_first : zero_first));
                draw = $random(seed);
                value[i + 1] = sent[i + 1] ^ (draw < (sent[i + 1] ? one_second : zero_second));
                i += 2;
              end
            end
          end
        end

        rx_word  <= #(latency_ps) value;
        word_clk <= #(latency_ps + 200) 1'b1;
        word_clk <= #(latency_ps + 2200) 1'b0;
        word = word + 1;
        word_ps = word_ps + 8 * Ui;
        decision_ps = decision_ps + 8 * Ui;
        if (located) begin
          index_base = index_base + 8;
        end
      end
    end
  end

endmodule
