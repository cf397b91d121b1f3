`timescale 1ns/1ps

// PLL logic constants
package pll_logic_pkg;

  // Fixed-point formats, in fine-bank LSB
  localparam int FRACTION_BITS = 16;
  localparam int GAIN_WIDTH = 24;
  localparam int CONTROL_WIDTH = 23;
  localparam int FINE_UNITS = 64;
  localparam logic [CONTROL_WIDTH-1:0] CONTROL_FULL = CONTROL_WIDTH'(FINE_UNITS) << FRACTION_BITS;

  // Register bus
  localparam int ADDRESS_WIDTH = 5;
  localparam int DATA_WIDTH = 32;

  localparam logic [ADDRESS_WIDTH-1:0] ADDR_CTRL = 5'h00;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_BIAS = 5'h01;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_MANUAL = 5'h02;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_DWELL = 5'h03;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_LOCKDET = 5'h04;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_GEARS = 5'h08;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_STATUS = 5'h10;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_CODES = 5'h11;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_KFINE = 5'h12;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_INTEGRATOR = 5'h13;

  // CTRL.MODE values
  localparam logic [1:0] MODE_AUTOMATIC = 2'd0;
  localparam logic [1:0] MODE_PRESET = 2'd1;
  localparam logic [1:0] MODE_MANUAL = 2'd2;

  // STATUS.STATE values
  localparam logic [3:0] STATE_IDLE = 4'd0;
  localparam logic [3:0] STATE_STARTUP = 4'd1;
  localparam logic [3:0] STATE_BAND_SEARCH = 4'd2;
  localparam logic [3:0] STATE_GAIN_MEASURE = 4'd3;
  localparam logic [3:0] STATE_ACQUIRE = 4'd4;
  localparam logic [3:0] STATE_TRACK = 4'd5;
  localparam logic [3:0] STATE_MANUAL = 4'd6;
  localparam logic [3:0] STATE_FAIL = 4'd7;

  // Reset values
  localparam logic [3:0] BIAS_CODE_RESET = 4'd10;
  localparam logic [3:0] BIAS_MARGIN_RESET = 4'd1;
  localparam logic [7:0] MANUAL_COARSE_RESET = 8'd128;
  localparam logic [6:0] MANUAL_FINE_RESET = 7'd32;
  localparam logic [15:0] DWELL_RESET = 16'd64;
  localparam logic [6:0] SIGN_BOUND_RESET = 7'd16;
  localparam logic [11:0] RUN_LIMIT_RESET = 12'd512;

  // Gear ladder
  localparam int GEARS = 4;

  function automatic int ki_shift(input int gear);
    case (gear)
      0: return 8;
      default: return 7;
    endcase
  endfunction

  // Gains for K_fine = 140 kHz, Q8.16
  localparam logic [GAIN_WIDTH-1:0] KP_RESET_0 = 24'd936229;
  localparam logic [GAIN_WIDTH-1:0] KP_RESET_1 = 24'd234057;
  localparam logic [GAIN_WIDTH-1:0] KP_RESET_2 = 24'd58514;
  localparam logic [GAIN_WIDTH-1:0] KP_RESET_3 = 24'd7314;
  localparam logic [GAIN_WIDTH-1:0] KI_RESET_0 = KP_RESET_0 >> ki_shift(0);
  localparam logic [GAIN_WIDTH-1:0] KI_RESET_1 = KP_RESET_1 >> ki_shift(1);
  localparam logic [GAIN_WIDTH-1:0] KI_RESET_2 = KP_RESET_2 >> ki_shift(2);
  localparam logic [GAIN_WIDTH-1:0] KI_RESET_3 = KP_RESET_3 >> ki_shift(3);

endpackage
