`timescale 1ns/1ps

// PLL sequencer
module pll_sequencer
  import pll_logic_pkg::*;
#(
  parameter int                           CODE_BITS = COARSE_BITS,
  parameter logic [CODE_BITS-1:0]         COARSE_RESET = CODE_BITS'(MANUAL_COARSE_RESET),
  parameter logic [6:0]                   FINE_RESET = MANUAL_FINE_RESET,
  parameter logic [K_FINE_WIDTH-1:0]      K_FINE_RESET = K_FINE_NOMINAL,
  parameter logic [RATIO_WIDTH-1:0]       RATIO_RESET = RATIO_NOMINAL,
  parameter logic                         WARM_RESET = 1'b0,
  parameter logic [1:0]                   GEAR_RESET = 2'd0,
  parameter logic                         HOLD_RESET = 1'b0,
  parameter logic                         RESTART_RESET = 1'b0,
  parameter logic [15:0]                  DWELL_RESET_VALUE = DWELL_RESET,
  parameter logic [3:0]                   BIAS_RESET = BIAS_CODE_RESET,
  parameter logic [2*GEARS*GAIN_WIDTH-1:0] GAINS_RESET = '0
) (
  input  logic                                 clk,
  input  logic                                 rst_n,

  // Registers
  input  logic                                 enable,
  input  logic [1:0]                           mode,
  input  logic                                 auto_relock,
  input  logic                                 warm_restart,
  input  logic                                 warm_measure,
  input  logic [3:0]                           bias_code,
  input  logic [3:0]                           bias_margin,
  input  logic [7:0]                           manual_coarse,
  input  logic [6:0]                           manual_fine,
  input  logic [1:0]                           manual_gear,
  input  logic                                 manual_hold,
  input  logic [15:0]                          dwell,
  input  logic [K_FINE_WIDTH-1:0]              k_fine_set,
  input  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]   gains_hz,

  // Loop
  input  logic                                 early,
  input  logic signed [4:0]                    step,
  input  logic [CONTROL_WIDTH-1:0]             integrator,
  input  logic                                 raise_coarse,
  input  logic                                 lower_coarse,
  input  logic                                 window_end,
  input  logic                                 balanced,
  input  logic                                 settled,
  input  logic                                 steady,
  input  logic [CONTROL_WIDTH-1:0]             window_mean,
  input  logic                                 lock,
  input  logic                                 lost,

  output logic [CODE_BITS-1:0]                 coarse,
  output logic [3:0]                           bias,
  output logic                                 restart,
  output logic                                 closed,
  output logic [6:0]                           open_code,
  output logic                                 filter_load,
  output logic [CONTROL_WIDTH-1:0]             filter_value,
  output logic [GAIN_WIDTH-1:0]                kp,
  output logic [GAIN_WIDTH-1:0]                ki,
  output logic                                 integral_enable,
  output logic                                 recentre_enable,
  output logic                                 can_raise,
  output logic                                 can_lower,
  output logic [CONTROL_WIDTH-1:0]             raise_threshold,
  output logic [CONTROL_WIDTH-1:0]             lower_threshold,
  output logic [CONTROL_WIDTH-1:0]             raise_ratio,
  output logic [CONTROL_WIDTH-1:0]             lower_ratio,
  output logic                                 window_clear,
  output logic                                 tracking,
  output logic                                 output_allowed,

  // Status
  output logic [3:0]                           state,
  output logic [1:0]                           gear_now,
  output logic                                 recentring,
  output logic [CAUSES-1:0]                    causes,
  output logic [K_FINE_WIDTH-1:0]              k_fine,
  output logic [2*GEARS-1:0][GAIN_WIDTH-1:0]   gains,
  output logic [CODE_BITS-1:0]                 search_code,
  output logic signed [COUNT_WIDTH-1:0]        search_count,
  output logic [15:0]                          recentres
);

  localparam logic [CODE_BITS-1:0] TOP = '1;
  localparam int STEPS = (1 << CODE_BITS) - 1;
  localparam int OFFSET_WIDTH = CONTROL_WIDTH + 3;
  localparam logic signed [COUNT_WIDTH-1:0] BAND_LOW =
    COUNT_WIDTH'(STATES * (STARTUP_DIVIDED_MIN - STARTUP_WINDOW));
  localparam logic signed [COUNT_WIDTH-1:0] BAND_HIGH =
    COUNT_WIDTH'(STATES * (STARTUP_DIVIDED_MAX - STARTUP_WINDOW));
  localparam logic signed [OFFSET_WIDTH-1:0] QUARTER = OFFSET_WIDTH'(CONTROL_FULL >> 2);
  localparam logic signed [OFFSET_WIDTH-1:0] HALF = OFFSET_WIDTH'(CONTROL_FULL >> 1);
  localparam longint GAIN_NUMERATOR = STATE_COUNT_HZ << FRACTION_BITS;

  // A warm start held in the reset values leaves reset with the loop closed,
  // and holds the divider's restart until then
  localparam logic [3:0] STATE_RESET = !WARM_RESET ? STATE_IDLE
                                     : (GEAR_RESET == 2'(TRACKING_GEAR)) ? STATE_TRACK : STATE_LADDER;

  // Sub-steps within a state
  localparam logic [3:0] STEP_WAIT = 4'd0;
  localparam logic [3:0] STEP_LOW = 4'd1;
  localparam logic [3:0] STEP_HIGH = 4'd2;
  localparam logic [3:0] STEP_DECIDE = 4'd3;
  localparam logic [3:0] STEP_MARGIN = 4'd4;
  localparam logic [3:0] STEP_ESTIMATE = 4'd5;
  localparam logic [3:0] STEP_DIVIDE = 4'd6;
  localparam logic [3:0] STEP_MEASURE = 4'd7;
  localparam logic [3:0] STEP_FINAL = 4'd8;
  localparam logic [3:0] STEP_CONVERT = 4'd9;
  localparam logic [3:0] STEP_ADJUST = 4'd10;
  localparam logic [3:0] STEP_START = 4'd1;
  localparam logic [3:0] STEP_UP = 4'd2;
  localparam logic [3:0] STEP_BACK = 4'd3;
  localparam logic [3:0] STEP_GAIN = 4'd4;
  localparam logic [3:0] STEP_SCALE = 4'd5;
  localparam logic [3:0] STEP_SCALED = 4'd6;

  logic [3:0]                           phase;
  logic [1:0]                           active_mode;
  logic                                 closing;
  logic [15:0]                          timer;
  logic [6:0]                           windows;
  logic [1:0]                           gear;
  logic                                 last_early;

  // Snapshots taken when a sequence starts
  logic [CODE_BITS-1:0]                 start_coarse;
  logic [6:0]                           start_fine;
  logic [1:0]                           start_gear;
  logic                                 start_hold;
  logic                                 start_measure;
  logic [15:0]                          start_dwell;
  logic [2*GEARS-1:0][GAIN_WIDTH-1:0]   scaled_hz;
  logic                                 rescale;

  // Window counts of latched state moves
  logic                                 count_request;
  logic [7:0]                           count_length;
  logic                                 count_busy;
  logic                                 count_done;
  logic [1:0]                           count_guard;
  logic [7:0]                           count_left;
  logic signed [COUNT_WIDTH-1:0]        count_sum;

  // Start-up and band search
  logic [3:0]                           bias_trial;
  logic signed [COUNT_WIDTH-1:0]        count_low;
  logic signed [COUNT_WIDTH-1:0]        count_high;
  logic [CODE_BITS-1:0]                 fast_code;
  logic [CODE_BITS-1:0]                 slow_code;
  logic signed [COUNT_WIDTH-1:0]        fast_count;
  logic signed [COUNT_WIDTH-1:0]        slow_count;
  logic [1:0]                           steps_left;
  logic [1:0]                           moves_left;
  logic signed [OFFSET_WIDTH-1:0]       offset;
  logic [31:0]                          search_dividend;
  logic [31:0]                          search_divisor;
  logic                                 search_start;
  logic [31:0]                          search_quotient;
  logic                                 search_done;
  logic [CODE_BITS:0]                   estimate;
  logic [47:0]                          residual;

  // Gain measurement
  logic [6:0]                           rail;
  logic [6:0]                           back_code;
  logic signed [9:0]                    mirrored;
  logic [CONTROL_WIDTH-1:0]             step_up;
  logic [CONTROL_WIDTH-1:0]             step_back;
  logic [31:0]                          excursion;
  logic [7:0]                           gain_cycles;
  logic [7:0]                           first_move;
  logic                                 moved_once;
  logic signed [9:0]                    gain_moves;
  logic signed [9:0]                    gain_moves_next;
  logic                                 rail_up;
  logic [47:0]                          gain_dividend;
  logic [47:0]                          gain_divisor;
  logic                                 gain_start;
  logic [47:0]                          gain_quotient;
  logic                                 gain_busy;

  // Scaler
  logic                                 scale_start;
  logic                                 scale_busy;
  logic [GAIN_WIDTH-1:0]                per_count;

  // Re-centring
  logic [1:0]                           recentre_gear;
  logic [6:0]                           recentre_timer;
  logic [CODE_BITS-1:0]                 recentre_index;
  logic                                 recentre_raised;
  logic                                 recentre_capture;
  logic [CONTROL_WIDTH-1:0]             recentre_after;
  logic [1:0]                           last_recentre;
  logic [RATIO_WIDTH-1:0]               ratio [STEPS];
  logic signed [CONTROL_WIDTH+1:0]      ratio_change;
  logic signed [RATIO_WIDTH+1:0]        learned;

  // Pick the gains in force
  always_comb begin
    if (recentring) begin
      kp = gains[2 * recentre_gear];
      ki = gains[2 * recentre_gear] >> RECENTRE_KI_SHIFT;
      gear_now = recentre_gear;
    end else begin
      kp = gains[2 * gear];
      ki = gains[2 * gear + 1];
      gear_now = gear;
    end
  end

  // Re-centring limits
  // A re-centring that would undo the previous one waits for the integrator
  // to pass an eighth of the range beyond the usual threshold, because a
  // coarse step larger than half the range would otherwise toggle.
  always_comb begin
    recentre_enable = (state == STATE_TRACK) && !recentring && !closing && !filter_load;
    can_raise = (coarse != TOP);
    can_lower = (coarse != '0);
    raise_threshold = (last_recentre == 2'd2) ? CONTROL_FULL - (CONTROL_FULL >> 3)
                                              : CONTROL_FULL - (CONTROL_FULL >> 2);
    lower_threshold = (last_recentre == 2'd1) ? (CONTROL_FULL >> 3) : (CONTROL_FULL >> 2);
    raise_ratio = can_raise ? CONTROL_WIDTH'(ratio[coarse]) << (FRACTION_BITS - RATIO_FRACTION) : '0;
    lower_ratio = can_lower ? CONTROL_WIDTH'(ratio[coarse - 1'b1]) << (FRACTION_BITS - RATIO_FRACTION) : '0;
  end

  assign tracking = (state == STATE_TRACK);

  // Secant and gain dividers, and the gain scaler
  sequential_divider #(.WIDTH(32)) search_divider (
    .clk, .rst_n,
    .start(search_start),
    .dividend(search_dividend),
    .divisor(search_divisor),
    .quotient(search_quotient),
    .busy(),
    .done(search_done)
  );

  sequential_divider #(.WIDTH(48)) gain_divider (
    .clk, .rst_n,
    .start(gain_start),
    .dividend(gain_dividend),
    .divisor(gain_divisor),
    .quotient(gain_quotient),
    .busy(gain_busy),
    .done()
  );

  gain_scaler #(
    .K_FINE_RESET(K_FINE_RESET),
    .GAINS_RESET(GAINS_RESET)
  ) scaler (
    .clk, .rst_n,
    .start(scale_start),
    .k_fine,
    .gains_hz(scaled_hz),
    .gains,
    .per_count,
    .busy(scale_busy)
  );

  // Count latched state moves over a window
  // The count starts COUNT_GUARD cycles after the request, when the state
  // the logic sees was latched with the new code at the bank.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_busy <= 1'b0;
      count_done <= 1'b0;
      count_guard <= '0;
      count_left <= '0;
      count_sum <= '0;
    end else begin
      count_done <= 1'b0;
      if (count_request) begin
        count_busy <= 1'b1;
        count_guard <= 2'(COUNT_GUARD);
        count_left <= count_length;
        count_sum <= '0;
      end else if (count_busy) begin
        if (count_guard != '0) begin
          count_guard <= count_guard - 1'b1;
        end else begin
          count_sum <= count_sum + COUNT_WIDTH'(step);
          count_left <= count_left - 1'b1;
          if (count_left == 8'd1) begin
            count_busy <= 1'b0;
            count_done <= 1'b1;
          end
        end
      end
    end
  end

  // Count moves of the gain measurement in the direction of the step
  assign gain_moves_next = rail_up ? gain_moves - 10'(step) : gain_moves + 10'(step);

  // Residual of the long window in fine LSB, at most the fine range
  always_comb begin
    residual = 48'(search_count < 0 ? -search_count : search_count) * 48'(per_count);
    if (residual > 48'(CONTROL_FULL))
      residual = 48'(CONTROL_FULL);
  end

  // Mirror the lock code about the rail, for the step back
  assign mirrored = 10'(2 * 10'(open_code)) - ((integrator <= CONTROL_MIDDLE) ? 10'(FINE_UNITS) : 10'd0);

  // Correct the crossed step's ratio by the integrator's settled change
  always_comb begin
    ratio_change = $signed({2'b00, recentre_after}) - $signed({2'b00, integrator});
    if (!recentre_raised)
      ratio_change = -ratio_change;
    learned = $signed({2'b00, ratio[recentre_index]})
              + (RATIO_WIDTH+2)'(ratio_change >>> (FRACTION_BITS - RATIO_FRACTION));
  end

  function automatic logic signed [OFFSET_WIDTH-1:0] magnitude(input logic signed [OFFSET_WIDTH-1:0] value);
    return (value < 0) ? -value : value;
  endfunction

  // Sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      phase <= STEP_WAIT;
      active_mode <= WARM_RESET ? MODE_WARM : MODE_AUTOMATIC;
      coarse <= COARSE_RESET;
      bias <= BIAS_RESET;
      restart <= WARM_RESET && RESTART_RESET;
      closed <= WARM_RESET;
      closing <= 1'b0;
      open_code <= FINE_RESET;
      filter_load <= 1'b0;
      filter_value <= '0;
      integral_enable <= !WARM_RESET;
      window_clear <= 1'b0;
      output_allowed <= 1'b0;
      timer <= '0;
      windows <= '0;
      gear <= WARM_RESET ? GEAR_RESET : 2'd0;
      last_early <= 1'b0;
      causes <= '0;
      k_fine <= K_FINE_RESET;
      start_coarse <= COARSE_RESET;
      start_fine <= FINE_RESET;
      start_gear <= GEAR_RESET;
      start_hold <= WARM_RESET && HOLD_RESET;
      start_measure <= 1'b0;
      start_dwell <= DWELL_RESET_VALUE;
      scaled_hz <= GAINS_RESET;
      rescale <= 1'b0;
      scale_start <= 1'b0;
      count_request <= 1'b0;
      count_length <= '0;
      bias_trial <= BIAS_RESET;
      count_low <= '0;
      count_high <= '0;
      fast_code <= '0;
      slow_code <= '0;
      fast_count <= '0;
      slow_count <= '0;
      steps_left <= '0;
      moves_left <= '0;
      offset <= '0;
      search_dividend <= '0;
      search_divisor <= '0;
      search_start <= 1'b0;
      estimate <= '0;
      search_code <= '0;
      search_count <= '0;
      rail <= '0;
      back_code <= '0;
      step_up <= '0;
      step_back <= '0;
      excursion <= '0;
      gain_cycles <= '0;
      first_move <= '0;
      moved_once <= 1'b0;
      gain_moves <= '0;
      rail_up <= 1'b0;
      gain_dividend <= '0;
      gain_divisor <= '0;
      gain_start <= 1'b0;
      recentring <= 1'b0;
      recentre_gear <= '0;
      recentre_timer <= '0;
      recentre_index <= '0;
      recentre_raised <= 1'b0;
      recentre_capture <= 1'b0;
      recentre_after <= '0;
      last_recentre <= '0;
      recentres <= '0;
      for (int i = 0; i < STEPS; i++)
        ratio[i] <= RATIO_RESET;
    end else begin
      restart <= 1'b0;
      filter_load <= 1'b0;
      window_clear <= 1'b0;
      scale_start <= 1'b0;
      count_request <= 1'b0;
      search_start <= 1'b0;
      gain_start <= 1'b0;
      last_early <= early;

      // Close the loop one cycle after the integrator is loaded
      if (closing) begin
        closing <= 1'b0;
        closed <= 1'b1;
        window_clear <= 1'b1;
      end

      if (timer != '1)
        timer <= timer + 16'd1;

      // Hold the integral path after the restart until the first sign
      // reversal, so that the slew of the restart's phase error cannot wind it
      // up, but no longer than a slew of 500 ps takes in the high gear
      if (closed && (early != last_early || timer >= 16'(INTEGRAL_HOLD_CYCLES)))
        integral_enable <= 1'b1;

      // Leave any sequence when it is disabled or its mode changes
      if (state != STATE_IDLE && (!enable || mode != active_mode)) begin
        state <= STATE_IDLE;
        closed <= 1'b0;
        closing <= 1'b0;
        recentring <= 1'b0;
        output_allowed <= 1'b0;
      end else begin
        case (state)

          STATE_IDLE: begin
            coarse <= CODE_BITS'(manual_coarse);
            open_code <= (manual_fine > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : manual_fine;
            bias <= bias_code;
            closed <= 1'b0;
            output_allowed <= 1'b0;
            if (enable) begin
              active_mode <= mode;
              causes <= '0;
              recentring <= 1'b0;
              last_recentre <= '0;
              start_coarse <= CODE_BITS'(manual_coarse);
              start_fine <= (manual_fine > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : manual_fine;
              start_gear <= manual_gear;
              start_hold <= manual_hold;
              start_measure <= warm_measure;
              start_dwell <= dwell;
              scaled_hz <= gains_hz;
              k_fine <= k_fine_set;
              rescale <= (gains_hz != scaled_hz) || (k_fine_set != k_fine);
              timer <= '0;
              phase <= STEP_WAIT;
              case (mode)
                MODE_AUTOMATIC: begin
                  state <= STATE_STARTUP;
                  bias_trial <= bias_code;
                  bias <= bias_code;
                end
                MODE_WARM: state <= STATE_SCALE;
                MODE_MANUAL: state <= STATE_MANUAL;
                default: state <= STATE_IDLE;
              endcase
            end
          end

          STATE_MANUAL: begin
            coarse <= CODE_BITS'(manual_coarse);
            open_code <= (manual_fine > 7'(FINE_UNITS)) ? 7'(FINE_UNITS) : manual_fine;
            bias <= bias_code;
            output_allowed <= 1'b1;
          end

          // Warm start: scale the gains if they changed, then close the loop
          // from the snapshot of MANUAL in its gear
          STATE_SCALE: begin
            if (rescale) begin
              rescale <= 1'b0;
              scale_start <= 1'b1;
            end else if (!scale_start && !scale_busy) begin
              coarse <= start_coarse;
              open_code <= start_fine;
              filter_load <= 1'b1;
              filter_value <= CONTROL_WIDTH'(start_fine) << FRACTION_BITS;
              closing <= 1'b1;
              integral_enable <= 1'b0;
              restart <= warm_restart;
              gear <= start_measure ? 2'd0 : start_gear;
              timer <= '0;
              windows <= '0;
              if (start_measure)
                state <= STATE_ACQUIRE;
              else if (start_gear == 2'(TRACKING_GEAR))
                state <= STATE_TRACK;
              else
                state <= STATE_LADDER;
            end
          end

          // Count at both ends of the coarse range after each bias change
          STATE_STARTUP: begin
            if (rescale) begin
              rescale <= 1'b0;
              scale_start <= 1'b1;
            end
            open_code <= 7'(FINE_UNITS / 2);
            case (phase)
              STEP_WAIT: begin
                bias <= bias_trial;
                if (timer >= 16'(BIAS_WAIT_CYCLES)) begin
                  coarse <= '0;
                  count_request <= 1'b1;
                  count_length <= 8'(STARTUP_WINDOW);
                  phase <= STEP_LOW;
                end
              end
              STEP_LOW: begin
                if (count_done) begin
                  count_low <= count_sum;
                  coarse <= TOP;
                  count_request <= 1'b1;
                  count_length <= 8'(STARTUP_WINDOW);
                  phase <= STEP_HIGH;
                end
              end
              STEP_HIGH: begin
                if (count_done) begin
                  count_high <= count_sum;
                  phase <= STEP_DECIDE;
                end
              end
              STEP_DECIDE: begin
                // Accept only counts within the band that fall as the code
                // rises, because a dead DCO can leave the divider running
                if (count_low >= BAND_LOW && count_low <= BAND_HIGH &&
                    count_high >= BAND_LOW && count_high <= BAND_HIGH &&
                    count_low - count_high >= COUNT_WIDTH'(STARTUP_FALL_MIN)) begin
                  if (5'(bias_trial) + 5'(bias_margin) > 5'd15) begin
                    bias <= 4'd15;
                    causes[CAUSE_NO_MARGIN] <= 1'b1;
                  end else begin
                    bias <= bias_trial + bias_margin;
                  end
                  timer <= '0;
                  phase <= STEP_MARGIN;
                end else if (bias_trial == 4'd15) begin
                  causes[CAUSE_NO_OSCILLATION] <= 1'b1;
                  state <= STATE_FAIL;
                end else begin
                  bias_trial <= bias_trial + 4'd1;
                  timer <= '0;
                  phase <= STEP_WAIT;
                end
              end
              STEP_MARGIN: begin
                if (timer >= 16'(BIAS_WAIT_CYCLES) || bias == bias_trial) begin
                  if (count_low < 0 || count_high > 0) begin
                    causes[CAUSE_BAND_RANGE] <= 1'b1;
                    state <= STATE_FAIL;
                  end else begin
                    fast_code <= '0;
                    fast_count <= count_low;
                    slow_code <= TOP;
                    slow_count <= count_high;
                    steps_left <= 2'(SEARCH_STEPS);
                    state <= STATE_SEARCH;
                    phase <= STEP_ESTIMATE;
                  end
                end
              end
              default: phase <= STEP_WAIT;
            endcase
          end

          // Regula falsi on the state counts, then one long window
          STATE_SEARCH: begin
            open_code <= 7'(FINE_UNITS / 2);
            case (phase)
              STEP_ESTIMATE: begin
                // Round fast_count x (slow - fast) / (fast_count - slow_count)
                search_dividend <= 32'(2 * 32'(fast_count) * 32'(slow_code - fast_code)
                                      + 32'(fast_count - slow_count));
                search_divisor <= 32'(2 * 32'(fast_count - slow_count));
                search_start <= 1'b1;
                phase <= STEP_DIVIDE;
              end
              STEP_DIVIDE: begin
                if (search_done) begin
                  if (search_quotient > 32'(slow_code - fast_code))
                    estimate <= (CODE_BITS+1)'(slow_code);
                  else
                    estimate <= (CODE_BITS+1)'(fast_code) + (CODE_BITS+1)'(search_quotient);
                  phase <= STEP_MEASURE;
                  timer <= '0;
                end
              end
              STEP_MEASURE: begin
                if (timer == 16'd0) begin
                  if (estimate <= (CODE_BITS+1)'(fast_code) || estimate >= (CODE_BITS+1)'(slow_code)
                      || fast_count == 0) begin
                    phase <= STEP_FINAL;
                    timer <= '0;
                  end else begin
                    coarse <= CODE_BITS'(estimate);
                    count_request <= 1'b1;
                    count_length <= 8'(SEARCH_WINDOW);
                  end
                end else if (count_done) begin
                  search_code <= coarse;
                  search_count <= count_sum;
                  if (count_sum >= 0) begin
                    fast_code <= coarse;
                    fast_count <= count_sum;
                  end else begin
                    slow_code <= coarse;
                    slow_count <= count_sum;
                  end
                  steps_left <= steps_left - 2'd1;
                  if (steps_left == 2'd1) begin
                    phase <= STEP_FINAL;
                    timer <= '0;
                  end else begin
                    phase <= STEP_ESTIMATE;
                  end
                end
              end
              STEP_FINAL: begin
                if (timer == 16'd0) begin
                  coarse <= ((fast_count < 0 ? -fast_count : fast_count) <=
                             (slow_count < 0 ? -slow_count : slow_count)) ? fast_code : slow_code;
                  count_request <= 1'b1;
                  count_length <= 8'(FINAL_WINDOW);
                end else if (count_done) begin
                  search_code <= coarse;
                  search_count <= count_sum;
                  phase <= STEP_CONVERT;
                end
              end
              STEP_CONVERT: begin
                // Residual in fine LSB from the long window, at the set K_fine
                offset <= (search_count < 0) ? -OFFSET_WIDTH'(residual) : OFFSET_WIDTH'(residual);
                moves_left <= 2'(FINAL_MOVES);
                phase <= STEP_ADJUST;
              end
              STEP_ADJUST: begin
                // Step the code while the residual lies outside the middle
                // half and the step brings it closer
                if (moves_left != '0 && offset > QUARTER && can_raise &&
                    magnitude(offset - OFFSET_WIDTH'(raise_ratio)) < offset) begin
                  coarse <= coarse + 1'b1;
                  offset <= offset - OFFSET_WIDTH'(raise_ratio);
                  moves_left <= moves_left - 2'd1;
                end else if (moves_left != '0 && offset < -QUARTER && can_lower &&
                             magnitude(offset + OFFSET_WIDTH'(lower_ratio)) < -offset) begin
                  coarse <= coarse - 1'b1;
                  offset <= offset + OFFSET_WIDTH'(lower_ratio);
                  moves_left <= moves_left - 2'd1;
                end else if (magnitude(offset) > HALF) begin
                  causes[CAUSE_BAND_RANGE] <= 1'b1;
                  state <= STATE_FAIL;
                end else begin
                  restart <= 1'b1;
                  filter_load <= 1'b1;
                  filter_value <= CONTROL_WIDTH'(HALF + offset);
                  closing <= 1'b1;
                  integral_enable <= 1'b0;
                  gear <= 2'd0;
                  timer <= '0;
                  windows <= '0;
                  state <= STATE_ACQUIRE;
                  phase <= STEP_WAIT;
                end
              end
              default: phase <= STEP_ESTIMATE;
            endcase
          end

          // High gear until its dwell has passed and the window mean settles
          STATE_ACQUIRE: begin
            if (window_end && closed) begin
              windows <= windows + 7'd1;
              if (timer >= start_dwell && balanced && steady && settled) begin
                filter_load <= 1'b1;
                filter_value <= window_mean;
                closed <= 1'b0;
                open_code <= 7'((window_mean + (CONTROL_WIDTH'(1) << (FRACTION_BITS - 1))) >> FRACTION_BITS);
                state <= STATE_GAIN;
                phase <= STEP_WAIT;
              end else if (windows >= 7'(LADDER_TIMEOUT_WINDOWS - 1)) begin
                causes[CAUSE_LADDER_TIMEOUT] <= 1'b1;
                closed <= 1'b0;
                state <= STATE_FAIL;
              end
            end
          end

          // Step to the farther rail, time two latched state moves, step back
          STATE_GAIN: begin
            case (phase)
              STEP_WAIT: phase <= STEP_START;
              STEP_START: begin
                rail_up <= (integrator <= CONTROL_MIDDLE);
                rail <= (integrator <= CONTROL_MIDDLE) ? 7'(FINE_UNITS) : 7'd0;
                step_up <= (integrator <= CONTROL_MIDDLE) ? CONTROL_FULL - integrator : integrator;
                back_code <= (mirrored < 0) ? 7'd0 : (mirrored > FINE_UNITS) ? 7'(FINE_UNITS) : 7'(mirrored);
                open_code <= (integrator <= CONTROL_MIDDLE) ? 7'(FINE_UNITS) : 7'd0;
                excursion <= '0;
                gain_cycles <= '0;
                gain_moves <= '0;
                moved_once <= 1'b0;
                phase <= STEP_UP;
              end
              STEP_UP: begin
                step_back <= (CONTROL_WIDTH'(back_code) << FRACTION_BITS) > integrator
                             ? (CONTROL_WIDTH'(back_code) << FRACTION_BITS) - integrator
                             : integrator - (CONTROL_WIDTH'(back_code) << FRACTION_BITS);
                excursion <= excursion + 32'(step_up);
                gain_cycles <= gain_cycles + 8'd1;
                gain_moves <= gain_moves_next;
                if (!moved_once && gain_moves_next >= 10'sd1) begin
                  moved_once <= 1'b1;
                  first_move <= gain_cycles;
                end
                if (moved_once && gain_moves_next >= 10'sd2) begin
                  gain_dividend <= 48'(GAIN_NUMERATOR);
                  gain_divisor <= 48'(gain_cycles - first_move) * 48'(step_up);
                  gain_start <= 1'b1;
                  open_code <= back_code;
                  phase <= STEP_BACK;
                end else if (gain_cycles == 8'(GAIN_TIMEOUT)) begin
                  causes[CAUSE_GAIN_RANGE] <= 1'b1;
                  state <= STATE_FAIL;
                end
              end
              STEP_BACK: begin
                // Hold the mirrored code until the excursion has returned
                // within half a step, then close the loop again
                if (step_back == '0 || gain_divisor == '0) begin
                  causes[CAUSE_GAIN_RANGE] <= 1'b1;
                  state <= STATE_FAIL;
                end else begin
                  excursion <= excursion - 32'(step_back);
                  if (excursion - 32'(step_back) <= 32'(step_back >> 1) ||
                      excursion < 32'(step_back)) begin
                    closed <= 1'b1;
                    integral_enable <= 1'b1;
                    phase <= STEP_GAIN;
                  end
                end
              end
              STEP_GAIN: begin
                if (!gain_busy && !gain_start) begin
                  if (gain_quotient < 48'(K_FINE_MIN) || gain_quotient > 48'(K_FINE_MAX)) begin
                    causes[CAUSE_GAIN_RANGE] <= 1'b1;
                    closed <= 1'b0;
                    state <= STATE_FAIL;
                  end else begin
                    k_fine <= K_FINE_WIDTH'(gain_quotient);
                    phase <= STEP_SCALE;
                  end
                end
              end
              STEP_SCALE: begin
                scale_start <= 1'b1;
                phase <= STEP_SCALED;
              end
              STEP_SCALED: begin
                if (!scale_busy && !scale_start) begin
                  gear <= 2'd0;
                  timer <= '0;
                  windows <= '0;
                  state <= STATE_LADDER;
                  phase <= STEP_WAIT;
                end
              end
              default: phase <= STEP_START;
            endcase
          end

          // Shift down a gear after its dwell and a balanced window, loading
          // the window's mean into the integrator
          STATE_LADDER: begin
            if (window_end && closed && !start_hold) begin
              windows <= windows + 7'd1;
              if (timer >= start_dwell && balanced && steady) begin
                filter_load <= 1'b1;
                filter_value <= window_mean;
                gear <= gear + 2'd1;
                timer <= '0;
                windows <= '0;
                if (gear + 2'd1 == 2'(TRACKING_GEAR))
                  state <= STATE_TRACK;
              end else if (windows >= 7'(LADDER_TIMEOUT_WINDOWS - 1)) begin
                causes[CAUSE_LADDER_TIMEOUT] <= 1'b1;
                closed <= 1'b0;
                state <= STATE_FAIL;
              end
            end
          end

          // Track, re-centre and watch for loss of lock
          STATE_TRACK: begin
            if (lock)
              output_allowed <= 1'b1;

            // Give up if the first LOCK does not come within the ladder's time-out
            if (window_end && closed && !lock && !output_allowed) begin
              windows <= windows + 7'd1;
              if (windows >= 7'(LADDER_TIMEOUT_WINDOWS - 1)) begin
                causes[CAUSE_LADDER_TIMEOUT] <= 1'b1;
                closed <= 1'b0;
                recentring <= 1'b0;
                state <= STATE_FAIL;
              end
            end

            if (recentre_capture) begin
              recentre_capture <= 1'b0;
              recentre_after <= integrator;
            end

            if (lost && auto_relock) begin
              closed <= 1'b0;
              recentring <= 1'b0;
              output_allowed <= 1'b0;
              bias_trial <= bias_code;
              bias <= bias_code;
              timer <= '0;
              state <= STATE_STARTUP;
              phase <= STEP_WAIT;
            end else if (raise_coarse || lower_coarse) begin
              coarse <= raise_coarse ? coarse + 1'b1 : coarse - 1'b1;
              recentre_index <= raise_coarse ? coarse : coarse - 1'b1;
              recentre_raised <= raise_coarse;
              recentre_capture <= 1'b1;
              recentring <= 1'b1;
              recentre_gear <= 2'd0;
              recentre_timer <= 7'(RECENTRE_DWELL_0);
              recentres <= recentres + 16'd1;
            end else if (recentring) begin
              if (recentre_timer > 7'd1) begin
                recentre_timer <= recentre_timer - 7'd1;
              end else if (recentre_gear == 2'd0) begin
                recentre_gear <= 2'd1;
                recentre_timer <= 7'(RECENTRE_DWELL_1);
              end else if (recentre_gear == 2'd1) begin
                recentre_gear <= 2'd2;
                recentre_timer <= 7'(RECENTRE_DWELL_2);
              end else begin
                // Learn the step's ratio
                if (learned < $signed({2'b00, RATIO_MIN}))
                  ratio[recentre_index] <= RATIO_MIN;
                else if (learned > $signed({2'b00, RATIO_MAX}))
                  ratio[recentre_index] <= RATIO_MAX;
                else
                  ratio[recentre_index] <= RATIO_WIDTH'(learned);
                recentring <= 1'b0;
                last_recentre <= recentre_raised ? 2'd1 : 2'd2;
              end
            end
          end

          STATE_FAIL: begin
            closed <= 1'b0;
            output_allowed <= 1'b0;
          end

          default: state <= STATE_IDLE;
        endcase
      end
    end
  end

endmodule
