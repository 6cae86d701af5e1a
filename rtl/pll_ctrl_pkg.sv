// =====================================================================================================================
// pll_ctrl_pkg.sv  Constants and state codes of pll_ctrl
// =====================================================================================================================
`timescale 1ns / 1ps

package pll_ctrl_pkg;

  // ---------------------------------------------------------------------------
  // Sequencer states (STATUS[7:5])
  // ---------------------------------------------------------------------------
  typedef enum logic [2:0] {
    ST_RESET   = 3'd0,
    ST_BIAS    = 3'd1,
    ST_SEARCH  = 3'd2,
    ST_ACQUIRE = 3'd3,
    ST_LOCKED  = 3'd4,
    ST_RETRY   = 3'd5,
    ST_PARK    = 3'd6
  } state_t;

  // ---------------------------------------------------------------------------
  // Timing in REF cycles
  // ---------------------------------------------------------------------------
  localparam int BIAS_CYCLES    = 125;
  localparam int SETTLE_CYCLES  = 32;
  localparam int COUNT_CYCLES   = 256;
  localparam int ACQUIRE_CYCLES = 1250;
  localparam int WINDOW_CYCLES  = 32;
  localparam int LOCK_WINDOWS   = 8;
  localparam int VWIN_CYCLES    = 16;
  localparam int VWIN_BLANK     = 64;

  // AMP_SETTLE is the amplitude cell's settle time after a code change, taken
  // as 48 cycles (384 ns) until that cell is characterised.
  localparam int AMP_SETTLE     = 48;

  // ---------------------------------------------------------------------------
  // Band search
  // ---------------------------------------------------------------------------
  localparam int COUNT_BITS      = 9;
  localparam int COUNT_TARGET    = COUNT_CYCLES;
  localparam int COUNT_TOLERANCE = 3;

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------
  localparam logic [2:0] ADDR_CTRL     = 3'd0;
  localparam logic [2:0] ADDR_DIV      = 3'd1;
  localparam logic [2:0] ADDR_BAND     = 3'd2;
  localparam logic [2:0] ADDR_ICP      = 3'd3;
  localparam logic [2:0] ADDR_STATUS   = 3'd4;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd5;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd6;
  localparam logic [2:0] ADDR_AMP      = 3'd7;

  localparam logic [4:0] DIV_RESET = 5'd31;
  localparam logic [1:0] ICP_RESET = 2'd1;
  localparam logic [2:0] AMP_RESET = 3'd4;

endpackage
