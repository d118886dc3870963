// ============================================================================
// westor_bist_reset_tb.sv - self-test outputs known after reset
// ============================================================================

`timescale 1ns/1ps

module westor_bist_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  WIDTH  = 29;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'bx;
  logic [15:0] mem_q = 16'hxxxx;

  logic        mem_en, mem_we, busy, done, fail;
  logic [3:0]  mem_a, fail_addr;
  logic [15:0] mem_d;

  westor_bist dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .mem_en    (mem_en),
    .mem_we    (mem_we),
    .mem_a     (mem_a),
    .mem_d     (mem_d),
    .mem_q     (mem_q),
    .busy      (busy),
    .done      (done),
    .fail      (fail),
    .fail_addr (fail_addr)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  logic [WIDTH-1:0] outputs, unknown = '0;
  int               checks = 0;

  assign outputs = {mem_en, mem_we, mem_a, mem_d, busy, done, fail, fail_addr};

  // Any bit that is ever X or Z counts once
  task automatic check(input string moment);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
    if (^outputs === 1'bx) $display("unknown output at %s: %b", moment, outputs);
    checks++;
  endtask

  initial begin
    // Reset with the clock stopped, start and Q unknown
    #1 rst_n = 1'b0;
    #1 check("reset, no clock");

    // Clock under reset
    clock_on = 1'b1;
    repeat (3) begin
      @(negedge clk) check("reset, clock running");
    end

    // Release with start low and Q still unknown
    start = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (8) begin
      @(negedge clk) check("after release");
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
