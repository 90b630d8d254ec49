// kalagewatch sequencer and window counter

`timescale 1ns / 1ps

module kw_ctrl #(
    parameter int BIAS_CYCLES   = 50,
    parameter int RAIL_CYCLES   = 10,
    parameter int RESET_CYCLES  = 3,
    parameter int GAP_CYCLES    = 2,
    parameter int WRITE_CYCLES  = 75,
    parameter int SETTLE_CYCLES = 5,
    // The ring is steady within 0.1 % three periods after its release (read deck, tt, 27 C). One
    // cycle is 2.75 periods at tt and 27 C, 3.9 at fast, 27 C (194 MHz) and 1.3 at the slowest
    // run's 66.9 MHz (chan at slow, -20 C, 1.08 V), where the window's second edge, from which f
    // is taken, comes 2.3 to 3.3 periods after the release; the ring's settling there was not
    // measured. Every channel transient simulates this cycle.
    parameter int RUN_CYCLES    = 1,
    parameter int TIMEOUT_EXTRA = 64,
    parameter int MIN_WINDOW    = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] win_cycles,
    input  logic [15:0] fresh,
    input  logic        vco,
    output logic        en,
    output logic        test,
    output logic        pd_rst,
    output logic        twr,
    output logic        run,
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [15:0] count,
    output logic signed [16:0] delta
);

  function automatic int larger(input int a, input int b);
    larger = (a > b) ? a : b;
  endfunction

  // Size the timer for the longest step, the time-out of the largest window
  localparam int LONGEST = larger(larger(larger(BIAS_CYCLES, RAIL_CYCLES), larger(RESET_CYCLES, GAP_CYCLES)),
                                  larger(larger(WRITE_CYCLES, SETTLE_CYCLES),
                                         larger(RUN_CYCLES, 4095 + TIMEOUT_EXTRA)));
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  typedef logic [TIMER_BITS-1:0] span_t;

  // Step lengths of at least one cycle
  localparam span_t BIAS_SPAN   = span_t'(BIAS_CYCLES > 1 ? BIAS_CYCLES : 1);
  localparam span_t RAIL_SPAN   = span_t'(RAIL_CYCLES > 1 ? RAIL_CYCLES : 1);
  localparam span_t RESET_SPAN  = span_t'(RESET_CYCLES > 1 ? RESET_CYCLES : 1);
  localparam span_t GAP_SPAN    = span_t'(GAP_CYCLES > 1 ? GAP_CYCLES : 1);
  localparam span_t WRITE_SPAN  = span_t'(WRITE_CYCLES > 1 ? WRITE_CYCLES : 1);
  localparam span_t SETTLE_SPAN = span_t'(SETTLE_CYCLES > 1 ? SETTLE_CYCLES : 1);
  localparam span_t RUN_SPAN    = span_t'(RUN_CYCLES > 1 ? RUN_CYCLES : 1);
  localparam span_t EXTRA_SPAN  = span_t'(TIMEOUT_EXTRA);

  typedef enum logic [3:0] {
    IDLE, BIAS, RAIL, RESET, GAP, WRITE, SETTLE, QUIET, RUN, WINDOW, CLOSE, STORE
  } state_t;

  state_t      state, next;
  span_t       timer, span;
  logic [11:0] window_q;
  logic [15:0] fresh_q;
  logic        start_q, start_d, start_edge;
  logic        win, vco_live;
  logic        closed_s1, closed_s2;

  // Release reset through two flops
  logic [1:0] rst_sync;
  logic       rst_core_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_core_n = rst_sync[1];

  // VCO-domain counter
  // It is held in reset whenever the sequencer is idle, so a time-out leaves nothing behind.
  // The reset is released at start while run is still low and the ring is held.
  logic        win_s1, win_s2, opened, closed_v;
  logic [15:0] vco_count;

  always_ff @(posedge vco or negedge vco_live) begin
    if (!vco_live) begin
      win_s1    <= 1'b0;
      win_s2    <= 1'b0;
      opened    <= 1'b0;
      closed_v  <= 1'b0;
      vco_count <= '0;
    end else begin
      win_s1 <= win;
      win_s2 <= win_s1;
      if (win_s2) begin
        opened <= 1'b1;
        if (vco_count != 16'hffff) vco_count <= vco_count + 16'd1;
      end else if (opened) begin
        closed_v <= 1'b1;
      end
    end
  end

  // Bring the close back into clk
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      closed_s1 <= 1'b0;
      closed_s2 <= 1'b0;
    end else begin
      closed_s1 <= closed_v;
      closed_s2 <= closed_s1;
    end
  end

  // Detect the start edge
  // These flops sample start in reset too, so a start held through reset is no edge.
  always_ff @(posedge clk) begin
    start_q <= start;
    start_d <= start_q;
  end

  assign start_edge = start_q && !start_d;

  // Select the step length
  always_comb begin
    case (state)
      BIAS:    span = BIAS_SPAN;
      RAIL:    span = RAIL_SPAN;
      RESET:   span = RESET_SPAN;
      GAP:     span = GAP_SPAN;
      WRITE:   span = WRITE_SPAN;
      SETTLE:  span = SETTLE_SPAN;
      RUN:     span = RUN_SPAN;
      WINDOW:  span = span_t'(window_q);
      CLOSE:   span = span_t'(window_q) + EXTRA_SPAN;
      default: span = span_t'(1);
    endcase
  end

  // Choose the next step
  always_comb begin
    next = state;
    case (state)
      IDLE:    if (start_edge) next = BIAS;
      BIAS:    if (timer >= span - 1'b1) next = RAIL;
      RAIL:    if (timer >= span - 1'b1) next = RESET;
      RESET:   if (timer >= span - 1'b1) next = GAP;
      GAP:     if (timer >= span - 1'b1) next = WRITE;
      WRITE:   if (timer >= span - 1'b1) next = SETTLE;
      SETTLE:  if (timer >= span - 1'b1) next = QUIET;
      QUIET:   next = RUN;
      RUN:     if (timer >= span - 1'b1) next = WINDOW;
      WINDOW:  if (timer >= span - 1'b1) next = CLOSE;
      CLOSE: begin
        if (closed_s2) next = STORE;
        else if (timer >= span - 1'b1) next = IDLE;
      end
      default: next = IDLE;
    endcase
  end

  // Step the sequencer
  // The timer runs on from the window's open through the close, so the time-out falls
  // exactly win_cycles + TIMEOUT_EXTRA cycles after the open.
  always_ff @(posedge clk or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state    <= IDLE;
      timer    <= '0;
      window_q <= 12'(MIN_WINDOW);
      fresh_q  <= '0;
      en       <= 1'b0;
      test     <= 1'b0;
      pd_rst   <= 1'b0;
      twr      <= 1'b0;
      run      <= 1'b0;
      win      <= 1'b0;
      busy     <= 1'b0;
      vco_live <= 1'b0;
      done     <= 1'b0;
      error    <= 1'b0;
      count    <= '0;
      delta    <= '0;
    end else begin
      state <= next;

      if (next == IDLE || (next != state && next != CLOSE)) timer <= '0;
      else timer <= timer + 1'b1;

      // Decode the pins from the next step
      en       <= next != IDLE;
      test     <= next == RAIL || next == RESET || next == GAP || next == WRITE || next == SETTLE;
      pd_rst   <= next == RESET;
      twr      <= next == WRITE;
      run      <= next == RUN || next == WINDOW || next == CLOSE || next == STORE;
      win      <= next == WINDOW;
      busy     <= next != IDLE;
      vco_live <= next != IDLE;

      // Register the inputs at start
      if (state == IDLE && next == BIAS) begin
        window_q <= (win_cycles < 12'(MIN_WINDOW)) ? 12'(MIN_WINDOW) : win_cycles;
        fresh_q  <= fresh;
        done     <= 1'b0;
        error    <= 1'b0;
      end

      // Take the count once the close has crossed
      if (state == CLOSE && next == STORE) begin
        count <= vco_count;
        error <= vco_count == 16'hffff;
      end

      // Subtract the fresh count as en and run fall
      if (state == STORE) begin
        delta <= $signed({1'b0, count}) - $signed({1'b0, fresh_q});
        done  <= 1'b1;
      end

      // Mark the reading invalid on a time-out
      if (state == CLOSE && next == IDLE) begin
        count <= '0;
        delta <= '0;
        done  <= 1'b1;
        error <= 1'b1;
      end
    end
  end

endmodule
