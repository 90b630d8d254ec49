// kw_ctrl sequence testbench

`timescale 1ns / 1ps

module kw_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] win_cycles = 12'd100;
  logic [15:0] fresh = 16'd0;
  logic        vco = 1'b0;
  logic        vco_run = 1'b1;
  real         vco_half_ns = 3.0;
  logic        en, test, pd_rst, twr, busy, done, error;
  logic [15:0] count;
  logic signed [16:0] delta;
  int          failures = 0;
  int          passes = 0;

  kw_ctrl dut (.*);

  always #10 clk = ~clk;

  // Behavioural VCO that runs only while enabled
  always begin
    #(vco_half_ns);
    if (vco_run && en) vco = ~vco;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      passes++;
      $display("ok   %s", what);
    end
  endtask

  task automatic measure(output int cycles);
    cycles = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  int cycles;
  int expected;
  int fresh_count;
  logic saw_test_in_window;

  // Watch that test is low whenever the counting window is open
  always @(posedge clk) if (dut.win && test) saw_test_in_window <= 1'b1;

  initial begin
    saw_test_in_window = 1'b0;
    $display("kw_ctrl_tb: reset");
    #55 rst_n = 1'b1;
    #40;
    check(!en && !test && !busy && !done && !error, "idle after reset");

    $display("kw_ctrl_tb: normal measurement, 100-cycle window");
    measure(cycles);
    expected = 100 * 20 / 6;
    check(done && !error, "done without error");
    check(count > expected - 4 && count < expected + 4, $sformatf("count %0d near %0d", count, expected));
    check(!en && !test, "en and test low after done");
    check(!saw_test_in_window, "test low during the window");
    fresh_count = count;

    $display("kw_ctrl_tb: slower VCO gives a negative delta");
    fresh = 16'(fresh_count);
    vco_half_ns = 3.3;
    measure(cycles);
    check(done && !error && delta < 0, $sformatf("delta %0d negative", delta));
    check(delta == $signed({1'b0, count}) - $signed({1'b0, fresh}), "delta equals count - fresh");

    $display("kw_ctrl_tb: faster VCO gives a positive delta");
    vco_half_ns = 2.7;
    measure(cycles);
    check(done && !error && delta > 0, $sformatf("delta %0d positive", delta));

    $display("kw_ctrl_tb: window below the clamp");
    vco_half_ns = 3.0;
    win_cycles = 12'd3;
    measure(cycles);
    expected = 16 * 20 / 6;
    check(done && !error && count > expected - 4 && count < expected + 4,
          $sformatf("clamped count %0d near %0d", count, expected));

    $display("kw_ctrl_tb: stopped VCO times out");
    win_cycles = 12'd100;
    vco_run = 1'b0;
    measure(cycles);
    check(done && error && !en && !test, "error set, en and test low");
    vco_run = 1'b1;

    $display("kw_ctrl_tb: start while busy is ignored");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (30) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
    expected = 100 * 20 / 6;
    check(done && !error && count > expected - 4 && count < expected + 4, "second start had no effect");
    repeat (5) @(negedge clk);
    check(!busy, "idle once done");

    $display("kw_ctrl_tb: reset mid-measurement");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (12) @(negedge clk);
    check(test && en, "test and en high mid-measurement");
    rst_n = 1'b0;
    #1;
    check(!test && !en && !busy, "test, en and busy low in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check(!test && !en && !busy && !done, "idle after reset");

    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
