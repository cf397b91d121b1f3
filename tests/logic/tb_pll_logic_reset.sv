`timescale 1ns/1ps

// PLL logic reset testbench
module tb_pll_logic_reset;
  import pll_logic_pkg::*;

  localparam int OUTPUT_BITS = DATA_WIDTH + COARSE_BITS + FINE_UNITS + 4 + 1 + 1 + 1 + 1;

  logic                     clk = 1'b0;
  logic                     rst_n = 1'b1;
  logic                     early = 1'b0;
  logic [7:0]               divider_state = '0;
  logic [ADDRESS_WIDTH-1:0] addr = '0;
  logic [DATA_WIDTH-1:0]    wdata = '0;
  logic                     we = 1'b0;
  logic [DATA_WIDTH-1:0]    rdata;
  logic [COARSE_BITS-1:0]   coarse;
  logic [FINE_UNITS-1:0]    fine;
  logic [3:0]               bias;
  logic                     restart;
  logic                     lock;
  logic                     out_enable;
  logic                     out_select;

  logic [OUTPUT_BITS-1:0]   outputs;
  logic [OUTPUT_BITS-1:0]   unknown = '0;
  int                       seed = 7;

  always #4 clk = ~clk;

  pll_logic dut (
    .clk, .rst_n, .early, .divider_state,
    .addr, .wdata, .we, .rdata,
    .coarse, .fine, .bias, .restart, .lock, .out_enable, .out_select
  );

  assign outputs = {rdata, coarse, fine, bias, restart, lock, out_enable, out_select};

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

  task automatic run_random(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      early = $random(seed);
      divider_state = $random(seed);
      sample();
    end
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

    // Release 5 ps before a clock edge, inside the flops' window
    @(posedge clk);
    #3.995 rst_n = 1'b1;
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

    // Cold start, warm start and manual mode with a random detector and state
    write_register(ADDR_CTRL, 32'h19);
    run_random(3000);
    write_register(ADDR_CTRL, 32'd0);
    write_register(ADDR_CTRL, {29'd0, MODE_WARM, 1'b1});
    run_random(1000);
    write_register(ADDR_CTRL, {27'd0, 1'b1, 1'b1, MODE_MANUAL, 1'b1});
    run_random(16);

    // Reset in the middle of a sequence, released 5 ps after an edge
    write_register(ADDR_CTRL, 32'h1);
    run_random(200);
    @(posedge clk);
    #1 rst_n = 1'b0;
    @(posedge clk);
    #0.005 rst_n = 1'b1;
    run_random(64);
    $display("reset: asserted and released mid-sequence, %0d unknown bits", $countones(unknown));

    // Report each unknown bit
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i])
        $display("unknown output bit %0d", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
