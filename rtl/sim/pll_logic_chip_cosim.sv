`timescale 1ns/1ps

// PLL logic wrapper for d_cosim, with every port as the chip joins it
//
// The logic leaves reset with its register reset values, and the register
// port (addr, wdata, we, rdata) reaches the deck, so the deck writes CTRL and
// reads STATUS itself. The output enable and select go to clk_mux.
module pll_logic_chip_cosim
  import pll_logic_pkg::*;
(
  input  logic [10:0]              in_vector,
  input  logic [ADDRESS_WIDTH:0]   in_bus,
  input  logic [DATA_WIDTH-1:0]    in_wdata,
  output logic [COARSE_BITS-1:0]   out_coarse,
  output logic [31:0]              out_fine_upper,
  output logic [31:0]              out_fine_lower,
  output logic [7:0]               out_bias_flags,
  output logic [DATA_WIDTH-1:0]    out_rdata
);

  logic                     clk;
  logic                     rst_n;
  logic                     early;
  logic [7:0]               divider_state;
  logic [ADDRESS_WIDTH-1:0] addr;
  logic                     we;
  logic [FINE_UNITS-1:0]    fine;
  logic [3:0]               bias;
  logic                     restart;
  logic                     lock;
  logic                     out_enable;
  logic                     out_select;

  // Split the input vectors and join the outputs
  // ngspice's Icarus shim passes at most 32 bits a port, so the deck lists
  // the ports in this order, most significant bit first.
  assign {clk, rst_n, early, divider_state} = in_vector;
  assign {we, addr} = in_bus;
  assign {out_fine_upper, out_fine_lower} = fine;
  assign out_bias_flags = {bias, restart, lock, out_enable, out_select};

  pll_logic logic_core (
    .clk, .rst_n, .early, .divider_state,
    .addr, .wdata(in_wdata), .we, .rdata(out_rdata),
    .coarse(out_coarse), .fine, .bias, .restart, .lock, .out_enable, .out_select
  );

endmodule
