// Logic of the whole-circuit testbench: kw_ctrl and the row controller

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, and the first node listed is the top bit.
// din is {vco, q[15:0]} and dout is {run, en, test, pd_rst, wli, pre_n, we, sae, d[15:0]}.
module kw_top_logic (
    input  logic [16:0] din,
    output logic [23:0] dout
);

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] win_cycles;
  logic [15:0] fresh;
  logic        vco;
  logic [15:0] q;
  logic        en, test, pd_rst, twr, run, busy, done, error;
  logic [15:0] count;
  logic signed [16:0] delta;
  logic        wli, pre_n, we, sae;
  logic [15:0] d;
  int          fresh_arg;
  int          window_arg;
  int          errors = 0;

  assign vco  = din[16];
  assign q    = din[15:0];
  assign dout = {run, en, test, pd_rst, wli, pre_n, we, sae, d};

  kw_ctrl ctrl (
      .clk, .rst_n, .start, .win_cycles, .fresh, .vco,
      .en, .test, .pd_rst, .twr, .run, .busy, .done, .error, .count, .delta
  );

  kw_memctl memctl (.q, .twr, .wli, .pre_n, .we, .sae, .d);

  // 50 MHz clock
  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("fresh=%d", fresh_arg)) fresh_arg = 0;
    if (!$value$plusargs("window=%d", window_arg)) window_arg = 100;
    fresh      = 16'(fresh_arg);
    win_cycles = 12'(window_arg);

    #30 rst_n = 1'b1;

    // Write the held pattern and read it back
    #20 memctl.write_row(memctl.PATTERN);
    memctl.read_row(memctl.PATTERN, "before");

    // One measurement
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      wait (done);
      #20000;
    join_any
    disable fork;
    if (!done) begin
      errors++;
      $display("kw_top_logic: no done");
    end
    if (error) begin
      errors++;
      $display("kw_top_logic: error flag");
    end

    // Read the complement that the test write left
    #20 memctl.read_row(~memctl.PATTERN, "flipped");
    errors += memctl.read_errors;

    $display("kw_top_logic: count = %0d", count);
    $display("kw_top_logic: delta = %0d", delta);
    $display("kw_top_logic: logic_errors = %0d", errors);
    $display("kw_top_logic: end = %0t", $realtime);
  end

endmodule
