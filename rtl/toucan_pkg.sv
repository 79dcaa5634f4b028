package toucan_pkg;

  typedef enum logic [2:0] {
    STATE_RESET  = 3'd0,
    STATE_PRESET = 3'd1,
    STATE_TRACK  = 3'd2,
    STATE_CHECK  = 3'd3,
    STATE_LOCKED = 3'd4,
    STATE_FAILED = 3'd5
  } state_t;

  typedef enum logic [1:0] {
    MODE_STANDBY   = 2'b00,
    MODE_BYPASS    = 2'b01,
    MODE_TIMES_ONE = 2'b10,
    MODE_TIMES_TWO = 2'b11
  } mode_t;

  typedef enum logic [1:0] {
    VERDICT_LOCK       = 2'd0,
    VERDICT_BAND_LOWER = 2'd1,
    VERDICT_SAME_BAND  = 2'd2
  } verdict_t;

  localparam int SYNCHRONIZER_DEPTH  = 2;
  localparam int RESET_CLOCKS        = 12;
  localparam int PRESET_CLOCKS       = 4;
  localparam int TRACK_IGNORE_CLOCKS = 2;
  localparam int WINDOW_CLOCKS       = 8;
  localparam int TRACK_WATCHDOG      = 64;
  localparam int CHECK_AGREEING      = 4;
  localparam int CHECK_TIMEOUT       = 32;
  localparam int RESTART_LIMIT       = 4;
  localparam int SETTLE_CLOCKS       = 64;
  localparam int STANDBY_STOP_CLOCKS = 2;
  localparam int SENSE_CLOCKS        = 2;

endpackage
