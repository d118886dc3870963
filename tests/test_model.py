# ============================================================================
# test_model.py - real-number model and its parameter extraction
# ============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model_blocks
from measure.wavefile import MeasureError
from model import run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Parameters with a hand-worked read: a 4 V/ns slope over a 0.15 ns
# effective pulse gives 0.6 V, twice SPLIT_REF, so the latch is one
# TAU * ln 2 faster than T_RESOLVE. The SAFE swing of 1.2 V is clipped at
# 1.0 V.
KNOWN = {
    "VDD": 1.8, "OFFSET_SIGMA": 0.015, "T_SETUP": 1.0, "T_HOLD": 0.1,
    "T_CLK_RCLK": 0.2, "T_RD_WL_RISE": 0.2, "T_RD_WL_FALL": 0.15,
    "T_PULSE_EFF_FAST": 0.15, "T_PULSE_EFF_SAFE": 0.3,
    "E_DECODE_FAST": 0.6, "E_DECODE_SAFE": 0.7, "E_DECODE_WRITE": 1.2,
    "T_RCLK_RD": 0.1, "T_TAP_FAST": 0.25, "T_TAP_SAFE": 0.5,
    "T_RD_SAE_FAST": 0.45, "T_RD_SAE_SAFE": 0.5, "E_TAP_FAST": 0.4, "E_TAP_SAFE": 0.5,
    "I_CELL": 100.0, "C_BL": 25.0, "SPLIT_CLIP": 1.0, "E_COLUMN_WRITE": 0.2,
    "T_RESOLVE": 0.1, "SPLIT_REF": 0.3, "TAU_RESOLVE": 0.05, "T_OUT": 0.3,
    "E_SENSE_LATCH": 0.05, "E_Q": 0.1, "T_WAKE": 3.0,
}
KNOWN_ACCESS = 0.2 + 0.1 + 0.25 + 0.45 + (0.1 - 0.05 * math.log(2)) + 0.3
KNOWN_SAFE = 0.2 + 0.1 + 0.5 + 0.5 + (0.1 + 0.05 * math.log(0.3 / 1.0)) + 0.3
KNOWN_ENERGY = 0.6 + 0.4 + 16 * (0.05 + 25.0 * 1.8 * 0.6e-3) + 16 * 0.1
KNOWN_WRITE = 1.2 + 16 * 0.2


def test_parameters_are_the_block_figures():
    assert set(KNOWN) == set(run.PARAMETERS) | {"VDD", "OFFSET_SIGMA", "T_SETUP", "T_HOLD"}


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_known_read(tmp_path):
    figures = run.icarus(tmp_path, KNOWN)
    assert figures["access_ns"] == pytest.approx(KNOWN_ACCESS, abs=0.002)
    assert figures["split_mv"] == pytest.approx(600.0, abs=0.1)
    assert figures["sae_ns"] == pytest.approx(0.2 + 0.1 + 0.25 + 0.45, abs=0.001)
    assert figures["resolve_ns"] == pytest.approx(0.1 - 0.05 * math.log(2), abs=0.001)
    assert figures["read_energy_pj"] == pytest.approx(KNOWN_ENERGY, abs=0.001)
    assert figures["write_energy_pj"] == pytest.approx(KNOWN_WRITE, abs=0.001)
    assert figures["safe_access_ns"] == pytest.approx(KNOWN_SAFE, abs=0.002)
    assert figures["safe_split_mv"] == pytest.approx(1000.0, abs=0.1)


def test_split_clipped_at_isolation(tmp_path):
    figures = run.icarus(tmp_path, KNOWN | {"SPLIT_CLIP": 0.45})
    assert figures["split_mv"] == pytest.approx(450.0, abs=0.1)
    resolve = 0.1 + 0.05 * math.log(0.3 / 0.45)
    assert figures["access_ns"] == pytest.approx(KNOWN_ACCESS - (0.1 - 0.05 * math.log(2)) + resolve, abs=0.002)


def test_split_under_six_sigma_reads_x(tmp_path):
    # 4 V/ns over 0.02 ns is 80 mV, under the 90 mV of six 15 mV sigmas.
    with pytest.raises(MeasureError, match="errors"):
        run.icarus(tmp_path, KNOWN | {"T_PULSE_EFF_FAST": 0.02})


# A deliberate test bug: the copy of the model leaves Q alone in SAFE reads.
# The bench's SAFE read takes a word that Q does not hold, so it must count
# an error.
STALE_SAFE = ("deliver(mem[row], access_ns - clk_to_wl_ns);",
              "if (fast) deliver(mem[row], access_ns - clk_to_wl_ns);")


