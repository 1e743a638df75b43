// Shared training engine of the receive lanes

module sicfwd_train_engine
  import sicfwd_pkg::*;
#(
  parameter int unsigned NumLanes = Lanes
) (
  input  logic                       clk,
  input  logic                       rst_ni,

  // Sequencer and settings
  input  lane_op_e                   op_i,
  input  logic                       start_i,
  input  logic                       abort_i,
  input  logic [7:0]                 settle_i,
  input  logic [12:0]                sweep_last_i,
  input  logic [12:0]                probe_last_i,
  output logic                       done_o,

  // Lane state, read one lane a cycle and written back
  input  lane_train_t [NumLanes-1:0] lanes_i,
  input  lane_count_t [NumLanes-1:0] counts_i,
  input  logic [NumLanes-1:0]        busy_i,
  output lane_train_t                lane_o,
  output logic [NumLanes-1:0]        write_o,

  // Controls common to every lane
  output logic                       cal_en_o,
  output logic                       sweeping_o,
  output logic                       probing_o,
  output logic [6:0]                 sweep_code_o,
  output logic                       clear_o,
  output logic                       count_ones_o,
  output logic                       capture_o,
  output logic                       hold_o,
  output logic                       checking_o,
  output logic                       sweep_done_o
);

  typedef enum logic [2:0] {
    StIdle,
    StPass,
    StSettle,
    StCount,
    StCapture,
    StWait,
    StDone
  } stage_e;

  typedef enum logic [3:0] {
    PassTrimSetup,
    PassTrim,
    PassSweepSetup,
    PassSweep,
    PassCentre,
    PassConfirm,
    PassProbeSetup,
    PassProbeLow,
    PassDecide,
    PassHop
  } pass_e;

  localparam int unsigned IndexWidth  = $clog2(NumLanes + 3);
  localparam int unsigned SelectWidth = (NumLanes > 1) ? $clog2(NumLanes) : 1;
  localparam int unsigned Leaves      = 1 << SelectWidth;
  localparam logic [6:0]  LastCode    = 7'd127;
  localparam logic [12:0] TrimLast    = 13'd7;
  localparam logic [12:0] ConfirmLast = 13'd4095;

  stage_e                  stage_d, stage_q;
  pass_e                   pass_d, pass_q;
  logic [IndexWidth-1:0]   index_d, index_q;
  logic [NumLanes-1:0]     visit_d, prepare_q, decide_q, write_q;
  logic [7:0]              settle_d, settle_q;
  logic [12:0]             words_d, words_q;
  logic [2:0]              sar_bit_d, sar_bit_q;
  logic                    verify_d, verify_q;
  logic [6:0]              sweep_code_d, sweep_code_q;
  logic                    confirm_d, confirm_q;
  logic                    probe_high_d, probe_high_q;
  logic                    cal_en_d, cal_en_q;
  logic                    sweeping_d, sweeping_q;
  logic                    probing_d, probing_q;
  logic                    checking_d, checking_q;
  logic                    clear_q, count_ones_q, capture_q, hold_q;
  logic                    done_q, sweep_done_q, finished_q;
  logic                    settle_passed_q, settled, last_word;

  // Settle count done
  // The count rises by one from zero, so it meets settle_i exactly. The registered flag
  // catches a count already past a lowered SETTLE one cycle late, and a zero count ignores it.
  assign settled = (settle_q == settle_i) || (settle_passed_q && (settle_q != 8'd0));

  // Last word of the count in progress
  always_comb begin
    if (cal_en_q) begin
      last_word = (words_q == TrimLast);
    end else if (confirm_q) begin
      last_word = (words_q == ConfirmLast);
    end else if (sweeping_q) begin
      last_word = (words_q == sweep_last_i);
    end else begin
      last_word = (words_q == probe_last_i);
    end
  end

  // Steps of the operation, common to every lane
  always_comb begin
    stage_d      = stage_q;
    pass_d       = pass_q;
    index_d      = index_q;
    visit_d      = '0;
    settle_d     = settle_q;
    words_d      = words_q;
    sar_bit_d    = sar_bit_q;
    verify_d     = verify_q;
    sweep_code_d = sweep_code_q;
    confirm_d    = confirm_q;
    probe_high_d = probe_high_q;
    cal_en_d     = cal_en_q;
    sweeping_d   = sweeping_q;
    probing_d    = probing_q;
    checking_d   = checking_q;

    unique case (stage_q)
      StIdle: ;

      // Read one lane a cycle, then prepare, decide and write it back in the three cycles after
      StPass: begin
        index_d = index_q + 1'b1;
        if (32'(index_q) < NumLanes) begin
          visit_d = NumLanes'(1) << index_q;
        end else if (32'(index_q) == NumLanes + 2) begin
          index_d  = '0;
          settle_d = 8'd0;
          stage_d  = StSettle;
          unique case (pass_q)
            PassTrim: begin
              if (verify_q) begin
                cal_en_d = 1'b0;
                stage_d  = StDone;
              end else if (sar_bit_q == 3'd0) begin
                verify_d = 1'b1;
              end else begin
                sar_bit_d = sar_bit_q - 3'd1;
              end
            end
            PassSweep: begin
              if (sweep_code_q == LastCode) begin
                pass_d  = PassCentre;
                stage_d = StPass;
              end else begin
                sweep_code_d = sweep_code_q + 7'd1;
              end
            end
            // Every lane moves to its centre or its low probe at once, as the settle begins, so
            // that no lane passes through a stale code on the way
            PassCentre: begin
              sweeping_d = 1'b0;
              confirm_d  = 1'b1;
            end
            PassProbeSetup: probing_d = 1'b1;
            PassConfirm:    stage_d = StDone;
            PassProbeLow:   probe_high_d = 1'b1;
            PassDecide: begin
              pass_d  = PassHop;
              stage_d = StPass;
            end
            PassHop:        stage_d = StDone;
            default: ;
          endcase
        end
      end

      // Wait for decisions made after the last code write to reach the counters
      StSettle: begin
        words_d = 13'd0;
        if (settled) begin
          stage_d = StCount;
        end else begin
          settle_d = settle_q + 8'd1;
        end
      end

      StCount: begin
        words_d = words_q + 13'd1;
        if (last_word) begin
          stage_d = StCapture;
          if (cal_en_q) begin
            pass_d = PassTrim;
          end else if (confirm_q) begin
            pass_d = PassConfirm;
          end else if (sweeping_q) begin
            pass_d = PassSweep;
          end else if (probe_high_q) begin
            pass_d    = PassDecide;
            probing_d = 1'b0;
          end else begin
            pass_d = PassProbeLow;
          end
        end
      end

      // Every lane registers its count
      StCapture: stage_d = StPass;

      // Word search and skew finish in each lane on their own
      StWait: begin
        if (finished_q) begin
          stage_d = StDone;
        end
      end

      StDone: begin
        stage_d    = StIdle;
        confirm_d  = 1'b0;
        checking_d = 1'b0;
      end

      default: stage_d = StIdle;
    endcase

    if (start_i) begin
      index_d = '0;
      unique case (op_i)
        OpTrim: begin
          stage_d   = StPass;
          pass_d    = PassTrimSetup;
          cal_en_d  = 1'b1;
          sar_bit_d = 3'd5;
          verify_d  = 1'b0;
        end
        OpDeskew: begin
          stage_d      = StPass;
          pass_d       = PassSweepSetup;
          sweep_code_d = 7'd0;
          sweeping_d   = 1'b1;
          confirm_d    = 1'b0;
          checking_d   = 1'b1;
        end
        OpProbe: begin
          stage_d      = StPass;
          pass_d       = PassProbeSetup;
          probe_high_d = 1'b0;
          checking_d   = 1'b1;
        end
        OpRotation, OpSkew: stage_d = StWait;
        default:            stage_d = StIdle;
      endcase
    end

    // The sequencer gave up on this step
    if (abort_i) begin
      stage_d    = StIdle;
      index_d    = '0;
      visit_d    = '0;
      cal_en_d   = 1'b0;
      sweeping_d = 1'b0;
      probing_d  = 1'b0;
      checking_d = 1'b0;
      confirm_d  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      stage_q         <= StIdle;
      pass_q          <= PassTrimSetup;
      index_q         <= '0;
      prepare_q       <= '0;
      decide_q        <= '0;
      write_q         <= '0;
      settle_q        <= 8'd0;
      settle_passed_q <= 1'b0;
      words_q         <= 13'd0;
      sar_bit_q       <= 3'd5;
      verify_q        <= 1'b0;
      sweep_code_q    <= 7'd0;
      confirm_q       <= 1'b0;
      probe_high_q    <= 1'b0;
      cal_en_q        <= 1'b0;
      sweeping_q      <= 1'b0;
      probing_q       <= 1'b0;
      checking_q      <= 1'b0;
      clear_q         <= 1'b0;
      count_ones_q    <= 1'b0;
      capture_q       <= 1'b0;
      hold_q          <= 1'b0;
      done_q          <= 1'b0;
      sweep_done_q    <= 1'b0;
      finished_q      <= 1'b0;
    end else begin
      stage_q         <= stage_d;
      pass_q          <= pass_d;
      index_q         <= index_d;
      prepare_q       <= visit_d;
      decide_q        <= abort_i ? '0 : prepare_q;
      write_q         <= abort_i ? '0 : decide_q;
      settle_q        <= settle_d;
      settle_passed_q <= (settle_q > settle_i);
      words_q         <= words_d;
      sar_bit_q       <= sar_bit_d;
      verify_q        <= verify_d;
      sweep_code_q    <= sweep_code_d;
      confirm_q       <= confirm_d;
      probe_high_q    <= probe_high_d;
      cal_en_q        <= cal_en_d;
      sweeping_q      <= sweeping_d;
      probing_q       <= probing_d;
      checking_q      <= checking_d;
      clear_q         <= (stage_d == StSettle);
      count_ones_q    <= (stage_d == StCount) && cal_en_d;
      capture_q       <= (stage_d == StCapture);
      hold_q          <= ((stage_d == StCapture) && !cal_en_d) || (hold_q && (stage_d == StPass));
      done_q          <= (stage_q == StDone);
      sweep_done_q    <= (stage_d == StCapture) && (pass_d == PassSweep);
      finished_q      <= (stage_q == StWait) && (busy_i == '0);
    end
  end

  // Keep a copy of the index for the lane select, stored inverted
  // With the index's own increment and decode on the same bits, synthesis built the select as
  // an and-or decode of about twice the size. The inversion keeps the copy from being merged
  // back into the index.
  logic [SelectWidth-1:0] select_n_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      select_n_q <= '1;
    end else begin
      select_n_q <= ~SelectWidth'(index_d);
    end
  end

  // Select the lane with a tree of two-way muxes, one index bit a level
  // Leaves past the last lane read zero, so any NumLanes fits the tree. Every lane that a pass
  // writes back is busy, so the status is not read.
  lane_train_t [2*Leaves-1:1] train_tree;
  lane_count_t [2*Leaves-1:1] count_tree;
  lane_train_t                current, leaf_train;

  always_comb begin
    for (int leaf = 0; leaf < Leaves; leaf++) begin
      leaf_train              = (leaf < NumLanes) ? lanes_i[leaf] : '0;
      leaf_train.state.status = LaneBusy;
      train_tree[Leaves + leaf] = leaf_train;
      count_tree[Leaves + leaf] = (leaf < NumLanes) ? counts_i[leaf] : '0;
    end
    for (int node = Leaves - 1; node >= 1; node--) begin
      train_tree[node] = select_n_q[SelectWidth - $clog2(node + 1)] ? train_tree[2*node] :
                                                                      train_tree[2*node + 1];
      count_tree[node] = select_n_q[SelectWidth - $clog2(node + 1)] ? count_tree[2*node] :
                                                                      count_tree[2*node + 1];
    end
  end

  assign current = train_tree[1];

  // Register the lane read in this cycle
  lane_train_t read_q;
  lane_count_t read_count_q;

  always_ff @(posedge clk) begin
    if ((stage_q == StPass) && (32'(index_q) < NumLanes)) begin
      read_q       <= current;
      read_count_q <= count_tree[1];
    end
  end

  // Prepare the decision
  // The sums and compares that the decisions need take a cycle of their own, after the wide
  // select, so that the decision itself only chooses among registers. The kept window spans
  // below codes under its centre and above codes over it, and the probes sit two codes inside
  // its edges. An even window's centre is its lower middle code, or its upper one when the code
  // before the window counted errors of a greater bit length than the code after it.
  // Window of the lane in hand, with the widest length in full
  typedef struct packed {
    lane_run_probe_t run_probe;
    logic [6:0]   widest;
    logic [6:0]   first_start;
    logic [6:0]   kept_start;
    logic [6:0]   last_centre;
    logic [3:0]   open_level;
    logic         kept_late;
  } window_t;

  // Result of the lane's last count
  typedef struct packed {
    logic [6:0] ones_even;
    logic [6:0] ones_odd;
    logic [3:0] error_level;  // bit length of the error count, 15 without lock, zero without errors
  } count_t;

  lane_state_t  state_q, state_next;
  window_t      window_q, window_next;
  logic [6:0]   widest;
  count_t       read_result, count_q;
  logic [6:0]   below, above, half_width, run_length;
  logic [8:0]   probe_low;
  logic [9:0]   probe_high;
  logic         near_low, near_high, hop_up, hop_down;
  logic [6:0]   centre_q, kept_centre_q, low_code_q, high_code_q;
  logic [6:0]   step_up_q, step_down_q, hop_code_q, run_length_q;
  logic [7:0]   moves_next_q, hops_next_q;
  logic         longer_q, one_longer_q, hop_q, end_of_range_q, run_late_q;

  assign below      = ((read_q.state.width - 7'd1) >> 1) + 7'(read_q.state.centre_late);
  assign above      = (read_q.state.width - 7'd1) - below;
  assign half_width = read_q.state.width >> 1;

  assign widest = read_q.state.width + 7'(read_q.window.wider);

  // Bit length of a count, at most 15
  function automatic logic [3:0] bit_length(logic [15:0] count);
    logic [3:0] length;
    length = 4'd0;
    for (int position = 0; position < 16; position++) begin
      if (count[position]) begin
        length = (position >= 14) ? 4'd15 : 4'(position + 1);
      end
    end
    return length;
  endfunction

  // Take the count's errors with its last word still pending
  // Their OR has the bit length of the larger, within one of their sum's. A count with no lock is
  // a count with errors at the highest level, and only a count without errors has length zero.
  assign read_result.ones_even   = read_count_q.count[6:0];
  assign read_result.ones_odd    = read_count_q.count[13:7];
  assign read_result.error_level = read_count_q.unlocked ? 4'd15 :
                                   bit_length(read_count_q.count | 16'(read_count_q.pending));

  // Length of the open run, as every lane sweeps the same code
  assign run_length = sweep_code_q - read_q.window.run_probe.run.start;

  // Probe codes, limited to the line
  // A low probe below code 0 wraps past 127 and is held there, as the sum is taken in 9 bits.
  assign probe_low  = 9'(read_q.state.code) + 9'd2 - 9'(below);
  assign probe_high = 10'(read_q.state.code) + 10'(above) - 10'd2;

  // Hop of one UI towards the middle within half the width of either end
  assign near_low  = (read_q.state.code < half_width);
  assign near_high = (read_q.state.code > LastCode - half_width);
  assign hop_up    = near_low && (read_q.state.period != 7'd0) &&
                     ({1'b0, read_q.state.code} + {1'b0, read_q.state.period} <= 8'd127);
  assign hop_down  = !near_low && near_high && (read_q.state.period != 7'd0) &&
                     (read_q.state.code >= read_q.state.period);

  function automatic logic [7:0] saturating_increment(logic [7:0] count);
    return (count == 8'hff) ? count : count + 8'd1;
  endfunction

  always_ff @(posedge clk) begin
    if (prepare_q != '0) begin
      state_q        <= read_q.state;
      window_q       <= {read_q.window.run_probe, widest, read_q.window.first_start,
                         read_q.window.kept_start, read_q.window.last_centre,
                         read_q.window.open_level, read_q.window.kept_late};
      count_q        <= read_result;
      run_length_q   <= run_length;
      centre_q       <= read_q.window.run_probe.run.start + ((run_length - 7'd1) >> 1);
      longer_q       <= ({1'b0, run_length} > {1'b0, widest} + 8'd1);
      one_longer_q   <= ({1'b0, run_length} == {1'b0, widest} + 8'd1);
      kept_centre_q  <= read_q.window.kept_start + ((read_q.state.width - 7'd1) >> 1) +
                        7'(read_q.window.kept_late && !read_q.state.width[0]);
      run_late_q     <= (read_q.window.open_level > read_result.error_level);
      low_code_q     <= (probe_low > 9'd127) ? LastCode : probe_low[6:0];
      high_code_q    <= probe_high[9] ? 7'd0 : (probe_high > 10'd127) ? LastCode : probe_high[6:0];
      step_up_q      <= (read_q.state.code == LastCode) ? LastCode : read_q.state.code + 7'd1;
      step_down_q    <= (read_q.state.code == 7'd0) ? 7'd0 : read_q.state.code - 7'd1;
      hop_code_q     <= near_low ? read_q.state.code + read_q.state.period :
                                   read_q.state.code - read_q.state.period;
      hop_q          <= hop_up || hop_down;
      end_of_range_q <= (near_low || near_high) && !hop_up && !hop_down;
      moves_next_q   <= saturating_increment(read_q.state.moves);
      hops_next_q    <= saturating_increment(read_q.state.hops);
    end
  end

  // A count had errors when their bit length is not zero
  logic count_error;

  assign count_error = (count_q.error_level != 4'd0);

  // A level at either end with the output stuck at one value is out of range
  logic out_of_range;

  assign out_of_range = ((state_q.level_even == 6'd63) && (count_q.ones_even == 7'd64)) ||
                        ((state_q.level_even == 6'd0) && (count_q.ones_even == 7'd0)) ||
                        ((state_q.level_odd == 6'd63) && (count_q.ones_odd == 7'd64)) ||
                        ((state_q.level_odd == 6'd0) && (count_q.ones_odd == 7'd0));

  // Keep the trial bit while the slicer still decides mostly ones, then try the next one down
  function automatic logic [5:0] trim_step(logic [5:0] level, logic [6:0] ones, logic [2:0] bit_index);
    logic [5:0] kept;
    kept = (ones > 7'd32) ? level : level & ~(6'd1 << bit_index);
    if (bit_index != 3'd0) begin
      kept = kept | (6'd1 << (bit_index - 3'd1));
    end
    return kept;
  endfunction

  // Decide for the lane read two cycles before
  always_comb begin
    state_next  = state_q;
    window_next = window_q;

    unique case (pass_q)
      PassTrimSetup: begin
        state_next.level_even = 6'd32;
        state_next.level_odd  = 6'd32;
      end

      PassTrim: begin
        if (verify_q) begin
          state_next.status = lane_status_e'(out_of_range ? LaneOffsetRange : LaneReady);
        end else begin
          state_next.level_even = trim_step(state_q.level_even, count_q.ones_even, sar_bit_q);
          state_next.level_odd  = trim_step(state_q.level_odd, count_q.ones_odd, sar_bit_q);
        end
      end

      PassSweepSetup: begin
        state_next.open        = 1'b0;
        state_next.width       = 7'd0;
        state_next.period      = 7'd0;
        state_next.last_move   = 2'b00;
        state_next.centre_late = 1'b0;
        state_next.moves       = 8'd0;
        state_next.hops        = 8'd0;
        window_next.widest     = 7'd0;
      end

      // Errors at the code just counted close the open run, which is a window from 4 codes
      // The kept window's length is its width.
      PassSweep: begin
        if (count_error) begin
          if (state_q.open && (run_length_q >= 7'd4)) begin
            // Period of the eyes from the last two windows seen
            // Every window is at least 4 codes wide, so a window seen before leaves widest non-zero.
            if (window_q.widest != 7'd0) begin
              state_next.period = centre_q - window_q.last_centre;
            end
            window_next.last_centre = centre_q;
            // Keep the least delay among windows within one code of the widest
            if (longer_q) begin
              window_next.widest                   = run_length_q;
              window_next.first_start              = window_q.run_probe.run.start;
              window_next.kept_start               = window_q.run_probe.run.start;
              window_next.run_probe.run.first_late = run_late_q;
              window_next.kept_late                = run_late_q;
              state_next.width                     = run_length_q;
            end else if (one_longer_q) begin
              window_next.widest                   = run_length_q;
              window_next.kept_start               = window_q.first_start;
              window_next.kept_late                = window_q.run_probe.run.first_late;
              state_next.width                     = window_q.widest;
              window_next.first_start              = window_q.run_probe.run.start;
              window_next.run_probe.run.first_late = run_late_q;
            end
          end
          state_next.open                 = 1'b1;
          window_next.run_probe.run.start = sweep_code_q + 7'd1;
          window_next.open_level          = count_q.error_level;
        end
      end

      // Centre of the kept window, confirmed over 4096 words so that a lane near 1e-4 fails
      PassCentre: begin
        if (window_q.widest >= 7'd4) begin
          state_next.code        = kept_centre_q;
          state_next.centre_late = window_q.kept_late && !state_q.width[0];
        end else begin
          state_next.code   = 7'd0;
          state_next.status = LaneNoEye;
        end
      end

      PassConfirm: state_next.status = lane_status_e'(count_error ? LaneNoEye : LaneReady);

      PassProbeSetup: window_next.run_probe.probe.code = low_code_q;

      PassProbeLow: begin
        window_next.run_probe.probe.error_low = count_error;
        window_next.run_probe.probe.code      = high_code_q;
      end

      // Move one step after two bursts that agree
      PassDecide: begin
        if (window_q.run_probe.probe.error_low != count_error) begin
          if (state_q.last_move == {window_q.run_probe.probe.error_low, count_error}) begin
            state_next.last_move = 2'b00;
            state_next.moves     = moves_next_q;
            state_next.code      = window_q.run_probe.probe.error_low ? step_up_q : step_down_q;
          end else begin
            state_next.last_move = {window_q.run_probe.probe.error_low, count_error};
          end
        end else begin
          state_next.last_move = 2'b00;
        end
      end

      // A lane at an end with no period to hop by reports end of range and keeps its code
      PassHop: begin
        state_next.status = lane_status_e'(end_of_range_q ? LaneEndOfRange : LaneReady);
        if (hop_q) begin
          state_next.code = hop_code_q;
          state_next.hops = hops_next_q;
        end
      end

      default: ;
    endcase
  end

  // Register the decision before it fans out to the lanes
  // The lane keeps the widest length as its difference from the width, which is 0 or 1.
  lane_train_t lane_q;

  always_ff @(posedge clk) begin
    if (decide_q != '0) begin
      lane_q <= {state_next, window_next.run_probe, (window_next.widest != state_next.width),
                 window_next.first_start, window_next.kept_start, window_next.last_centre,
                 window_next.open_level, window_next.kept_late};
    end
  end

  assign lane_o       = lane_q;
  assign write_o      = write_q;
  assign done_o       = done_q;
  assign cal_en_o     = cal_en_q;
  assign sweeping_o   = sweeping_q;
  assign probing_o    = probing_q;
  assign sweep_code_o = sweep_code_q;
  assign clear_o      = clear_q;
  assign count_ones_o = count_ones_q;
  assign capture_o    = capture_q;
  assign hold_o       = hold_q;
  assign checking_o   = checking_q;
  assign sweep_done_o = sweep_done_q;

endmodule
