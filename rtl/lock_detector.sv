`timescale 1ns/1ps

// Lock and loss-of-lock detector
module lock_detector
  import pll_logic_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     tracking,
  input  logic                     window_end,
  input  logic                     balanced,
  input  logic                     still,
  input  logic                     count_ok,
  input  logic                     state_check,
  input  logic                     early,
  input  logic [11:0]              run_limit,
  input  logic signed [4:0]        step,
  input  logic [CONTROL_WIDTH-1:0] integrator,
  output logic                     lock,
  output logic                     lost
);

  localparam int RAIL_BITS = $clog2(WINDOW) + 1;

  logic signed [11:0]     slip;
  logic signed [11:0]     slip_next;
  logic [RAIL_BITS-1:0]   rail_cycles;
  logic                   at_rail;
  logic                   slipped;
  logic                   railed;
  logic [11:0]            run_length;
  logic                   last_early;
  logic                   stuck;

  // Count state moves since lock against 16 a cycle
  // The sum is kept from the moment of lock, so a slow slip that a single
  // window would round away still adds up to two counts.
  always_comb begin
    slip_next = slip + 12'(step);
    if (slip_next > 12'sd1000)
      slip_next = 12'sd1000;
    else if (slip_next < -12'sd1000)
      slip_next = -12'sd1000;
    slipped = state_check && ((slip_next >= 12'sd2) || (slip_next <= -12'sd2));
  end

  // Count equal signs in a row
  // A stopped divider holds the state still, which reads as lock, so a dead
  // DCO shows only as a detector that never reverses.
  assign stuck = (early == last_early) && (run_length >= run_limit - 12'd1);

  // Watch the integrator for a whole window at a rail
  assign at_rail = (integrator == '0) || (integrator == CONTROL_FULL);
  assign railed = at_rail && (rail_cycles == RAIL_BITS'(WINDOW - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lost <= 1'b0;
      slip <= '0;
      rail_cycles <= '0;
      run_length <= '0;
      last_early <= 1'b0;
    end else if (!tracking) begin
      lock <= 1'b0;
      lost <= 1'b0;
      slip <= '0;
      rail_cycles <= '0;
      run_length <= '0;
      last_early <= early;
    end else begin
      lost <= 1'b0;
      rail_cycles <= at_rail ? (railed ? '0 : rail_cycles + 1'b1) : '0;
      last_early <= early;
      run_length <= (early != last_early || stuck) ? 12'd1 : run_length + 12'd1;

      if (railed || (lock && (slipped || stuck))) begin
        lock <= 1'b0;
        lost <= 1'b1;
        slip <= '0;
      end else if (lock) begin
        slip <= slip_next;
      end else if (window_end && balanced && still && (count_ok || !state_check)) begin
        lock <= 1'b1;
        slip <= '0;
      end
    end
  end

endmodule
