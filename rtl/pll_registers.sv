`timescale 1ns/1ps

// PLL register block
module pll_registers
  import pll_logic_pkg::*;
#(
  parameter logic [7:0] COARSE_RESET = MANUAL_COARSE_RESET,
  parameter logic [6:0] FINE_RESET = MANUAL_FINE_RESET,
  parameter logic       ENABLE_RESET = 1'b0,
  parameter logic [1:0] MODE_RESET = MODE_AUTOMATIC,
  parameter logic       RESTART_ON_START_RESET = 1'b0,
  parameter logic [1:0] GEAR_RESET = 2'd0,
  parameter logic       HOLD_RESET = 1'b0
) (
  input  logic                                clk,
  input  logic                                rst_n,

  input  logic [ADDRESS_WIDTH-1:0]            addr,
  input  logic [DATA_WIDTH-1:0]               wdata,
  input  logic                                we,
  output logic [DATA_WIDTH-1:0]               rdata,

  output logic                                enable,
  output logic [1:0]                          mode,
  output logic                                auto_relock,
  output logic                                output_enable,
  output logic                                output_select,
  output logic                                restart_on_start,
  output logic [3:0]                          bias_code,
  output logic [3:0]                          bias_margin,
  output logic [7:0]                          manual_coarse,
  output logic [6:0]                          manual_fine,
  output logic [1:0]                          manual_gear,
  output logic                                manual_hold,
  output logic [15:0]                         dwell,
  output logic [6:0]                          sign_bound,
  output logic [11:0]                         run_limit,
  output logic [GEARS-1:0][GAIN_WIDTH-1:0]    kp,
  output logic [GEARS-1:0][GAIN_WIDTH-1:0]    ki,

  input  logic [3:0]                          status_state,
  input  logic                                status_lock,
  input  logic                                loss_event,
  input  logic [4:0]                          status_calibration,
  input  logic [1:0]                          status_gear,
  input  logic [3:0]                          status_bias,
  input  logic [7:0]                          status_coarse,
  input  logic [6:0]                          status_fine,
  input  logic [19:0]                         status_k_fine,
  input  logic [CONTROL_WIDTH-1:0]            status_integrator
);

  logic loss_of_lock;
  logic write_status;

  assign write_status = we && (addr == ADDR_STATUS);

  // Write the control registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= ENABLE_RESET;
      mode <= MODE_RESET;
      auto_relock <= 1'b0;
      output_enable <= 1'b0;
      output_select <= 1'b0;
      restart_on_start <= RESTART_ON_START_RESET;
      bias_code <= BIAS_CODE_RESET;
      bias_margin <= BIAS_MARGIN_RESET;
      manual_coarse <= COARSE_RESET;
      manual_fine <= FINE_RESET;
      manual_gear <= GEAR_RESET;
      manual_hold <= HOLD_RESET;
      dwell <= DWELL_RESET;
      sign_bound <= SIGN_BOUND_RESET;
      run_limit <= RUN_LIMIT_RESET;
      kp <= {KP_RESET_3, KP_RESET_2, KP_RESET_1, KP_RESET_0};
      ki <= {KI_RESET_3, KI_RESET_2, KI_RESET_1, KI_RESET_0};
    end else if (we) begin
      case (addr)
        ADDR_CTRL: begin
          enable <= wdata[0];
          mode <= wdata[2:1];
          auto_relock <= wdata[3];
          output_enable <= wdata[4];
          output_select <= wdata[5];
          restart_on_start <= wdata[6];
        end
        ADDR_BIAS: begin
          bias_code <= wdata[3:0];
          bias_margin <= wdata[7:4];
        end
        ADDR_MANUAL: begin
          manual_coarse <= wdata[7:0];
          manual_fine <= wdata[14:8];
          manual_gear <= wdata[17:16];
          manual_hold <= wdata[20];
        end
        ADDR_DWELL: dwell <= wdata[15:0];
        ADDR_LOCKDET: begin
          sign_bound <= wdata[6:0];
          run_limit <= wdata[27:16];
        end
        default: begin
          for (int gear = 0; gear < GEARS; gear++) begin
            if (addr == ADDR_GEARS + ADDRESS_WIDTH'(2 * gear))
              kp[gear] <= wdata[GAIN_WIDTH-1:0];
            if (addr == ADDR_GEARS + ADDRESS_WIDTH'(2 * gear + 1))
              ki[gear] <= wdata[GAIN_WIDTH-1:0];
          end
        end
      endcase
    end
  end

  // Hold loss of lock until 1 is written
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      loss_of_lock <= 1'b0;
    else if (loss_event)
      loss_of_lock <= 1'b1;
    else if (write_status && wdata[5])
      loss_of_lock <= 1'b0;
  end

  // Read back
  always_comb begin
    rdata = '0;
    case (addr)
      ADDR_CTRL: rdata[6:0] = {restart_on_start, output_select, output_enable, auto_relock, mode, enable};
      ADDR_BIAS: rdata[7:0] = {bias_margin, bias_code};
      ADDR_MANUAL: begin
        rdata[7:0] = manual_coarse;
        rdata[14:8] = manual_fine;
        rdata[17:16] = manual_gear;
        rdata[20] = manual_hold;
      end
      ADDR_DWELL: rdata[15:0] = dwell;
      ADDR_LOCKDET: begin
        rdata[6:0] = sign_bound;
        rdata[27:16] = run_limit;
      end
      ADDR_STATUS: begin
        rdata[3:0] = status_state;
        rdata[4] = status_lock;
        rdata[5] = loss_of_lock;
        rdata[10:6] = status_calibration;
        rdata[13:12] = status_gear;
        rdata[19:16] = status_bias;
      end
      ADDR_CODES: begin
        rdata[7:0] = status_coarse;
        rdata[14:8] = status_fine;
      end
      ADDR_KFINE: rdata[19:0] = status_k_fine;
      ADDR_INTEGRATOR: rdata[CONTROL_WIDTH-1:0] = status_integrator;
      default: begin
        for (int gear = 0; gear < GEARS; gear++) begin
          if (addr == ADDR_GEARS + ADDRESS_WIDTH'(2 * gear))
            rdata[GAIN_WIDTH-1:0] = kp[gear];
          if (addr == ADDR_GEARS + ADDRESS_WIDTH'(2 * gear + 1))
            rdata[GAIN_WIDTH-1:0] = ki[gear];
        end
      end
    endcase
  end

endmodule
