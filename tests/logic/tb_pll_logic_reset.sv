`timescale 1ns/1ps

// PLL logic reset testbench
module tb_pll_logic_reset;
  import pll_logic_pkg::*;

  localparam int OUTPUT_BITS = DATA_WIDTH + 8 + FINE_UNITS + 4 + 1 + 1;

  logic                     clk = 1'b0;
  logic                     rst_n = 1'b1;
  logic                     early = 1'b0;
  logic [7:0]               divider_state = '0;
  logic [ADDRESS_WIDTH-1:0] addr = '0;
  logic [DATA_WIDTH-1:0]    wdata = '0;
  logic                     we = 1'b0;
  logic [DATA_WIDTH-1:0]    rdata;
  logic [7:0]               coarse;
  logic [FINE_UNITS-1:0]    fine;
  logic [3:0]               bias;
  logic                     restart;
  logic                     lock;

  logic [OUTPUT_BITS-1:0]   outputs;
  logic [OUTPUT_BITS-1:0]   unknown = '0;
  int                       seed = 7;

  always #4 clk = ~clk;

  pll_logic dut (
    .clk, .rst_n, .early, .divider_state,
    .addr, .wdata, .we, .rdata,
    .coarse, .fine, .bias, .restart, .lock
  );

  assign outputs = {rdata, coarse, fine, bias, restart, lock};

  // Mark every output bit that is ever x or z
  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  task automatic write_register(input logic [ADDRESS_WIDTH-1:0] address, input logic [DATA_WIDTH-1:0] data);
    @(negedge clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge clk);
    we = 1'b0;
    sample();
  endtask

  initial begin
    // Assert reset before the first clock edge
    #1 rst_n = 1'b0;
    #1 sample();
    $display("reset: asserted, %0d unknown bits", $countones(unknown));
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // Release and idle
    rst_n = 1'b1;
    repeat (64) begin
      @(negedge clk);
      sample();
    end
    $display("reset: released, %0d unknown bits", $countones(unknown));

    // Read every address
    for (int address = 0; address < (1 << ADDRESS_WIDTH); address++) begin
      @(negedge clk);
      addr = ADDRESS_WIDTH'(address);
      #1 sample();
    end

    // Run the loop from preset codes with a random detector
    write_register(ADDR_CTRL, {29'd0, MODE_PRESET, 1'b1});
    repeat (1000) begin
      @(negedge clk);
      early = $random(seed);
      divider_state = $random(seed);
      sample();
    end

    // Manual mode, then idle again
    write_register(ADDR_CTRL, {29'd0, MODE_MANUAL, 1'b1});
    repeat (16) begin
      @(negedge clk);
      sample();
    end
    write_register(ADDR_CTRL, 32'd0);
    repeat (16) begin
      @(negedge clk);
      sample();
    end

    // Report each unknown bit
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
