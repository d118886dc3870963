// ============================================================================
// model_bench.sv - FAST and SAFE reads of the model, figures printed
// ============================================================================
// The sequence follows the macro read of the model bench: PD falls at 3 ns,
// an idle edge at 7 ns, a write of 0xFFFF to word 15 and its FAST read, an
// idle edge with MODE changed to SAFE, and a SAFE read. The corner's
// parameters come from model_parameters.svh, written by model/run.py.

`timescale 1ns/1ps

module model_bench;

    localparam real PERIOD = 7.0;

    logic        CLK = 0, EN = 0, WE = 0, MODE = 1, PD = 1;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [15:0] Q;
    int          errors = 0;
    real         edge_at, fast_access, safe_access, fast_split, safe_split;
    real         fast_energy, safe_energy, write_energy;

    westor dut (.*);

`include "model_parameters.svh"

    task automatic clock();
        CLK = 1;
        #(PERIOD / 2) CLK = 0;
        #(PERIOD / 2);
    endtask

    // Inputs change 0.1 ns after an edge, as in the transistor bench.
    task automatic setup(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        #0.1 EN = enable; WE = write; A = address; D = data;
    endtask

    task automatic read_time(output real access, input logic [15:0] expected);
        real limit;
        edge_at = $realtime;
        limit = edge_at + PERIOD / 2;
        while (Q !== expected && $realtime < limit)
            #0.001;
        if (Q !== expected) begin
            errors++;
            access = -1.0;
        end else
            access = $realtime - edge_at;
    endtask

    initial begin
        #3 PD = 0;
        #4;

        // idle, then the write
        fork clock(); setup(1, 1, 15, 16'hFFFF); join
        fork clock(); setup(1, 0, 15, 16'h0000); join
        write_energy = dut.write_energy_pj;

        // FAST read
        fork clock(); begin read_time(fast_access, 16'hFFFF); end setup(0, 0, 15, 16'h0000); join
        fast_split  = dut.split_v;
        if (fast_access > 0 && (fast_access - dut.access_ns > 0.002 || dut.access_ns - fast_access > 0.002))
            errors++;
        fast_energy = dut.read_energy_pj;

        // idle edge, SAFE read
        fork clock(); begin #0.2 MODE = 0; #0.1 EN = 1; end join
        fork clock(); setup(0, 0, 15, 16'h0000); join
        if (Q !== 16'hFFFF)
            errors++;
        safe_access = dut.access_ns;
        safe_split  = dut.split_v;
        safe_energy = dut.read_energy_pj;

        $display("access_ns = %.4f", fast_access);
        $display("split_mv = %.2f", fast_split * 1e3);
        $display("read_energy_pj = %.4f", fast_energy);
        $display("write_energy_pj = %.4f", write_energy);
        $display("safe_access_ns = %.4f", safe_access);
        $display("safe_split_mv = %.2f", safe_split * 1e3);
        $display("safe_read_energy_pj = %.4f", safe_energy);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
