`timescale 1ns/1ps

// Bang-bang loop filter
module bang_bang_filter
  import pll_logic_pkg::*;
#(
  parameter logic [CONTROL_WIDTH-1:0] INTEGRATOR_RESET = '0
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     load,
  input  logic [CONTROL_WIDTH-1:0] load_value,
  input  logic                     run,
  input  logic                     early,
  input  logic [GAIN_WIDTH-1:0]    kp,
  input  logic [GAIN_WIDTH-1:0]    ki,
  input  logic                     integral_enable,
  input  logic                     recentre_enable,
  input  logic                     can_raise,
  input  logic                     can_lower,
  input  logic [CONTROL_WIDTH-1:0] raise_threshold,
  input  logic [CONTROL_WIDTH-1:0] lower_threshold,
  input  logic [CONTROL_WIDTH-1:0] raise_ratio,
  input  logic [CONTROL_WIDTH-1:0] lower_ratio,
  output logic [CONTROL_WIDTH-1:0] integrator,
  output logic [CONTROL_WIDTH-1:0] control,
  output logic                     raise_coarse,
  output logic                     lower_coarse
);

  localparam int SUM_WIDTH = GAIN_WIDTH + 2;
  localparam logic signed [SUM_WIDTH-1:0] FULL = SUM_WIDTH'(CONTROL_FULL);

  logic signed [SUM_WIDTH-1:0] proportional_step;
  logic signed [SUM_WIDTH-1:0] integral_step;
  logic [CONTROL_WIDTH-1:0]    stepped;
  logic [CONTROL_WIDTH-1:0]    integrator_next;

  function automatic logic [CONTROL_WIDTH-1:0] clamp(input logic signed [SUM_WIDTH-1:0] value);
    if (value < 0)
      return '0;
    else if (value > FULL)
      return CONTROL_FULL;
    else
      return CONTROL_WIDTH'(value);
  endfunction

  function automatic logic signed [SUM_WIDTH-1:0] widen(input logic [CONTROL_WIDTH-1:0] value);
    return $signed({{(SUM_WIDTH-CONTROL_WIDTH){1'b0}}, value});
  endfunction

  // Sign the gain steps
  // An early divided clock means a fast DCO, and a larger fine code lowers the
  // frequency, so early raises the control word. The selects are written as
  // conditional operators so that an unknown detector bit gives unknown codes
  // instead of passing for early.
  assign proportional_step = early ? $signed({2'b00, kp}) : -$signed({2'b00, kp});
  assign integral_step = !integral_enable ? '0 : (early ? $signed({2'b00, ki}) : -$signed({2'b00, ki}));

  // Step the integrator, re-centre it, and add the proportional step
  // A re-centring moves the integrator by the coarse step's ratio in the same
  // cycle as the coarse code, so the two banks change together.
  always_comb begin
    stepped = clamp(widen(integrator) + integral_step);
    raise_coarse = recentre_enable && can_raise && (stepped > raise_threshold);
    lower_coarse = recentre_enable && can_lower && !raise_coarse && (stepped < lower_threshold);
    if (raise_coarse)
      integrator_next = clamp(widen(stepped) - widen(raise_ratio));
    else if (lower_coarse)
      integrator_next = clamp(widen(stepped) + widen(lower_ratio));
    else
      integrator_next = stepped;
    control = clamp(widen(integrator_next) + proportional_step);
  end

  // Hold the integrator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= INTEGRATOR_RESET;
    else if (load)
      integrator <= load_value;
    else if (run)
      integrator <= integrator_next;
  end

endmodule
