// ============================================================================
// westor_bist_reset_tb.sv - self-test outputs known after reset
// ============================================================================

`timescale 1ns/1ps

module westor_bist_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  WIDTH  = 29;
  localparam int  CYCLES = 400;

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

  // Ideal memory behind the pins, so that a running test sees known words.
  // Q stays unknown until the first read.
  logic [15:0] memory [16];

  always @(posedge clk) begin
    if (mem_en === 1'b1 && mem_we === 1'b1) memory[mem_a] <= mem_d;
    else if (mem_en === 1'b1 && mem_we === 1'b0) mem_q <= #1 memory[mem_a];
  end

  logic [WIDTH-1:0] outputs, unknown = '0;
  int               checks = 0;
  int               restart_failures = 0;
  int               cycles;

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

    // Start a test and reset it in its first read element, between edges
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (40) begin
      @(negedge clk) check("first test");
    end
    if (busy !== 1'b1) begin
      $display("first test not running before the reset");
      restart_failures++;
    end
    @(posedge clk) #(PERIOD / 4) rst_n = 1'b0;
    #1 check("reset in a test");
    if (busy !== 1'b0 || mem_en !== 1'b0 || done !== 1'b0 || fail !== 1'b0) begin
      $display("reset left the test running: busy %b mem_en %b done %b fail %b", busy, mem_en, done, fail);
      restart_failures++;
    end
    repeat (2) begin
      @(negedge clk) check("reset in a test, clock running");
    end
    #(PERIOD / 4) rst_n = 1'b1;

    // Start again and run to done
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (done !== 1'b1 && cycles < CYCLES) begin
      @(negedge clk) check("second test");
      cycles++;
    end
    repeat (4) begin
      @(negedge clk) check("after the second test");
    end
    if (done !== 1'b1 || fail !== 1'b0 || busy !== 1'b0) begin
      $display("second test: done %b fail %b busy %b after %0d cycles", done, fail, busy, cycles);
      restart_failures++;
    end

    $display("checks = %0d", checks);
    $display("second test cycles = %0d", cycles);
    $display("restart_failures = %0d", restart_failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
