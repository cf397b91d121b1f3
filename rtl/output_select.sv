`timescale 1ns/1ps

// Output enable and select sequence
module output_select
  import pll_logic_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable_request,
  input  logic select_request,
  output logic out_enable,
  output logic out_select
);

  localparam int GAP_BITS = $clog2(OUTPUT_GAP_CYCLES + 1);

  logic [GAP_BITS-1:0] wait_cycles;

  // Change SEL only with the mux disabled, and let clk_mux retime each
  // change of EN on the running clock before the next step.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      out_enable <= 1'b0;
      out_select <= 1'b0;
      wait_cycles <= '0;
    end else if (wait_cycles != '0) begin
      wait_cycles <= wait_cycles - 1'b1;
    end else if (select_request != out_select) begin
      if (out_enable) begin
        out_enable <= 1'b0;
      end else begin
        out_select <= select_request;
      end
      wait_cycles <= GAP_BITS'(OUTPUT_GAP_CYCLES);
    end else if (enable_request != out_enable) begin
      out_enable <= enable_request;
      wait_cycles <= GAP_BITS'(OUTPUT_GAP_CYCLES);
    end
  end

endmodule
