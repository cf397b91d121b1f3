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

  // The window slides by a quarter of its length, so a decision can come
  // every PART cycles on the last WINDOW cycles
  localparam int PARTS = 4;
  localparam int PART = WINDOW / PARTS;
  localparam int PART_BITS = $clog2(PART);
  localparam int WINDOW_BITS = $clog2(WINDOW);
  localparam int SUM_WIDTH = CONTROL_WIDTH + WINDOW_BITS;

  logic [PART_BITS-1:0]     cycle;
  logic [2:0]               parts_seen;

  // This part, and the last three parts with the oldest first
  logic signed [7:0]        balance;
  logic signed [10:0]       drift;
  logic [SUM_WIDTH-1:0]     sum;
  logic [6:0]               mark;
  logic signed [7:0]        past_balance [PARTS-1];
  logic signed [10:0]       past_drift [PARTS-1];
  logic [SUM_WIDTH-1:0]     past_sum [PARTS-1];
  logic [6:0]               past_mark [PARTS-1];
  logic [CONTROL_WIDTH-1:0] past_mean [PARTS];

  logic signed [7:0]        balance_next;
  logic signed [10:0]       drift_next;
  logic [SUM_WIDTH-1:0]     sum_next;
  logic signed [7:0]        window_balance;
  logic signed [7:0]        first_half;
  logic signed [7:0]        second_half;
  logic signed [10:0]       window_drift;
  logic [CONTROL_WIDTH-1:0] window_mean;
  logic [CONTROL_WIDTH-1:0] mean_change;
  logic [6:0]               level;
  logic [6:0]               level_change;

  function automatic logic signed [10:0] magnitude(input logic signed [10:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // Accumulate this cycle, and add the past parts for the whole window
  assign balance_next = balance + (early ? 8'sd1 : -8'sd1);
  assign drift_next = drift + 11'(step);
  assign sum_next = sum + SUM_WIDTH'(control);
  assign first_half = past_balance[0] + past_balance[1];
  assign second_half = past_balance[2] + balance_next;
  assign window_balance = first_half + second_half;
  assign window_drift = past_drift[0] + past_drift[1] + past_drift[2] + drift_next;
  assign window_mean = CONTROL_WIDTH'((past_sum[0] + past_sum[1] + past_sum[2] + sum_next) >> WINDOW_BITS);
  assign mean_change = (window_mean > past_mean[0]) ? window_mean - past_mean[0] : past_mean[0] - window_mean;
  assign level = integrator[CONTROL_WIDTH-1:FRACTION_BITS];
  assign level_change = (level > past_mark[0]) ? level - past_mark[0] : past_mark[0] - level;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      parts_seen <= '0;
      balance <= '0;
      drift <= '0;
      sum <= '0;
      mark <= '0;
      for (int i = 0; i < PARTS - 1; i++) begin
        past_balance[i] <= '0;
        past_drift[i] <= '0;
        past_sum[i] <= '0;
        past_mark[i] <= '0;
      end
      for (int i = 0; i < PARTS; i++)
        past_mean[i] <= '0;
      window_end <= 1'b0;
      balanced <= 1'b0;
      still <= 1'b0;
      count_ok <= 1'b0;
      settled <= 1'b0;
      steady <= 1'b0;
      mean <= '0;
    end else if (clear) begin
      cycle <= '0;
      parts_seen <= '0;
      balance <= '0;
      drift <= '0;
      sum <= '0;
      mark <= level;
      window_end <= 1'b0;
    end else if (cycle == PART_BITS'(PART - 1)) begin
      // Judge the last four parts once they exist
      window_end <= (parts_seen >= 3'(PARTS - 1));
      balanced <= magnitude(11'(window_balance)) <= 11'(sign_bound);
      still <= level_change <= 7'd1;
      count_ok <= magnitude(window_drift) <= 11'sd1;
      mean <= window_mean;

      // Compare the mean with the window before it, which shares no cycle
      settled <= (parts_seen == 3'(2 * PARTS - 1))
                 && (mean_change <= (CONTROL_WIDTH'(1) << FRACTION_BITS));

      // A window whose phase slewed through zero can balance as a whole,
      // but not in each half, and its mean is then no frequency
      steady <= magnitude(11'(first_half)) <= 11'(sign_bound)
                && magnitude(11'(second_half)) <= 11'(sign_bound);

      for (int i = 0; i < PARTS - 2; i++) begin
        past_balance[i] <= past_balance[i + 1];
        past_drift[i] <= past_drift[i + 1];
        past_sum[i] <= past_sum[i + 1];
        past_mark[i] <= past_mark[i + 1];
      end
      past_balance[PARTS - 2] <= balance_next;
      past_drift[PARTS - 2] <= drift_next;
      past_sum[PARTS - 2] <= sum_next;
      past_mark[PARTS - 2] <= mark;
      for (int i = 0; i < PARTS - 1; i++)
        past_mean[i] <= past_mean[i + 1];
      past_mean[PARTS - 1] <= window_mean;
      mark <= level;
      balance <= '0;
      drift <= '0;
      sum <= '0;
      if (parts_seen != 3'(2 * PARTS - 1))
        parts_seen <= parts_seen + 3'd1;
      cycle <= '0;
    end else begin
      window_end <= 1'b0;
      balance <= balance_next;
      drift <= drift_next;
      sum <= sum_next;
      cycle <= cycle + 1'b1;
    end
  end

endmodule
