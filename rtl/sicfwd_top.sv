// sicfwd logic, 16 lanes each way

module sicfwd_top
  import sicfwd_pkg::*;
#(
  parameter int unsigned NumLanes = Lanes
) (
  input  logic                   clk,
  input  logic                   clk_tx,
  input  logic                   rst_ni,

  // APB
  input  logic                   psel_i,
  input  logic                   penable_i,
  input  logic                   pwrite_i,
  input  logic [11:0]            paddr_i,
  input  logic [31:0]            pwdata_i,
  output logic [31:0]            prdata_o,
  output logic                   pready_o,
  output logic                   pslverr_o,

  // Sideband
  input  logic                   sb_i,
  output logic                   sb_o,

  // Transmit lanes, clk_tx
  output logic [NumLanes-1:0][7:0]  tx_word_o,

  // Receive lanes, each on its own word clock
  input  logic [NumLanes-1:0]       word_clk,
  input  logic [NumLanes-1:0][7:0]  rx_word_i,

  // Analog controls of the receive lanes
  output logic [NumLanes-1:0]       gain_high_o,
  output logic [NumLanes-1:0]       dcoc_fast_o,
  output logic [NumLanes-1:0]       cal_en_o,
  output logic [NumLanes-1:0][5:0]  trim_even_o,
  output logic [NumLanes-1:0][5:0]  trim_odd_o,
  output logic [NumLanes-1:0][6:0]  deskew_o,

  // User data
  input  logic [NumLanes-1:0][15:0] tx_data_i,
  output logic                   tx_ready_o,
  output logic [NumLanes-1:0][15:0] rx_data_o,
  output logic                   rx_valid_o,
  output logic                   link_up_o
);

  // Registers
  logic                   train_enable, track_enable, prbs_mode, retrain, clear_errors;
  logic [NumLanes-1:0]       lane_enable, gain_high;
  logic [7:0]             settle;
  logic [31:0]            timeout_link_up, timeout_ack, timeout_trim, timeout_deskew;
  logic [31:0]            timeout_align, timeout_track, timeout_hold, track_interval;
  logic [10:0]            sweep_words, probe_words;

  // Sideband
  logic                   link_up, no_partner;
  logic                   near_valid, near_ready, ack_valid, far_valid, far_ready;
  logic                   req_valid, done_valid;
  msg_e                   near_type;
  step_e                  near_step, ack_step, far_ack_step, far_step;

  // Far end
  pattern_e               pattern;
  logic                   tx_seed, tx_advance;

  // Near end
  lane_op_e               lane_op;
  logic                   lane_start, lane_abort, rx_seed, rx_advance, check, dcoc_fast, calibrate;
  logic [NumLanes-1:0][2:0]  read_delay;
  logic [NumLanes-1:0]       lane_arrived, lane_busy, align_word, stop_next;
  lane_status_e [NumLanes-1:0] lane_status, lane_status_q;
  logic [NumLanes-1:0][3:0]  rotation;
  logic [NumLanes-1:0][2:0]  lane_read_delay;
  logic [NumLanes-1:0][7:0]  width, moves, hops;
  logic [NumLanes-1:0][6:0]  period;
  logic [NumLanes-1:0][15:0] errors;
  seq_state_e             seq_state;
  step_e                  failed_step;
  fail_e                  fail_reason;
  logic [NumLanes-1:0]       failed_lanes;
  logic [15:0]            bursts;

  // Reset synchronisers
  // rst_ni reaches these four flops only. Each receive FIFO passes the clk-domain reset
  // through a synchroniser on its own word clock for its write side.
  logic clk_rst_n, clk_tx_rst_n;

  sicfwd_sync u_clk_reset (
    .clk   (clk),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (clk_rst_n)
  );

  sicfwd_sync u_clk_tx_reset (
    .clk   (clk_tx),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (clk_tx_rst_n)
  );

  // Training engine
  lane_train_t [NumLanes-1:0] lane_train;
  lane_count_t [NumLanes-1:0] lane_count;
  lane_train_t                engine_lane;
  logic [NumLanes-1:0]        engine_write;
  logic                       engine_done, cal_en, sweeping, probing, counts_clear;
  logic                       count_ones, counts_capture, counts_hold, checking, sweep_done;
  logic [6:0]                 sweep_code;

  sicfwd_regs #(
    .NumLanes(NumLanes)
  ) u_regs (
    .clk              (clk),
    .rst_ni           (clk_rst_n),
    .psel_i           (psel_i),
    .penable_i        (penable_i),
    .pwrite_i         (pwrite_i),
    .paddr_i          (paddr_i),
    .pwdata_i         (pwdata_i),
    .prdata_o         (prdata_o),
    .pready_o         (pready_o),
    .pslverr_o        (pslverr_o),
    .train_enable_o   (train_enable),
    .track_enable_o   (track_enable),
    .prbs_mode_o      (prbs_mode),
    .retrain_o        (retrain),
    .clear_errors_o   (clear_errors),
    .lane_enable_o    (lane_enable),
    .gain_high_o      (gain_high),
    .settle_o         (settle),
    .timeout_link_up_o(timeout_link_up),
    .timeout_ack_o    (timeout_ack),
    .timeout_trim_o   (timeout_trim),
    .timeout_deskew_o (timeout_deskew),
    .timeout_align_o  (timeout_align),
    .timeout_track_o  (timeout_track),
    .timeout_hold_o   (timeout_hold),
    .track_interval_o (track_interval),
    .sweep_words_o    (sweep_words),
    .probe_words_o    (probe_words),
    .seq_state_i      (seq_state),
    .failed_step_i    (failed_step),
    .fail_reason_i    (fail_reason),
    .link_up_i        (link_up),
    .no_partner_i     (no_partner),
    .failed_lanes_i   (failed_lanes),
    .bursts_i         (bursts),
    .lane_status_i    (lane_status_q),
    .deskew_i         (deskew_o),
    .trim_even_i      (trim_even_o),
    .trim_odd_i       (trim_odd_o),
    .width_i          (width),
    .period_i         (period),
    .moves_i          (moves),
    .hops_i           (hops),
    .rotation_i       (rotation),
    .read_delay_i     (lane_read_delay),
    .errors_i         (errors)
  );

  sicfwd_sideband u_sideband (
    .clk              (clk),
    .rst_ni           (clk_rst_n),
    .sb_i             (sb_i),
    .sb_o             (sb_o),
    .timeout_link_up_i(timeout_link_up),
    .link_up_o        (link_up),
    .no_partner_o     (no_partner),
    .near_valid_i     (near_valid),
    .near_type_i      (near_type),
    .near_step_i      (near_step),
    .near_ready_o     (near_ready),
    .ack_valid_o      (ack_valid),
    .ack_step_o       (ack_step),
    .far_valid_i      (far_valid),
    .far_step_i       (far_ack_step),
    .far_ready_o      (far_ready),
    .req_valid_o      (req_valid),
    .done_valid_o     (done_valid),
    .far_step_o       (far_step)
  );

  sicfwd_responder u_responder (
    .clk           (clk),
    .rst_ni        (clk_rst_n),
    .link_up_i     (link_up),
    .timeout_hold_i(timeout_hold),
    .req_valid_i   (req_valid),
    .done_valid_i  (done_valid),
    .step_i        (far_step),
    .ack_valid_o   (far_valid),
    .ack_step_o    (far_ack_step),
    .ack_ready_i   (far_ready),
    .pattern_o     (pattern),
    .seed_o        (tx_seed),
    .advance_o     (tx_advance)
  );

  // Settings for the lanes and the training, registered near them
  // Every lane and the engine take these from the copies, so the register block drives
  // one load each. A write takes effect one cycle later.
  logic [NumLanes-1:0] lane_enable_q, gain_high_q;
  logic [7:0]          settle_q;
  logic [12:0]         sweep_last_q, probe_last_q;
  logic                clear_errors_q;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      lane_enable_q  <= NumLanes'(DefaultLaneEnable);
      gain_high_q    <= NumLanes'(DefaultGainHigh);
      settle_q       <= 8'(DefaultSettle);
      sweep_last_q   <= 13'(DefaultSweepWords) - 13'd1;
      probe_last_q   <= 13'(DefaultProbeWords) - 13'd1;
      clear_errors_q <= 1'b0;
    end else begin
      lane_enable_q  <= lane_enable;
      gain_high_q    <= gain_high;
      settle_q       <= settle;
      sweep_last_q   <= 13'(sweep_words) - 13'd1;
      probe_last_q   <= 13'(probe_words) - 13'd1;
      clear_errors_q <= clear_errors;
    end
  end

  // Copy the lane status once for the register block and the sequencer
  // With the APB read mux straight behind the lanes' status the path took most of a clk period
  // at the slow corner.
  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      for (int i = 0; i < NumLanes; i++) begin
        lane_status_q[i] <= LaneIdle;
      end
    end else begin
      lane_status_q <= lane_status;
    end
  end

  sicfwd_sequencer #(
    .NumLanes(NumLanes)
  ) u_sequencer (
    .clk             (clk),
    .rst_ni          (clk_rst_n),
    .train_enable_i  (train_enable),
    .track_enable_i  (track_enable),
    .prbs_mode_i     (prbs_mode),
    .retrain_i       (retrain),
    .lane_enable_i   (lane_enable_q),
    .lane_enable_next_i(lane_enable),
    .settle_i        (settle_q),
    .timeout_ack_i   (timeout_ack),
    .timeout_trim_i  (timeout_trim),
    .timeout_deskew_i(timeout_deskew),
    .timeout_align_i (timeout_align),
    .timeout_track_i (timeout_track),
    .track_interval_i(track_interval),
    .link_up_i       (link_up),
    .msg_valid_o     (near_valid),
    .msg_type_o      (near_type),
    .msg_step_o      (near_step),
    .msg_ready_i     (near_ready),
    .ack_valid_i     (ack_valid),
    .ack_step_i      (ack_step),
    .lane_op_o       (lane_op),
    .lane_start_o    (lane_start),
    .lane_abort_o    (lane_abort),
    .read_delay_o    (read_delay),
    .seed_o          (rx_seed),
    .advance_o       (rx_advance),
    .check_o         (check),
    .dcoc_fast_o     (dcoc_fast),
    .calibrate_o     (calibrate),
    .engine_done_i   (engine_done),
    .lane_arrived_i  (lane_arrived),
    .lane_status_i   (lane_status_q),
    .align_word_i    (align_word),
    .stop_next_i     (stop_next),
    .rx_valid_o      (rx_valid_o),
    .seq_state_o     (seq_state),
    .failed_step_o   (failed_step),
    .fail_reason_o   (fail_reason),
    .failed_lanes_o  (failed_lanes),
    .bursts_o        (bursts)
  );

  // Training engine shared by the receive lanes
  sicfwd_train_engine #(
    .NumLanes(NumLanes)
  ) u_engine (
    .clk         (clk),
    .rst_ni      (clk_rst_n),
    .op_i        (lane_op),
    .start_i     (lane_start),
    .abort_i     (lane_abort),
    .settle_i    (settle_q),
    .sweep_last_i(sweep_last_q),
    .probe_last_i(probe_last_q),
    .done_o      (engine_done),
    .lanes_i     (lane_train),
    .counts_i    (lane_count),
    .busy_i      (lane_busy),
    .lane_o      (engine_lane),
    .write_o     (engine_write),
    .cal_en_o    (cal_en),
    .sweeping_o  (sweeping),
    .probing_o   (probing),
    .sweep_code_o(sweep_code),
    .clear_o     (counts_clear),
    .count_ones_o(count_ones),
    .capture_o   (counts_capture),
    .hold_o      (counts_hold),
    .checking_o  (checking),
    .sweep_done_o(sweep_done)
  );

  // One PRBS7 generator and one keystream for each direction
  // Every lane ran its own copies on the same controls, so their states were equal.
  logic [15:0] tx_prbs, tx_keystream, rx_keystream;
  logic        prbs_enable;

  // Delay the transmit patterns behind the far-end control
  // The lanes keep no register ahead of their gearbox, so the shared pattern, keystream and
  // select take one more cycle each here, and the bytes on the wire keep their timing.
  pattern_e    tx_pattern_q, tx_pattern_late_q;
  logic        prbs_enable_q, tx_seed_q, tx_advance_q;

  assign prbs_enable = (pattern == PatPrbs);

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      tx_pattern_q      <= PatIdle;
      tx_pattern_late_q <= PatIdle;
      prbs_enable_q     <= 1'b0;
      tx_seed_q         <= 1'b0;
      tx_advance_q      <= 1'b0;
    end else begin
      tx_pattern_q      <= pattern;
      tx_pattern_late_q <= tx_pattern_q;
      prbs_enable_q     <= prbs_enable;
      tx_seed_q         <= tx_seed;
      tx_advance_q      <= tx_advance;
    end
  end

  sicfwd_prbs7_gen u_prbs (
    .clk     (clk),
    .rst_ni  (clk_rst_n),
    .enable_i(prbs_enable_q),
    .word_o  (tx_prbs)
  );

  sicfwd_scrambler u_scrambler (
    .clk        (clk),
    .rst_ni     (clk_rst_n),
    .seed_i     (tx_seed_q),
    .advance_i  (tx_advance_q),
    .data_i     (16'h0000),
    .data_o     (tx_keystream),
    .keystream_o()
  );

  sicfwd_scrambler u_descrambler (
    .clk        (clk),
    .rst_ni     (clk_rst_n),
    .seed_i     (rx_seed),
    .advance_i  (rx_advance),
    .data_i     (16'h0000),
    .data_o     (),
    .keystream_o(rx_keystream)
  );

  // Pattern word of every transmit lane, two cycles after the pattern
  // The user word is taken in the cycle that selects it, so tx_ready_o follows the select.
  logic [15:0] tx_pattern_word;
  logic        tx_data_select;

  always_comb begin
    unique case (tx_pattern_late_q)
      PatPrbs:   tx_pattern_word = tx_prbs;
      PatMarker: tx_pattern_word = WordMarker;
      PatAlign:  tx_pattern_word = WordAlign;
      default:   tx_pattern_word = WordIdle;
    endcase
  end

  assign tx_data_select = (tx_pattern_late_q == PatData);
  assign tx_ready_o     = tx_data_select;

  for (genvar lane = 0; lane < NumLanes; lane++) begin : g_lane
    sicfwd_tx_lane u_tx_lane (
      .clk           (clk),
      .clk_tx        (clk_tx),
      .rst_ni        (clk_rst_n),
      .tx_rst_ni     (clk_tx_rst_n),
      .data_select_i (tx_data_select),
      .pattern_word_i(tx_pattern_word),
      .keystream_i   (tx_keystream),
      .data_i        (tx_data_i[lane]),
      .word_o        (tx_word_o[lane])
    );

    sicfwd_rx_lane u_rx_lane (
      .clk           (clk),
      .rst_ni        (clk_rst_n),
      .word_clk      (word_clk[lane]),
      .rx_word_i     (rx_word_i[lane]),
      .enable_i      (lane_enable_q[lane]),
      .op_i          (lane_op),
      .start_i       (lane_start),
      .abort_i       (lane_abort),
      .read_delay_i  (read_delay[lane]),
      .keystream_i   (rx_keystream),
      .check_i       (check),
      .clear_errors_i(clear_errors_q),
      .dcoc_fast_i   (dcoc_fast),
      .calibrate_i   (calibrate),
      .gain_high_i   (gain_high_q[lane]),
      .cal_en_i      (cal_en),
      .sweeping_i    (sweeping),
      .probing_i     (probing),
      .sweep_code_i  (sweep_code),
      .clear_i       (counts_clear),
      .count_ones_i  (count_ones),
      .capture_i     (counts_capture),
      .hold_i        (counts_hold),
      .checking_i    (checking),
      .sweep_done_i  (sweep_done),
      .write_i       (engine_write[lane]),
      .train_i       (engine_lane),
      .train_o       (lane_train[lane]),
      .count_o       (lane_count[lane]),
      .busy_o        (lane_busy[lane]),
      .gain_high_o   (gain_high_o[lane]),
      .dcoc_fast_o   (dcoc_fast_o[lane]),
      .cal_en_o      (cal_en_o[lane]),
      .trim_even_o   (trim_even_o[lane]),
      .trim_odd_o    (trim_odd_o[lane]),
      .deskew_o      (deskew_o[lane]),
      .arrived_o     (lane_arrived[lane]),
      .status_o      (lane_status[lane]),
      .align_word_o  (align_word[lane]),
      .stop_next_o   (stop_next[lane]),
      .data_o        (rx_data_o[lane]),
      .errors_o      (errors[lane]),
      .width_o       (width[lane]),
      .period_o      (period[lane]),
      .moves_o       (moves[lane]),
      .hops_o        (hops[lane]),
      .rotation_o    (rotation[lane]),
      .read_delay_o  (lane_read_delay[lane])
    );
  end

  assign link_up_o = link_up;

endmodule
