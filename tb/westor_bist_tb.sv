// ============================================================================
// westor_bist_tb.sv - self-test around the macro model, with forced faults
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// One self-test run on one macro
// ----------------------------------------------------------------------------

module westor_bist_case #(
  parameter int  FAULT        = 0,
  parameter real PERIOD       = 10.0,
  parameter real OUTPUT_DELAY = 0.5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic [3:0] fail_addr
);

  localparam int NONE       = 0;
  localparam int STUCK_0    = 1;
  localparam int STUCK_1    = 2;
  localparam int TRANSITION = 3;
  localparam int DECODER    = 4;
  localparam int COUPLING   = 5;
  localparam int RETENTION  = 6;

  logic        bist_en, bist_we;
  logic [3:0]  bist_a;
  logic [15:0] bist_d;
  logic        macro_en, macro_we;
  logic [3:0]  macro_a;
  logic [15:0] macro_d, macro_q;

  westor_bist bist (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .mem_en    (bist_en),
    .mem_we    (bist_we),
    .mem_a     (bist_a),
    .mem_d     (bist_d),
    .mem_q     (macro_q),
    .busy      (busy),
    .done      (done),
    .fail      (fail),
    .fail_addr (fail_addr)
  );

  // Register outputs reach the macro one clock-to-output later, so that the
  // model sees its hold met as it would behind real flip-flops.
  assign #(OUTPUT_DELAY) macro_en = bist_en;
  assign #(OUTPUT_DELAY) macro_we = bist_we;
  assign #(OUTPUT_DELAY) macro_a  = bist_a;
  assign #(OUTPUT_DELAY) macro_d  = bist_d;

  westor macro (
    .CLK  (clk),
    .EN   (macro_en),
    .WE   (macro_we),
    .MODE (1'b1),
    .PD   (pd),
    .A    (macro_a),
    .D    (macro_d),
    .Q    (macro_q)
  );

  // The model has no default parameter, so the bench takes those of the
  // model bench at tt.
`include "westor_bist_parameters.svh"

  // --------------------------------------------------------------------------
  // Forced faults
  // --------------------------------------------------------------------------

  // Bit 3 of word 5 stuck at 0
  if (FAULT == STUCK_0) begin : stuck_0
    always @(macro.mem[5]) if (macro.mem[5][3] !== 1'b0) macro.mem[5][3] = 1'b0;
  end

  // Bit 12 of word 9 stuck at 1
  if (FAULT == STUCK_1) begin : stuck_1
    always @(macro.mem[9]) if (macro.mem[9][12] !== 1'b1) macro.mem[9][12] = 1'b1;
  end

  // Bit 7 of word 2 never rises
  if (FAULT == TRANSITION) begin : transition
    logic previous = 1'bx;
    always @(macro.mem[2]) begin
      if (previous === 1'b0 && macro.mem[2][7] === 1'b1) macro.mem[2][7] = 1'b0;
      previous = macro.mem[2][7];
    end
  end

  // Address 6 decodes to row 14. The force is dropped before every edge, so
  // that the model decodes each access afresh.
  if (FAULT == DECODER) begin : decoder
    always @(macro.row) if (macro.row === 4'd6) force macro.row = 4'd14;
    always @(posedge clk) #(PERIOD - 1.0) release macro.row;
  end

  // A rise of bit 1 in word 12 sets bit 1 of word 3. The aggressor lies above
  // the victim, so only a descending read of the victim after the aggressor
  // was written sees it.
  if (FAULT == COUPLING) begin : coupling
    logic previous = 1'bx;
    always @(macro.mem[12]) begin
      if (previous === 1'b0 && macro.mem[12][1] === 1'b1) macro.mem[3][1] = 1'b1;
      previous = macro.mem[12][1];
    end
  end

  // Bit 0 of word 15 loses a 1 held for 40 cycles without a write. Only the
  // last read of the test, the final r0 on the 0x5555 background, waits that
  // long on a 1 in that bit. The loss is applied at the falling edge, away
  // from the model's own events.
  if (FAULT == RETENTION) begin : retention
    realtime written = 0.0;
    always @(posedge clk) if (macro_en === 1'b1 && macro_we === 1'b1 && macro_a === 4'd15) written = $realtime;
    always @(negedge clk)
      if ($realtime - written > 40 * PERIOD && macro.mem[15][0] === 1'b1) macro.mem[15][0] = 1'b0;
  end

endmodule

// ----------------------------------------------------------------------------
// Testbench
// ----------------------------------------------------------------------------

module westor_bist_tb;

  localparam real PERIOD = 10.0;
  localparam int  CASES  = 8;
  localparam int  CYCLES = 400;
  localparam int  HELD   = 7;      // case whose start is held high
  localparam int  KEEP   = 40;     // cycles of held start after done

  // Each case with its expected verdict and first failing address
  function automatic string case_name(input int k);
    case (k)
      0:       return "clean";
      1:       return "stuck_at_0";
      2:       return "stuck_at_1";
      3:       return "transition";
      4:       return "address_decoder";
      5:       return "coupling_down";
      6:       return "retention_last";
      default: return "held_start";
    endcase
  endfunction

  function automatic int fault_of(input int index);
    return index == HELD ? 6 : index;
  endfunction

  function automatic logic [3:0] first_address(input int k);
    case (k)
      1:       return 4'd5;
      2:       return 4'd9;
      3:       return 4'd2;
      4:       return 4'd14;
      5:       return 4'd3;
      6, 7:    return 4'd15;
      default: return 4'd0;
    endcase
  endfunction

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic             start = 1'b0;
  logic             start_held = 1'b0;
  logic             pd = 1'b1;
  logic [CASES-1:0] starts, busy, done, fail;
  logic [3:0]       fail_addr [CASES];

  assign starts = {start_held, {CASES - 1{start}}};

  always #(PERIOD / 2) clk = ~clk;

  for (genvar k = 0; k < CASES; k++) begin : cases
    westor_bist_case #(.FAULT(fault_of(k)), .PERIOD(PERIOD)) run (
      .clk       (clk),
      .rst_n     (rst_n),
      .start     (starts[k]),
      .pd        (pd),
      .busy      (busy[k]),
      .done      (done[k]),
      .fail      (fail[k]),
      .fail_addr (fail_addr[k])
    );
  end

  // --------------------------------------------------------------------------
  // Reference sequence
  // --------------------------------------------------------------------------
  // Every access that the clean macro takes is held against march C- on both
  // backgrounds. Each operation is {WE, A, D}.

  localparam int OPERATIONS = 320;

  logic [20:0] sequence_expected [OPERATIONS];
  int          taken = 0;
  int          sequence_errors = 0;

  initial begin
    int n;
    n = 0;
    for (int pass = 0; pass < 2; pass++) begin
      logic [15:0] zero, one;
      zero = pass ? 16'h5555 : 16'h0000;
      one  = ~zero;
      for (int element = 0; element < 6; element++) begin
        for (int step = 0; step < 16; step++) begin
          logic [3:0] address;
          address = (element == 3 || element == 4) ? 4'(15 - step) : 4'(step);
          case (element)
            0: sequence_expected[n++] = {1'b1, address, zero};
            1: begin sequence_expected[n++] = {1'b0, address, zero}; sequence_expected[n++] = {1'b1, address, one};  end
            2: begin sequence_expected[n++] = {1'b0, address, one};  sequence_expected[n++] = {1'b1, address, zero}; end
            3: begin sequence_expected[n++] = {1'b0, address, zero}; sequence_expected[n++] = {1'b1, address, one};  end
            4: begin sequence_expected[n++] = {1'b0, address, one};  sequence_expected[n++] = {1'b1, address, zero}; end
            5: sequence_expected[n++] = {1'b0, address, zero};
          endcase
        end
      end
    end
  end

  // Reads carry the expected word on D too, so D is compared in every access.
  always @(posedge clk) begin
    if (rst_n && cases[0].run.macro_en !== 1'b0) begin
      logic [20:0] operation;
      operation = {cases[0].run.macro_we, cases[0].run.macro_a, cases[0].run.macro_d};
      if (taken >= OPERATIONS || operation !== sequence_expected[taken]) begin
        if (sequence_errors < 5)
          $display("sequence: access %0d took %h, expected %h", taken, operation,
                   taken < OPERATIONS ? sequence_expected[taken] : 21'hx);
        sequence_errors++;
      end
      taken++;
    end
  end

  // A fault seen only by the last read leaves fail low until done rises
  logic [CASES-1:0] early_fail = '0;

  always @(negedge clk) early_fail |= fail & ~done;

  int failures = 0;
  int cycles;
  int held_wrong = 0;

  initial begin
    // Reset and wake
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
    #0.2 pd = 1'b0;
    repeat (5) @(posedge clk);

    // Run, the held case with start high throughout
    #1 start = 1'b1;
    start_held = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;

    cycles = 0;
    while (done !== {CASES{1'b1}} && cycles < CYCLES) begin
      @(posedge clk);
      cycles++;
    end
    #1;

    // Held start keeps the result and starts nothing
    repeat (KEEP) begin
      @(negedge clk);
      if (busy[HELD] !== 1'b0 || done[HELD] !== 1'b1 || fail[HELD] !== 1'b1 || fail_addr[HELD] !== 4'd15)
        held_wrong++;
    end

    // Verdicts
    for (int k = 0; k < CASES; k++) begin
      logic faulty, right;
      faulty = k != 0;
      right  = done[k] === 1'b1 && fail[k] === faulty && (!faulty || fail_addr[k] === first_address(k));
      if (fault_of(k) == 6) right = right && !early_fail[k];
      if (k == HELD) right = right && held_wrong == 0;
      $display("%-16s done %b fail %b fail_addr %0d, expected fail %b at %0d: %s",
               case_name(k), done[k], fail[k], fail_addr[k], faulty, first_address(k),
               right ? "right" : "WRONG");
      if (fault_of(k) == 6)
        $display("%-16s fail before done %b, expected 0", case_name(k), early_fail[k]);
      if (k == HELD)
        $display("%-16s %0d of %0d held cycles changed busy or the result", case_name(k), held_wrong, KEEP);
      if (!right) failures++;
    end

    // Start low, then high again, starts a new test
    start_held = 1'b0;
    @(posedge clk);
    #1 start_held = 1'b1;
    @(posedge clk);
    #1;
    if (busy[HELD] !== 1'b1 || done[HELD] !== 1'b0 || fail[HELD] !== 1'b0) begin
      $display("held_start       no new test after start fell and rose: WRONG");
      failures++;
    end else begin
      $display("held_start       new test after start fell and rose: right");
    end
    if (sequence_errors != 0 || taken != OPERATIONS) begin
      $display("sequence         %0d accesses, %0d out of order: WRONG", taken, sequence_errors);
      failures++;
    end else begin
      $display("sequence         %0d accesses in march C- order: right", taken);
    end
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
