`timescale 1ns/1ps

// Loop window monitor
module window_monitor
  import pll_logic_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     clear,
  input  logic                     early,
  input  logic [CONTROL_WIDTH-1:0] control,
  input  logic [CONTROL_WIDTH-1:0] integrator,
  input  logic signed [4:0]        step,
  input  logic [6:0]               sign_bound,
  output logic                     window_end,
  output logic                     balanced,
  output logic                     still,
  output logic                     count_ok,
  output logic                     settled,
  output logic                     steady,
  output logic [CONTROL_WIDTH-1:0] mean
);

  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int SUM_WIDTH = CONTROL_WIDTH + WINDOW_BITS;

  logic [WINDOW_BITS-1:0]   cycle;
  logic signed [7:0]        balance;
  logic signed [7:0]        balance_next;
  logic signed [10:0]       drift;
  logic signed [10:0]       drift_next;
  logic [SUM_WIDTH-1:0]     sum;
  logic [SUM_WIDTH-1:0]     sum_next;
  logic [6:0]               start_level;
  logic [6:0]               level;
  logic [6:0]               level_change;
  logic [CONTROL_WIDTH-1:0] mean_next;
  logic [CONTROL_WIDTH-1:0] mean_change;
  logic                     mean_valid;
  logic signed [7:0]        first_half;
  logic signed [7:0]        second_half;
  logic signed [7:0]        half_bound;

  // Accumulate this cycle
  assign balance_next = balance + (early ? 8'sd1 : -8'sd1);
  assign drift_next = drift + 11'(step);
  assign sum_next = sum + SUM_WIDTH'(control);
  assign level = integrator[CONTROL_WIDTH-1:FRACTION_BITS];
  assign level_change = (level > start_level) ? level - start_level : start_level - level;
  assign mean_next = CONTROL_WIDTH'(sum_next >> WINDOW_BITS);
  assign second_half = balance_next - first_half;
  assign half_bound = $signed({2'b00, sign_bound[6:1]});
  assign mean_change = (mean_next > mean) ? mean_next - mean : mean - mean_next;

  // Close the window every WINDOW cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      balance <= '0;
      drift <= '0;
      sum <= '0;
      start_level <= '0;
      window_end <= 1'b0;
      balanced <= 1'b0;
      still <= 1'b0;
      count_ok <= 1'b0;
      settled <= 1'b0;
      steady <= 1'b0;
      first_half <= '0;
      mean <= '0;
      mean_valid <= 1'b0;
    end else if (clear) begin
      cycle <= '0;
      balance <= '0;
      drift <= '0;
      sum <= '0;
      start_level <= level;
      window_end <= 1'b0;
      mean_valid <= 1'b0;
    end else begin
      window_end <= (cycle == WINDOW_BITS'(WINDOW - 1));
      if (cycle == WINDOW_BITS'(WINDOW - 1)) begin
        balanced <= ((balance_next < 0) ? -balance_next : balance_next) <= $signed({1'b0, sign_bound});
        settled <= mean_valid && (mean_change <= (CONTROL_WIDTH'(1) << FRACTION_BITS));

        // A window whose phase slewed through zero can balance as a whole,
        // but not in each half, and its mean is then no frequency
        steady <= ((first_half < 0) ? -first_half : first_half) <= half_bound
                  && ((second_half < 0) ? -second_half : second_half) <= half_bound;
        mean_valid <= 1'b1;
        still <= level_change <= 7'd1;
        count_ok <= (drift_next >= -11'sd1) && (drift_next <= 11'sd1);
        mean <= mean_next;
        balance <= '0;
        drift <= '0;
        sum <= '0;
        start_level <= level;
      end else begin
        if (cycle == WINDOW_BITS'(WINDOW / 2 - 1))
          first_half <= balance_next;
        balance <= balance_next;
        drift <= drift_next;
        sum <= sum_next;
      end
      cycle <= cycle + 1'b1;
    end
  end

endmodule
