// kw_ctrl reset testbench

`timescale 1ns / 1ps

module kw_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [11:0] win_cycles = 12'd100;
  logic [15:0] fresh = 16'd0;
  logic        vco = 1'b0;
  logic        en, test, pd_rst, twr, run, busy, done, error;
  logic [15:0] count;
  logic signed [16:0] delta;

  kw_ctrl dut (.*);

  always #10 clk = ~clk;

  // VCO gated with en, off the clk grid
  initial begin
    #0.05;
    forever #3 if (en) vco = ~vco;
  end

  // Collect every output bit that was ever unknown or floating
  logic [40:0] outputs, unknown = '0;
  int          samples = 0;

  assign outputs = {en, test, pd_rst, twr, run, busy, done, error, count, delta};

  always @(clk) begin
    samples++;
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  end

  int cycles;

  initial begin
    $display("kw_ctrl_reset_tb: reset asserted at 1 ns and held for three clk cycles");
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    $display("kw_ctrl_reset_tb: %0d unknown bits through reset", $countones(unknown));

    $display("kw_ctrl_reset_tb: one measurement");
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
    repeat (4) @(negedge clk);
    if (done !== 1'b1) $display("kw_ctrl_reset_tb: the measurement did not end");
    else $display("kw_ctrl_reset_tb: done after %0d cycles, count %0d", cycles, count);

    $display("kw_ctrl_reset_tb: %0d clk edges sampled, unknown mask %b", samples, unknown);
    $display("x_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
