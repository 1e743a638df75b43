// APB register block

module sicfwd_regs
  import sicfwd_pkg::*;
#(
  parameter int unsigned NumLanes = Lanes
) (
  input  logic                   clk,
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

  // Control
  output logic                   train_enable_o,
  output logic                   track_enable_o,
  output logic                   prbs_mode_o,
  output logic                   retrain_o,
  output logic                   clear_errors_o,
  output logic [NumLanes-1:0]       lane_enable_o,
  output logic [NumLanes-1:0]       gain_high_o,
  output logic [7:0]             settle_o,
  output logic [31:0]            timeout_link_up_o,
  output logic [31:0]            timeout_ack_o,
  output logic [31:0]            timeout_trim_o,
  output logic [31:0]            timeout_deskew_o,
  output logic [31:0]            timeout_align_o,
  output logic [31:0]            timeout_track_o,
  output logic [31:0]            timeout_hold_o,
  output logic [31:0]            track_interval_o,
  output logic [10:0]            sweep_words_o,
  output logic [10:0]            probe_words_o,

  // Status
  input  seq_state_e             seq_state_i,
  input  step_e                  failed_step_i,
  input  fail_e                  fail_reason_i,
  input  logic                   link_up_i,
  input  logic                   no_partner_i,
  input  logic [NumLanes-1:0]       failed_lanes_i,
  input  logic [15:0]            bursts_i,
  input  lane_status_e [NumLanes-1:0] lane_status_i,   // one cycle old
  input  logic [NumLanes-1:0][6:0]  deskew_i,
  input  logic [NumLanes-1:0][5:0]  trim_even_i,
  input  logic [NumLanes-1:0][5:0]  trim_odd_i,
  input  logic [NumLanes-1:0][7:0]  width_i,
  input  logic [NumLanes-1:0][6:0]  period_i,
  input  logic [NumLanes-1:0][7:0]  moves_i,
  input  logic [NumLanes-1:0][7:0]  hops_i,
  input  logic [NumLanes-1:0][3:0]  rotation_i,
  input  logic [NumLanes-1:0][2:0]  read_delay_i,
  input  logic [NumLanes-1:0][15:0] errors_i
);

  logic [31:0] control_q, lane_enable_q, gain_high_q, settle_q;
  logic [31:0] timeout_link_up_q, timeout_ack_q, timeout_trim_q, timeout_deskew_q;
  logic [31:0] timeout_align_q, timeout_track_q, timeout_hold_q, track_interval_q;
  logic [31:0] sweep_words_q, probe_words_q;
  logic        retrain_q, clear_errors_q;
  logic        write, setup_read;
  logic [3:0]  lane;
  logic [31:0] read_data, read_data_q;

  assign write      = psel_i && penable_i && pwrite_i;
  assign setup_read = psel_i && !penable_i && !pwrite_i;
  assign lane       = paddr_i[5:2];

  // Writable registers; retrain and clear are one-cycle pulses
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q         <= DefaultControl;
      lane_enable_q     <= DefaultLaneEnable;
      gain_high_q       <= DefaultGainHigh;
      settle_q          <= DefaultSettle;
      timeout_link_up_q <= DefaultTimeoutLinkUp;
      timeout_ack_q     <= DefaultTimeoutAck;
      timeout_trim_q    <= DefaultTimeoutTrim;
      timeout_deskew_q  <= DefaultTimeoutDeskew;
      timeout_align_q   <= DefaultTimeoutAlign;
      timeout_track_q   <= DefaultTimeoutTrack;
      timeout_hold_q    <= DefaultTimeoutHold;
      track_interval_q  <= DefaultTrackInterval;
      sweep_words_q     <= DefaultSweepWords;
      probe_words_q     <= DefaultProbeWords;
      retrain_q         <= 1'b0;
      clear_errors_q    <= 1'b0;
    end else begin
      retrain_q      <= 1'b0;
      clear_errors_q <= 1'b0;
      if (write) begin
        unique case (paddr_i)
          RegControl: begin
            control_q      <= {29'd0, pwdata_i[2:0]};
            retrain_q      <= pwdata_i[CtrlRetrain];
            clear_errors_q <= pwdata_i[CtrlClearErrors];
          end
          RegLaneEnable:    lane_enable_q     <= {16'd0, pwdata_i[15:0]};
          RegGainHigh:      gain_high_q       <= {16'd0, pwdata_i[15:0]};
          RegSettle:        settle_q          <= {24'd0, pwdata_i[7:0]};
          RegTimeoutLinkUp: timeout_link_up_q <= pwdata_i;
          RegTimeoutAck:    timeout_ack_q     <= pwdata_i;
          RegTimeoutTrim:   timeout_trim_q    <= pwdata_i;
          RegTimeoutDeskew: timeout_deskew_q  <= pwdata_i;
          RegTimeoutAlign:  timeout_align_q   <= pwdata_i;
          RegTimeoutTrack:  timeout_track_q   <= pwdata_i;
          RegTimeoutHold:   timeout_hold_q    <= pwdata_i;
          RegTrackInterval: track_interval_q  <= pwdata_i;
          RegSweepWords:    sweep_words_q     <= {21'd0, pwdata_i[10:0]};
          RegProbeWords:    probe_words_q     <= {21'd0, pwdata_i[10:0]};
          default: ;
        endcase
      end
    end
  end

  // Read data
  always_comb begin
    read_data = 32'd0;
    unique case (paddr_i[11:6])
      6'h00: begin
        unique case (paddr_i[5:0])
          RegControl[5:0]:       read_data = control_q;
          RegLaneEnable[5:0]:    read_data = lane_enable_q;
          RegGainHigh[5:0]:      read_data = gain_high_q;
          RegSettle[5:0]:        read_data = settle_q;
          RegTimeoutLinkUp[5:0]: read_data = timeout_link_up_q;
          RegTimeoutAck[5:0]:    read_data = timeout_ack_q;
          RegTimeoutTrim[5:0]:   read_data = timeout_trim_q;
          RegTimeoutDeskew[5:0]: read_data = timeout_deskew_q;
          RegTimeoutAlign[5:0]:  read_data = timeout_align_q;
          RegTimeoutTrack[5:0]:  read_data = timeout_track_q;
          RegTimeoutHold[5:0]:   read_data = timeout_hold_q;
          RegTrackInterval[5:0]: read_data = track_interval_q;
          RegStatus[5:0]: begin
            read_data = {16'(failed_lanes_i), 1'b0, no_partner_i, link_up_i, fail_reason_i,
                         failed_step_i, seq_state_i};
          end
          RegLaneStatusLow[5:0]: begin
            for (int i = 0; i < 8; i++) begin
              if (i < NumLanes) begin
                read_data[4*i +: 4] = 4'(lane_status_i[i]);
              end
            end
          end
          RegLaneStatusHigh[5:0]: begin
            for (int i = 0; i < 8; i++) begin
              if (i + 8 < NumLanes) begin
                read_data[4*i +: 4] = 4'(lane_status_i[i + 8]);
              end
            end
          end
          RegBursts[5:0]: read_data = {16'd0, bursts_i};
          default: read_data = 32'd0;
        endcase
      end
      RegId[11:6]: begin
        unique case (paddr_i[5:0])
          RegId[5:0]:         read_data = IdValue;
          RegSweepWords[5:0]: read_data = sweep_words_q;
          RegProbeWords[5:0]: read_data = probe_words_q;
          default:            read_data = 32'd0;
        endcase
      end
      RegLaneCodes[11:6]: begin
        if (32'(lane) < NumLanes) begin
          read_data = {width_i[lane], 2'd0, trim_odd_i[lane], 2'd0, trim_even_i[lane], 1'b0,
                       deskew_i[lane]};
        end
      end
      RegLaneTrack[11:6]: begin
        if (32'(lane) < NumLanes) begin
          read_data = {1'b0, read_delay_i[lane], rotation_i[lane], hops_i[lane], moves_i[lane],
                       1'b0, period_i[lane]};
        end
      end
      RegLaneErrors[11:6]: begin
        if (32'(lane) < NumLanes) begin
          read_data = {16'd0, errors_i[lane]};
        end
      end
      default: read_data = 32'd0;
    endcase
  end

  // Take the read data at the end of the setup phase
  // The access phase drives prdata_o from this register, which keeps the read mux off the
  // path to the port.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      read_data_q <= 32'd0;
    end else if (setup_read) begin
      read_data_q <= read_data;
    end
  end

  assign prdata_o  = read_data_q;
  assign pready_o  = 1'b1;
  assign pslverr_o = 1'b0;

  assign train_enable_o    = control_q[CtrlTrainEnable];
  assign track_enable_o    = control_q[CtrlTrackEnable];
  assign prbs_mode_o       = control_q[CtrlPrbsMode];
  assign retrain_o         = retrain_q;
  assign clear_errors_o    = clear_errors_q;
  assign lane_enable_o     = lane_enable_q[NumLanes-1:0];
  assign gain_high_o       = gain_high_q[NumLanes-1:0];
  assign settle_o          = settle_q[7:0];
  assign timeout_link_up_o = timeout_link_up_q;
  assign timeout_ack_o     = timeout_ack_q;
  assign timeout_trim_o    = timeout_trim_q;
  assign timeout_deskew_o  = timeout_deskew_q;
  assign timeout_align_o   = timeout_align_q;
  assign timeout_track_o   = timeout_track_q;
  assign timeout_hold_o    = timeout_hold_q;
  assign track_interval_o  = track_interval_q;
  assign sweep_words_o     = sweep_words_q[10:0];
  assign probe_words_o     = probe_words_q[10:0];

endmodule
