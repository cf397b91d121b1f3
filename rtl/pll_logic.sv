`timescale 1ns/1ps

// PLL control logic
module pll_logic
  import pll_logic_pkg::*;
#(
  parameter logic [7:0] COARSE_RESET = MANUAL_COARSE_RESET,
  parameter logic [6:0] FINE_RESET = MANUAL_FINE_RESET,
  parameter logic       ENABLE_RESET = 1'b0,
  parameter logic [1:0] MODE_RESET = MODE_AUTOMATIC,
  parameter logic       RESTART_ON_START_RESET = 1'b0,
  parameter logic [1:0] GEAR_RESET = 2'd0,
  parameter logic       HOLD_RESET = 1'b0
) (
  input  logic                     clk,
  input  logic                     rst_n,

  input  logic                     early,
  input  logic [7:0]               divider_state,

  input  logic [ADDRESS_WIDTH-1:0] addr,
  input  logic [DATA_WIDTH-1:0]    wdata,
  input  logic                     we,
  output logic [DATA_WIDTH-1:0]    rdata,

  output logic [7:0]               coarse,
  output logic [FINE_UNITS-1:0]    fine,
  output logic [3:0]               bias,
  output logic                     restart,
  output logic                     lock
);

  // Bank codes at reset
  localparam logic [6:0] FINE_RESET_CODE = (FINE_RESET > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : FINE_RESET;
  localparam logic [FINE_UNITS-1:0] FINE_RESET_UNITS =
    (FINE_RESET_CODE == 7'(FINE_UNITS)) ? '1 : ((FINE_UNITS'(1) << FINE_RESET_CODE) - FINE_UNITS'(1));

  logic                                enable;
  logic [1:0]                          mode;
  logic                                auto_relock;
  logic                                output_enable;
  logic                                output_select;
  logic                                restart_on_start;
  logic [3:0]                          bias_code;
  logic [3:0]                          bias_margin;
  logic [7:0]                          manual_coarse;
  logic [6:0]                          manual_fine;
  logic [1:0]                          manual_gear;
  logic                                manual_hold;
  logic [15:0]                         dwell;
  logic [6:0]                          sign_bound;
  logic [11:0]                         run_limit;
  logic [GEARS-1:0][GAIN_WIDTH-1:0]    kp;
  logic [GEARS-1:0][GAIN_WIDTH-1:0]    ki;

  logic [3:0]                          state;
  logic [1:0]                          gear;
  logic [1:0]                          final_gear;
  logic [15:0]                         dwell_count;
  logic                                start;
  logic                                closed;
  logic [6:0]                          preset_fine;
  logic [6:0]                          fine_code;
  logic [6:0]                          next_code;
  logic [6:0]                          modulator_code;
  logic [FINE_UNITS-1:0]               next_fine;
  logic [CONTROL_WIDTH-1:0]            integrator;
  logic [CONTROL_WIDTH-1:0]            control;
  logic                                at_rail;
  logic                                lost;
  logic                                settled;
  logic [CONTROL_WIDTH-1:0]            preset_level;
  logic [14:0]                         modulator_level;
  logic [6:0]                          integer_level;

  pll_registers #(
    .COARSE_RESET(COARSE_RESET),
    .FINE_RESET(FINE_RESET),
    .ENABLE_RESET(ENABLE_RESET),
    .MODE_RESET(MODE_RESET),
    .RESTART_ON_START_RESET(RESTART_ON_START_RESET),
    .GEAR_RESET(GEAR_RESET),
    .HOLD_RESET(HOLD_RESET)
  ) registers (
    .clk, .rst_n, .addr, .wdata, .we, .rdata,
    .enable, .mode, .auto_relock, .output_enable, .output_select, .restart_on_start,
    .bias_code, .bias_margin, .manual_coarse, .manual_fine, .manual_gear, .manual_hold,
    .dwell, .sign_bound, .run_limit, .kp, .ki,
    .status_state(state),
    .status_lock(lock),
    .loss_event(lost),
    .status_calibration(5'd0),
    .status_gear(gear),
    .status_bias(bias),
    .status_coarse(coarse),
    .status_fine(fine_code),
    .status_k_fine(20'd0),
    .status_integrator(integrator)
  );

  // Decode mode entry
  // Automatic mode belongs to the start-up sequencer, which this version
  // does not contain, so an enable in that mode leaves the logic idle.
  assign preset_fine = (manual_fine > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : manual_fine;
  assign start = (state == STATE_IDLE) && enable && (mode == MODE_PRESET);
  assign closed = (state == STATE_ACQUIRE) || (state == STATE_TRACK);
  assign final_gear = manual_hold ? manual_gear : 2'(GEARS - 1);

  // Pick the fixed-point fields
  assign preset_level = CONTROL_WIDTH'(preset_fine) << FRACTION_BITS;
  assign modulator_level = control[CONTROL_WIDTH-1:FRACTION_BITS-8];
  assign integer_level = integrator[CONTROL_WIDTH-1:FRACTION_BITS];

  // Sequence the modes and the gear ladder
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      gear <= 2'd0;
      dwell_count <= '0;
    end else begin
      case (state)
        STATE_IDLE: begin
          dwell_count <= '0;
          if (start) begin
            gear <= manual_gear;
            state <= (manual_gear == final_gear) ? STATE_TRACK : STATE_ACQUIRE;
          end else if (enable && mode == MODE_MANUAL) begin
            state <= STATE_MANUAL;
          end
        end
        STATE_ACQUIRE, STATE_TRACK: begin
          if (!enable || mode != MODE_PRESET) begin
            state <= STATE_IDLE;
          end else if (gear != final_gear) begin
            if (dwell_count < dwell)
              dwell_count <= dwell_count + 16'd1;

            // Shift only after a balanced window, so that a gear never
            // leaves a slewing phase error to the slower gear below it
            if (dwell_count >= dwell && settled) begin
              dwell_count <= '0;
              gear <= gear + 2'd1;
              if (gear + 2'd1 == final_gear)
                state <= STATE_TRACK;
            end
          end
        end
        STATE_MANUAL: begin
          if (!enable || mode != MODE_MANUAL)
            state <= STATE_IDLE;
        end
        default: state <= STATE_IDLE;
      endcase
    end
  end

  // Filter, modulate and decode
  bang_bang_filter filter (
    .clk, .rst_n,
    .load(start),
    .load_value(preset_level),
    .run(closed),
    .early,
    .kp(kp[gear]),
    .ki(ki[gear]),
    .integrator,
    .control,
    .at_rail
  );

  fine_modulator modulator (
    .clk, .rst_n,
    .run(closed),
    .level(modulator_level),
    .code(modulator_code)
  );

  assign next_code = closed ? modulator_code : preset_fine;

  thermometer_decoder decoder (
    .code(next_code),
    .units(next_fine)
  );

  lock_detector lock_check (
    .clk, .rst_n,
    .run(closed),
    .early,
    .level(integer_level),
    .at_rail,
    .sign_bound,
    .run_limit,
    .lock,
    .lost,
    .settled
  );

  // Register the bank codes
  // This is the only register between the retimed detector bit and the
  // banks, which keeps the loop latency at two reference cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= COARSE_RESET;
      fine_code <= FINE_RESET_CODE;
      fine <= FINE_RESET_UNITS;
      bias <= BIAS_CODE_RESET;
      restart <= 1'b0;
    end else begin
      if (!closed)
        coarse <= manual_coarse;
      fine_code <= next_code;
      fine <= next_fine;
      bias <= bias_code;
      restart <= start && restart_on_start;
    end
  end

endmodule
