// ============================================================================
// model_bench.sv - FAST and SAFE reads of the model, figures printed
// ============================================================================
// The corner's parameters come from model_parameters.svh, written by
// model/run.py. Word 15 holds 0xFFFF and word 0 holds 0x0000, so the FAST
// read of word 15 raises every Q bit from the reset after PD release, as in
// the macro read, and the SAFE read of word 0 then takes every bit back down.

`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD = 7.0;
    localparam real LAUNCH = 0.2;    // inputs change after the edge, past the hold

    logic        CLK = 0, EN = 0, WE = 0, MODE = 1, PD = 1;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;
    int          errors = 0;
    real         edge_at, fast_access, safe_access, fast_split, safe_split;
    real         fast_sae, fast_resolve;
    real         fast_energy, safe_energy, write_energy;

    westor dut (.*);

`include "model_parameters.svh"

    task automatic clock();
        CLK = 1;
        #(PERIOD / 2) CLK = 0;
        #(PERIOD / 2);
    endtask

    task automatic next(input logic enable, input logic write, input logic [3:0] address,
                        input logic [15:0] data);
        #(LAUNCH) EN = enable; WE = write; A = address; D = data;
    endtask

    // Q is polled from the edge, and the time at which it first holds the
    // expected word must be the model's own access time. Q is due before the
    // next rising edge, not at the falling one: a SAFE read at ss_cold takes
    // longer than half the period.
    task automatic read_time(output real access, input logic [15:0] expected);
        real limit;
        edge_at = $realtime;
        limit = edge_at + PERIOD - 0.01;
        if (Q === expected)
            errors++;
        while (Q !== expected && $realtime < limit)
            #0.001;
        if (Q !== expected) begin
            errors++;
            access = -1.0;
        end else begin
            access = $realtime - edge_at;
            if (access - dut.access_ns > 0.002 || dut.access_ns - access > 0.002)
                errors++;
        end
    endtask

    initial begin
        #3 PD = 0;
        #4;

        // idle, then the writes
        fork clock(); next(1, 1, 15, 16'hFFFF); join
        fork clock(); next(1, 1, 0, 16'h0000); join
        fork clock(); next(1, 0, 15, 16'h0000); join
        write_energy = dut.write_energy_pj;

        // FAST read of word 15
        fork clock(); read_time(fast_access, 16'hFFFF); next(0, 0, 15, 16'h0000); join
        fast_split  = dut.split_v;
        fast_sae    = dut.clk_to_wl_ns + dut.pulse_ns + dut.wl_to_sae_ns;
        fast_resolve = dut.resolve_ns;
        fast_energy = dut.read_energy_pj;

        // idle edge, MODE to SAFE, SAFE read of word 0
        fork clock(); begin #(LAUNCH) MODE = 0; next(1, 0, 0, 16'h0000); end join
        fork clock(); read_time(safe_access, 16'h0000); next(0, 0, 0, 16'h0000); join
        safe_split  = dut.split_v;
        safe_energy = dut.read_energy_pj;

        $display("access_ns = %.4f", fast_access);
        $display("split_mv = %.2f", fast_split * 1e3);
        $display("sae_ns = %.4f", fast_sae);
        $display("resolve_ns = %.4f", fast_resolve);
        $display("read_energy_pj = %.4f", fast_energy);
        $display("write_energy_pj = %.4f", write_energy);
        $display("safe_access_ns = %.4f", safe_access);
        $display("safe_split_mv = %.2f", safe_split * 1e3);
        $display("safe_read_energy_pj = %.4f", safe_energy);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
