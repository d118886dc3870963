# ============================================================================
# test_snm.py - read SNM of ideal inverter pairs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.snm import read_snm
from measure.wavefile import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
X = np.linspace(0, VDD, 1801)


def step(trip):
    return np.where(X < trip, VDD, 0.0)


def linear(low, high):
    return np.interp(X, [0, low, high, VDD], [VDD, VDD, 0, 0])


# Step inverters tripping at m1 and m2 leave lobes [0, m1] x [m2, VDD] and
# [m1, VDD] x [0, m2], so the squares are min(m1, VDD - m2) and min(VDD - m1, m2).
@pytest.mark.parametrize("first, second, expected", [
    (0.9005, 0.9005, 900),
    (0.8005, 0.9005, 800),
    (1.0005, 0.9005, 800),
    (0.9005, 0.6005, 600),
    (0.9005, 1.3005, 500),
])
def test_step_inverters(first, second, expected):
    assert read_snm(X, step(first), step(second)) * 1e3 == pytest.approx(expected, abs=1.5)


# A gain of -3 between 0.6 V and 1.2 V: the square from (0, 1.2) to (0.6, 1.8)
# touches both knees, and sliding it along the slopes only shrinks it.
def test_linear_inverters():
    curve = linear(0.6, 1.2)
    assert read_snm(X, curve, curve) * 1e3 == pytest.approx(600, abs=0.5)


def test_skewed_linear_inverters():
    assert read_snm(X, linear(0.5, 1.1), linear(0.6, 1.2)) * 1e3 == pytest.approx(
        read_snm(X, linear(0.6, 1.2), linear(0.5, 1.1)) * 1e3, abs=0.5)
    assert read_snm(X, linear(0.5, 1.1), linear(0.6, 1.2)) * 1e3 < 600 - 20


# An inverter whose output never leaves 0.05 V to 0.3 V crosses the other once.
@pytest.mark.parametrize("order", [1, -1])
def test_monostable_pair_has_no_margin(order):
    weak = 0.3 - 0.25 * X / VDD
    assert read_snm(X, *[step(0.9005), weak][::order]) <= 0


def test_rising_curve_is_refused():
    with pytest.raises(MeasureError, match="curve B"):
        read_snm(X, step(0.9005), X.copy())


def run(directory):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "measure/snm.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_margin(tmp_path):
    table = np.column_stack([X, step(0.8005), step(0.9005)])
    np.savetxt(tmp_path / "butterfly.txt", table, fmt="%.9e", header="x y1 y2", comments="")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "read_snm_mv" and float(value) == pytest.approx(800, abs=1.5)


def test_script_fails_on_missing_column(tmp_path):
    table = np.column_stack([X, step(0.8005)])
    np.savetxt(tmp_path / "butterfly.txt", table, fmt="%.9e", header="x y1", comments="")
    result = run(tmp_path)
    assert result.returncode != 0 and "no column y2" in result.stderr
