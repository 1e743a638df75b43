// Sideband receiver

module sicfwd_sb_rx (
  input  logic       clk,
  input  logic       rst_ni,
  input  logic       sb_i,
  output logic [7:0] data_o,
  output logic       valid_o,
  output logic       frame_error_o
);

  typedef enum logic [1:0] {
    StIdle,
    StStart,
    StData,
    StStop
  } state_e;

  state_e     state_d, state_q;
  logic       line, line_prev_q;
  logic [2:0] tick_d, tick_q;
  logic [2:0] bit_d, bit_q;
  logic [7:0] shift_d, shift_q;
  logic [7:0] data_d, data_q;
  logic       valid_d, valid_q;
  logic       frame_error_d, frame_error_q;
  logic       middle;

  // Synchronise the line, idle high
  sicfwd_sync #(
    .Width     (1),
    .ResetValue(1'b1)
  ) u_sync (
    .clk   (clk),
    .rst_ni(rst_ni),
    .d_i   (sb_i),
    .q_o   (line)
  );

  // Every bit is sampled when tick_q wraps, eight samples apart
  assign middle = (tick_q == 3'd7);

  always_comb begin
    state_d       = state_q;
    tick_d        = tick_q + 3'd1;
    bit_d         = bit_q;
    shift_d       = shift_q;
    data_d        = data_q;
    valid_d       = 1'b0;
    frame_error_d = 1'b0;

    unique case (state_q)
      StIdle: begin
        // Start the count at 5 so the start bit is checked on its fourth sample
        tick_d = 3'd5;
        if (line_prev_q && !line) begin
          state_d = StStart;
        end
      end

      StStart: begin
        if (middle) begin
          bit_d = 3'd0;
          if (line) begin
            state_d = StIdle;
          end else begin
            state_d = StData;
          end
        end
      end

      StData: begin
        if (middle) begin
          shift_d = {line, shift_q[7:1]};
          bit_d   = bit_q + 3'd1;
          if (bit_q == 3'd7) begin
            state_d = StStop;
          end
        end
      end

      StStop: begin
        if (middle) begin
          state_d = StIdle;
          if (line) begin
            data_d  = shift_q;
            valid_d = 1'b1;
          end else begin
            frame_error_d = 1'b1;
          end
        end
      end

      default: state_d = StIdle;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      line_prev_q   <= 1'b1;
      tick_q        <= 3'd0;
      bit_q         <= 3'd0;
      shift_q       <= 8'h00;
      data_q        <= 8'h00;
      valid_q       <= 1'b0;
      frame_error_q <= 1'b0;
    end else begin
      state_q       <= state_d;
      line_prev_q   <= line;
      tick_q        <= tick_d;
      bit_q         <= bit_d;
      shift_q       <= shift_d;
      data_q        <= data_d;
      valid_q       <= valid_d;
      frame_error_q <= frame_error_d;
    end
  end

  assign data_o        = data_q;
  assign valid_o       = valid_q;
  assign frame_error_o = frame_error_q;

endmodule
