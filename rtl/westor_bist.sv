// ============================================================================
// westor_bist.sv - march C- self-test of the Westor macro
// ============================================================================

module westor_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  output logic        mem_en,
  output logic        mem_we,
  output logic [3:0]  mem_a,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr
);

  // --------------------------------------------------------------------------
  // March C- elements
  // --------------------------------------------------------------------------
  // 0 up w0, 1 up r0 w1, 2 up r1 w0, 3 down r0 w1, 4 down r1 w0, 5 up r0

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  localparam logic [15:0] BACKGROUND_0 = 16'h0000;
  localparam logic [15:0] BACKGROUND_1 = 16'h5555;

  function automatic logic descending(input logic [2:0] element);
    return element == 3'd3 || element == 3'd4;
  endfunction

  function automatic logic has_read(input logic [2:0] element);
    return element != 3'd0;
  endfunction

  function automatic logic has_write(input logic [2:0] element);
    return element != LAST_ELEMENT;
  endfunction

  function automatic logic read_value(input logic [2:0] element);
    return element == 3'd2 || element == 3'd4;
  endfunction

  function automatic logic write_value(input logic [2:0] element);
    return element == 3'd1 || element == 3'd3;
  endfunction

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  // The registers hold the operation on the macro pins. D carries the
  // expected word in reads too, which the macro ignores, so the check stage
  // takes it from mem_d.

  logic       pass;
  logic [2:0] element;
  logic       writing;
  logic       last;
  logic       check_last;
  logic       armed;
  logic       launch;

  logic       next_pass;
  logic [2:0] next_element;
  logic [3:0] next_addr;
  logic       next_writing;
  logic       next_last;
  logic       next_bit;

  always_comb begin
    next_pass    = pass;
    next_element = element;
    next_addr    = mem_a;
    next_writing = 1'b0;
    next_last    = 1'b0;

    if (has_read(element) && !writing && has_write(element)) begin
      next_writing = 1'b1;
    end else if (mem_a != (descending(element) ? 4'd0 : 4'd15)) begin
      next_addr    = descending(element) ? mem_a - 4'd1 : mem_a + 4'd1;
      next_writing = !has_read(element);
    end else begin
      next_element = element == LAST_ELEMENT ? 3'd0 : element + 3'd1;
      next_pass    = element == LAST_ELEMENT ? 1'b1 : pass;
      next_addr    = descending(next_element) ? 4'd15 : 4'd0;
      next_writing = !has_read(next_element);
    end

    next_last = pass && element == LAST_ELEMENT && mem_a == 4'd14;
    next_bit  = next_writing ? write_value(next_element) : read_value(next_element);
  end

  // A test starts only on a start that has been low since the last one, so
  // a start held high keeps the result instead of restarting.
  assign launch = !busy && start && armed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)      armed <= 1'b1;
    else if (launch) armed <= 1'b0;
    else if (!start) armed <= 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy    <= 1'b0;
      pass    <= 1'b0;
      element <= 3'd0;
      writing <= 1'b0;
      last    <= 1'b0;
      mem_en  <= 1'b0;
      mem_we  <= 1'b0;
      mem_a   <= 4'd0;
      mem_d   <= 16'h0000;
    end else if (!busy) begin
      if (launch) begin
        busy    <= 1'b1;
        pass    <= 1'b0;
        element <= 3'd0;
        writing <= 1'b1;
        mem_en  <= 1'b1;
        mem_we  <= 1'b1;
        mem_a   <= 4'd0;
        mem_d   <= BACKGROUND_0;
      end
    end else if (check_last) begin
      // Busy falls with done, after the last read is compared
      busy    <= 1'b0;
    end else if (last) begin
      last    <= 1'b0;
      mem_en  <= 1'b0;
      mem_we  <= 1'b0;
    end else begin
      pass    <= next_pass;
      element <= next_element;
      writing <= next_writing;
      last    <= next_last;
      mem_we  <= next_writing;
      mem_a   <= next_addr;
      mem_d   <= (next_pass ? BACKGROUND_1 : BACKGROUND_0) ^ {16{next_bit}};
    end
  end

  // --------------------------------------------------------------------------
  // Check stage
  // --------------------------------------------------------------------------
  // A read taken by the macro at one edge is compared at the next, a full
  // period after the access starts. The mismatch is folded into fail as data,
  // not through an if, so an unknown Q in simulation makes fail unknown
  // instead of passing.

  logic        check_read;
  logic [3:0]  check_addr;
  logic [15:0] check_expected;
  logic        mismatch;

  assign mismatch = check_read && (mem_q != check_expected);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_read     <= 1'b0;
      check_addr     <= 4'd0;
      check_expected <= 16'h0000;
      check_last     <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      fail_addr      <= 4'd0;
    end else begin
      check_read     <= mem_en && !mem_we;
      check_addr     <= mem_a;
      check_expected <= mem_d;
      check_last     <= last;

      if (launch) begin
        done <= 1'b0;
        fail <= 1'b0;
      end else begin
        done <= done || check_last;
        fail <= fail || mismatch;
        if (mismatch && !fail) fail_addr <= check_addr;
      end
    end
  end

endmodule