def test_stale_safe_read_counts(tmp_path):
    model = (ROOT / "model" / "westor.sv").read_text()
    assert model.count(STALE_SAFE[0]) == 1
    copy = tmp_path / "westor.sv"
    copy.write_text(model.replace(*STALE_SAFE))
    with pytest.raises(MeasureError, match="errors"):
        run.icarus(tmp_path, KNOWN, copy)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        run.icarus(tmp_path, KNOWN | {"NOKIT_PULSE": 1.0})


@pytest.mark.parametrize("name", ["I_CELL", "T_TAP_FAST", "SPLIT_CLIP", "T_HOLD"])
def test_missing_parameter_stops(tmp_path, name):
    # The model has no default, so a parameter that no block run gave stops
    # elaboration.
    parameters = {key: value for key, value in KNOWN.items() if key != name}
    with pytest.raises(MeasureError, match=f"Missing value for parameter `{name}`"):
        run.icarus(tmp_path, parameters)


def bench(name, address, data, body):
    # A bench module around the model, with the parameters of KNOWN
    return f"""`timescale 1ns/1ps
module {name};
    logic CLK = 0, EN = 0, WE = 0, MODE = 1, PD = 1;
    logic [3:0] A = {address};
    logic [15:0] D = 16'h{data};
    logic [15:0] Q;
    westor dut (.*);
`include "model_parameters.svh"
{body}endmodule
"""


# A write and a read of two words, then one broken rule a read. Edges come
# every 5 ns, CLK is high for 3 ns, and inputs change 0.2 ns after an edge
# unless a rule is to be broken. The quoted setup is 1.0 ns and the hold
# 0.1 ns.
RULE_BENCH = bench("rule_bench", 15, "A5A5", """
    task automatic edge_at(input real moment);
        #(moment - $realtime) CLK = 1;
        #3 CLK = 0;
    endtask

    task automatic show(input string name);
        $display("%s = %h", name, Q);
    endtask

    initial begin
        #1 PD = 0;
        #1 EN = 1; WE = 1;
        edge_at(5);
        #0.2 A = 3; D = 16'h1234;
        edge_at(10);
        #0.2 A = 15; WE = 0;
        edge_at(15);
        show("clean");
        @@CASE@@
        $finish;
    end
""")

RULE_CASES = {
    # A reaches the pins 0.5 ns before the edge.
    "setup": """
        #0.2 A = 3;
        #(19.5 - $realtime) A = 15;
        edge_at(20);
        show("broken");
        #0.2 A = 3;
        edge_at(25);
        show("after");
    """,
    # EN rises 0.5 ns before the edge, from an idle cycle.
    "setup_enable": """
        #0.2 EN = 0;
        edge_at(20);
        #(24.5 - $realtime) EN = 1; A = 3;
        edge_at(25);
        show("broken");
        edge_at(30);
        show("after");
    """,
    # A leaves 0.05 ns after the edge, inside the 0.1 ns hold.
    "hold": """
        #0.2 A = 3;
        #(20 - $realtime) CLK = 1;
        #0.05 A = 15;
        #2.95 CLK = 0;
        show("broken");
        #(25.2 - $realtime) A = 3;
        edge_at(30);
        show("after");
    """,
    # A leaves 0.15 ns after the edge, past the hold.
    "past_hold": """
        #0.2 A = 3;
        #(20 - $realtime) CLK = 1;
        #0.15 A = 15;
        #2.85 CLK = 0;
        show("broken");
        edge_at(25);
        show("after");
    """,
    # CLK goes to X in a read.
    "clock_x": """
        #0.2 A = 3;
        #(20 - $realtime) CLK = 1'bx;
        #3 CLK = 0;
        show("broken");
        edge_at(25);
        show("after");
    """,
    # CLK goes to X in a write of word 3, which is then read.
    "clock_x_write": """
        #0.2 A = 3; WE = 1; D = 16'hFFFF;
        #(20 - $realtime) CLK = 1'bx;
        #3 CLK = 0;
        WE = 0;
        edge_at(25);
        show("broken");
        #0.2 A = 15;
        edge_at(30);
        show("after");
    """,
    # D changes 0.5 ns before the edge of a write of word 3.
    "setup_data": """
        #0.2 A = 3; WE = 1; D = 16'h0F0F;
        #(19.5 - $realtime) D = 16'hFFFF;
        edge_at(20);
        #0.2 WE = 0;
        edge_at(25);
        show("broken");
        #0.2 A = 15;
        edge_at(30);
        show("after");
    """,
}

