`timescale 1ns/1ps

// PLL logic constants
package pll_logic_pkg;

  // Reference cycles from a detector decision to the fine code at the bank
  // The retiming flop takes the decision on the falling reference edge and the
  // bank register takes it on the next rising edge, so the fine code moves one
  // cycle after the decision. The coarse register sits in the bank on the same
  // clock, so both codes move together.
  localparam int LATENCY_CYCLES = 1;

  // Banks and fixed-point formats, in fine-bank LSB
  localparam int COARSE_BITS = 7;
  localparam int FINE_UNITS = 64;
  localparam int FRACTION_BITS = 16;
  localparam int GAIN_WIDTH = 24;
  localparam int CONTROL_WIDTH = 23;
  localparam logic [CONTROL_WIDTH-1:0] CONTROL_FULL = CONTROL_WIDTH'(FINE_UNITS) << FRACTION_BITS;
  localparam logic [CONTROL_WIDTH-1:0] CONTROL_MIDDLE = CONTROL_FULL >> 1;
  localparam int MODULATOR_BITS = 8;

  // Johnson counter of the divider
  localparam int STATE_BITS = 8;
  localparam int STATES = 2 * STATE_BITS;

  // Gains and the DCO fine step, in Hz
  localparam int K_FINE_WIDTH = 20;
  localparam int K_FINE_NOMINAL = 200000;
  localparam int K_FINE_MIN = 100000;
  localparam int K_FINE_MAX = 400000;
  localparam int RECIPROCAL_SHIFT = 40;
  localparam int SCALE_SHIFT = RECIPROCAL_SHIFT - FRACTION_BITS;

  // Register bus
  localparam int ADDRESS_WIDTH = 5;
  localparam int DATA_WIDTH = 32;

  localparam logic [ADDRESS_WIDTH-1:0] ADDR_CTRL = 5'h00;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_BIAS = 5'h01;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_MANUAL = 5'h02;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_DWELL = 5'h03;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_LOCKDET = 5'h04;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_KFINE_SET = 5'h05;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_GEARS = 5'h08;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_STATUS = 5'h10;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_CODES = 5'h11;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_KFINE = 5'h12;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_INTEGRATOR = 5'h13;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_SEARCH = 5'h14;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_RECENTRES = 5'h15;
  localparam logic [ADDRESS_WIDTH-1:0] ADDR_SCALED = 5'h18;

  // CTRL.MODE values
  localparam logic [1:0] MODE_AUTOMATIC = 2'd0;
  localparam logic [1:0] MODE_WARM = 2'd1;
  localparam logic [1:0] MODE_MANUAL = 2'd2;

  // STATUS.STATE values
  localparam logic [3:0] STATE_IDLE = 4'd0;
  localparam logic [3:0] STATE_STARTUP = 4'd1;
  localparam logic [3:0] STATE_SEARCH = 4'd2;
  localparam logic [3:0] STATE_ACQUIRE = 4'd3;
  localparam logic [3:0] STATE_GAIN = 4'd4;
  localparam logic [3:0] STATE_LADDER = 4'd5;
  localparam logic [3:0] STATE_TRACK = 4'd6;
  localparam logic [3:0] STATE_MANUAL = 4'd7;
  localparam logic [3:0] STATE_FAIL = 4'd8;
  localparam logic [3:0] STATE_SCALE = 4'd9;

  // Calibration failure causes, STATUS bits 11:7
  localparam int CAUSE_NO_OSCILLATION = 0;
  localparam int CAUSE_NO_MARGIN = 1;
  localparam int CAUSE_BAND_RANGE = 2;
  localparam int CAUSE_GAIN_RANGE = 3;
  localparam int CAUSE_LADDER_TIMEOUT = 4;
  localparam int CAUSES = 5;

  // Start-up check
  localparam int BIAS_WAIT_CYCLES = 13;
  localparam int STARTUP_WINDOW = 64;
  localparam int STARTUP_DIVIDED_MIN = 54;
  localparam int STARTUP_DIVIDED_MAX = 76;
  localparam int STARTUP_FALL_MIN = 32;

  // Band search
  localparam int SEARCH_WINDOW = 64;
  localparam int FINAL_WINDOW = 128;
  localparam int SEARCH_STEPS = 3;
  localparam int FINAL_MOVES = 3;
  localparam int COUNT_GUARD = LATENCY_CYCLES;
  localparam int COUNT_WIDTH = 14;
  localparam longint STATE_COUNT_HZ = 250000000;

  // Acquisition
  localparam int INTEGRAL_HOLD_CYCLES = 128;

  // Gain measurement
  localparam int GAIN_TIMEOUT = 255;

  // Gear ladder, lock detector and re-centring
  localparam int GEARS = 4;
  localparam int TRACKING_GEAR = GEARS - 1;
  localparam int WINDOW = 64;

  // Window decisions come every WINDOW/4 cycles, so the time-out counts quarters
  localparam int LADDER_TIMEOUT_WINDOWS = 64;
  localparam int RECENTRE_KI_SHIFT = 4;
  localparam int RECENTRE_DWELL_0 = 32;
  localparam int RECENTRE_DWELL_1 = 64;
  localparam int RECENTRE_DWELL_2 = 64;
  localparam int RATIO_WIDTH = 14;
  localparam int RATIO_FRACTION = 8;
  localparam logic [RATIO_WIDTH-1:0] RATIO_NOMINAL = 14'd6784;
  localparam logic [RATIO_WIDTH-1:0] RATIO_MIN = 14'd2048;
  localparam logic [RATIO_WIDTH-1:0] RATIO_MAX = 14'd14336;

  // Output select
  localparam int OUTPUT_GAP_CYCLES = 4;

  // Reset values
  localparam logic [3:0] BIAS_CODE_RESET = 4'd10;
  localparam logic [3:0] BIAS_MARGIN_RESET = 4'd1;
  localparam logic [7:0] MANUAL_COARSE_RESET = 8'd64;
  localparam logic [6:0] MANUAL_FINE_RESET = 7'd32;
  localparam logic [15:0] DWELL_RESET = 16'd64;
  localparam logic [6:0] SIGN_BOUND_RESET = 7'd16;
  localparam logic [11:0] RUN_LIMIT_RESET = 12'd512;

  // Gains in Hz: Kp x K_fine and Ki x K_fine of each gear
  localparam logic [GAIN_WIDTH-1:0] KP_HZ_RESET_0 = 24'd2000000;
  localparam logic [GAIN_WIDTH-1:0] KP_HZ_RESET_1 = 24'd500000;
  localparam logic [GAIN_WIDTH-1:0] KP_HZ_RESET_2 = 24'd125000;
  localparam logic [GAIN_WIDTH-1:0] KP_HZ_RESET_3 = 24'd23438;
  localparam logic [GAIN_WIDTH-1:0] KI_HZ_RESET_0 = 24'd31250;
  localparam logic [GAIN_WIDTH-1:0] KI_HZ_RESET_1 = 24'd15625;
  localparam logic [GAIN_WIDTH-1:0] KI_HZ_RESET_2 = 24'd3906;
  localparam logic [GAIN_WIDTH-1:0] KI_HZ_RESET_3 = 24'd183;

  // Scale a gain in Hz by the fine step, exactly as gain_scaler does
  function automatic logic [K_FINE_WIDTH-1:0] k_fine_bounded(input logic [K_FINE_WIDTH-1:0] k_fine);
    return (k_fine < K_FINE_WIDTH'(16384)) ? K_FINE_WIDTH'(16384) : k_fine;
  endfunction

  function automatic logic [31:0] reciprocal(input logic [K_FINE_WIDTH-1:0] k_fine);
    logic [63:0] numerator;
    numerator = 64'd1 << RECIPROCAL_SHIFT;
    return 32'(numerator / 64'(k_fine_bounded(k_fine)));
  endfunction

  function automatic logic [GAIN_WIDTH-1:0] scale_gain(input logic [GAIN_WIDTH-1:0] gain_hz,
                                                       input logic [31:0] inverse);
    logic [63:0] product;
    product = (64'(gain_hz) * 64'(inverse)) >> SCALE_SHIFT;
    return (product > 64'({GAIN_WIDTH{1'b1}})) ? {GAIN_WIDTH{1'b1}} : GAIN_WIDTH'(product);
  endfunction

endpackage
