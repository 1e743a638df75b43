// Shared types and register map

package sicfwd_pkg;

  localparam int unsigned Lanes = 16;

  // Training steps, as carried in sideband messages
  typedef enum logic [4:0] {
    StepNone      = 5'd0,
    StepAcquire   = 5'd1,
    StepTrim      = 5'd2,
    StepDeskew    = 5'd3,
    StepMarker    = 5'd4,
    StepSkew      = 5'd5,
    StepStart     = 5'd6,
    StepStartPrbs = 5'd7,
    StepTrack     = 5'd8
  } step_e;

  // Sideband message types, bits 7:5 of a frame
  typedef enum logic [2:0] {
    MsgHello = 3'd1,
    MsgReq   = 3'd2,
    MsgAck   = 3'd3,
    MsgDone  = 3'd4
  } msg_e;

  // Transmit patterns
  typedef enum logic [2:0] {
    PatIdle   = 3'd0,
    PatPrbs   = 3'd1,
    PatMarker = 3'd2,
    PatAlign  = 3'd3,
    PatData   = 3'd4
  } pattern_e;

  // Receive lane operations
  typedef enum logic [2:0] {
    OpIdle     = 3'd0,
    OpTrim     = 3'd1,
    OpDeskew   = 3'd2,
    OpRotation = 3'd3,
    OpSkew     = 3'd4,
    OpProbe    = 3'd5
  } lane_op_e;

  // Receive lane status
  typedef enum logic [2:0] {
    LaneIdle        = 3'd0,
    LaneBusy        = 3'd1,
    LaneReady       = 3'd2,
    LaneOffsetRange = 3'd3,
    LaneNoEye       = 3'd4,
    LaneNoMarker    = 3'd5,
    LaneTimeout     = 3'd6,
    LaneEndOfRange  = 3'd7
  } lane_status_e;

  // Codes, results and status of one receive lane
  typedef struct packed {
    lane_status_e status;
    logic [5:0]   level_even;
    logic [5:0]   level_odd;
    logic [6:0]   code;
    logic [6:0]   width;
    logic [6:0]   period;
    logic [7:0]   moves;
    logic [7:0]   hops;
    logic         open;
    logic [1:0]   last_move;
    logic         centre_late;
  } lane_state_t;

  // Start of the open run and lateness of the first window, used by the sweep only
  typedef struct packed {
    logic [6:0]   start;
    logic         first_late;
  } lane_run_t;

  // Probe code and the low probe's result, used by the track step only
  typedef struct packed {
    logic [6:0]   code;
    logic         error_low;
  } lane_probe_t;

  // The sweep and the track step share these bits, as each sets them up before use
  typedef union packed {
    lane_run_t    run;
    lane_probe_t  probe;
  } lane_run_probe_t;

  // Window search and probe of one receive lane, set up by each step before use
  // The open run's length is the sweep code less its start, and the first window of the
  // widest is always as long as the widest. The kept window is the widest or one code
  // narrower, so the lane keeps only that difference (wider) beside its width.
  typedef struct packed {
    lane_run_probe_t run_probe;
    logic         wider;
    logic [6:0]   first_start;
    logic [6:0]   kept_start;
    logic [6:0]   last_centre;
    logic [3:0]   open_level;
    logic         kept_late;
  } lane_window_t;

  // Training state of one receive lane, read and written back by the training engine
  typedef struct packed {
    lane_state_t  state;
    lane_window_t window;
  } lane_train_t;

  // One lane's count as it stood after its last word, held while the engine reads it
  // The count holds each slicer's ones in trim (bits 6:0 even, 13:7 odd) and the PRBS7 errors
  // otherwise, with the last word's mismatches still pending.
  typedef struct packed {
    logic [15:0] count;
    logic [4:0]  pending;
    logic        unlocked;
  } lane_count_t;

  // Sequencer states, as read in the status register
  typedef enum logic [3:0] {
    SeqIdle     = 4'd0,
    SeqLinkUp   = 4'd1,
    SeqAcquire  = 4'd2,
    SeqTrim     = 4'd3,
    SeqDeskew   = 4'd4,
    SeqMarker   = 4'd5,
    SeqSkew     = 4'd6,
    SeqStart    = 4'd7,
    SeqMission  = 4'd8,
    SeqTrack    = 4'd9,
    SeqFailed   = 4'd10
  } seq_state_e;

  // Failure reasons
  typedef enum logic [3:0] {
    FailNone      = 4'd0,
    FailNoPartner = 4'd1,
    FailNoAck     = 4'd2,
    FailTimeout   = 4'd3,
    FailLane      = 4'd4,
    FailSkew      = 4'd5
  } fail_e;

  // Register map, 12-bit byte address, 32-bit data
  localparam logic [11:0] RegControl       = 12'h000;
  localparam logic [11:0] RegLaneEnable    = 12'h004;
  localparam logic [11:0] RegGainHigh      = 12'h008;
  localparam logic [11:0] RegSettle        = 12'h00c;
  localparam logic [11:0] RegTimeoutLinkUp = 12'h010;
  localparam logic [11:0] RegTimeoutAck    = 12'h014;
  localparam logic [11:0] RegTimeoutTrim   = 12'h018;
  localparam logic [11:0] RegTimeoutDeskew = 12'h01c;
  localparam logic [11:0] RegTimeoutAlign  = 12'h020;
  localparam logic [11:0] RegTimeoutTrack  = 12'h024;
  localparam logic [11:0] RegTimeoutHold   = 12'h028;
  localparam logic [11:0] RegTrackInterval = 12'h02c;
  localparam logic [11:0] RegStatus        = 12'h030;
  localparam logic [11:0] RegLaneStatusLow = 12'h034;
  localparam logic [11:0] RegLaneStatusHigh = 12'h038;
  localparam logic [11:0] RegBursts        = 12'h03c;
  localparam logic [11:0] RegId            = 12'h040;
  localparam logic [11:0] RegSweepWords    = 12'h044;
  localparam logic [11:0] RegProbeWords    = 12'h048;
  localparam logic [11:0] RegLaneCodes     = 12'h100;
  localparam logic [11:0] RegLaneTrack     = 12'h140;
  localparam logic [11:0] RegLaneErrors    = 12'h180;

  // Reset values
  localparam logic [31:0] DefaultControl       = 32'h0000_0003;
  localparam logic [31:0] DefaultLaneEnable    = 32'h0000_ffff;
  localparam logic [31:0] DefaultGainHigh      = 32'h0000_ffff;
  localparam logic [31:0] DefaultSettle        = 32'd8;
  localparam logic [31:0] DefaultTimeoutLinkUp = 32'd125000;
  localparam logic [31:0] DefaultTimeoutAck    = 32'd2000;
  localparam logic [31:0] DefaultTimeoutTrim   = 32'd8192;
  localparam logic [31:0] DefaultTimeoutDeskew = 32'd131072;
  localparam logic [31:0] DefaultTimeoutAlign  = 32'd4096;
  localparam logic [31:0] DefaultTimeoutTrack  = 32'd8192;
  localparam logic [31:0] DefaultTimeoutHold   = 32'd262144;
  localparam logic [31:0] DefaultTrackInterval = 32'd1250000;
  localparam logic [31:0] DefaultSweepWords    = 32'd256;
  localparam logic [31:0] DefaultProbeWords    = 32'd1024;
  localparam logic [31:0] IdValue              = 32'h5346_0001;

  // Control register bits
  localparam int unsigned CtrlTrainEnable = 0;
  localparam int unsigned CtrlTrackEnable = 1;
  localparam int unsigned CtrlPrbsMode    = 2;
  localparam int unsigned CtrlRetrain     = 8;
  localparam int unsigned CtrlClearErrors = 9;

  // Words on the wire
  localparam logic [15:0] WordIdle   = 16'h5555;
  localparam logic [15:0] WordMarker = 16'h00ff;
  localparam logic [15:0] WordAlign  = 16'hff00;

endpackage
