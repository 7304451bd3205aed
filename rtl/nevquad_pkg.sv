// =============================================================================
// nevquad_pkg.sv                 modes and widths shared by the logic
// =============================================================================

`timescale 1ns / 1ps

package nevquad_pkg;

  // ---- operating modes (status register) -----------------------------------
  typedef enum logic [2:0] {
    MODE_START    = 3'd0,
    MODE_COARSE   = 3'd1,
    MODE_PICK     = 3'd2,
    MODE_FINE     = 3'd3,
    MODE_ACQUIRE  = 3'd4,
    MODE_LOCKED   = 3'd5,
    MODE_LOST     = 3'd6,
    MODE_CAL_FAIL = 3'd7
  } mode_t;

  // ---- bank codes ---------------------------------------------------------------
  // A set coarse bit or a higher fine code adds tank capacitance, so the
  // oscillator frequency falls as either code rises. A higher amplitude
  // code gives more tail current.
  localparam int COARSE_BITS = 6;
  localparam int FINE_BITS   = 8;       // code 0 to 128 turns on 0 to 128 units
  localparam int FINE_UNITS  = 128;
  localparam int COUNT_BITS  = 13;
  localparam int AMP_BITS    = 3;

  localparam logic [COARSE_BITS-1:0] COARSE_MID = 6'd32;
  localparam logic [COARSE_BITS-1:0] COARSE_TOP = 6'd63;
  localparam logic [FINE_BITS-1:0]   FINE_MID   = 8'd64;
  localparam logic [FINE_BITS-1:0]   FINE_TOP   = 8'd128;

endpackage
