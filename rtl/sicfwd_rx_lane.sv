// Receive lane datapath, counters and training state

module sicfwd_rx_lane
  import sicfwd_pkg::*;
(
  input  logic         clk,
  input  logic         rst_ni,
  input  logic         word_clk,
  input  logic [7:0]   rx_word_i,

  // Control from the sequencer and the settings, all registered
  input  logic         enable_i,
  input  lane_op_e     op_i,
  input  logic         start_i,
  input  logic         abort_i,
  input  logic [2:0]   read_delay_i,
  input  logic [15:0]  keystream_i,
  input  logic         check_i,
  input  logic         clear_errors_i,
  input  logic         dcoc_fast_i,
  input  logic         calibrate_i,
  input  logic         gain_high_i,

  // Training engine
  input  logic         cal_en_i,
  input  logic         sweeping_i,
  input  logic         probing_i,
  input  logic [6:0]   sweep_code_i,
  input  logic         clear_i,
  input  logic         count_ones_i,
  input  logic         capture_i,
  input  logic         hold_i,
  input  logic         checking_i,
  input  logic         sweep_done_i,
  input  logic         write_i,
  input  lane_train_t  train_i,
  output lane_train_t  train_o,
  output lane_count_t  count_o,
  output logic         busy_o,

  // Analog controls
  output logic         gain_high_o,
  output logic         dcoc_fast_o,
  output logic         cal_en_o,
  output logic [5:0]   trim_even_o,
  output logic [5:0]   trim_odd_o,
  output logic [6:0]   deskew_o,

  // Results
  output logic         arrived_o,
  output lane_status_e status_o,
  output logic         align_word_o,
  output logic         stop_next_o,
  output logic [15:0]  data_o,
  output logic [15:0]  errors_o,
  output logic [7:0]   width_o,
  output logic [6:0]   period_o,
  output logic [7:0]   moves_o,
  output logic [7:0]   hops_o,
  output logic [3:0]   rotation_o,
  output logic [2:0]   read_delay_o
);

  lane_state_t  state_q;
  lane_window_t window_q;
  logic         busy, arrived_q;
  logic [15:0]  word, next_word, checker_errors, align_input, checker_input;
  logic [4:0]   checker_pending;
  logic         word_valid, next_valid, checker_locked, checker_enable, checker_clear;
  logic         searching_q, checking_q, gate_q, found, seen, slip_clear;
  logic [3:0]   rotation;
  logic [15:0]  marker;

  // Connect ports by plain signals; Icarus mishandles package constants in port expressions
  assign marker = WordMarker;

  assign busy = (state_q.status == LaneBusy);

  sicfwd_rx_fifo u_fifo (
    .word_clk    (word_clk),
    .clk         (clk),
    .rst_ni      (rst_ni),
    .word_i      (rx_word_i),
    .rotation_i  (rotation),
    .read_delay_i(read_delay_i),
    .word_o      (word),
    .valid_o     (word_valid),
    .next_word_o (next_word),
    .next_valid_o(next_valid),
    .raw_o       (),
    .raw_valid_o ()
  );

  // Search and check enables, from registers
  // They gate the inputs of the search and of the checker's popcount, whose paths have no
  // room for the status decode. They follow the step by one cycle, well inside its settle time.
  // In PRBS7 mission the checker's input opens one cycle after check_i, which delays its lock
  // by one word.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      searching_q <= 1'b0;
      checking_q  <= 1'b0;
      gate_q      <= 1'b0;
    end else begin
      searching_q <= busy && (op_i == OpRotation);
      checking_q  <= busy && checking_i;
      gate_q      <= (busy && checking_i) || check_i;
    end
  end

  // Trim counts the unrotated word, so its start clears the rotation
  assign slip_clear = start_i && enable_i && (op_i == OpTrim);

  // Hold the inputs of idle search and check logic still; the simulator then skips them
  // The checker's count also takes the ones of each slicer in trim, where even decisions sit on
  // even bits while the rotation is zero, and a clear of the error counts leaves it alone.
  assign align_input    = searching_q ? word : 16'h0000;
  assign checker_enable = checking_q || check_i;
  assign checker_input  = (gate_q || count_ones_i) ? word : 16'h0000;
  assign checker_clear  = clear_i || (clear_errors_i && !cal_en_i);

  sicfwd_word_align u_align (
    .clk       (clk),
    .rst_ni    (rst_ni),
    .enable_i  (searching_q),
    .clear_i   (slip_clear),
    .valid_i   (word_valid),
    .word_i    (align_input),
    .marker_i  (marker),
    .rotation_o(rotation),
    .found_o   (found)
  );

  sicfwd_prbs7_check #(
    .Training(1'b1)
  ) u_check (
    .clk      (clk),
    .rst_ni   (rst_ni),
    .enable_i (checker_enable),
    .clear_i  (checker_clear),
    .ones_i   (count_ones_i),
    .hold_i   (hold_i),
    .word_i   (checker_input),
    .errors_o (checker_errors),
    .pending_o(checker_pending),
    .locked_o (checker_locked)
  );

  // Note a count taken without lock in the cycle after its last word
  // The engine holds the count and its pending mismatches from that cycle until it has read them,
  // and the lock can still come during the hold.
  logic unlocked_q;

  always_ff @(posedge clk) begin
    if (capture_i) begin
      unlocked_q <= !checker_locked;
    end
  end

  assign count_o = {checker_errors, checker_pending, unlocked_q};

  // First align word of the skew step
  assign seen = busy && (op_i == OpSkew) && word_valid && (word == WordAlign);

  // Status and training state
  // The engine writes back only lanes still busy, so a lane that failed keeps its result.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= '0;
      state_q.level_even <= 6'd32;
      state_q.level_odd  <= 6'd32;
      arrived_q          <= 1'b0;
    end else begin
      arrived_q <= seen && !abort_i;
      if (abort_i) begin
        if (busy) begin
          state_q.status <= lane_status_e'((op_i == OpRotation) ? LaneNoMarker : LaneTimeout);
        end
      end else if (start_i && enable_i) begin
        state_q.status <= LaneBusy;
      end else if (write_i && busy) begin
        state_q <= train_i.state;
      end else if ((searching_q && found) || seen) begin
        state_q.status <= LaneReady;
      end
    end
  end

  // The window is set up by each step before it is used, so it needs no reset
  always_ff @(posedge clk) begin
    if (write_i && busy && !abort_i) begin
      window_q <= train_i.window;
    end
  end

  // Descramble with the keystream of the shared descrambler's current state
  // Only words taken while the descrambler advances are valid, and they take exactly this keystream.
  assign data_o = word ^ keystream_i;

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

  // Analog controls
  // Every busy lane sweeps the code shared by all lanes, and probes its own code.
  assign gain_high_o = gain_high_i;
  assign dcoc_fast_o = dcoc_fast_i && enable_i;
  assign cal_en_o    = calibrate_i && enable_i;
  assign trim_even_o = sign_magnitude(state_q.level_even);
  assign trim_odd_o  = sign_magnitude(state_q.level_odd);
  assign deskew_o    = (sweeping_i && busy) ? sweep_code_i :
                       (probing_i && busy) ? window_q.run_probe.probe.code : state_q.code;

  // Engine
  assign train_o = {state_q, window_q};
  assign busy_o  = busy;

  // Names that the logic testbench reads
  lane_status_e status_q;
  logic [6:0]   width_q, sweep_code_q;
  logic         sweep_done_q;
  logic [15:0]  sweep_errors_q;

  assign status_q       = state_q.status;
  assign width_q        = state_q.width;
  assign sweep_done_q   = sweep_done_i;
  assign sweep_code_q   = sweep_code_i;
  assign sweep_errors_q = !checker_locked ? 16'hffff :
                          (17'(checker_errors) + 17'(checker_pending) > 17'hffff) ? 16'hffff :
                          checker_errors + 16'(checker_pending);

  // Results
  assign arrived_o    = arrived_q;
  assign status_o     = state_q.status;
  assign align_word_o = word_valid && (word == WordAlign);
  assign stop_next_o  = next_valid && (next_word == WordMarker);
  assign errors_o     = checker_errors;
  assign width_o      = {1'b0, state_q.width};
  assign period_o     = state_q.period;
  assign moves_o      = state_q.moves;
  assign hops_o       = state_q.hops;
  assign rotation_o   = rotation;
  assign read_delay_o = read_delay_i;

endmodule
