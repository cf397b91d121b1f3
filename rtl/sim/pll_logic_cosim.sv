`timescale 1ns/1ps

// PLL logic wrapper for d_cosim
module pll_logic_cosim
  import pll_logic_pkg::*;
#(
  parameter int COARSE_WIDTH = COARSE_BITS,
  parameter int PRESET_COARSE = 64,
  parameter int PRESET_FINE = 32,
  parameter int PRESET_GEAR = 0,
  parameter int PRESET_HOLD = 0,
  parameter int PRESET_RESTART = 0,
  parameter int PRELOAD = 0,
  parameter int PRESET_BIAS = BIAS_CODE_RESET,
  parameter int DWELL = 64,
  parameter int K_FINE = 125000,
  parameter int RATIO = 5120,
  parameter int KP0 = KP_HZ_RESET_0,
  parameter int KI0 = KI_HZ_RESET_0,
  parameter int KP1 = KP_HZ_RESET_1,
  parameter int KI1 = KI_HZ_RESET_1,
  parameter int KP2 = KP_HZ_RESET_2,
  parameter int KI2 = KI_HZ_RESET_2,
  parameter int KP3 = KP_HZ_RESET_3,
  parameter int KI3 = KI_HZ_RESET_3
) (
  input  logic [10:0]             in_vector,
  output logic [COARSE_WIDTH-1:0] out_coarse,
  output logic [31:0]             out_fine_upper,
  output logic [31:0]             out_fine_lower,
  output logic [5:0]              out_bias_flags
);

  localparam int WRITES = 11;

  logic                     clk;
  logic                     rst_n;
  logic                     early;
  logic [7:0]               divider_state;
  logic [3:0]               step;
  logic [ADDRESS_WIDTH-1:0] addr;
  logic [DATA_WIDTH-1:0]    wdata;
  logic                     we;
  logic [DATA_WIDTH-1:0]    rdata;
  logic [COARSE_WIDTH-1:0]  coarse;
  logic [FINE_UNITS-1:0]    fine;
  logic [3:0]               bias;
  logic                     restart;
  logic                     lock;
  logic                     out_enable;
  logic                     out_select;
  logic                     writer_n;

  // Split the input vector
  // ngspice's Icarus shim passes at most 32 bits a port, so the outputs are
  // split into ports that the deck lists in order, most significant bit first.
  assign {clk, rst_n, early, divider_state} = in_vector;
  assign out_coarse = coarse;
  assign {out_fine_upper, out_fine_lower} = fine;
  assign out_bias_flags = {bias, restart, lock};

  // Write the preset registers after reset
  always_comb begin
    addr = '0;
    wdata = '0;
    case (step)
      4'd0: begin addr = ADDR_GEARS + 5'd0; wdata = DATA_WIDTH'(KP0); end
      4'd1: begin addr = ADDR_GEARS + 5'd1; wdata = DATA_WIDTH'(KI0); end
      4'd2: begin addr = ADDR_GEARS + 5'd2; wdata = DATA_WIDTH'(KP1); end
      4'd3: begin addr = ADDR_GEARS + 5'd3; wdata = DATA_WIDTH'(KI1); end
      4'd4: begin addr = ADDR_GEARS + 5'd4; wdata = DATA_WIDTH'(KP2); end
      4'd5: begin addr = ADDR_GEARS + 5'd5; wdata = DATA_WIDTH'(KI2); end
      4'd6: begin addr = ADDR_GEARS + 5'd6; wdata = DATA_WIDTH'(KP3); end
      4'd7: begin addr = ADDR_GEARS + 5'd7; wdata = DATA_WIDTH'(KI3); end
      4'd8: begin addr = ADDR_DWELL; wdata = DATA_WIDTH'(DWELL); end
      4'd9: begin
        addr = ADDR_MANUAL;
        wdata[7:0] = 8'(PRESET_COARSE);
        wdata[14:8] = 7'(PRESET_FINE);
        wdata[17:16] = 2'(PRESET_GEAR);
        wdata[20] = (PRESET_HOLD != 0);
      end
      4'd10: begin
        addr = ADDR_CTRL;
        wdata[0] = 1'b1;
        wdata[2:1] = MODE_WARM;
        wdata[6] = (PRESET_RESTART != 0);
      end
      default: ;
    endcase
  end

  // Preload the warm start as reset values instead of bus writes, so that a
  // transistor run leaves reset with the loop closed.
  assign we = (PRELOAD == 0) && writer_n && (step < 4'(WRITES));

  reset_synchroniser writer_reset (.clk, .rst_n, .synced_n(writer_n));

  always_ff @(posedge clk or negedge writer_n) begin
    if (!writer_n)
      step <= '0;
    else if (we)
      step <= step + 4'd1;
  end

  // Reset to the preset codes, gains and fine step, so that the banks hold
  // them until the loop closes and the bus writes change nothing but MANUAL
  // and CTRL
  pll_logic #(
    .COARSE_WIDTH(COARSE_WIDTH),
    .COARSE_RESET(8'(PRESET_COARSE)),
    .FINE_RESET(7'(PRESET_FINE)),
    .ENABLE_RESET(PRELOAD != 0),
    .MODE_RESET(PRELOAD != 0 ? MODE_WARM : MODE_AUTOMATIC),
    .RESTART_RESET(PRELOAD != 0 && PRESET_RESTART != 0),
    .GEAR_RESET(2'(PRELOAD != 0 ? PRESET_GEAR : 0)),
    .HOLD_RESET(PRELOAD != 0 && PRESET_HOLD != 0),
    .DWELL_RESET_VALUE(16'(DWELL)),
    .BIAS_RESET(4'(PRESET_BIAS)),
    .K_FINE_RESET(K_FINE_WIDTH'(K_FINE)),
    .RATIO_RESET(RATIO_WIDTH'(RATIO)),
    .KP_HZ_0(GAIN_WIDTH'(KP0)),
    .KI_HZ_0(GAIN_WIDTH'(KI0)),
    .KP_HZ_1(GAIN_WIDTH'(KP1)),
    .KI_HZ_1(GAIN_WIDTH'(KI1)),
    .KP_HZ_2(GAIN_WIDTH'(KP2)),
    .KI_HZ_2(GAIN_WIDTH'(KI2)),
    .KP_HZ_3(GAIN_WIDTH'(KP3)),
    .KI_HZ_3(GAIN_WIDTH'(KI3))
  ) logic_core (
    .clk, .rst_n, .early, .divider_state,
    .addr, .wdata, .we, .rdata,
    .coarse, .fine, .bias, .restart, .lock, .out_enable, .out_select
  );

endmodule
