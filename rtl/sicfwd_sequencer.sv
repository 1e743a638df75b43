// Near-end training sequencer

module sicfwd_sequencer
  import sicfwd_pkg::*;
#(
  parameter int unsigned NumLanes = Lanes
) (
  input  logic                   clk,
  input  logic                   rst_ni,

  // Registers
  input  logic                   train_enable_i,
  input  logic                   track_enable_i,
  input  logic                   prbs_mode_i,
  input  logic                   retrain_i,
  input  logic [NumLanes-1:0]       lane_enable_i,
  input  logic [NumLanes-1:0]       lane_enable_next_i,
  input  logic [7:0]             settle_i,
  input  logic [31:0]            timeout_ack_i,
  input  logic [31:0]            timeout_trim_i,
  input  logic [31:0]            timeout_deskew_i,
  input  logic [31:0]            timeout_align_i,
  input  logic [31:0]            timeout_track_i,
  input  logic [31:0]            track_interval_i,

  // Sideband
  input  logic                   link_up_i,
  output logic                   msg_valid_o,
  output msg_e                   msg_type_o,
  output step_e                  msg_step_o,
  input  logic                   msg_ready_i,
  input  logic                   ack_valid_i,
  input  step_e                  ack_step_i,

  // Receive lanes
  output lane_op_e               lane_op_o,
  output logic                   lane_start_o,
  output logic                   lane_abort_o,
  output logic [NumLanes-1:0][2:0]  read_delay_o,
  output logic                   seed_o,
  output logic                   advance_o,
  output logic                   check_o,
  output logic                   dcoc_fast_o,
  output logic                   calibrate_o,
  input  logic                   engine_done_i,
  input  logic [NumLanes-1:0]       lane_arrived_i,
  input  lane_status_e [NumLanes-1:0] lane_status_i,   // one cycle old
  input  logic [NumLanes-1:0]       align_word_i,
  input  logic [NumLanes-1:0]       stop_next_i,

  // Status
  output logic                   rx_valid_o,
  output seq_state_e             seq_state_o,
  output step_e                  failed_step_o,
  output fail_e                  fail_reason_o,
  output logic [NumLanes-1:0]       failed_lanes_o,
  output logic [15:0]            bursts_o
);

  typedef enum logic [3:0] {
    StIdle,
    StRequest,
    StWaitAck,
    StSettle,
    StAcquire,
    StLanes,
    StSkewSet,
    StSkewCheck,
    StDone,
    StWatchAlign,
    StMission,
    StFailed
  } state_e;

  state_e                 state_d, state_q;
  step_e                  step_d, step_q;
  logic                   ack_seen_d, ack_seen_q;
  logic [31:0]            count_q, timer;
  logic                   entered_q, due_q;
  logic [31:0]            interval_d, interval_q;
  logic [7:0]             settle_d, settle_q;
  logic [3:0]             phase_q;
  logic [NumLanes-1:0][3:0]  arrival_q;
  logic [15:0]            occupied_d, occupied_q;
  logic [NumLanes-1:0][2:0]  delay_d, delay_q;
  logic                   flowing_d, flowing_q;
  logic                   prbs_d, prbs_q;
  logic                   valid_q;
  step_e                  failed_step_d, failed_step_q;
  fail_e                  fail_reason_d, fail_reason_q;
  logic [NumLanes-1:0]       failed_lanes_d, failed_lanes_q;
  logic [15:0]            bursts_d, bursts_q;

  lane_op_e               lane_op, lane_op_q;
  logic                   lane_start, lane_abort, lane_start_q, lane_abort_q;
  logic                   dcoc_fast_q, calibrate_q, check_q;
  logic                   all_align, all_stop_next, all_stop_q, all_seen, any_seen;
  logic                   watching_stop, advance_next;
  logic [NumLanes-1:0]    align_word_q;
  logic [NumLanes-1:0]    lane_bad, lane_busy;
  logic [31:0]            lanes_timeout, timeout;
  logic                   expired;
  logic                   timeout_high_over_q, timeout_high_equal_q, timeout_low_over_q;
  logic                   settle_passed_q, settled, skew_waited_q;
  logic                   reference_found, reference_found_q;
  logic [3:0]             reference, reference_q;
  logic [15:0]            early;

  // Lanes that take part
  always_comb begin
    all_align = 1'b1;
    all_seen  = 1'b1;
    any_seen  = 1'b0;
    for (int i = 0; i < NumLanes; i++) begin
      lane_bad[i]  = lane_enable_i[i] && (lane_status_i[i] != LaneReady) &&
                     (lane_status_i[i] != LaneEndOfRange);
      lane_busy[i] = (lane_status_i[i] == LaneBusy);
      if (lane_enable_i[i]) begin
        all_align = all_align && align_word_i[i];
        all_seen  = all_seen && align_word_q[i];
        any_seen  = any_seen || align_word_q[i];
      end
    end
    if (lane_enable_i == '0) begin
      all_align = 1'b0;
      all_seen  = 1'b0;
    end
  end

  // Look for the stop word in every lane a cycle ahead
  // Each lane compares the word that it shows on the next edge, and the lane enables are taken
  // as they will be then, so all_stop_q marks the stop word in every enabled lane of this cycle.
  // This lets rx_valid_o leave a register in the cycle of its word.
  always_comb begin
    all_stop_next = (lane_enable_next_i != '0);
    for (int i = 0; i < NumLanes; i++) begin
      if (lane_enable_next_i[i]) begin
        all_stop_next = all_stop_next && stop_next_i[i];
      end
    end
  end

  // Word count of each lane's first align word
  always_ff @(posedge clk) begin
    for (int i = 0; i < NumLanes; i++) begin
      if (lane_arrived_i[i]) begin
        arrival_q[i] <= phase_q;
      end
    end
  end

  // Reference at the latest arrival
  // It is the arrival phase that has every arrival within the 4 words before it, counted
  // around the 16 phases of the align word.
  always_comb begin
    reference_found = 1'b0;
    reference       = 4'd0;
    for (int phase = 0; phase < 16; phase++) begin
      early[phase] = 1'b0;
      for (int other = 0; other < 16; other++) begin
        if (4'(phase - other) > 4'd4) begin
          early[phase] = early[phase] || occupied_q[other];
        end
      end
      if (occupied_q[phase] && !early[phase]) begin
        reference_found = 1'b1;
        reference       = 4'(phase);
      end
    end
  end

  // Pick the time-out of the current state
  always_comb begin
    unique case (step_q)
      StepTrim:   lanes_timeout = timeout_trim_i;
      StepDeskew: lanes_timeout = timeout_deskew_i;
      StepTrack:  lanes_timeout = timeout_track_i;
      default:    lanes_timeout = timeout_align_i;
    endcase
    if (state_q == StWaitAck) begin
      timeout = timeout_ack_i;
    end else if (state_q == StLanes) begin
      timeout = lanes_timeout;
    end else begin
      timeout = (step_q == StepTrack) ? timeout_track_i : timeout_align_i;
    end
  end

  // Cycles since the state was entered
  // The count restarts from a registered flag, one cycle after the state changes, and reads
  // zero in the first cycle of a state. This keeps the next-state logic off the count's 32
  // registers.
  assign timer = entered_q ? 32'd0 : count_q;

  // Time-out flag, one cycle late
  // The 32-bit compare and the next-state logic together do not fit one clk period at the slow
  // corner. timer is zero in the first cycle of every state, which masks the flag that the
  // state before left behind, so the flag needs to hold only for the state it was compared in.
  // The time-out is compared in halves, whose registered parts combine into the flag.
  assign expired = (timeout_high_over_q || (timeout_high_equal_q && timeout_low_over_q)) &&
                   (timer != 32'd0);

  // Settle count done
  // The count rises by one from zero, so it meets settle_i exactly. The registered flag
  // catches a count already past a lowered SETTLE one cycle late, and a zero count ignores it.
  assign settled = (settle_q == settle_i) || (settle_passed_q && (settle_q != 8'd0));

  // Operation each step asks of the lanes
  always_comb begin
    unique case (step_q)
      StepTrim:   lane_op = OpTrim;
      StepDeskew: lane_op = OpDeskew;
      StepMarker: lane_op = OpRotation;
      StepSkew:   lane_op = OpSkew;
      StepTrack:  lane_op = OpProbe;
      default:    lane_op = OpIdle;
    endcase
  end

  assign watching_stop = flowing_q && (step_q == StepTrack);

  always_comb begin
    state_d        = state_q;
    step_d         = step_q;
    ack_seen_d     = ack_seen_q;
    interval_d     = interval_q;
    settle_d       = settle_q;
    occupied_d     = occupied_q;
    delay_d        = delay_q;
    flowing_d      = flowing_q;
    prbs_d         = prbs_q;
    failed_step_d  = failed_step_q;
    fail_reason_d  = fail_reason_q;
    failed_lanes_d = failed_lanes_q;
    bursts_d       = bursts_q;
    lane_start     = 1'b0;
    lane_abort     = 1'b0;
    seed_o         = 1'b0;

    if (ack_valid_i && (ack_step_i == step_q)) begin
      ack_seen_d = 1'b1;
    end

    // Mark the word count at which any lane saw its first align word
    if (lane_arrived_i != '0) begin
      occupied_d[phase_q] = 1'b1;
    end

    // Stop the flow of words on the first word where every lane shows the stop word
    if (watching_stop && all_stop_q) begin
      flowing_d = 1'b0;
    end

    unique case (state_q)
      StIdle: begin
        if (link_up_i && train_enable_i) begin
          step_d         = StepAcquire;
          state_d        = StRequest;
          failed_step_d  = StepNone;
          fail_reason_d  = FailNone;
          failed_lanes_d = '0;
          delay_d        = '0;
        end
      end

      StRequest: begin
        ack_seen_d = 1'b0;
        if (msg_ready_i) begin
          unique case (step_q)
            StepStart, StepStartPrbs: state_d = StWatchAlign;
            default:                  state_d = StWaitAck;
          endcase
        end
      end

      StWaitAck: begin
        if (ack_seen_q && !watching_stop) begin
          state_d  = StSettle;
          settle_d = 8'd0;
        end else if (expired) begin
          state_d       = StFailed;
          failed_step_d = step_q;
          fail_reason_d = fail_e'(watching_stop ? FailTimeout : FailNoAck);
        end
      end

      // Wait for the far end's new pattern to reach the counters
      StSettle: begin
        settle_d = settle_q + 8'd1;
        if (settled) begin
          if (step_q == StepAcquire) begin
            state_d = StAcquire;
          end else begin
            state_d    = StLanes;
            lane_start = 1'b1;
            occupied_d = '0;
          end
        end
      end

      // Fast offset loop for 64 words
      StAcquire: begin
        if (timer >= 32'd63) begin
          state_d = StDone;
        end
      end

      StLanes: begin
        if (engine_done_i) begin
          if (|lane_bad) begin
            state_d        = StFailed;
            failed_step_d  = step_q;
            fail_reason_d  = FailLane;
            failed_lanes_d = lane_bad;
          end else if (step_q == StepSkew) begin
            state_d = StSkewSet;
          end else begin
            state_d = StDone;
          end
        end else if (expired) begin
          lane_abort     = 1'b1;
          state_d        = StFailed;
          failed_step_d  = step_q;
          fail_reason_d  = FailTimeout;
          failed_lanes_d = lane_enable_i & lane_busy;
        end
      end

      // Delay the early lanes, then check that the align word arrives everywhere at once
      // The reference was registered before the engine reported the step done, so the delays
      // are set in the first cycle of the state. The end of the wait for the check is a
      // registered compare, one cycle late, which keeps the adder off the next-state logic.
      StSkewSet: begin
        if (timer == 32'd0) begin
          if (reference_found_q) begin
            for (int i = 0; i < NumLanes; i++) begin
              delay_d[i] = lane_enable_i[i] ? 3'(reference_q - arrival_q[i]) : 3'd0;
            end
          end else begin
            state_d       = StFailed;
            failed_step_d = step_q;
            fail_reason_d = FailSkew;
          end
        end else if (skew_waited_q) begin
          state_d = StSkewCheck;
        end
      end

      // Judge the words of each cycle in the cycle after, from registers
      StSkewCheck: begin
        if (timer != 32'd0) begin
          if (all_seen) begin
            state_d = StDone;
          end else if (any_seen || expired) begin
            state_d        = StFailed;
            failed_step_d  = step_q;
            fail_reason_d  = FailSkew;
            failed_lanes_d = lane_enable_i & ~align_word_q;
          end
        end
      end

      StDone: begin
        if (msg_ready_i) begin
          state_d = StRequest;
          // Skew is measured with every read delay at zero
          if (step_q == StepMarker) begin
            delay_d = '0;
          end
          unique case (step_q)
            StepAcquire: step_d = StepTrim;
            StepTrim:    step_d = StepDeskew;
            StepDeskew:  step_d = StepMarker;
            StepMarker:  step_d = StepSkew;
            StepSkew:    step_d = step_e'(prbs_mode_i ? StepStartPrbs : StepStart);
            StepTrack:   step_d = StepMarker;
            default: begin
              state_d = StIdle;
            end
          endcase
        end
      end

      // Both scramblers start on the word after the align word
      // The seed and the flow of words take the align word in its own cycle, and the state
      // follows from the flow register one cycle later, so that no lane compare reaches the
      // next-state logic.
      StWatchAlign: begin
        if (flowing_q) begin
          state_d    = StMission;
          interval_d = 32'd0;
        end else if (expired) begin
          state_d       = StFailed;
          failed_step_d = step_q;
          fail_reason_d = FailTimeout;
        end else if (all_align) begin
          seed_o    = 1'b1;
          flowing_d = 1'b1;
          prbs_d    = (step_q == StepStartPrbs);
        end
      end

      StMission: begin
        interval_d = interval_q + 32'd1;
        if (track_enable_i && due_q && (interval_q != 32'd0)) begin
          step_d   = StepTrack;
          state_d  = StRequest;
          bursts_d = bursts_q + 16'd1;
        end
      end

      StFailed: ;

      default: state_d = StIdle;
    endcase

    if (retrain_i || !link_up_i || !train_enable_i) begin
      state_d   = StIdle;
      step_d    = StepNone;
      flowing_d = 1'b0;
      prbs_d    = 1'b0;
      lane_abort = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      step_q         <= StepNone;
      ack_seen_q     <= 1'b0;
      count_q        <= 32'd0;
      entered_q      <= 1'b0;
      due_q          <= 1'b0;
      timeout_high_over_q  <= 1'b0;
      timeout_high_equal_q <= 1'b0;
      timeout_low_over_q   <= 1'b0;
      settle_passed_q      <= 1'b0;
      skew_waited_q        <= 1'b0;
      reference_found_q <= 1'b0;
      reference_q    <= 4'd0;
      occupied_q     <= '0;
      align_word_q   <= '0;
      lane_op_q      <= OpIdle;
      lane_start_q   <= 1'b0;
      lane_abort_q   <= 1'b0;
      dcoc_fast_q    <= 1'b0;
      calibrate_q    <= 1'b0;
      check_q        <= 1'b0;
      interval_q     <= 32'd0;
      settle_q       <= 8'd0;
      phase_q        <= 4'd0;
      delay_q        <= '0;
      flowing_q      <= 1'b0;
      prbs_q         <= 1'b0;
      valid_q        <= 1'b0;
      all_stop_q     <= 1'b0;
      failed_step_q  <= StepNone;
      fail_reason_q  <= FailNone;
      failed_lanes_q <= '0;
      bursts_q       <= 16'd0;
    end else begin
      state_q        <= state_d;
      step_q         <= step_d;
      ack_seen_q     <= ack_seen_d;
      count_q        <= entered_q ? 32'd1 : count_q + 32'd1;
      entered_q      <= (state_d != state_q);
      due_q          <= (interval_q >= track_interval_i);
      timeout_high_over_q  <= (timer[31:16] > timeout[31:16]);
      timeout_high_equal_q <= (timer[31:16] == timeout[31:16]);
      timeout_low_over_q   <= (timer[15:0] >= timeout[15:0]);
      settle_passed_q      <= (settle_q > settle_i);
      skew_waited_q        <= (timer[31:9] != 23'd0) || (timer[8:0] >= 9'(settle_i) + 9'd18);
      reference_found_q <= reference_found;
      reference_q    <= reference;
      occupied_q     <= occupied_d;
      align_word_q   <= align_word_i;
      lane_op_q      <= lane_op;
      lane_start_q   <= lane_start;
      lane_abort_q   <= lane_abort;
      dcoc_fast_q    <= (state_d == StAcquire);
      // Calibration holds from fast mode to the end of trim, so that the offset loop settles in
      // its calibration gear before the first trim count.
      calibrate_q    <= (state_d == StAcquire) ||
                        (calibrate_q && ((step_d == StepAcquire) || (step_d == StepTrim)) &&
                         (state_d != StIdle) && (state_d != StFailed));
      check_q        <= flowing_d && prbs_d;
      interval_q     <= interval_d;
      settle_q       <= settle_d;
      phase_q        <= phase_q + 4'd1;
      delay_q        <= delay_d;
      flowing_q      <= flowing_d;
      prbs_q         <= prbs_d;
      valid_q        <= advance_next;
      all_stop_q     <= all_stop_next;
      failed_step_q  <= failed_step_d;
      fail_reason_q  <= fail_reason_d;
      failed_lanes_q <= failed_lanes_d;
      bursts_q       <= bursts_d;
    end
  end

  // Messages to the far end
  assign msg_valid_o = (state_q == StRequest) || (state_q == StDone);
  assign msg_type_o  = msg_e'((state_q == StDone) ? MsgDone : MsgReq);
  assign msg_step_o  = step_q;

  // Lanes, all from registers
  assign lane_op_o    = lane_op_q;
  assign lane_start_o = lane_start_q;
  assign lane_abort_o = lane_abort_q;
  assign read_delay_o = delay_q;
  assign check_o      = check_q;
  assign dcoc_fast_o  = dcoc_fast_q;
  assign calibrate_o  = calibrate_q;

  // Descrambler
  assign advance_o = flowing_q && !prbs_q && !(watching_stop && all_stop_q);

  // Each word is valid in the cycle in which the descrambler advances on it
  assign advance_next = flowing_d && !prbs_d &&
                        !(flowing_d && (step_d == StepTrack) && all_stop_next);
  assign rx_valid_o   = valid_q;

  // Status
  always_comb begin
    unique case (state_q)
      StIdle:    seq_state_o = seq_state_e'(link_up_i ? SeqIdle : SeqLinkUp);
      StFailed:  seq_state_o = SeqFailed;
      StMission: seq_state_o = SeqMission;
      default: begin
        unique case (step_q)
          StepAcquire:              seq_state_o = SeqAcquire;
          StepTrim:                 seq_state_o = SeqTrim;
          StepDeskew:               seq_state_o = SeqDeskew;
          StepMarker:               seq_state_o = SeqMarker;
          StepSkew:                 seq_state_o = SeqSkew;
          StepStart, StepStartPrbs: seq_state_o = SeqStart;
          StepTrack:                seq_state_o = SeqTrack;
          default:                  seq_state_o = SeqIdle;
        endcase
      end
    endcase
  end

  assign failed_step_o  = failed_step_q;
  assign fail_reason_o  = fail_reason_q;
  assign failed_lanes_o = failed_lanes_q;
  assign bursts_o       = bursts_q;

endmodule
