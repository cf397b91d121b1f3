`timescale 1ns/1ps

// PLL register block
module pll_registers
  import pll_logic_pkg::*;
#(
  parameter logic [7:0]                         COARSE_RESET = MANUAL_COARSE_RESET,
  parameter logic [6:0]                         FINE_RESET = MANUAL_FINE_RESET,
  parameter logic                               ENABLE_RESET = 1'b0,
  parameter logic [1:0]                         MODE_RESET = MODE_AUTOMATIC,
  parameter logic                               RESTART_RESET = 1'b0,
  parameter logic [1:0]                         GEAR_RESET = 2'd0,
  parameter logic                               HOLD_RESET = 1'b0,
  parameter logic [15:0]                        DWELL_RESET_VALUE = DWELL_RESET,
  parameter logic [3:0]                         BIAS_RESET = BIAS_CODE_RESET,
  parameter logic                               STATE_CHECK_RESET = 1'b1,
  parameter logic [K_FINE_WIDTH-1:0]            K_FINE_RESET = K_FINE_NOMINAL,
  parameter logic [2*GEARS*GAIN_WIDTH-1:0] GAINS_RESET = '0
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
  output logic                                warm_restart,
  output logic                                warm_measure,
  output logic [3:0]                          bias_code,
  output logic [3:0]                          bias_margin,
  output logic [7:0]                          manual_coarse,
  output logic [6:0]                          manual_fine,
  output logic [1:0]                          manual_gear,
  output logic                                manual_hold,
  output logic [15:0]                         dwell,
  output logic [6:0]                          sign_bound,
  output logic                                state_check,
  output logic [11:0]                         run_limit,
  output logic [K_FINE_WIDTH-1:0]             k_fine_set,
  output logic [2*GEARS-1:0][GAIN_WIDTH-1:0]  gains_hz,

  input  logic [3:0]                          status_state,
  input  logic                                status_lock,
  input  logic                                loss_event,
  input  logic [CAUSES-1:0]                   status_causes,
  input  logic [1:0]                          status_gear,
  input  logic [3:0]                          status_bias,
  input  logic                                status_out_enable,
  input  logic                                status_out_select,
  input  logic                                status_recentring,
  input  logic [7:0]                          status_coarse,
  input  logic [6:0]                          status_fine,
  input  logic [K_FINE_WIDTH-1:0]             status_k_fine,
  input  logic [CONTROL_WIDTH-1:0]            status_integrator,
  input  logic [7:0]                          status_search_code,
  input  logic signed [COUNT_WIDTH-1:0]       status_search_count,
  input  logic [15:0]                         status_recentres,
  input  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]  status_gains
);

  logic loss_of_lock;
  logic calibration_failed;

  assign calibration_failed = status_causes[CAUSE_NO_OSCILLATION] || status_causes[CAUSE_BAND_RANGE]
                              || status_causes[CAUSE_GAIN_RANGE] || status_causes[CAUSE_LADDER_TIMEOUT];

  // Write the control registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable <= ENABLE_RESET;
      mode <= MODE_RESET;
      auto_relock <= 1'b0;
      output_enable <= 1'b0;
      output_select <= 1'b0;
      warm_restart <= RESTART_RESET;
      warm_measure <= 1'b0;
      bias_code <= BIAS_RESET;
      bias_margin <= BIAS_MARGIN_RESET;
      manual_coarse <= COARSE_RESET;
      manual_fine <= FINE_RESET;
      manual_gear <= GEAR_RESET;
      manual_hold <= HOLD_RESET;
      dwell <= DWELL_RESET_VALUE;
      sign_bound <= SIGN_BOUND_RESET;
      state_check <= STATE_CHECK_RESET;
      run_limit <= RUN_LIMIT_RESET;
      k_fine_set <= K_FINE_RESET;
      gains_hz <= GAINS_RESET;
    end else if (we) begin
      case (addr)
        ADDR_CTRL: begin
          enable <= wdata[0];
          mode <= wdata[2:1];
          auto_relock <= wdata[3];
          output_enable <= wdata[4];
          output_select <= wdata[5];
          warm_restart <= wdata[6];
          warm_measure <= wdata[7];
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
          state_check <= wdata[8];
          run_limit <= wdata[27:16];
        end
        ADDR_KFINE_SET: k_fine_set <= wdata[K_FINE_WIDTH-1:0];
        default: begin
          for (int index = 0; index < 2 * GEARS; index++)
            if (addr == ADDR_GEARS + ADDRESS_WIDTH'(index))
              gains_hz[index] <= wdata[GAIN_WIDTH-1:0];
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
    else if (we && addr == ADDR_STATUS && wdata[5])
      loss_of_lock <= 1'b0;
  end

  // Read back
  always_comb begin
    rdata = '0;
    case (addr)
      ADDR_CTRL: rdata[7:0] = {warm_measure, warm_restart, output_select, output_enable, auto_relock,
                               mode, enable};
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
        rdata[8] = state_check;
        rdata[27:16] = run_limit;
      end
      ADDR_KFINE_SET: rdata[K_FINE_WIDTH-1:0] = k_fine_set;
      ADDR_STATUS: begin
        rdata[3:0] = status_state;
        rdata[4] = status_lock;
        rdata[5] = loss_of_lock;
        rdata[6] = calibration_failed;
        rdata[11:7] = status_causes;
        rdata[13:12] = status_gear;
        rdata[19:16] = status_bias;
        rdata[20] = status_out_enable;
        rdata[21] = status_out_select;
        rdata[22] = status_recentring;
      end
      ADDR_CODES: begin
        rdata[7:0] = status_coarse;
        rdata[14:8] = status_fine;
      end
      ADDR_KFINE: rdata[K_FINE_WIDTH-1:0] = status_k_fine;
      ADDR_INTEGRATOR: rdata[CONTROL_WIDTH-1:0] = status_integrator;
      ADDR_SEARCH: begin
        rdata[7:0] = status_search_code;
        rdata[31:16] = 16'(status_search_count);
      end
      ADDR_RECENTRES: rdata[15:0] = status_recentres;
      default: begin
        for (int index = 0; index < 2 * GEARS; index++) begin
          if (addr == ADDR_GEARS + ADDRESS_WIDTH'(index))
            rdata[GAIN_WIDTH-1:0] = gains_hz[index];
          if (addr == ADDR_SCALED + ADDRESS_WIDTH'(index))
            rdata[GAIN_WIDTH-1:0] = status_gains[index];
        end
      end
    endcase
  end

endmodule
