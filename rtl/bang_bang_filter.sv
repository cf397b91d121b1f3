`timescale 1ns/1ps

// Bang-bang loop filter
module bang_bang_filter
  import pll_logic_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     load,
  input  logic [CONTROL_WIDTH-1:0] load_value,
  input  logic                     run,
  input  logic                     early,
  input  logic [GAIN_WIDTH-1:0]    kp,
  input  logic [GAIN_WIDTH-1:0]    ki,
  output logic [CONTROL_WIDTH-1:0] integrator,
  output logic [CONTROL_WIDTH-1:0] control,
  output logic                     at_rail
);

  localparam int SUM_WIDTH = GAIN_WIDTH + 2;
  localparam logic signed [SUM_WIDTH-1:0] FULL = SUM_WIDTH'(CONTROL_FULL);

  logic signed [SUM_WIDTH-1:0] proportional_step;
  logic signed [SUM_WIDTH-1:0] integral_step;
  logic [CONTROL_WIDTH-1:0]    integrator_next;

  function automatic logic [CONTROL_WIDTH-1:0] clamp(input logic signed [SUM_WIDTH-1:0] value);
    if (value < 0)
      return '0;
    else if (value > FULL)
      return CONTROL_FULL;
    else
      return CONTROL_WIDTH'(value);
  endfunction

  // Sign the gain steps
  // An early divided clock means a fast DCO. A larger fine code lowers the
  // frequency, so early must raise the control word.
  always_comb begin
    proportional_step = $signed({2'b00, kp});
    integral_step = $signed({2'b00, ki});
    if (!early) begin
      proportional_step = -proportional_step;
      integral_step = -integral_step;
    end
  end

  // Step the integrator and the control word within the fine range
  always_comb begin
    integrator_next = clamp($signed({{(SUM_WIDTH-CONTROL_WIDTH){1'b0}}, integrator}) + integral_step);
    control = clamp($signed({{(SUM_WIDTH-CONTROL_WIDTH){1'b0}}, integrator_next}) + proportional_step);
    at_rail = (control == '0) || (control == CONTROL_FULL);
  end

  // Hold the integrator
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= '0;
    else if (load)
      integrator <= load_value;
    else if (run)
      integrator <= integrator_next;
  end

endmodule
