`timescale 1ns/1ps

// Lock and loss-of-lock detector
module lock_detector (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        early,
  input  logic [6:0]  level,
  input  logic        at_rail,
  input  logic [6:0]  sign_bound,
  input  logic [11:0] run_limit,
  output logic        lock,
  output logic        lost,
  output logic        settled
);

  localparam int WINDOW = 64;

  logic [5:0]        window_count;
  logic signed [7:0] balance;
  logic signed [7:0] balance_next;
  logic [6:0]        window_level;
  logic [11:0]       run_length;
  logic [11:0]       run_length_next;
  logic              last_early;
  logic              window_end;
  logic              balanced;
  logic              still;
  logic              losing;

  // Measure the window
  always_comb begin
    balance_next = balance + (early ? 8'sd1 : -8'sd1);
    window_end = (window_count == 6'(WINDOW - 1));
    balanced = (balance_next < 0 ? -balance_next : balance_next) <= $signed({1'b0, sign_bound});
    still = (level > window_level ? level - window_level : window_level - level) <= 7'd1;
  end

  // Count equal signs in a row
  always_comb begin
    if (early != last_early)
      run_length_next = 12'd1;
    else if (run_length != '1)
      run_length_next = run_length + 12'd1;
    else
      run_length_next = run_length;
    losing = lock && (at_rail || run_length_next >= run_limit);
  end

  // Update the window and LOCK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= '0;
      balance <= '0;
      window_level <= '0;
      run_length <= '0;
      last_early <= 1'b0;
      lock <= 1'b0;
      lost <= 1'b0;
      settled <= 1'b0;
    end else if (!run) begin
      window_count <= '0;
      balance <= '0;
      window_level <= level;
      run_length <= '0;
      last_early <= early;
      lock <= 1'b0;
      lost <= 1'b0;
      settled <= 1'b0;
    end else begin
      run_length <= run_length_next;
      last_early <= early;
      lost <= losing;
      settled <= window_end && balanced;

      // Drop lock and restart the window on loss
      if (losing) begin
        lock <= 1'b0;
        window_count <= '0;
        balance <= '0;
        window_level <= level;
      end else if (window_end) begin
        if (balanced && still)
          lock <= 1'b1;
        window_count <= '0;
        balance <= '0;
        window_level <= level;
      end else begin
        window_count <= window_count + 6'd1;
        balance <= balance_next;
      end
    end
  end

endmodule
