// Sideband link layer

module sicfwd_sideband
  import sicfwd_pkg::*;
(
  input  logic        clk,
  input  logic        rst_ni,

  input  logic        sb_i,
  output logic        sb_o,

  input  logic [31:0] timeout_link_up_i,
  output logic        link_up_o,
  output logic        no_partner_o,

  // Near end: requests and done messages
  input  logic        near_valid_i,
  input  msg_e        near_type_i,
  input  step_e       near_step_i,
  output logic        near_ready_o,
  output logic        ack_valid_o,
  output step_e       ack_step_o,

  // Far end: acknowledges out, requests and done messages in
  input  logic        far_valid_i,
  input  step_e       far_step_i,
  output logic        far_ready_o,
  output logic        req_valid_o,
  output logic        done_valid_o,
  output step_e       far_step_o
);

  typedef enum logic [0:0] {
    StLinkUp,
    StUp
  } state_e;

  state_e      state_d, state_q;
  logic        heard_d, heard_q;
  logic        got_heard_d, got_heard_q;
  logic        sent_heard_d, sent_heard_q;
  logic        turn_d, turn_q;
  logic [31:0] timer_d, timer_q;
  logic        no_partner_d, no_partner_q;
  logic [7:0]  gap_d, gap_q;

  logic [7:0]  tx_data, rx_data;
  logic        tx_valid, tx_ready, rx_valid, rx_frame_error;
  msg_e        rx_type;
  logic [4:0]  rx_arg;
  logic        rx_hello, send_far;

  sicfwd_sb_tx u_sb_tx (
    .clk    (clk),
    .rst_ni (rst_ni),
    .data_i (tx_data),
    .valid_i(tx_valid),
    .ready_o(tx_ready),
    .sb_o   (sb_o)
  );

  sicfwd_sb_rx u_sb_rx (
    .clk          (clk),
    .rst_ni       (rst_ni),
    .sb_i         (sb_i),
    .data_o       (rx_data),
    .valid_o      (rx_valid),
    .frame_error_o(rx_frame_error)
  );

  // Decode received frames; a frame error drops the byte
  assign rx_type  = msg_e'(rx_data[7:5]);
  assign rx_arg   = rx_data[4:0];
  assign rx_hello = rx_valid && !rx_frame_error && (rx_type == MsgHello);

  assign ack_valid_o  = (state_q == StUp) && rx_valid && (rx_type == MsgAck);
  assign req_valid_o  = (state_q == StUp) && rx_valid && (rx_type == MsgReq);
  assign done_valid_o = (state_q == StUp) && rx_valid && (rx_type == MsgDone);
  assign ack_step_o   = step_e'(rx_arg);
  assign far_step_o   = step_e'(rx_arg);

  // Pick the next frame: HELLO during link-up, else alternate near and far messages
  always_comb begin
    send_far = 1'b0;
    tx_valid = 1'b0;
    tx_data  = 8'h00;
    if (state_q == StLinkUp) begin
      tx_valid = (gap_q == 8'd0);
      tx_data  = {MsgHello, 4'b0000, heard_q};
    end else begin
      send_far = far_valid_i && (!near_valid_i || turn_q);
      tx_valid = near_valid_i || far_valid_i;
      tx_data  = send_far ? {MsgAck, far_step_i} : {near_type_i, near_step_i};
    end
  end

  assign near_ready_o = (state_q == StUp) && tx_ready && !send_far;
  assign far_ready_o  = (state_q == StUp) && tx_ready && send_far;

  // Three-way HELLO; after link-up only a HELLO with the heard bit clear means a reset
  always_comb begin
    state_d      = state_q;
    heard_d      = heard_q;
    got_heard_d  = got_heard_q;
    sent_heard_d = sent_heard_q;
    turn_d       = turn_q;
    timer_d      = timer_q;
    no_partner_d = no_partner_q;
    gap_d        = (gap_q == 8'd0) ? 8'd0 : gap_q - 8'd1;

    unique case (state_q)
      StLinkUp: begin
        // Leave a frame of idle line after each HELLO so that a receiver that woke up
        // inside a frame finds the next start bit
        if (tx_valid && tx_ready) begin
          gap_d = 8'd160;
        end
        if (rx_hello) begin
          heard_d = 1'b1;
          if (rx_arg[0]) begin
            got_heard_d = 1'b1;
          end
        end
        if (tx_valid && tx_ready && heard_q) begin
          sent_heard_d = 1'b1;
        end
        if (timer_q >= timeout_link_up_i) begin
          no_partner_d = 1'b1;
        end else begin
          timer_d = timer_q + 32'd1;
        end
        if (got_heard_q && sent_heard_q) begin
          state_d      = StUp;
          no_partner_d = 1'b0;
        end
      end

      StUp: begin
        if (tx_valid && tx_ready) begin
          turn_d = !send_far;
        end
        if (rx_hello && !rx_arg[0]) begin
          state_d      = StLinkUp;
          heard_d      = 1'b1;
          got_heard_d  = 1'b0;
          sent_heard_d = 1'b0;
          timer_d      = 32'd0;
        end
      end

      default: state_d = StLinkUp;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StLinkUp;
      heard_q      <= 1'b0;
      got_heard_q  <= 1'b0;
      sent_heard_q <= 1'b0;
      turn_q       <= 1'b0;
      timer_q      <= 32'd0;
      no_partner_q <= 1'b0;
      gap_q        <= 8'd0;
    end else begin
      state_q      <= state_d;
      heard_q      <= heard_d;
      got_heard_q  <= got_heard_d;
      sent_heard_q <= sent_heard_d;
      turn_q       <= turn_d;
      timer_q      <= timer_d;
      no_partner_q <= no_partner_d;
      gap_q        <= gap_d;
    end
  end

  assign link_up_o    = (state_q == StUp);
  assign no_partner_o = no_partner_q;

endmodule
