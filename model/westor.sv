// ============================================================================
// westor.sv - real-number model of the Westor macro
// ============================================================================
// Times are in ns, currents in uA, capacitances in fF, energies in pJ. Every
// parameter comes from a block run of the model bench at one corner, or from
// a quoted figure, and none has a default, so a missing one stops
// elaboration.

`timescale 1ns/1ps

module westor #(
    // ------------------------------------------------------------------------
    // Supply, sense limit and pin rules
    // ------------------------------------------------------------------------
    parameter real VDD,
    parameter real OFFSET_SIGMA,       // V, the specification's limit
    parameter real T_SETUP,            // quoted setup and hold at the pins
    parameter real T_HOLD,

    // ------------------------------------------------------------------------
    // Clock and decode
    // ------------------------------------------------------------------------
    parameter real T_CLK_RCLK,         // CLK pin to read clock
    parameter real T_RD_WL_RISE,       // RD_N fall to word line rise
    parameter real T_RD_WL_FALL,       // RD_N rise to word line fall
    parameter real T_PULSE_EFF_FAST,   // word-line pulse weighted by the cell current
    parameter real T_PULSE_EFF_SAFE,
    parameter real E_DECODE_FAST,      // pJ a cycle
    parameter real E_DECODE_SAFE,
    parameter real E_DECODE_WRITE,

    // ------------------------------------------------------------------------
    // Tap chain
    // ------------------------------------------------------------------------
    parameter real T_RCLK_RD,          // read clock to RD_N fall
    parameter real T_TAP_FAST,         // RD_N low time
    parameter real T_TAP_SAFE,
    parameter real T_RD_SAE_FAST,      // RD_N rise to SAE
    parameter real T_RD_SAE_SAFE,
    parameter real E_TAP_FAST,         // pJ a read
    parameter real E_TAP_SAFE,

    // ------------------------------------------------------------------------
    // Column
    // ------------------------------------------------------------------------
    parameter real I_CELL,             // uA at a full bitline
    parameter real C_BL,               // fF, from the cell current and the slope
    parameter real SPLIT_CLIP,         // V, largest split that the isolation gates pass
    parameter real E_COLUMN_WRITE,     // pJ a column, write and restore

    // ------------------------------------------------------------------------
    // Sense amplifier and output
    // ------------------------------------------------------------------------
    parameter real T_RESOLVE,          // SAE to the falling sense node at SPLIT_REF
    parameter real SPLIT_REF,          // V
    parameter real TAU_RESOLVE,        // latch time constant
    parameter real T_OUT,              // falling sense node to Q
    parameter real E_SENSE_LATCH,      // pJ a column, sense nodes and latches
    parameter real E_Q,                // pJ a rising Q with its load

    // ------------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------------
    parameter real T_WAKE              // PD fall to the end of the clamps
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        MODE,
    input  logic        PD,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    localparam int  BITS         = 16;
    localparam real SENSE_SIGMAS = 6.0;
    // A pin change exactly at the end of the window meets it, although
    // $realtime differences carry rounding of a femtosecond or so.
    localparam real ROUNDING     = 1e-6;

    logic [15:0] mem [0:15];
    logic [3:0]  row;

    // figures of the last access
    real clk_to_wl_ns, pulse_ns, wl_to_sae_ns, resolve_ns, access_ns;
    real split_v, swing_v, read_energy_pj, write_energy_pj;
    int  rising_bits;

    // pin rule state
    logic last_enabled = 1'b0;
    real  awake_at     = 0.0;
    int   generation   = 0;
    int   edges        = 0;
    int   spoiled_edge = -1;

    initial Q = '0;

    // ------------------------------------------------------------------------
    // Read equations
    // ------------------------------------------------------------------------

    function automatic real minimum(real a, real b);
        return a < b ? a : b;
    endfunction

    task automatic evaluate_read(input logic fast, input logic [15:0] word);
        logic [15:0] rising;
        real slope;
        slope        = I_CELL / C_BL;   // uA/fF is V/ns
        clk_to_wl_ns = T_CLK_RCLK + T_RCLK_RD + T_RD_WL_RISE;
        pulse_ns     = (fast ? T_TAP_FAST : T_TAP_SAFE) + T_RD_WL_FALL - T_RD_WL_RISE;
        wl_to_sae_ns = (fast ? T_RD_SAE_FAST : T_RD_SAE_SAFE) - T_RD_WL_FALL;
        swing_v      = minimum(slope * (fast ? T_PULSE_EFF_FAST : T_PULSE_EFF_SAFE), VDD);
        split_v      = minimum(swing_v, SPLIT_CLIP);
        resolve_ns   = split_v > 0.0 ? T_RESOLVE + TAU_RESOLVE * $ln(SPLIT_REF / split_v) : 0.0;
        access_ns    = clk_to_wl_ns + pulse_ns + wl_to_sae_ns + resolve_ns + T_OUT;

        // Formed in a 16-bit variable first, because $countones of the
        // expression itself returned counts above 16 in Icarus.
        rising      = word & ~Q;
        rising_bits = $countones(rising);
        read_energy_pj = (fast ? E_DECODE_FAST + E_TAP_FAST : E_DECODE_SAFE + E_TAP_SAFE)
                       + BITS * (E_SENSE_LATCH + C_BL * VDD * swing_v * 1e-3)
                       + E_Q * rising_bits;
    endtask

    task automatic deliver(input logic [15:0] value, input real delay);
        int mine;
        generation = generation + 1;
        mine = generation;
        fork
            begin
                #(delay);
                if (mine == generation && !PD)
                    Q = value;
            end
        join_none
    endtask

    // ------------------------------------------------------------------------
    // Broken rules
    // ------------------------------------------------------------------------

    task automatic broken();
        generation = generation + 1;
        Q = 'x;
    endtask

    task automatic spoil(input logic [3:0] address);
        spoiled_edge = edges;
        if (^address === 1'bx) begin
            for (int word = 0; word < 16; word++)
                mem[word] = 'x;
        end else
            mem[address] = 'x;
    endtask

    // An access that may or may not have been taken as it was meant leaves Q
    // unknown if it can be a read, and both words that it may have addressed
    // unknown if it can be a write.
    task automatic doubtful(input logic enable, input logic read, input logic write,
                            input logic [3:0] first, input logic [3:0] second);
        if (enable) begin
            if (read)
                broken();
            if (write) begin
                spoil(first);
                spoil(second);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Setup and hold
    // ------------------------------------------------------------------------

    // Times of the last change of each input and of the last edge, and the
    // inputs at that edge
    real         en_at = -1.0e9, we_at = -1.0e9, a_at = -1.0e9, d_at = -1.0e9, edge_at = -1.0e9;
    logic [3:0]  a_now = 'x, a_was = 'x;
    logic        edge_en = 1'b0, edge_we = 1'b0;
    logic [3:0]  edge_a = '0;

    function automatic logic late(input real changed);
        return $realtime - changed < T_SETUP - ROUNDING;
    endfunction

    function automatic logic early();
        return $realtime - edge_at < T_HOLD - ROUNDING;
    endfunction

    always @(EN) begin
        if (early())
            doubtful(1'b1, edge_we !== 1'b1, edge_we !== 1'b0, edge_a, edge_a);
        en_at = $realtime;
    end

    always @(WE) begin
        if (early())
            doubtful(edge_en !== 1'b0, 1'b1, 1'b1, edge_a, edge_a);
        we_at = $realtime;
    end

    always @(A) begin
        if (early())
            doubtful(edge_en !== 1'b0, edge_we !== 1'b1, edge_we !== 1'b0, edge_a, A);
        a_was = a_now;
        a_now = A;
        a_at  = $realtime;
    end

    always @(D) begin
        if (early())
            doubtful(edge_en !== 1'b0, 1'b0, edge_we !== 1'b0, edge_a, edge_a);
        d_at = $realtime;
    end

    // ------------------------------------------------------------------------
    // Accesses
    // ------------------------------------------------------------------------

    logic last_clk = 1'b0;

    always @(CLK) begin
        if (CLK === 1'b1 && last_clk === 1'b0)
            rising_edge();
        else if (CLK !== 1'b0)
            unknown_edge();
        last_clk = CLK;
    end

    // A clock at X may or may not be an edge, so whatever it can take is
    // unknown.
    task automatic unknown_edge();
        doubtful(EN !== 1'b0, WE !== 1'b1, WE !== 1'b0, A, A);
    endtask

    task automatic rising_edge();
        logic setup_broken;
        edges   = edges + 1;
        edge_at = $realtime;
        edge_en = EN;
        edge_we = WE;
        edge_a  = A;
        last_enabled = EN !== 1'b0;
        setup_broken = late(en_at) || late(we_at) || late(a_at);

        if (PD === 1'b1 || $realtime < awake_at) begin
            if (EN !== 1'b0)
                broken();
        end else if (^{EN, WE, MODE} === 1'bx || (EN === 1'b1 && ^A === 1'bx)) begin
            doubtful(EN !== 1'b0, WE !== 1'b1, WE !== 1'b0, A, A);
        end else if (setup_broken) begin
            doubtful(EN !== 1'b0 || late(en_at), WE !== 1'b1 || late(we_at), WE !== 1'b0 || late(we_at),
                     A, late(a_at) ? a_was : A);
        end else if (EN) begin
            if (WE && late(d_at))
                spoil(A);
            access(WE, MODE, A, D);
        end
    endtask

    // The row is decoded at the edge and the cells are reached when the word
    // line rises, so a decoder fault forced on row between the two is seen.
    task automatic access(input logic write, input logic fast, input logic [3:0] address,
                          input logic [15:0] data);
        int started, taken;
        started = generation;
        taken   = edges;
        row     = address;
        #(T_CLK_RCLK + T_RCLK_RD + T_RD_WL_RISE);
        if (write) begin
            // a rule broken since the edge leaves the word unknown
            mem[row] = generation == started && spoiled_edge != taken ? data : 'x;
            write_energy_pj = E_DECODE_WRITE + BITS * E_COLUMN_WRITE;
        end else if (generation == started) begin
            // a rule broken since the edge has already set Q to X
            evaluate_read(fast, mem[row]);
            if (split_v < SENSE_SIGMAS * OFFSET_SIGMA)
                deliver('x, access_ns - clk_to_wl_ns);
            else
                deliver(mem[row], access_ns - clk_to_wl_ns);
        end
    endtask

    // ------------------------------------------------------------------------
    // Mode and power-down rules
    // ------------------------------------------------------------------------

    always @(MODE) begin
        if (last_enabled && !PD)
            broken();
    end

    always @(PD) begin
        if (last_enabled && $realtime > 0)
            broken();
        else if (PD === 1'b1) begin
            generation = generation + 1;
            Q = '0;
        end else if (PD === 1'b0)
            awake_at = $realtime + T_WAKE;
        else
            broken();
    end

endmodule
