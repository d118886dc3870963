# ============================================================================
# test_measure_scripts.py - measurement scripts without their inputs
# ============================================================================

import pytest

from measure_script import run

SCRIPTS = ["checkerboard", "read_access", "setup"]


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_fails_without_record(name, tmp_path):
    result = run(name, tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode != 0
    assert "no waveform file" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_fails_without_supply(name, tmp_path):
    result = run(name, tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_fails_on_a_garbled_supply(name, tmp_path):
    result = run(name, tmp_path, SIGNOFF_VDD="1.8V")
    assert result.returncode != 0
    assert "not a number" in result.stderr
