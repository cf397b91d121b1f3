`timescale 1ns/1ps

// Latched divider state decoder
module state_counter
  import pll_logic_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [STATE_BITS-1:0] divider_state,
  output logic signed [4:0]     step
);

  logic [3:0] position;
  logic [3:0] last_position;
  logic       legal;
  logic [3:0] moved;

  // Decode the Johnson state
  // The counter fills from bit 0 and then empties from bit 0, so the state
  // gives its position within the 16 states of one divided cycle.
  logic [3:0] ones;
  logic       emptying;

  assign ones = 4'($countones(divider_state));
  assign emptying = divider_state[STATE_BITS-1];
  assign position = emptying ? 4'(STATES - ones) : ones;
  assign legal = emptying ? (~divider_state == STATE_BITS'((1 << (STATE_BITS - ones)) - 1))
                          : (divider_state == STATE_BITS'((1 << ones) - 1));

  // Take the move since the last sample as a count of 16 plus a signed step
  // A step of -8 to +7 covers 8 to 23 counts a cycle, 2 to 5.9 GHz at the DCO,
  // so the count cannot wrap within the band. An illegal state counts 16.
  assign moved = position - last_position;
  assign step = legal ? $signed({moved[3], moved}) : 5'sd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      last_position <= '0;
    else if (legal)
      last_position <= position;
  end

endmodule
