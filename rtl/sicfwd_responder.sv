// Far-end pattern control

module sicfwd_responder
  import sicfwd_pkg::*;
(
  input  logic        clk,
  input  logic        rst_ni,

  input  logic        link_up_i,
  input  logic [31:0] timeout_hold_i,

  // Requests from the near end, acknowledges back
  input  logic        req_valid_i,
  input  logic        done_valid_i,
  input  step_e       step_i,
  output logic        ack_valid_o,
  output step_e       ack_step_o,
  input  logic        ack_ready_i,

  // Transmit lanes
  output pattern_e    pattern_o,
  output logic        seed_o,
  output logic        advance_o
);

  typedef enum logic [2:0] {
    StIdle,
    StHold,
    StSkew,
    StAlign,
    StMission,
    StStop
  } state_e;

  state_e      state_d, state_q;
  step_e       step_d, step_q;
  pattern_e    hold_pattern_d, hold_pattern_q;
  logic        prbs_mission_d, prbs_mission_q;
  logic [31:0] timer_d, timer_q;
  logic        hold_high_over_q, hold_high_equal_q, hold_low_over_q, hold_over;
  logic [3:0]  slot_d, slot_q;
  logic [1:0]  stop_words_d, stop_words_q;
  logic        ack_pending_d, ack_pending_q;
  step_e       ack_step_d, ack_step_q;

  // Hold time-out, flagged one cycle late
  // The 32-bit compare is split into registered halves to keep it off the state path. The
  // timer is zero in the cycle after a request, which masks an older flag.
  assign hold_over = hold_high_over_q || (hold_high_equal_q && hold_low_over_q);

  always_comb begin
    state_d        = state_q;
    step_d         = step_q;
    hold_pattern_d = hold_pattern_q;
    prbs_mission_d = prbs_mission_q;
    timer_d        = timer_q + 32'd1;
    slot_d         = slot_q + 4'd1;
    stop_words_d   = stop_words_q;
    ack_pending_d  = ack_pending_q;
    ack_step_d     = ack_step_q;

    if (ack_pending_q && ack_ready_i) begin
      ack_pending_d = 1'b0;
    end

    unique case (state_q)
      StIdle: ;

      StHold, StSkew: begin
        if (hold_over && (timer_q != 32'd0)) begin
          state_d = StIdle;
        end
      end

      StAlign: begin
        state_d = StMission;
      end

      StMission: ;

      StStop: begin
        stop_words_d = stop_words_q + 2'd1;
        if (stop_words_q == 2'd3) begin
          state_d        = StHold;
          hold_pattern_d = PatPrbs;
        end
      end

      default: state_d = StIdle;
    endcase

    // A done message ends the step it names
    if (done_valid_i && (step_i == step_q) && (state_q != StMission)) begin
      state_d = StIdle;
    end

    // Switch the pattern at once, then acknowledge
    if (req_valid_i) begin
      step_d        = step_i;
      timer_d       = 32'd0;
      ack_pending_d = 1'b1;
      ack_step_d    = step_i;
      unique case (step_i)
        StepAcquire, StepTrim: begin
          state_d        = StHold;
          hold_pattern_d = PatIdle;
        end
        StepDeskew: begin
          state_d        = StHold;
          hold_pattern_d = PatPrbs;
        end
        StepMarker: begin
          state_d        = StHold;
          hold_pattern_d = PatMarker;
        end
        StepSkew: begin
          state_d = StSkew;
        end
        StepStart, StepStartPrbs: begin
          state_d        = StAlign;
          prbs_mission_d = (step_i == StepStartPrbs);
        end
        StepTrack: begin
          state_d      = StStop;
          stop_words_d = 2'd0;
        end
        default: begin
          state_d       = StIdle;
          ack_pending_d = 1'b0;
        end
      endcase
    end

    if (!link_up_i) begin
      state_d       = StIdle;
      step_d        = StepNone;
      ack_pending_d = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      step_q         <= StepNone;
      hold_pattern_q <= PatIdle;
      prbs_mission_q <= 1'b0;
      timer_q        <= 32'd0;
      hold_high_over_q  <= 1'b0;
      hold_high_equal_q <= 1'b0;
      hold_low_over_q   <= 1'b0;
      slot_q         <= 4'd0;
      stop_words_q   <= 2'd0;
      ack_pending_q  <= 1'b0;
      ack_step_q     <= StepNone;
    end else begin
      state_q        <= state_d;
      step_q         <= step_d;
      hold_pattern_q <= hold_pattern_d;
      prbs_mission_q <= prbs_mission_d;
      timer_q        <= timer_d;
      hold_high_over_q  <= (timer_q[31:16] > timeout_hold_i[31:16]);
      hold_high_equal_q <= (timer_q[31:16] == timeout_hold_i[31:16]);
      hold_low_over_q   <= (timer_q[15:0] >= timeout_hold_i[15:0]);
      slot_q         <= slot_d;
      stop_words_q   <= stop_words_d;
      ack_pending_q  <= ack_pending_d;
      ack_step_q     <= ack_step_d;
    end
  end

  // Pattern of the current word
  always_comb begin
    pattern_o = PatIdle;
    seed_o    = 1'b0;
    advance_o = 1'b0;
    unique case (state_q)
      StIdle:  pattern_o = PatIdle;
      StHold:  pattern_o = hold_pattern_q;
      // The align word goes out on every sixteenth word while skew is measured
      StSkew:  pattern_o = pattern_e'((slot_q == 4'd0) ? PatAlign : PatMarker);
      StAlign: begin
        pattern_o = PatAlign;
        seed_o    = 1'b1;
      end
      StMission: begin
        if (prbs_mission_q) begin
          pattern_o = PatPrbs;
        end else begin
          pattern_o = PatData;
          advance_o = 1'b1;
        end
      end
      StStop:  pattern_o = PatMarker;
      default: pattern_o = PatIdle;
    endcase
  end

  assign ack_valid_o = ack_pending_q;
  assign ack_step_o  = ack_step_q;

endmodule
