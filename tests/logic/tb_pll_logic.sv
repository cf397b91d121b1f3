`timescale 1ns/1ps

// PLL logic testbench
module tb_pll_logic;
  import pll_logic_pkg::*;

  parameter int REVERSE = 0;

  localparam real T_REF_PS = 8000.0;
  localparam real F_TARGET = 4.0e9;
  localparam real COARSE_STEP = 3.1e6;
  localparam real FINE_STEP = 140.0e3;
  localparam int PRESET_COARSE = 100;
  localparam real TARGET_FINE = 37.3;
  localparam real JITTER_PS = 0.3;

  int failures = 0;

  logic                     clk = 1'b0;
  logic                     rst_n = 1'b0;
  logic                     early;
  logic [ADDRESS_WIDTH-1:0] addr = '0;
  logic [DATA_WIDTH-1:0]    wdata = '0;
  logic                     we = 1'b0;
  logic [DATA_WIDTH-1:0]    rdata;
  logic [7:0]               coarse;
  logic [FINE_UNITS-1:0]    fine;
  logic [3:0]               bias;
  logic                     restart;
  logic                     lock;

  // Behavioural DCO, detector and retiming flop
  real  frequency_offset = 0.0;
  real  lead_ps = 0.0;
  logic decision = 1'b0;
  logic retimed = 1'b0;
  logic force_detector = 1'b0;
  logic forced_early = 1'b0;
  int   seed = 1;

  always #4 clk = ~clk;

  function automatic real dco_frequency(input logic [7:0] coarse_code, input int units);
    real top;
    top = F_TARGET + PRESET_COARSE * COARSE_STEP + TARGET_FINE * FINE_STEP;
    return top - coarse_code * COARSE_STEP - units * FINE_STEP + frequency_offset;
  endfunction

  always @(posedge clk) begin
    lead_ps = lead_ps + (dco_frequency(coarse, $countones(fine)) / F_TARGET - 1.0) * T_REF_PS;
    decision <= (lead_ps + JITTER_PS * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0);
    retimed <= decision;
  end

  assign early = (force_detector ? forced_early : retimed) ^ (REVERSE != 0);

  pll_logic dut (
    .clk, .rst_n, .early,
    .divider_state(8'd0),
    .addr, .wdata, .we, .rdata,
    .coarse, .fine, .bias, .restart, .lock
  );

  // Standalone decoder and modulator
  logic [6:0]            decoder_code = '0;
  logic [FINE_UNITS-1:0] decoder_units;
  logic                  modulator_run = 1'b0;
  logic [14:0]           modulator_level = '0;
  logic [6:0]            modulator_code;

  thermometer_decoder decoder (.code(decoder_code), .units(decoder_units));

  fine_modulator modulator (
    .clk, .rst_n, .run(modulator_run), .level(modulator_level), .code(modulator_code)
  );

  task automatic check(input logic condition, input string name);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic write_register(input logic [ADDRESS_WIDTH-1:0] address, input logic [DATA_WIDTH-1:0] data);
    @(negedge clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [ADDRESS_WIDTH-1:0] address, output logic [DATA_WIDTH-1:0] data);
    @(negedge clk);
    addr = address;
    #1 data = rdata;
  endtask

  task automatic start_preset(input int fine_code, input int gear, input bit hold);
    logic [DATA_WIDTH-1:0] manual;
    manual = '0;
    manual[7:0] = 8'(PRESET_COARSE);
    manual[14:8] = 7'(fine_code);
    manual[17:16] = 2'(gear);
    manual[20] = hold;
    write_register(ADDR_CTRL, 32'd0);
    write_register(ADDR_MANUAL, manual);
    write_register(ADDR_CTRL, {29'd0, MODE_PRESET, 1'b1});
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Check every decoder code
  task automatic test_decoder();
    logic [FINE_UNITS-1:0] expected;
    int wrong = 0;
    $display("decoder: codes 0 to 64");
    for (int code = 0; code <= FINE_UNITS; code++) begin
      decoder_code = 7'(code);
      #1;
      expected = (code == FINE_UNITS) ? '1 : ((FINE_UNITS'(1) << code) - FINE_UNITS'(1));
      if (decoder_units !== expected) begin
        wrong++;
        $display("  code %0d gives %h", code, decoder_units);
      end
    end
    check(wrong == 0, "thermometer decoding of codes 0 to 64");
  endtask

  // Check the modulator mean and its top rail
  task automatic test_modulator();
    int levels[7] = '{0, 1, 128, 9549, 16255, 16383, 16384};
    int cycles = 1024;
    int sum;
    int highest;
    real mean;
    real expected;
    $display("modulator: mean over %0d cycles", cycles);
    foreach (levels[i]) begin
      @(negedge clk);
      modulator_run = 1'b0;
      modulator_level = 15'(levels[i]);
      @(negedge clk);
      modulator_run = 1'b1;
      sum = 0;
      highest = 0;
      repeat (cycles) begin
        @(posedge clk);
        sum += modulator_code;
        if (modulator_code > highest)
          highest = modulator_code;
      end
      mean = real'(sum) / cycles;
      expected = levels[i] / 256.0;
      $display("  level %9.5f LSB, mean %9.5f LSB", expected, mean);
      check((mean - expected) < 1.0 / cycles && (expected - mean) < 1.0 / cycles,
            $sformatf("modulator mean at level %0d", levels[i]));
      check(highest <= FINE_UNITS, $sformatf("modulator below the top rail at level %0d", levels[i]));
    end

    // Drive it above the rail
    @(negedge clk);
    modulator_level = 15'h7fff;
    highest = 0;
    sum = 0;
    repeat (64) begin
      @(posedge clk);
      if (modulator_code > highest)
        highest = modulator_code;
      sum += modulator_code;
    end
    check(highest == FINE_UNITS && sum == 64 * FINE_UNITS, "modulator saturates above the top rail");
    @(negedge clk);
    modulator_run = 1'b0;
  endtask

  // Check the gains over the K_fine range
  task automatic test_gains();
    logic [DATA_WIDTH-1:0] value;
    real ladder[GEARS] = '{2.0e6, 500.0e3, 125.0e3, 15.625e3};
    longint kp;
    longint ki;
    int zero = 0;
    $display("gains: Ki in every gear");
    for (int gear = 0; gear < GEARS; gear++) begin
      read_register(ADDR_GEARS + 5'(2 * gear + 1), value);
      check(value != 0, $sformatf("reset Ki of gear %0d is non-zero", gear));
      read_register(ADDR_GEARS + 5'(2 * gear), value);
      kp = longint'(ladder[gear] / FINE_STEP * 65536.0);
      check(value == kp, $sformatf("reset Kp of gear %0d is %0d, ladder at 140 kHz gives %0d", gear, value, kp));
    end
    for (int k_fine = 100; k_fine <= 200; k_fine += 10) begin
      for (int gear = 0; gear < GEARS; gear++) begin
        kp = longint'(ladder[gear] / (k_fine * 1.0e3) * 65536.0);
        ki = kp >> ki_shift(gear);
        if (ki == 0 || kp >= (longint'(1) << GAIN_WIDTH))
          zero++;
      end
    end
    check(zero == 0, "Ki non-zero and Kp in range for K_fine 100 to 200 kHz");
  endtask

  // Check the sign and the latency with the detector forced
  task automatic test_sign();
    int start_code;
    int rise_code;
    int fall_code;
    int held;
    $display("sign: forced early then late");
    force_detector = 1'b1;
    forced_early = 1'b1;
    start_preset(32, 1, 1'b1);
    start_code = $countones(fine);
    wait_cycles(16);
    rise_code = $countones(fine);

    // Flip the sign just after an edge and look for the bank update at the next one
    @(posedge clk);
    #1 held = $countones(fine);
    forced_early = 1'b0;
    #2 check($countones(fine) == held, "fine code holds until the next edge");
    @(posedge clk);
    #1 check($countones(fine) < held, "fine code answers the detector at the next edge");
    wait_cycles(16);
    fall_code = $countones(fine);
    $display("  fine %0d, after early %0d, after late %0d", start_code, rise_code, fall_code);
    check(rise_code > start_code + 2, "early raises the fine code");
    check(fall_code < rise_code - 2, "late lowers the fine code");
    write_register(ADDR_CTRL, 32'd0);
    force_detector = 1'b0;
  endtask

  // Close the loop from preset codes with a phase error
  task automatic test_loop(input real start_lead, input real offset);
    int cycles = 4000;
    int window = 1024;
    int rail_cycles = 0;
    int unlocked_cycles = 0;
    int lock_cycle = -1;
    real lead_sum = 0.0;
    real lead_worst = 0.0;
    real code_sum = 0.0;
    real control_sum = 0.0;
    logic [DATA_WIDTH-1:0] status;
    frequency_offset = offset;
    lead_ps = start_lead;
    $display("loop: preset fine 32, target %.1f, lead %.0f ps",
             TARGET_FINE + offset / FINE_STEP, start_lead);
    start_preset(32, 0, 1'b0);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1;
      if ($countones(fine) == 0 || $countones(fine) == FINE_UNITS)
        rail_cycles++;
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
      if (cycle >= cycles - window) begin
        if (!lock)
          unlocked_cycles++;
        lead_sum += lead_ps;
        if ((lead_ps < 0 ? -lead_ps : lead_ps) > lead_worst)
          lead_worst = lead_ps < 0 ? -lead_ps : lead_ps;
        code_sum += $countones(fine);
        control_sum += real'(dut.control) / 65536.0;
      end
      if (cycle % 1000 == 999)
        $display("  cycle %0d: fine %0d, lock %0b, lead %.2f ps", cycle + 1, $countones(fine), lock, lead_ps);
    end
    read_register(ADDR_STATUS, status);
    $display("  LOCK at cycle %0d, %0d cycles at a rail", lock_cycle, rail_cycles);
    $display("  last %0d cycles: mean lead %.2f ps, worst %.2f ps, mean code %.4f, mean control %.4f",
             window, lead_sum / window, lead_worst, code_sum / window, control_sum / window);
    check(status[3:0] == STATE_TRACK, "loop ends in the tracking gear");
    check(lock_cycle >= 0 && unlocked_cycles == 0, "LOCK asserted and held over the last window");
    check(rail_cycles == 0, "fine code stays off the rails");
    check(lead_worst < 10.0, "time error within 10 ps in lock");
    check((code_sum - control_sum) / window < 0.01 && (control_sum - code_sum) / window < 0.01,
          "modulator mean follows the control word in the loop");
    check(!status[5], "no loss of lock while locking");
    write_register(ADDR_CTRL, 32'd0);
    frequency_offset = 0.0;
  endtask

  // Drop lock on a run of equal signs
  task automatic test_run_loss();
    logic [DATA_WIDTH-1:0] status;
    int cycles = 0;
    $display("loss of lock: run of equal signs");
    lead_ps = 0.0;
    start_preset(37, 2, 1'b0);
    wait_cycles(1000);
    check(lock, "LOCK before the forced run");
    force_detector = 1'b1;
    forced_early = 1'b1;
    while (lock && cycles < 1000) begin
      @(posedge clk);
      cycles++;
    end
    $display("  LOCK fell after %0d cycles", cycles);
    check(!lock && cycles >= RUN_LIMIT_RESET - 2 && cycles <= RUN_LIMIT_RESET + 2,
          "LOCK falls after the run limit");
    read_register(ADDR_STATUS, status);
    check(status[5] == 1'b1, "loss of lock is flagged");
    write_register(ADDR_STATUS, 32'h20);
    read_register(ADDR_STATUS, status);
    check(status[5] == 1'b0, "loss of lock clears on write");
    force_detector = 1'b0;
    write_register(ADDR_CTRL, 32'd0);
  endtask

  // Drop lock at a rail after a frequency step
  task automatic test_rail_loss();
    logic [DATA_WIDTH-1:0] status;
    int cycles = 0;
    logic rail_seen = 1'b0;
    $display("loss of lock: frequency step beyond the fine range");
    lead_ps = 0.0;
    start_preset(37, 0, 1'b1);
    wait_cycles(500);
    check(lock, "LOCK before the frequency step");
    frequency_offset = 6.0e6;
    while (lock && cycles < 1000) begin
      @(posedge clk);
      rail_seen = dut.at_rail;
      cycles++;
    end
    $display("  LOCK fell after %0d cycles", cycles);
    check(!lock && rail_seen && cycles < RUN_LIMIT_RESET, "LOCK falls when the control word reaches a rail");
    read_register(ADDR_STATUS, status);
    check(status[5] == 1'b1, "loss of lock is flagged at the rail");
    frequency_offset = 0.0;
    write_register(ADDR_CTRL, 32'd0);
  endtask

  initial begin
    if (REVERSE != 0)
      $display("detector sign reversed at the logic input");
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    test_decoder();
    test_modulator();
    test_gains();
    test_sign();
    test_loop(150.0, 0.0);
    test_loop(-500.0, -2.982e6);
    test_loop(500.0, 1.498e6);
    test_loop(-500.0, 1.498e6);
    test_loop(500.0, -2.982e6);
    test_run_loss();
    test_rail_loss();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
