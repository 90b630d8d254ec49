// kw_ctrl reset testbench

`timescale 1ns / 1ps

module kw_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] win_cycles = 12'd100;
  logic [15:0] fresh = 16'd0;
  logic        vco = 1'b0;
  logic        en, test, pd_rst, twr, busy, done, error;
  logic [15:0] count;
  logic signed [16:0] delta;

  kw_ctrl dut (.*);

  always #10 clk = ~clk;
  always #3 vco = ~vco;

  // Count output bits that are unknown or floating
  function automatic int unknown_bits();
    logic [46:0] outputs;
    outputs = {en, test, pd_rst, twr, busy, done, error, count, delta};
    unknown_bits = 0;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_bits++;
  endfunction

  int in_reset;
  int after_reset;

  initial begin
    $display("kw_ctrl_reset_tb: reset held for three clk cycles from power-up");
    repeat (3) @(posedge clk);
    #1 in_reset = unknown_bits();
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 after_reset = unknown_bits();
    $display("kw_ctrl_reset_tb: %0d unknown bits in reset, %0d after release", in_reset, after_reset);
    $display("x_outputs = %0d", in_reset + after_reset);
    $finish;
  end

endmodule
