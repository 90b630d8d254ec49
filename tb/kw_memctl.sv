// Row controller for the whole-circuit testbench

`timescale 1ns / 1ps

module kw_memctl #(
    parameter logic [15:0] PATTERN = 16'h5a3c
) (
    input  logic [15:0] q,
    input  logic        twr,
    output logic        wli,
    output logic        pre_n,
    output logic        we,
    output logic        sae,
    output logic [15:0] d
);

  int read_errors = 0;

  initial begin
    wli   = 1'b0;
    pre_n = 1'b0;
    we    = 1'b0;
    sae   = 1'b0;
    d     = PATTERN;
  end

  // Normal write with the fast word line
  task automatic write_row(input logic [15:0] data);
    pre_n = 1'b1;
    d     = data;
    #2 we = 1'b1;
    #3 wli = 1'b1;
    #8 wli = 1'b0;
    #2 we = 1'b0;
    #1 pre_n = 1'b0;
    #10;
  endtask

  // Read, sense and compare
  task automatic read_row(input logic [15:0] expected, input string label);
    logic [15:0] mismatch;
    pre_n = 1'b1;
    #1 wli = 1'b1;
    #6 sae = 1'b1;
    #1 wli = 1'b0;
    #5;
    // Icarus miscounts $countones of an expression, so the difference is taken first.
    mismatch = q ^ expected;
    if (q !== expected) begin
      read_errors += $countones(mismatch) + (^q === 1'bx ? 1 : 0);
      $display("kw_memctl: %s read %h, expected %h", label, q, expected);
    end else begin
      $display("kw_memctl: %s read %h", label, q);
    end
    sae = 1'b0;
    #1 pre_n = 1'b0;
    #10;
  endtask

  // Test write of the complement while the sequencer holds twr
  // The word line stays on for as long as twr, so the slow test-mode ramp reaches its top.
  always @(posedge twr) begin
    pre_n = 1'b1;
    d     = ~PATTERN;
    #2 we = 1'b1;
    #3 wli = 1'b1;
    wait (!twr);
    wli = 1'b0;
    #5 we = 1'b0;
    #1 pre_n = 1'b0;
  end

endmodule
