// kw_ctrl sequence testbench

`timescale 1ns / 1ps

module kw_ctrl_tb;

  localparam real CLK_NS = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] win_cycles = 12'd100;
  logic [15:0] fresh = 16'd0;
  logic        vco = 1'b0;
  logic        vco_run = 1'b1;
  real         vco_half_ns = 3.0;
  logic        en, test, pd_rst, twr, run, busy, done, error;
  logic [15:0] count;
  logic signed [16:0] delta;
  int          failures = 0;
  int          passes = 0;

  kw_ctrl dut (.*);

  // Copy the step lengths
  int BIAS_CYCLES   = dut.BIAS_CYCLES;
  int RAIL_CYCLES   = dut.RAIL_CYCLES;
  int RESET_CYCLES  = dut.RESET_CYCLES;
  int GAP_CYCLES    = dut.GAP_CYCLES;
  int WRITE_CYCLES  = dut.WRITE_CYCLES;
  int SETTLE_CYCLES = dut.SETTLE_CYCLES;
  int RUN_CYCLES    = dut.RUN_CYCLES;
  int TIMEOUT_EXTRA = dut.TIMEOUT_EXTRA;
  int MIN_WINDOW    = dut.MIN_WINDOW;

  always #(CLK_NS / 2) clk = ~clk;

  // Behavioural VCO, held while run is low
  // Its edges sit 50 ps off the 100 ps grid so that none falls on a clk edge.
  initial begin
    #0.05;
    forever begin
      #(vco_half_ns);
      if (vco_run && run) vco = ~vco;
    end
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

  // Record the edges of each measurement
  localparam int EN = 0, TEST = 1, PD_RST = 2, TWR = 3, RUN = 4, WIN = 5, DONE = 6, PINS = 7;

  int         cycle = 0;
  logic [6:0] pins, pins_last = '0;
  int         rises[PINS], falls[PINS], rise_at[PINS], fall_at[PINS];
  bit         run_in_capture, run_low_in_window;

  assign pins = {done, dut.win, run, twr, pd_rst, test, en};

  always @(posedge clk) cycle++;

  always @(posedge clk) begin
    #1;
    if (pins[EN] && !pins_last[EN]) begin
      for (int i = 0; i < PINS; i++) begin
        rises[i]   = 0;
        falls[i]   = 0;
        rise_at[i] = -1;
        fall_at[i] = -1;
      end
      run_in_capture    = 1'b0;
      run_low_in_window = 1'b0;
    end
    for (int i = 0; i < PINS; i++) begin
      if (pins[i] && !pins_last[i]) begin
        rises[i]++;
        rise_at[i] = cycle;
      end
      if (!pins[i] && pins_last[i]) begin
        falls[i]++;
        fall_at[i] = cycle;
      end
    end
    if (run && (test || pd_rst || twr)) run_in_capture = 1'b1;
    if (dut.win && !run) run_low_in_window = 1'b1;
    pins_last = pins;
  end

  // Check order, gaps and pulse count of the last measurement
  task automatic check_sequence(input int window);
    bit one_each;
    one_each = 1'b1;
    for (int i = EN; i <= WIN; i++) if (rises[i] != 1 || falls[i] != 1) one_each = 1'b0;
    check(one_each, "one pulse each of en, test, pd_rst, twr, run and the window");
    check(rise_at[TEST] - rise_at[EN] == BIAS_CYCLES,
          $sformatf("bias settle %0d cycles", rise_at[TEST] - rise_at[EN]));
    check(rise_at[PD_RST] - rise_at[TEST] == RAIL_CYCLES,
          $sformatf("rail settle %0d cycles", rise_at[PD_RST] - rise_at[TEST]));
    check(fall_at[PD_RST] - rise_at[PD_RST] == RESET_CYCLES,
          $sformatf("pd_rst pulse %0d cycles", fall_at[PD_RST] - rise_at[PD_RST]));
    check(rise_at[TWR] - fall_at[PD_RST] == GAP_CYCLES
          && (rise_at[TWR] - fall_at[PD_RST]) * CLK_NS >= 20.0,
          $sformatf("pd_rst released %0.0f ns before twr", (rise_at[TWR] - fall_at[PD_RST]) * CLK_NS));
    check(fall_at[TWR] - rise_at[TWR] == WRITE_CYCLES,
          $sformatf("twr high %0d cycles", fall_at[TWR] - rise_at[TWR]));
    check(fall_at[TEST] - fall_at[TWR] == SETTLE_CYCLES,
          $sformatf("peak settle %0d cycles", fall_at[TEST] - fall_at[TWR]));
    check(rise_at[RUN] > fall_at[TEST], "run rises after test falls");
    check(rise_at[WIN] - rise_at[RUN] == RUN_CYCLES,
          $sformatf("run leads the window by %0d cycles", rise_at[WIN] - rise_at[RUN]));
    check(fall_at[WIN] - rise_at[WIN] == window,
          $sformatf("window open %0d cycles, expected %0d", fall_at[WIN] - rise_at[WIN], window));
    check(fall_at[RUN] - fall_at[WIN] >= 3, "run held until the close has crossed back");
    check(fall_at[RUN] == fall_at[EN] && rise_at[DONE] == fall_at[EN], "run, en and done change together");
    check(!run_in_capture, "run low during the capture");
    check(!run_low_in_window, "run high through the window");
  endtask

  function automatic real expected_count(input int window);
    return window * CLK_NS / (2.0 * vco_half_ns);
  endfunction

  // The count must lie within one edge of the window over the VCO period
  function automatic bit count_near(input int window);
    real error_counts;
    error_counts = count - expected_count(window);
    return error_counts > -1.0 && error_counts < 1.0;
  endfunction

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_done();
    int cycles;
    cycles = 0;
    while (!busy && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
    cycles = 0;
    while (busy && cycles < 20000) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic measure();
    pulse_start();
    wait_done();
  endtask

  task automatic check_reading(input int window, input string label);
    check(done && !error && count_near(window),
          $sformatf("%s: count %0d for %0.2f, no error", label, count, expected_count(window)));
  endtask

  task automatic stay_idle(input int cycles, input string label);
    bit quiet;
    quiet = 1'b1;
    repeat (cycles) begin
      @(negedge clk);
      if (busy || en || run || test) quiet = 1'b0;
    end
    check(quiet, label);
  endtask

  int done_rise;

  initial begin
    $display("kw_ctrl_tb: reset");
    #55 rst_n = 1'b1;
    #40;
    check(!en && !test && !pd_rst && !twr && !run && !busy && !done && !error, "idle after reset");

    $display("kw_ctrl_tb: normal measurement, 100-cycle window");
    measure();
    check_reading(100, "normal");
    check(!en && !test && !run, "en, test and run low after done");
    check_sequence(100);

    $display("kw_ctrl_tb: slower VCO gives a negative delta");
    fresh = count;
    vco_half_ns = 3.3;
    measure();
    check_reading(100, "slower");
    check(delta < 0 && delta == $signed({1'b0, count}) - $signed({1'b0, fresh}),
          $sformatf("delta %0d equals count - fresh", delta));

    $display("kw_ctrl_tb: faster VCO gives a positive delta");
    vco_half_ns = 2.7;
    measure();
    check_reading(100, "faster");
    check(delta > 0 && delta == $signed({1'b0, count}) - $signed({1'b0, fresh}),
          $sformatf("delta %0d equals count - fresh", delta));

    $display("kw_ctrl_tb: delta at fresh = 65535");
    vco_half_ns = 3.0;
    fresh = 16'hffff;
    measure();
    check_reading(100, "fresh 65535");
    check(int'(delta) == int'(count) - 65535, $sformatf("delta %0d equals %0d - 65535", delta, count));

    $display("kw_ctrl_tb: delta at fresh = 0");
    fresh = 16'd0;
    measure();
    check_reading(100, "fresh 0");
    check(int'(delta) == int'(count), $sformatf("delta %0d equals count %0d", delta, count));

    $display("kw_ctrl_tb: window below the clamp");
    win_cycles = 12'd3;
    measure();
    check_reading(MIN_WINDOW, "clamped");
    check_sequence(MIN_WINDOW);

    $display("kw_ctrl_tb: stopped VCO times out at exactly win_cycles + %0d", TIMEOUT_EXTRA);
    win_cycles = 12'd100;
    vco_run = 1'b0;
    measure();
    done_rise = rise_at[DONE] - rise_at[WIN];
    check(done && error && !en && !test && !run, "error set, en, test and run low");
    check(count == 0 && delta == 0, "count and delta cleared");
    check(done_rise == 100 + TIMEOUT_EXTRA,
          $sformatf("time-out %0d cycles after the open, expected %0d", done_rise, 100 + TIMEOUT_EXTRA));
    vco_run = 1'b1;

    $display("kw_ctrl_tb: win_cycles lowered mid-window");
    win_cycles = 12'd4095;
    fresh = 16'd13000;
    pulse_start();
    wait (dut.win);
    repeat (200) @(negedge clk);
    win_cycles = 12'd100;
    fresh = 16'd0;
    wait_done();
    check_reading(4095, "window registered at start");
    check(fall_at[WIN] - rise_at[WIN] == 4095, $sformatf("window open %0d cycles", fall_at[WIN] - rise_at[WIN]));
    check(int'(delta) == int'(count) - 13000, $sformatf("delta %0d uses the fresh count registered at start", delta));

    $display("kw_ctrl_tb: start edge caught by en and busy but not the state");
    @(negedge clk);
    force dut.en = 1'b1;
    force dut.busy = 1'b1;
    #1;
    release dut.en;
    release dut.busy;
    repeat (2) @(negedge clk);
    check(!en && !busy && !run && dut.state == dut.IDLE, "idle clears en and busy");
    stay_idle(20, "no measurement follows");
    measure();
    check_reading(100, "next measurement");

    $display("kw_ctrl_tb: start edge caught by the state but not the pins");
    @(negedge clk);
    force dut.state = dut.BIAS;
    #1;
    release dut.state;
    wait_done();
    check_reading(100, "measurement runs through");
    stay_idle(20, "idle afterwards");

    $display("kw_ctrl_tb: start raised on the clk edge");
    @(posedge clk) start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
    wait_done();
    check_reading(100, "measurement runs through");
    check_sequence(100);

    $display("kw_ctrl_tb: time-out does not leak into the next reading");
    pulse_start();
    wait (dut.win);
    repeat (50) @(negedge clk);
    vco_run = 1'b0;
    wait_done();
    check(done && error && count == 0, "VCO stopped mid-window times out");
    vco_run = 1'b1;
    measure();
    check_reading(100, "next measurement");

    $display("kw_ctrl_tb: full count");
    vco_half_ns = 0.6;
    win_cycles = 12'd4095;
    measure();
    check(done && error && count == 16'hffff, $sformatf("count %0d with error set", count));
    vco_half_ns = 3.0;
    win_cycles = 12'd100;

    $display("kw_ctrl_tb: start while busy is ignored");
    pulse_start();
    repeat (30) @(negedge clk);
    pulse_start();
    wait (dut.win);
    repeat (10) @(negedge clk);
    pulse_start();
    wait_done();
    check_reading(100, "one measurement");
    check_sequence(100);
    stay_idle(400, "no second measurement");

    $display("kw_ctrl_tb: start held high across done");
    @(negedge clk) start = 1'b1;
    wait_done();
    check_reading(100, "one measurement");
    stay_idle(400, "no second measurement");
    start = 1'b0;

    $display("kw_ctrl_tb: reset mid-measurement");
    pulse_start();
    repeat (BIAS_CYCLES + 8) @(negedge clk);
    check(test && en && !run, "test and en high in the capture");
    rst_n = 1'b0;
    #1;
    check(!test && !en && !run && !pd_rst && !twr && !busy, "pins low in reset");
    @(negedge clk) rst_n = 1'b1;
    stay_idle(10, "idle after reset");
    pulse_start();
    wait (dut.win);
    repeat (20) @(negedge clk);
    check(run && en && !test, "run and en high in the window");
    rst_n = 1'b0;
    #1;
    check(!test && !en && !run && !busy && !done, "pins low in reset");
    @(negedge clk) rst_n = 1'b1;
    stay_idle(10, "idle after reset");
    measure();
    check_reading(100, "next measurement");

    $display("kw_ctrl_tb: start held through reset");
    rst_n = 1'b0;
    start = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    stay_idle(20, "no measurement after the release");
    start = 1'b0;

    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
