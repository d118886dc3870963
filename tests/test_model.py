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
# TAU * ln 2 faster than T_RESOLVE.
KNOWN = {
    "VDD": 1.8, "T_CLK_WL": 0.5, "T_PULSE_FAST": 0.2, "T_PULSE_EFF_FAST": 0.15,
    "T_WL_SAE_FAST": 0.4, "T_RESOLVE": 0.1, "SPLIT_REF": 0.3, "TAU_RESOLVE": 0.05,
    "T_OUT": 0.3, "I_CELL": 100.0, "C_BL": 25.0, "SPLIT_CLIP": 1.0,
    "E_PERIPHERY_FAST": 1.0, "E_SENSE_LATCH": 0.05, "E_Q": 0.1,
    "E_PERIPHERY_WRITE": 1.5, "E_COLUMN_WRITE": 0.2, "T_WAKE": 3.0,
}
KNOWN_ACCESS = 0.5 + 0.2 + 0.4 + (0.1 - 0.05 * math.log(2)) + 0.3
KNOWN_ENERGY = 1.0 + 16 * (0.05 + 25.0 * 1.8 * 0.6e-3) + 16 * 0.1
KNOWN_WRITE = 1.5 + 16 * 0.2


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_known_read(tmp_path):
    figures = run.icarus(tmp_path, KNOWN)
    assert figures["access_ns"] == pytest.approx(KNOWN_ACCESS, abs=0.002)
    assert figures["split_mv"] == pytest.approx(600.0, abs=0.1)
    assert figures["read_energy_pj"] == pytest.approx(KNOWN_ENERGY, abs=0.001)
    assert figures["write_energy_pj"] == pytest.approx(KNOWN_WRITE, abs=0.001)


def test_split_clipped_at_isolation(tmp_path):
    figures = run.icarus(tmp_path, KNOWN | {"SPLIT_CLIP": 0.45})
    assert figures["split_mv"] == pytest.approx(450.0, abs=0.1)
    resolve = 0.1 + 0.05 * math.log(0.3 / 0.45)
    assert figures["access_ns"] == pytest.approx(0.5 + 0.2 + 0.4 + resolve + 0.3, abs=0.002)


def test_split_under_six_sigma_reads_x(tmp_path):
    # 4 V/ns over 0.02 ns is 80 mV, under the 90 mV of six 15 mV sigmas.
    with pytest.raises(MeasureError, match="errors"):
        run.icarus(tmp_path, KNOWN | {"T_PULSE_EFF_FAST": 0.02})


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        run.icarus(tmp_path, KNOWN | {"NOKIT_PULSE": 1.0})


RULE_BENCH = """
`timescale 1ns/1ps
module rule_bench;
    logic CLK = 0, EN = 0, WE = 0, MODE = 1, PD = 1;
    logic [3:0] A = 15;
    logic [15:0] D = 16'hA5A5;
    logic [15:0] Q;
    westor #(.T_WAKE(3.0)) dut (.*);
    initial begin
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
endmodule
"""


def simulate(folder, text):
    bench = folder / "bench.sv"
    bench.write_text(text)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "westor.sv"), str(bench)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout


def test_pin_rules(tmp_path):
    # A write inside the wake time and a MODE change after an enabled edge
    # both give X. Changes after an idle edge do not.
    output = simulate(tmp_path, RULE_BENCH)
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


PD_BENCH = """
`timescale 1ns/1ps
module pd_bench;
    logic CLK = 0, EN = 0, WE = 0, MODE = 1, PD = 1;
    logic [3:0] A = 3;
    logic [15:0] D = 16'h1234;
    logic [15:0] Q;
    westor #(.T_WAKE(3.0)) dut (.*);
    initial begin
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
endmodule
"""


def test_pd_inside_write(tmp_path):
    # PD rising before the word line of a write leaves that word unknown,
    # while a later write and read are whole.
    output = simulate(tmp_path, PD_BENCH)
    assert "lost = 1" in output
    assert "word = ffff" in output
