# ============================================================================
# test_wavefile.py - wrdata table reading and its refusals
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure.wavefile import MeasureError, read

CASES = Path(__file__).resolve().parent / "cases"


def test_columns_by_plain_name():
    wave = read(CASES / "plain_and_vector_names.txt")
    assert list(wave.columns) == ["time", "clk", "idd", "q0"]
    assert np.allclose(wave.time, [0, 1e-9, 2e-9])
    assert np.allclose(wave["clk"], [0, 0.9, 1.8])
    assert np.allclose(wave["idd"], [1e-3, 2e-3, -5e-4])


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no rows"),
    ("short_row.txt", "line 3 has 2 numbers"),
    ("not_a_number.txt", "not a number"),
    ("not_finite.txt", "not finite"),
    ("time_goes_back.txt", "does not increase"),
    ("no_such_file.txt", "no waveform file"),
])
def test_garbled_table_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        read(CASES / case)


def test_missing_column_is_refused():
    wave = read(CASES / "plain_and_vector_names.txt")
    with pytest.raises(MeasureError, match="no column vddp"):
        wave["vddp"]


def test_missing_scale_is_refused():
    with pytest.raises(MeasureError, match="no column x"):
        read(CASES / "plain_and_vector_names.txt", scale="x")
