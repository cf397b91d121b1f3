`timescale 1ns/1ps

// PLL control logic
module pll_logic
  import pll_logic_pkg::*;
#(
  parameter int                       COARSE_WIDTH = COARSE_BITS,
  parameter logic [7:0]               COARSE_RESET = MANUAL_COARSE_RESET,
  parameter logic [6:0]               FINE_RESET = MANUAL_FINE_RESET,
  parameter logic                     ENABLE_RESET = 1'b0,
  parameter logic [1:0]               MODE_RESET = MODE_AUTOMATIC,
  parameter logic                     RESTART_RESET = 1'b0,
  parameter logic [1:0]               GEAR_RESET = 2'd0,
  parameter logic                     HOLD_RESET = 1'b0,
  parameter logic [15:0]              DWELL_RESET_VALUE = DWELL_RESET,
  parameter logic [3:0]               BIAS_RESET = BIAS_CODE_RESET,
  parameter logic                     STATE_CHECK_RESET = 1'b1,
  parameter logic [K_FINE_WIDTH-1:0]  K_FINE_RESET = K_FINE_NOMINAL,
  parameter logic [RATIO_WIDTH-1:0]   RATIO_RESET = RATIO_NOMINAL,
  parameter logic [GAIN_WIDTH-1:0]    KP_HZ_0 = KP_HZ_RESET_0,
  parameter logic [GAIN_WIDTH-1:0]    KI_HZ_0 = KI_HZ_RESET_0,
  parameter logic [GAIN_WIDTH-1:0]    KP_HZ_1 = KP_HZ_RESET_1,
  parameter logic [GAIN_WIDTH-1:0]    KI_HZ_1 = KI_HZ_RESET_1,
  parameter logic [GAIN_WIDTH-1:0]    KP_HZ_2 = KP_HZ_RESET_2,
  parameter logic [GAIN_WIDTH-1:0]    KI_HZ_2 = KI_HZ_RESET_2,
  parameter logic [GAIN_WIDTH-1:0]    KP_HZ_3 = KP_HZ_RESET_3,
  parameter logic [GAIN_WIDTH-1:0]    KI_HZ_3 = KI_HZ_RESET_3
) (
  input  logic                     clk,
  input  logic                     rst_n,

  input  logic                     early,
  input  logic [STATE_BITS-1:0]    divider_state,

  input  logic [ADDRESS_WIDTH-1:0] addr,
  input  logic [DATA_WIDTH-1:0]    wdata,
  input  logic                     we,
  output logic [DATA_WIDTH-1:0]    rdata,

  output logic [COARSE_WIDTH-1:0]  coarse,
  output logic [FINE_UNITS-1:0]    fine,
  output logic [3:0]               bias,
  output logic                     restart,
  output logic                     lock,
  output logic                     out_enable,
  output logic                     out_select
);

  localparam logic [2*GEARS*GAIN_WIDTH-1:0] GAINS_RESET =
    {KI_HZ_3, KP_HZ_3, KI_HZ_2, KP_HZ_2, KI_HZ_1, KP_HZ_1, KI_HZ_0, KP_HZ_0};
  localparam logic [6:0] FINE_RESET_CODE = (FINE_RESET > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : FINE_RESET;
  localparam logic [FINE_UNITS-1:0] FINE_RESET_UNITS =
    (FINE_RESET_CODE == 7'(FINE_UNITS)) ? '1 : ((FINE_UNITS'(1) << FINE_RESET_CODE) - FINE_UNITS'(1));
  localparam logic [COARSE_WIDTH-1:0] COARSE_RESET_CODE = COARSE_WIDTH'(COARSE_RESET);

  logic                                reset_n;

  logic                                enable;
  logic [1:0]                          mode;
  logic                                auto_relock;
  logic                                output_enable;
  logic                                output_select;
  logic                                warm_restart;
  logic                                warm_measure;
  logic [3:0]                          bias_code;
  logic [3:0]                          bias_margin;
  logic [7:0]                          manual_coarse;
  logic [6:0]                          manual_fine;
  logic [1:0]                          manual_gear;
  logic                                manual_hold;
  logic [15:0]                         dwell;
  logic [6:0]                          sign_bound;
  logic                                state_check;
  logic [K_FINE_WIDTH-1:0]             k_fine_set;
  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]  gains_hz;

  logic signed [4:0]                   step;
  logic [3:0]                          state;
  logic [1:0]                          gear;
  logic [CAUSES-1:0]                   causes;
  logic [K_FINE_WIDTH-1:0]             k_fine;
  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]  gains;
  logic [COARSE_WIDTH-1:0]             search_code;
  logic signed [COUNT_WIDTH-1:0]       search_count;
  logic [15:0]                         recentres;
  logic                                recentring;
  logic                                closed;
  logic [6:0]                          open_code;
  logic                                filter_load;
  logic [CONTROL_WIDTH-1:0]            filter_value;
  logic [GAIN_WIDTH-1:0]               kp;
  logic [GAIN_WIDTH-1:0]               ki;
  logic                                integral_enable;
  logic                                recentre_enable;
  logic                                can_raise;
  logic                                can_lower;
  logic [CONTROL_WIDTH-1:0]            raise_threshold;
  logic [CONTROL_WIDTH-1:0]            lower_threshold;
  logic [CONTROL_WIDTH-1:0]            raise_ratio;
  logic [CONTROL_WIDTH-1:0]            lower_ratio;
  logic                                raise_coarse;
  logic                                lower_coarse;
  logic                                window_clear;
  logic                                tracking;
  logic                                output_allowed;

  logic [CONTROL_WIDTH-1:0]            integrator;
  logic [CONTROL_WIDTH-1:0]            control;
  logic [14:0]                         modulator_level;
  logic [6:0]                          modulator_code;
  logic [6:0]                          next_code;
  logic [6:0]                          fine_code;
  logic [FINE_UNITS-1:0]               next_fine;
  logic                                window_end;
  logic                                balanced;
  logic                                still;
  logic                                count_ok;
  logic                                settled;
  logic                                steady;
  logic [11:0]                         run_limit;
  logic [CONTROL_WIDTH-1:0]            window_mean;
  logic                                lost;

  reset_synchroniser reset_sync (.clk, .rst_n, .synced_n(reset_n));

  pll_registers #(
    .COARSE_RESET(COARSE_RESET),
    .FINE_RESET(FINE_RESET),
    .ENABLE_RESET(ENABLE_RESET),
    .MODE_RESET(MODE_RESET),
    .RESTART_RESET(RESTART_RESET),
    .GEAR_RESET(GEAR_RESET),
    .HOLD_RESET(HOLD_RESET),
    .DWELL_RESET_VALUE(DWELL_RESET_VALUE),
    .BIAS_RESET(BIAS_RESET),
    .STATE_CHECK_RESET(STATE_CHECK_RESET),
    .K_FINE_RESET(K_FINE_RESET),
    .GAINS_RESET(GAINS_RESET)
  ) registers (
    .clk, .rst_n(reset_n), .addr, .wdata, .we, .rdata,
    .enable, .mode, .auto_relock, .output_enable, .output_select, .warm_restart, .warm_measure,
    .bias_code, .bias_margin, .manual_coarse, .manual_fine, .manual_gear, .manual_hold,
    .dwell, .sign_bound, .state_check, .run_limit, .k_fine_set, .gains_hz,
    .status_state(state),
    .status_lock(lock),
    .loss_event(lost),
    .status_causes(causes),
    .status_gear(gear),
    .status_bias(bias),
    .status_out_enable(out_enable),
    .status_out_select(out_select),
    .status_recentring(recentring),
    .status_coarse(8'(coarse)),
    .status_fine(fine_code),
    .status_k_fine(k_fine),
    .status_integrator(integrator),
    .status_search_code(8'(search_code)),
    .status_search_count(search_count),
    .status_recentres(recentres),
    .status_gains(gains)
  );

  state_counter counter (.clk, .rst_n(reset_n), .divider_state, .step);

  pll_sequencer #(
    .CODE_BITS(COARSE_WIDTH),
    .COARSE_RESET(COARSE_RESET_CODE),
    .FINE_RESET(FINE_RESET_CODE),
    .K_FINE_RESET(K_FINE_RESET),
    .RATIO_RESET(RATIO_RESET),
    .WARM_RESET(ENABLE_RESET && MODE_RESET == MODE_WARM),
    .GEAR_RESET(GEAR_RESET),
    .HOLD_RESET(HOLD_RESET),
    .RESTART_RESET(RESTART_RESET),
    .DWELL_RESET_VALUE(DWELL_RESET_VALUE),
    .BIAS_RESET(BIAS_RESET),
    .GAINS_RESET(GAINS_RESET)
  ) sequencer (
    .clk, .rst_n(reset_n),
    .enable, .mode, .auto_relock, .warm_restart, .warm_measure, .bias_code, .bias_margin,
    .manual_coarse, .manual_fine, .manual_gear, .manual_hold, .dwell, .k_fine_set, .gains_hz,
    .early, .step, .integrator, .raise_coarse, .lower_coarse,
    .window_end, .balanced, .settled, .steady, .window_mean, .lock, .lost,
    .coarse, .bias, .restart,
    .closed, .open_code, .filter_load, .filter_value, .kp, .ki, .integral_enable,
    .recentre_enable, .can_raise, .can_lower, .raise_threshold, .lower_threshold,
    .raise_ratio, .lower_ratio, .window_clear, .tracking, .output_allowed,
    .state, .gear_now(gear), .recentring, .causes, .k_fine, .gains, .search_code, .search_count, .recentres
  );

  // Filter, modulate and decode
  bang_bang_filter #(
    .INTEGRATOR_RESET(CONTROL_WIDTH'(FINE_RESET_CODE) << FRACTION_BITS)
  ) filter (
    .clk, .rst_n(reset_n),
    .load(filter_load),
    .load_value(filter_value),
    .run(closed),
    .early, .kp, .ki, .integral_enable,
    .recentre_enable, .can_raise, .can_lower,
    .raise_threshold, .lower_threshold, .raise_ratio, .lower_ratio,
    .integrator, .control,
    .raise_coarse, .lower_coarse
  );

  assign modulator_level = control[CONTROL_WIDTH-1:FRACTION_BITS-MODULATOR_BITS];

  fine_modulator modulator (
    .clk, .rst_n(reset_n),
    .run(closed),
    .level(modulator_level),
    .code(modulator_code)
  );

  assign next_code = closed ? modulator_code : open_code;

  thermometer_decoder decoder (
    .code(next_code),
    .units(next_fine)
  );

  window_monitor monitor (
    .clk, .rst_n(reset_n),
    .clear(window_clear),
    .early, .control, .integrator, .step, .sign_bound,
    .window_end, .balanced, .still, .count_ok, .settled, .steady,
    .mean(window_mean)
  );

  lock_detector lock_check (
    .clk, .rst_n(reset_n),
    .tracking, .window_end, .balanced, .still, .count_ok, .state_check, .early, .run_limit,
    .step, .integrator,
    .lock, .lost
  );

  output_select output_sequence (
    .clk, .rst_n(reset_n),
    .enable_request(output_enable && output_allowed),
    .select_request(output_select),
    .out_enable, .out_select
  );

  // Register the fine code
  // This register and the sequencer's coarse register drive the banks, so the
  // codes reach them one cycle after the retimed detector bit, which is
  // LATENCY_CYCLES. A longer latency would need a pipeline on both codes.
  if (LATENCY_CYCLES != 1) begin : latency_check
    $error("pll_logic has one register from the detector bit to the banks");
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      fine_code <= FINE_RESET_CODE;
      fine <= FINE_RESET_UNITS;
    end else begin
      fine_code <= next_code;
      fine <= next_fine;
    end
  end

endmodule
