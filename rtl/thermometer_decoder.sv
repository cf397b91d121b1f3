`timescale 1ns/1ps

// Fine bank thermometer decoder
module thermometer_decoder
  import pll_logic_pkg::*;
(
  input  logic [6:0]            code,
  output logic [FINE_UNITS-1:0] units
);

  always_comb begin
    for (int i = 0; i < FINE_UNITS; i++)
      units[i] = (code > 7'(i));
  end

endmodule
