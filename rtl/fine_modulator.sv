`timescale 1ns/1ps

// Fine code sigma-delta modulator
module fine_modulator
  import pll_logic_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [14:0] level,
  output logic [6:0]  code
);

  logic [7:0]  residue;
  logic [7:0]  residue_next;
  logic [15:0] sum;
  logic [7:0]  sum_integer;
  logic [7:0]  sum_fraction;

  // Add the carried error and split off the integer code
  assign sum = {1'b0, level} + {8'd0, residue};
  assign sum_integer = sum[15:8];
  assign sum_fraction = sum[7:0];

  // Hold code 64 with the residue pinned above the top rail, so the code
  // saturates instead of wrapping.
  always_comb begin
    if (sum_integer > 8'(FINE_UNITS)) begin
      code = 7'(FINE_UNITS);
      residue_next = 8'hff;
    end else begin
      code = 7'(sum_integer);
      residue_next = sum_fraction;
    end
  end

  // Carry the error
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      residue <= '0;
    else if (!run)
      residue <= '0;
    else
      residue <= residue_next;
  end

endmodule
