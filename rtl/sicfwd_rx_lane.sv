// Receive lane training and datapath

module sicfwd_rx_lane
  import sicfwd_pkg::*;
(
  input  logic         clk,
  input  logic         rst_ni,
  input  logic         word_clk,
  input  logic [7:0]   rx_word_i,

  // Control from the sequencer
  input  logic         enable_i,
  input  lane_op_e     op_i,
  input  logic         start_i,
  input  logic         abort_i,
  input  logic [7:0]   settle_i,
  input  logic [12:0]  sweep_last_i,
  input  logic [12:0]  probe_last_i,
  input  logic [2:0]   read_delay_i,
  input  logic [15:0]  keystream_i,
  input  logic         check_i,
  input  logic         clear_errors_i,
  input  logic         dcoc_fast_i,
  input  logic         gain_high_i,

  // Analog controls
  output logic         gain_high_o,
  output logic         dcoc_fast_o,
  output logic         cal_en_o,
  output logic [5:0]   trim_even_o,
  output logic [5:0]   trim_odd_o,
  output logic [6:0]   deskew_o,

  // Results
  output logic         done_o,
  output lane_status_e status_o,
  output logic         align_word_o,
  output logic         stop_word_o,
  output logic [15:0]  data_o,
  output logic [15:0]  errors_o,
  output logic [7:0]   width_o,
  output logic [6:0]   period_o,
  output logic [7:0]   moves_o,
  output logic [7:0]   hops_o,
  output logic [3:0]   rotation_o,
  output logic [2:0]   read_delay_o
);

  typedef enum logic [3:0] {
    StIdle,
    StSettle,
    StTrimCount,
    StSweepCount,
    StSweepEnd,
    StConfirmCount,
    StRotation,
    StSkew,
    StProbeCount,
    StProbeDecide,
    StProbeHop,
    StProbeMove
  } state_e;

  localparam logic [6:0]  LastCode = 7'd127;
  localparam logic [12:0] ConfirmWords = 13'd4096;

  state_e       state_d, state_q;
  lane_status_e status_d, status_q;
  logic         done_d, done_q;
  logic [7:0]   settle_d, settle_q;
  logic [12:0]  words_d, words_q;

  // Trim state
  logic [2:0]   sar_bit_d, sar_bit_q;
  logic         verify_d, verify_q;
  logic [5:0]   sar_even_d, sar_even_q, sar_odd_d, sar_odd_q;
  logic [6:0]   ones_even_d, ones_even_q, ones_odd_d, ones_odd_q;
  logic [5:0]   level_even, level_odd;
  logic         cal_en_d, cal_en_q;

  // Deskew state
  logic [6:0]   code_d, code_q;
  logic [6:0]   probe_code_d, probe_code_q;
  logic         probing_d, probing_q;
  logic         open_d, open_q;
  logic [6:0]   run_start_d, run_start_q;
  logic [7:0]   run_length_d, run_length_q;
  logic [7:0]   widest_d, widest_q;
  logic [6:0]   first_start_d, first_start_q;
  logic [7:0]   first_length_d, first_length_q;
  logic [6:0]   kept_start_d, kept_start_q;
  logic [7:0]   kept_length_d, kept_length_q;
  logic [6:0]   last_centre_d, last_centre_q;
  logic         last_centre_valid_d, last_centre_valid_q;
  logic [6:0]   period_d, period_q;
  logic [6:0]   below_d, below_q;
  logic [6:0]   above_d, above_q;
  logic [7:0]   width_d, width_q;
  logic         sweep_done_d, sweep_done_q;
  logic         confirm_d, confirm_q;
  logic [15:0]  sweep_errors_d, sweep_errors_q;
  logic [6:0]   sweep_code_d, sweep_code_q;

  // Tracking state
  logic         probe_high_d, probe_high_q;
  logic         error_low_d, error_low_q;
  logic [1:0]   last_move_d, last_move_q;
  logic [7:0]   moves_d, moves_q;
  logic [7:0]   hops_d, hops_q;

  // Alignment state
  logic [3:0]   rotation_d, rotation_q;
  logic         rotation_used_d, rotation_used_q;

  // Datapath
  logic [15:0]  word, raw_word, checker_errors, align_input, checker_input, word_q;
  logic [4:0]   checker_pending;
  logic [16:0]  checker_total;
  logic         word_valid, raw_valid, checker_locked, checker_enable, checker_clear;
  logic         found;
  logic [3:0]   found_rotation;
  logic         window_error, close_window, update;
  logic         last_sweep_word, last_probe_word;
  logic [7:0]   closed_length;
  logic [6:0]   closed_centre;
  logic [7:0]   half_width;
  logic [8:0]   probe_low, probe_high;
  logic [15:0]  marker;
  logic [3:0]   rotation_applied;
  logic         searching_q, busy_q;
  logic         longer_q, one_longer_q;
  logic         settle_passed_q, settled;
  logic         hop_up_d, hop_up_q, hop_down_d, hop_down_q;

  // Connect ports by plain signals; Icarus mishandles package constants in port expressions
  assign marker           = WordMarker;
  assign rotation_applied = rotation_used_q ? rotation_q : 4'd0;

  sicfwd_rx_fifo u_fifo (
    .word_clk    (word_clk),
    .clk         (clk),
    .rst_ni      (rst_ni),
    .word_i      (rx_word_i),
    .rotation_i  (rotation_applied),
    .read_delay_i(read_delay_i),
    .word_o      (word),
    .valid_o     (word_valid),
    .raw_o       (raw_word),
    .raw_valid_o (raw_valid)
  );

  sicfwd_word_align u_align (
    .clk       (clk),
    .rst_ni    (rst_ni),
    .enable_i  (searching_q),
    .word_i    (align_input),
    .marker_i  (marker),
    .rotation_o(found_rotation),
    .found_o   (found)
  );

  assign checker_enable = ((op_i == OpDeskew || op_i == OpProbe) && (state_q != StIdle)) || check_i;

  // Hold the inputs of idle search and check logic still; the simulator then skips them
  // Both gates come straight from registers to keep the sequencer's step decode off the
  // checker's path. busy_q is high whenever checker_enable is, and the checker ignores its
  // word while disabled.
  assign align_input   = searching_q ? raw_word : 16'h0000;
  assign checker_input = (busy_q || check_i) ? word : 16'h0000;
  assign checker_clear  = (state_q == StSettle) || clear_errors_i;

  sicfwd_prbs7_check u_check (
    .clk     (clk),
    .rst_ni  (rst_ni),
    .enable_i(checker_enable),
    .clear_i (checker_clear),
    .word_i  (checker_input),
    .errors_o (checker_errors),
    .pending_o(checker_pending),
    .locked_o (checker_locked)
  );

  // Descramble with the keystream shared by all lanes
  // keystream_i is registered like the word, and is zero while the descrambler is seeded or held.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= 16'h0000;
    end else begin
      word_q <= word;
    end
  end

  assign data_o = word_q ^ keystream_i;

  // Registers move only while an operation runs, which keeps idle lanes cheap to simulate
  assign update = (state_q != StIdle) || start_i || abort_i || done_q || sweep_done_q;

  // A count with no lock is a count with errors
  // The checker's last word still waits in checker_pending, so both parts are looked at.
  assign window_error  = (checker_errors != 16'd0) || (checker_pending != 5'd0) || !checker_locked;
  assign checker_total = 17'(checker_errors) + 17'(checker_pending);

  // Even decisions sit on even bits while the rotation is zero
  assign level_even = sar_even_q | (verify_q ? 6'd0 : (6'd1 << sar_bit_q));
  assign level_odd  = sar_odd_q | (verify_q ? 6'd0 : (6'd1 << sar_bit_q));

  // Map the level to the slicer's sign-magnitude trim
  // The TIA inverts, so a level that raises the received bit's threshold lowers the slicer's own,
  // which is a clear sign bit.
  function automatic logic [5:0] sign_magnitude(logic [5:0] level);
    logic [5:0] magnitude;
    if (level >= 6'd32) begin
      return {1'b0, 5'(level - 6'd32)};
    end
    magnitude = 6'd32 - level;
    if (magnitude > 6'd31) begin
      magnitude = 6'd31;
    end
    return {1'b1, magnitude[4:0]};
  endfunction

  // Ones in a byte, added in a tree
  function automatic logic [3:0] count_ones(logic [7:0] bits);
    logic [2:0] low, high;
    low  = (3'(bits[0]) + 3'(bits[1])) + (3'(bits[2]) + 3'(bits[3]));
    high = (3'(bits[4]) + 3'(bits[5])) + (3'(bits[6]) + 3'(bits[7]));
    return 4'(low) + 4'(high);
  endfunction

  // Window that closes on this count
  assign closed_length = run_length_q;
  assign closed_centre = run_start_q + 7'((run_length_q - 8'd1) >> 1);
  assign last_sweep_word = (words_q == sweep_last_i);
  assign last_probe_word = (words_q == probe_last_i);
  assign close_window  = (state_q == StSweepCount) && last_sweep_word && window_error &&
                         open_q && (run_length_q >= 8'd4);
  assign half_width    = width_q >> 1;

  // Probe codes two steps inside each edge of the trained window
  assign probe_low  = 9'(code_q) + 9'd2 - 9'(below_q);
  assign probe_high = (9'(code_q) + 9'(above_q) < 9'd2) ? 9'd0 : 9'(code_q) + 9'(above_q) - 9'd2;

  always_comb begin
    state_d             = state_q;
    status_d            = status_q;
    done_d              = 1'b0;
    settle_d            = settle_q;
    words_d             = words_q;
    sar_bit_d           = sar_bit_q;
    verify_d            = verify_q;
    sar_even_d          = sar_even_q;
    sar_odd_d           = sar_odd_q;
    ones_even_d         = ones_even_q;
    ones_odd_d          = ones_odd_q;
    cal_en_d            = cal_en_q;
    code_d              = code_q;
    probe_code_d        = probe_code_q;
    probing_d           = probing_q;
    open_d              = open_q;
    run_start_d         = run_start_q;
    run_length_d        = run_length_q;
    widest_d            = widest_q;
    first_start_d       = first_start_q;
    first_length_d      = first_length_q;
    kept_start_d        = kept_start_q;
    kept_length_d       = kept_length_q;
    last_centre_d       = last_centre_q;
    last_centre_valid_d = last_centre_valid_q;
    period_d            = period_q;
    below_d             = below_q;
    above_d             = above_q;
    width_d             = width_q;
    sweep_done_d        = 1'b0;
    confirm_d           = confirm_q;
    sweep_errors_d      = sweep_errors_q;
    sweep_code_d        = sweep_code_q;
    probe_high_d        = probe_high_q;
    error_low_d         = error_low_q;
    last_move_d         = last_move_q;
    moves_d             = moves_q;
    hops_d              = hops_q;
    rotation_d          = rotation_q;
    rotation_used_d     = rotation_used_q;
    hop_up_d            = 1'b0;
    hop_down_d          = 1'b0;

    unique case (state_q)
      StIdle: ;

      // Wait for decisions made after the last code write to reach the counters
      StSettle: begin
        words_d = 13'd0;
        ones_even_d = 7'd0;
        ones_odd_d  = 7'd0;
        if (settled) begin
          unique case (op_i)
            OpTrim:   state_d = StTrimCount;
            OpDeskew: state_d = state_e'(confirm_q ? StConfirmCount : StSweepCount);
            OpProbe:  state_d = StProbeCount;
            default:  state_d = StIdle;
          endcase
        end else begin
          settle_d = settle_q + 8'd1;
        end
      end

      // Ones over 64 decisions of each slicer
      StTrimCount: begin
        ones_even_d = ones_even_q + {3'd0, count_ones({word[14], word[12], word[10], word[8],
                                                       word[6], word[4], word[2], word[0]})};
        ones_odd_d  = ones_odd_q + {3'd0, count_ones({word[15], word[13], word[11], word[9],
                                                      word[7], word[5], word[3], word[1]})};
        words_d = words_q + 13'd1;
        if (words_q == 13'd7) begin
          settle_d = 8'd0;
          state_d  = StSettle;
          if (verify_q) begin
            // A level at either end with the output stuck at one value is out of range
            cal_en_d = 1'b0;
            state_d  = StIdle;
            done_d   = 1'b1;
            if (((sar_even_q == 6'd63) && (ones_even_d == 7'd64)) ||
                ((sar_even_q == 6'd0) && (ones_even_d == 7'd0)) ||
                ((sar_odd_q == 6'd63) && (ones_odd_d == 7'd64)) ||
                ((sar_odd_q == 6'd0) && (ones_odd_d == 7'd0))) begin
              status_d = LaneOffsetRange;
            end else begin
              status_d = LaneReady;
            end
          end else begin
            // Keep the bit while the slicer still decides mostly ones
            if (ones_even_d > 7'd32) begin
              sar_even_d = level_even;
            end
            if (ones_odd_d > 7'd32) begin
              sar_odd_d = level_odd;
            end
            if (sar_bit_q == 3'd0) begin
              verify_d = 1'b1;
            end else begin
              sar_bit_d = sar_bit_q - 3'd1;
            end
          end
        end
      end

      // Errors at each code over the sweep count, 256 words by default
      StSweepCount: begin
        words_d = words_q + 13'd1;
        if (last_sweep_word) begin
          sweep_done_d   = 1'b1;
          sweep_code_d   = code_q;
          sweep_errors_d = !checker_locked ? 16'hffff :
                           checker_total[16] ? 16'hffff : checker_total[15:0];
          if (window_error) begin
            if (close_window) begin
              // Period of the eyes from the last two windows seen
              if (last_centre_valid_q) begin
                period_d = closed_centre - last_centre_q;
              end
              last_centre_d       = closed_centre;
              last_centre_valid_d = 1'b1;
              // Keep the least delay among windows within one code of the widest
              if (longer_q) begin
                widest_d       = closed_length;
                first_start_d  = run_start_q;
                first_length_d = closed_length;
                kept_start_d   = run_start_q;
                kept_length_d  = closed_length;
              end else if (one_longer_q) begin
                widest_d       = closed_length;
                kept_start_d   = first_start_q;
                kept_length_d  = first_length_q;
                first_start_d  = run_start_q;
                first_length_d = closed_length;
              end
            end
            open_d       = 1'b1;
            run_start_d  = code_q + 7'd1;
            run_length_d = 8'd0;
          end else if (open_q) begin
            run_length_d = run_length_q + 8'd1;
          end
          if (code_q == LastCode) begin
            state_d = StSweepEnd;
          end else begin
            code_d   = code_q + 7'd1;
            settle_d = 8'd0;
            state_d  = StSettle;
          end
        end
      end

      // Centre of the kept window, one cycle after the last count
      StSweepEnd: begin
        if (widest_q >= 8'd4) begin
          // Confirm the kept code over 4096 words, so that a lane near 1e-4 fails
          below_d   = 7'((kept_length_q - 8'd1) >> 1);
          above_d   = 7'(kept_length_q - 8'd1) - below_d;
          code_d    = kept_start_q + below_d;
          width_d   = kept_length_q;
          confirm_d = 1'b1;
          settle_d  = 8'd0;
          state_d   = StSettle;
        end else begin
          code_d   = 7'd0;
          status_d = LaneNoEye;
          state_d  = StIdle;
          done_d   = 1'b1;
        end
      end

      StConfirmCount: begin
        words_d = words_q + 13'd1;
        if (words_q == ConfirmWords - 13'd1) begin
          state_d   = StIdle;
          done_d    = 1'b1;
          confirm_d = 1'b0;
          status_d  = lane_status_e'(window_error ? LaneNoEye : LaneReady);
        end
      end

      StRotation: begin
        if (found) begin
          rotation_d      = found_rotation;
          rotation_used_d = 1'b1;
          state_d         = StIdle;
          status_d        = LaneReady;
          done_d          = 1'b1;
        end
      end

      // The sequencer notes the word count of this done pulse
      StSkew: begin
        if (word_valid && (word == WordAlign)) begin
          state_d   = StIdle;
          status_d  = LaneReady;
          done_d    = 1'b1;
        end
      end

      // Errors over the probe count, 1024 words by default, two steps inside each window edge
      StProbeCount: begin
        words_d = words_q + 13'd1;
        if (last_probe_word) begin
          settle_d = 8'd0;
          if (!probe_high_q) begin
            error_low_d  = window_error;
            probe_high_d = 1'b1;
            probe_code_d = (probe_high > 9'd127) ? LastCode : probe_high[6:0];
            state_d      = StSettle;
          end else begin
            probing_d = 1'b0;
            state_d   = StProbeDecide;
          end
        end
      end

      // Move one step after two bursts that agree
      StProbeDecide: begin
        state_d = StProbeHop;
        if (error_low_q != window_error) begin
          if (last_move_q == {error_low_q, window_error}) begin
            last_move_d = 2'b00;
            moves_d     = (moves_q == 8'hff) ? moves_q : moves_q + 8'd1;
            if (error_low_q) begin
              code_d = (code_q == LastCode) ? code_q : code_q + 7'd1;
            end else begin
              code_d = (code_q == 7'd0) ? code_q : code_q - 7'd1;
            end
          end else begin
            last_move_d = {error_low_q, window_error};
          end
        end else begin
          last_move_d = 2'b00;
        end
      end

      // Decide a hop of one UI near either end, from the registered code
      StProbeHop: begin
        state_d  = StProbeMove;
        status_d = LaneReady;
        if ({1'b0, code_q} < half_width) begin
          if (period_q != 7'd0 && ({1'b0, code_q} + {1'b0, period_q} <= 8'd127)) begin
            hop_up_d = 1'b1;
          end else begin
            status_d = LaneEndOfRange;
          end
        end else if ({1'b0, code_q} > 8'd127 - half_width) begin
          if (period_q != 7'd0 && (code_q >= period_q)) begin
            hop_down_d = 1'b1;
          end else begin
            status_d = LaneEndOfRange;
          end
        end
      end

      // Make the hop decided in the cycle before
      StProbeMove: begin
        state_d = StIdle;
        done_d  = 1'b1;
        if (hop_up_q) begin
          code_d = code_q + period_q;
        end else if (hop_down_q) begin
          code_d = code_q - period_q;
        end
        if ((hop_up_q || hop_down_q) && (hops_q != 8'hff)) begin
          hops_d = hops_q + 8'd1;
        end
      end

      default: state_d = StIdle;
    endcase

    // Start an operation
    if (start_i && enable_i) begin
      status_d = LaneBusy;
      settle_d = 8'd0;
      unique case (op_i)
        OpTrim: begin
          state_d    = StSettle;
          cal_en_d   = 1'b1;
          sar_bit_d  = 3'd5;
          verify_d   = 1'b0;
          sar_even_d = 6'd0;
          sar_odd_d  = 6'd0;
        end
        OpDeskew: begin
          state_d             = StSettle;
          code_d              = 7'd0;
          confirm_d           = 1'b0;
          open_d              = 1'b0;
          run_length_d        = 8'd0;
          widest_d            = 8'd0;
          first_length_d      = 8'd0;
          kept_length_d       = 8'd0;
          last_centre_valid_d = 1'b0;
          period_d            = 7'd0;
          last_move_d         = 2'b00;
          moves_d             = 8'd0;
          hops_d              = 8'd0;
        end
        OpRotation: begin
          state_d         = StRotation;
          rotation_used_d = 1'b0;
        end
        OpSkew: begin
          state_d = StSkew;
        end
        OpProbe: begin
          state_d      = StSettle;
          probing_d    = 1'b1;
          probe_high_d = 1'b0;
          probe_code_d = (probe_low > 9'd127) ? LastCode : probe_low[6:0];
        end
        default: state_d = StIdle;
      endcase
    end

    // The sequencer gave up on this step
    if (abort_i && (state_q != StIdle)) begin
      state_d   = StIdle;
      cal_en_d  = 1'b0;
      probing_d = 1'b0;
      confirm_d = 1'b0;
      status_d  = lane_status_e'((state_q == StRotation) ? LaneNoMarker : LaneTimeout);
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q             <= StIdle;
      status_q            <= LaneIdle;
      done_q              <= 1'b0;
      settle_q            <= 8'd0;
      words_q             <= 13'd0;
      sar_bit_q           <= 3'd5;
      verify_q            <= 1'b0;
      sar_even_q          <= 6'd32;
      sar_odd_q           <= 6'd32;
      ones_even_q         <= 7'd0;
      ones_odd_q          <= 7'd0;
      cal_en_q            <= 1'b0;
      code_q              <= 7'd0;
      probe_code_q        <= 7'd0;
      probing_q           <= 1'b0;
      open_q              <= 1'b0;
      run_start_q         <= 7'd0;
      run_length_q        <= 8'd0;
      widest_q            <= 8'd0;
      first_start_q       <= 7'd0;
      first_length_q      <= 8'd0;
      kept_start_q        <= 7'd0;
      kept_length_q       <= 8'd0;
      last_centre_q       <= 7'd0;
      last_centre_valid_q <= 1'b0;
      period_q            <= 7'd0;
      below_q             <= 7'd0;
      above_q             <= 7'd0;
      width_q             <= 8'd0;
      sweep_done_q        <= 1'b0;
      confirm_q           <= 1'b0;
      sweep_errors_q      <= 16'd0;
      sweep_code_q        <= 7'd0;
      probe_high_q        <= 1'b0;
      error_low_q         <= 1'b0;
      last_move_q         <= 2'b00;
      moves_q             <= 8'd0;
      hops_q              <= 8'd0;
      rotation_q          <= 4'd0;
      rotation_used_q     <= 1'b0;
      searching_q         <= 1'b0;
      busy_q              <= 1'b0;
      hop_up_q            <= 1'b0;
      hop_down_q          <= 1'b0;
    end else if (update) begin
      state_q             <= state_d;
      status_q            <= status_d;
      done_q              <= done_d;
      settle_q            <= settle_d;
      words_q             <= words_d;
      sar_bit_q           <= sar_bit_d;
      verify_q            <= verify_d;
      sar_even_q          <= sar_even_d;
      sar_odd_q           <= sar_odd_d;
      ones_even_q         <= ones_even_d;
      ones_odd_q          <= ones_odd_d;
      cal_en_q            <= cal_en_d;
      code_q              <= code_d;
      probe_code_q        <= probe_code_d;
      probing_q           <= probing_d;
      open_q              <= open_d;
      run_start_q         <= run_start_d;
      run_length_q        <= run_length_d;
      widest_q            <= widest_d;
      first_start_q       <= first_start_d;
      first_length_q      <= first_length_d;
      kept_start_q        <= kept_start_d;
      kept_length_q       <= kept_length_d;
      last_centre_q       <= last_centre_d;
      last_centre_valid_q <= last_centre_valid_d;
      period_q            <= period_d;
      below_q             <= below_d;
      above_q             <= above_d;
      width_q             <= width_d;
      sweep_done_q        <= sweep_done_d;
      confirm_q           <= confirm_d;
      sweep_errors_q      <= sweep_errors_d;
      sweep_code_q        <= sweep_code_d;
      probe_high_q        <= probe_high_d;
      error_low_q         <= error_low_d;
      last_move_q         <= last_move_d;
      moves_q             <= moves_d;
      hops_q              <= hops_d;
      rotation_q          <= rotation_d;
      rotation_used_q     <= rotation_used_d;
      searching_q         <= (state_d == StRotation);
      busy_q              <= (state_d != StIdle);
      hop_up_q            <= hop_up_d;
      hop_down_q          <= hop_down_d;
    end
  end

  // Settle count done
  // The count rises by one from zero, so it meets settle_i exactly. The registered flag
  // catches a count already past a lowered SETTLE one cycle late, and a zero count ignores it.
  assign settled = (settle_q == settle_i) || (settle_passed_q && (settle_q != 8'd0));

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      settle_passed_q <= 1'b0;
    end else begin
      settle_passed_q <= (settle_q > settle_i);
    end
  end

  // Length of the open run against the widest window, from registers
  // A count ends at least one cycle after the run and the widest window last changed, so the
  // compare can be registered ahead of the decision that uses it.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      longer_q     <= 1'b0;
      one_longer_q <= 1'b0;
    end else begin
      longer_q     <= (run_length_q > widest_q + 8'd1);
      one_longer_q <= (run_length_q == widest_q + 8'd1);
    end
  end

  // Analog controls
  assign gain_high_o  = gain_high_i;
  assign dcoc_fast_o  = dcoc_fast_i && enable_i;
  assign cal_en_o     = cal_en_q;
  assign trim_even_o  = sign_magnitude(cal_en_q ? level_even : sar_even_q);
  assign trim_odd_o   = sign_magnitude(cal_en_q ? level_odd : sar_odd_q);
  assign deskew_o     = probing_q ? probe_code_q : code_q;

  // Results
  assign done_o       = done_q;
  assign status_o     = status_q;
  assign align_word_o = word_valid && (word == WordAlign);
  assign stop_word_o  = word_valid && (word == WordMarker);
  assign errors_o     = checker_errors;
  assign width_o      = width_q;
  assign period_o     = period_q;
  assign moves_o      = moves_q;
  assign hops_o       = hops_q;
  assign rotation_o   = rotation_q;
  assign read_delay_o = read_delay_i;

endmodule
