`timescale 1ns/1ps

// Gain scaler, Hz to fine LSB
module gain_scaler
  import pll_logic_pkg::*;
#(
  parameter logic [K_FINE_WIDTH-1:0] K_FINE_RESET = K_FINE_NOMINAL,
  parameter logic [2*GEARS*GAIN_WIDTH-1:0] GAINS_RESET = '0
) (
  input  logic                                 clk,
  input  logic                                 rst_n,
  input  logic                                 start,
  input  logic [K_FINE_WIDTH-1:0]              k_fine,
  input  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]   gains_hz,
  output logic [2*GEARS-1:0][GAIN_WIDTH-1:0]   gains,
  output logic [GAIN_WIDTH-1:0]                per_count,
  output logic                                 busy
);

  localparam int DIVIDER_WIDTH = RECIPROCAL_SHIFT + 8;
  localparam logic [31:0] INVERSE_RESET = reciprocal(K_FINE_RESET);
  localparam logic [GAIN_WIDTH-1:0] COUNT_HZ = GAIN_WIDTH'(STATE_COUNT_HZ / FINAL_WINDOW);

  logic [DIVIDER_WIDTH-1:0] quotient;
  logic                     dividing;
  logic                     divided;
  logic [31:0]              inverse;
  logic [3:0]               entry;
  logic                     filling;
  logic [GAIN_WIDTH-1:0]    scaled;
  logic [DIVIDER_WIDTH-1:0] dividend;
  logic [DIVIDER_WIDTH-1:0] divisor;

  assign dividend = DIVIDER_WIDTH'(1) << RECIPROCAL_SHIFT;
  assign divisor = DIVIDER_WIDTH'(k_fine_bounded(k_fine));

  sequential_divider #(.WIDTH(DIVIDER_WIDTH)) divider (
    .clk, .rst_n, .start,
    .dividend,
    .divisor,
    .quotient,
    .busy(dividing),
    .done(divided)
  );

  assign busy = start || dividing || divided || filling;

  // One product a cycle, the gains first and then the count step
  assign scaled = scale_gain((entry == 4'(2 * GEARS)) ? COUNT_HZ : gains_hz[entry[2:0]], inverse);

  // Fill the table one gain a cycle from the reciprocal
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inverse <= INVERSE_RESET;
      entry <= '0;
      filling <= 1'b0;
      for (int i = 0; i < 2 * GEARS; i++)
        gains[i] <= scale_gain(GAINS_RESET[i*GAIN_WIDTH +: GAIN_WIDTH], INVERSE_RESET);
      per_count <= scale_gain(COUNT_HZ, INVERSE_RESET);
    end else if (divided) begin
      inverse <= quotient[31:0];
      entry <= '0;
      filling <= 1'b1;
    end else if (filling) begin
      if (entry == 4'(2 * GEARS)) begin
        per_count <= scaled;
        filling <= 1'b0;
      end else begin
        gains[entry] <= scaled;
        entry <= entry + 4'd1;
      end
    end
  end

endmodule
