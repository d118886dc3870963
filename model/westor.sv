// ============================================================================
// westor.sv - real-number model of the Westor macro
// ============================================================================
// Times are in ns, currents in uA, capacitances in fF, energies in pJ. The
// defaults are the parameters of the model bench at tt (signoff sim of the
// model bench, out folder build/model_tt), with the extracted column.

`timescale 1ns/1ps

module westor #(
    // ------------------------------------------------------------------------
    // Supply and sense limit
    // ------------------------------------------------------------------------
    parameter real VDD               = 1.8,
    parameter real OFFSET_SIGMA      = 0.015,   // V, the specification's limit
    parameter real SENSE_SIGMAS      = 6.0,

    // ------------------------------------------------------------------------
    // Read timing
    // ------------------------------------------------------------------------
    parameter real T_CLK_WL          = 0.5677,  // CLK pin to word line rise
    parameter real T_PULSE_FAST      = 0.2247,  // word-line pulse at half level
    parameter real T_PULSE_SAFE      = 0.5122,
    parameter real T_PULSE_EFF_FAST  = 0.09183, // the same, weighted by the cell current
    parameter real T_PULSE_EFF_SAFE  = 0.3443,
    parameter real T_WL_SAE_FAST     = 0.5365,  // word line fall to SAE
    parameter real T_WL_SAE_SAFE     = 0.4705,
    parameter real T_RESOLVE         = 0.04703, // SAE to the falling sense node at SPLIT_REF
    parameter real SPLIT_REF         = 0.7669,  // V
    parameter real TAU_RESOLVE       = 0.01388, // latch time constant
    parameter real T_OUT             = 0.435,   // falling sense node to Q

    // ------------------------------------------------------------------------
    // Column
    // ------------------------------------------------------------------------
    parameter real I_CELL            = 144.4,   // uA at a full bitline
    parameter real C_BL              = 21.56,   // fF, from the cell current and the slope
    parameter real SPLIT_CLIP        = 0.9781,  // V, largest split that the isolation gates pass

    // ------------------------------------------------------------------------
    // Energy
    // ------------------------------------------------------------------------
    parameter real E_PERIPHERY_FAST  = 1.289,   // pJ a read, everything outside the columns
    parameter real E_PERIPHERY_SAFE  = 1.308,
    parameter real E_PERIPHERY_WRITE = 1.708,
    parameter real E_SENSE_LATCH     = 0.06493, // pJ a column, sense nodes and latches
    parameter real E_Q               = 0.07813, // pJ a rising Q with its load
    parameter real E_COLUMN_WRITE    = 0.1195,  // pJ a column, write and restore

    // ------------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------------
    parameter real T_WAKE            = 4.643    // PD fall to the end of the clamps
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

    localparam int BITS = 16;

    logic [15:0] mem [0:15];
    logic [3:0]  row;

    // figures of the last access
    real access_ns, pulse_ns, split_v, swing_v, resolve_ns;
    real read_energy_pj, write_energy_pj;
    int  rising_bits;

    // pin rule state
    logic last_enabled = 1'b0;
    real  awake_at     = 0.0;
    int   generation   = 0;

    initial Q = '0;

    // ------------------------------------------------------------------------
    // Read equations
    // ------------------------------------------------------------------------

    function automatic real slope();
        return I_CELL / C_BL;                   // uA/fF is V/ns
    endfunction

    function automatic real minimum(real a, real b);
        return a < b ? a : b;
    endfunction

    task automatic evaluate_read(input logic fast, input logic [15:0] word);
        logic [15:0] rising;
        pulse_ns   = fast ? T_PULSE_FAST : T_PULSE_SAFE;
        swing_v    = minimum(slope() * (fast ? T_PULSE_EFF_FAST : T_PULSE_EFF_SAFE), VDD);
        split_v    = minimum(swing_v, SPLIT_CLIP);
        resolve_ns = split_v > 0.0 ? T_RESOLVE + TAU_RESOLVE * $ln(SPLIT_REF / split_v) : 0.0;
        access_ns  = T_CLK_WL + pulse_ns + (fast ? T_WL_SAE_FAST : T_WL_SAE_SAFE) + resolve_ns + T_OUT;
        // Formed in a 16-bit variable first, because $countones of the
        // expression itself returned counts above 16 in Icarus.
        rising      = word & ~Q;
        rising_bits = $countones(rising);
        read_energy_pj = (fast ? E_PERIPHERY_FAST : E_PERIPHERY_SAFE)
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

    task automatic broken();
        generation = generation + 1;
        Q = 'x;
    endtask

    // ------------------------------------------------------------------------
    // Accesses
    // ------------------------------------------------------------------------

    always @(posedge CLK) begin
        last_enabled = EN !== 1'b0;
        if (PD === 1'b1 || $realtime < awake_at) begin
            if (EN !== 1'b0)
                broken();
        end else if (^{EN, WE, MODE} === 1'bx || (EN === 1'b1 && ^A === 1'bx)) begin
            broken();
            if (EN !== 1'b0 && WE !== 1'b0 && ^A !== 1'bx)
                mem[A] = 'x;
        end else if (EN) begin
            access(WE, MODE, A, D);
        end
    end

    // The row is decoded at the edge and the cells are reached when the word
    // line rises, so a decoder fault forced on row between the two is seen.
    task automatic access(input logic write, input logic fast, input logic [3:0] address,
                          input logic [15:0] data);
        int started;
        started = generation;
        row = address;
        #(T_CLK_WL);
        if (write) begin
            // a pin rule broken since the edge leaves the word unknown
            mem[row] = generation == started ? data : 'x;
            write_energy_pj = E_PERIPHERY_WRITE + BITS * E_COLUMN_WRITE;
        end else if (generation == started) begin
            // a pin rule broken since the edge has already set Q to X
            evaluate_read(fast, mem[row]);
            if (split_v < SENSE_SIGMAS * OFFSET_SIGMA)
                deliver('x, access_ns - T_CLK_WL);
            else
                deliver(mem[row], access_ns - T_CLK_WL);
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
