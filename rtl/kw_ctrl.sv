// kalagewatch sequencer and window counter

`timescale 1ns / 1ps

module kw_ctrl #(
    parameter int BIAS_CYCLES   = 8,
    parameter int RAIL_CYCLES   = 4,
    parameter int RESET_CYCLES  = 3,
    parameter int GAP_CYCLES    = 2,
    parameter int WRITE_CYCLES  = 4,
    parameter int SETTLE_CYCLES = 2,
    parameter int QUIET_CYCLES  = 2,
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
    output logic        busy,
    output logic        done,
    output logic        error,
    output logic [15:0] count,
    output logic signed [16:0] delta
);

  typedef enum logic [3:0] {
    IDLE, BIAS, RAIL, RESET, GAP, WRITE, SETTLE, QUIET, WINDOW, CLOSE
  } state_t;

  state_t      state;
  logic [12:0] timer;
  logic [12:0] window_len;
  logic        win;
  logic        seen_open;

  // Clamp the window
  assign window_len = (win_cycles < 12'(MIN_WINDOW)) ? 13'(MIN_WINDOW) : {1'b0, win_cycles};

  // VCO-domain counter
  logic        win_s1, win_s2, win_d;
  logic        closed_v;
  logic [15:0] vco_count;

  always_ff @(posedge vco or negedge rst_n) begin
    if (!rst_n) begin
      win_s1    <= 1'b0;
      win_s2    <= 1'b0;
      win_d     <= 1'b0;
      closed_v  <= 1'b0;
      vco_count <= '0;
    end else begin
      win_s1 <= win;
      win_s2 <= win_s1;
      win_d  <= win_s2;
      if (win_s2 && !win_d) begin
        vco_count <= 16'd1;
        closed_v  <= 1'b0;
      end else if (win_s2) begin
        if (vco_count != 16'hffff) vco_count <= vco_count + 16'd1;
      end else if (win_d) begin
        closed_v <= 1'b1;
      end
    end
  end

  // Close flag back into clk
  logic closed_s1, closed_s2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closed_s1 <= 1'b0;
      closed_s2 <= 1'b0;
    end else begin
      closed_s1 <= closed_v;
      closed_s2 <= closed_s1;
    end
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      win       <= 1'b0;
      seen_open <= 1'b0;
      en        <= 1'b0;
      test      <= 1'b0;
      pd_rst    <= 1'b0;
      twr       <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      error     <= 1'b0;
      count     <= '0;
      delta     <= '0;
    end else begin
      timer <= timer + 13'd1;
      case (state)
        IDLE: begin
          if (start) begin
            state <= BIAS;
            timer <= '0;
            en    <= 1'b1;
            busy  <= 1'b1;
            done  <= 1'b0;
            error <= 1'b0;
          end
        end

        BIAS: if (timer == 13'(BIAS_CYCLES - 1)) begin
          state <= RAIL;
          timer <= '0;
          test  <= 1'b1;
        end

        RAIL: if (timer == 13'(RAIL_CYCLES - 1)) begin
          state  <= RESET;
          timer  <= '0;
          pd_rst <= 1'b1;
        end

        RESET: if (timer == 13'(RESET_CYCLES - 1)) begin
          state  <= GAP;
          timer  <= '0;
          pd_rst <= 1'b0;
        end

        GAP: if (timer == 13'(GAP_CYCLES - 1)) begin
          state <= WRITE;
          timer <= '0;
          twr   <= 1'b1;
        end

        WRITE: if (timer == 13'(WRITE_CYCLES - 1)) begin
          state <= SETTLE;
          timer <= '0;
          twr   <= 1'b0;
        end

        // Drop test before the window so that no later array access can raise the held peak
        SETTLE: if (timer == 13'(SETTLE_CYCLES - 1)) begin
          state <= QUIET;
          timer <= '0;
          test  <= 1'b0;
        end

        QUIET: if (timer == 13'(QUIET_CYCLES - 1)) begin
          state     <= WINDOW;
          timer     <= '0;
          win       <= 1'b1;
          seen_open <= 1'b0;
        end

        WINDOW: begin
          if (!closed_s2) seen_open <= 1'b1;
          if (timer == window_len - 13'd1) begin
            state <= CLOSE;
            win   <= 1'b0;
          end
        end

        // Keep the VCO running until its domain reports the close; a stopped VCO times out
        CLOSE: begin
          if (!closed_s2) seen_open <= 1'b1;
          if (seen_open && closed_s2) begin
            state <= IDLE;
            count <= vco_count;
            delta <= $signed({1'b0, vco_count}) - $signed({1'b0, fresh});
            en    <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
          end else if (timer == window_len + 13'(TIMEOUT_EXTRA) - 13'd1) begin
            state <= IDLE;
            en    <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
            error <= 1'b1;
          end
        end

        default: begin
          state <= IDLE;
          en    <= 1'b0;
          test  <= 1'b0;
          busy  <= 1'b0;
        end
      endcase
    end
  end

endmodule