# What each case reads from the broken access and from the next clean read
RULE_RESULTS = {
    "setup": ("xxxx", "1234"),
    "setup_enable": ("xxxx", "1234"),
    "hold": ("xxxx", "1234"),
    "past_hold": ("1234", "a5a5"),
    "clock_x": ("xxxx", "1234"),
    "clock_x_write": ("xxxx", "a5a5"),
    "setup_data": ("xxxx", "a5a5"),
}


def simulate(folder, text, parameters=KNOWN):
    (folder / "model_parameters.svh").write_text(run.parameter_file(parameters))
    bench = folder / "bench.sv"
    bench.write_text(text)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                    str(ROOT / "model" / "westor.sv"), str(bench)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout


@pytest.mark.parametrize("case", sorted(RULE_CASES))
def test_setup_hold_and_clock(tmp_path, case):
    output = simulate(tmp_path, RULE_BENCH.replace("@@CASE@@", RULE_CASES[case]))
    broken, after = RULE_RESULTS[case]
    assert "clean = a5a5" in output
    assert f"broken = {broken}" in output
    assert f"after = {after}" in output


MODE_BENCH = bench("mode_bench", 15, "A5A5", """    initial begin
        #1 PD = 0;
        #1 EN = 1; WE = 1;
        #1 CLK = 1; #3 CLK = 0;
        $display("early = %b", Q === 'x);
        #5 CLK = 1; #3 CLK = 0;
        WE = 0;
        #1 CLK = 1; #0.2 MODE = 0; #3 CLK = 0;
        $display("mode = %b", Q === 'x);
        EN = 0;
        #1 CLK = 1; #0.2 MODE = 1; EN = 1; #3 CLK = 0;
        #1 CLK = 1; #3 CLK = 0;
        $display("word = %h", Q);
        $finish;
    end
""")


def test_pin_rules(tmp_path):
    # A write inside the wake time and a MODE change after an enabled edge
    # both give X. Changes after an idle edge do not.
    output = simulate(tmp_path, MODE_BENCH)
    assert "early = 1" in output
    assert "mode = 1" in output
    assert "word = a5a5" in output


def test_garbled_model_output():
    with pytest.raises(MeasureError):
        run.parse_model("access_ns = fast\n")
    with pytest.raises(MeasureError, match="split_mv"):
        run.parse_model("access_ns = 1.0\n")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def test_effective_pulse_weights_level():
    # A word line at 1.2 V for 1 ns, where the cell gives half its current,
    # counts as 0.5 ns. Edges are 1 ps, so they add under 2 ps.
    time = np.array([0.0, 1.0, 1.001, 2.001, 2.002, 3.0]) * 1e-9
    level = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    curve = (np.array([-1.0, 0.6, 1.8, 2.8]), np.array([0.0, 0.0, 1.0, 1.0]))
    pulse = model_blocks.effective_pulse(time, level, curve, 0.0, 3e-9)
    assert pulse == pytest.approx(0.5e-9, abs=2e-12)
    full = model_blocks.effective_pulse(time, level * 1.5, curve, 0.0, 3e-9)
    assert full == pytest.approx(1.0e-9, abs=2e-12)


def test_line_capacitance():
    total = run.line_capacitance(CASES / "column_lines.spice")
    assert total["SAE"] == pytest.approx(1.5e-15)
    assert total["ISO"] == pytest.approx(2e-15)
    assert total["WL15"] == pytest.approx(0.25e-15)
    assert total["SN"] == pytest.approx(0.5e-15)
    assert total["Q"] == 0.0


@pytest.mark.parametrize("name", ["column_garbled.spice", "column_missing.spice"])
def test_bad_column_netlist(name):
    with pytest.raises(MeasureError):
        run.line_capacitance(CASES / name)


PD_BENCH = bench("pd_bench", 3, "1234", """    initial begin
        #1 PD = 0;
        #4 EN = 1; WE = 1;
        #1 CLK = 1; #3 CLK = 0;
        D = 16'hFFFF;
        #1 CLK = 1; #0.1 PD = 1; #3 CLK = 0;
        EN = 0;
        #1 PD = 0;
        #5 EN = 1; WE = 0;
        #1 CLK = 1; #3 CLK = 0;
        $display("lost = %b", Q === 'x);
        A = 4; WE = 1;
        #1 CLK = 1; #3 CLK = 0;
        WE = 0;
        #1 CLK = 1; #3 CLK = 0;
        $display("word = %h", Q);
        $finish;
    end
""")


def test_pd_inside_write(tmp_path):
    # PD rising before the word line of a write leaves that word unknown,
    # while a later write and read are whole.
    output = simulate(tmp_path, PD_BENCH)
    assert "lost = 1" in output
    assert "word = ffff" in output
