# ============================================================================
# test_yield_rule.py - yield rule judged from column run logs
# ============================================================================

import math

import numpy as np
import pytest

from measure import yield_rule

CORNER = "ss_cold"


def write_log(folder, figures):
    folder.mkdir(parents=True)
    lines = ["Circuit: Westor column write and read on the nearest and farthest cell"]
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def column_sample(one, zero, errors_one=0, errors_zero=0):
    return {"read_errors_one": errors_one, "read_errors_zero": errors_zero, "write_errors": 0,
            "split_one_mv": one, "split_zero_mv": zero}


def build(out, column=None, offsets=None, floor=None, samples=yield_rule.SAMPLES):
    # Runs laid out as signoff sim leaves them: one folder a sample or window
    steps = np.linspace(-1.0, 1.0, samples)
    column = column or [column_sample(300 + 10 * step, 280 + 12 * step) for step in steps]
    offsets = offsets or [{"offset_mv": 8 * step} for step in steps]
    floor = floor or {0.30: column_sample(20, -5, 0, 1), 0.35: column_sample(60, 55, 0, 1),
                      0.40: column_sample(90, 85, 0, 0), 0.50: column_sample(250, 240, 0, 0)}
    for index, figures in enumerate(column):
        write_log(out / "column" / "spec" / "column" / f"{CORNER}_sample_{index}", figures)
    for index, figures in enumerate(offsets):
        write_log(out / "offset" / "spec" / "sa_offset" / f"{CORNER}_sample_{index}", figures)
    for pulse, figures in floor.items():
        write_log(out / "floor" / CORNER / "coarse" / "spec" / "column" / f"{CORNER}_wl_pulse_{pulse:g}n", figures)
    return out


def judge(out, monkeypatch):
    monkeypatch.setattr("sys.argv", ["yield_rule.py", "--reuse", "--out", str(out), "--corners", CORNER])
    return yield_rule.main()


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def test_margin_is_mean_less_six_root_sum_of_squares_less_floor():
    splits = [100.0, 110.0, 120.0]
    row = yield_rule.judge(splits, [0, 0, 0], 3.0, 40.0)
    assert row["sigma_mv"] == pytest.approx(10.0)
    assert row["margin_mv"] == pytest.approx(110.0 - 6.0 * math.hypot(10.0, 3.0) - 40.0)


def test_floor_is_smallest_correct_split_above_every_failure():
    points = [(20.0, 1), (60.0, 0), (75.0, 1), (90.0, 0), (250.0, 0)]
    assert yield_rule.floor(points) == (90.0, True)


def test_floor_without_failure_is_an_upper_bound():
    assert yield_rule.floor([(30.0, 0), (120.0, 0)]) == (30.0, False)


def test_floor_never_below_zero():
    assert yield_rule.floor([(-4.0, 0), (80.0, 0)]) == (0.0, False)


def test_floor_with_no_correct_read_above_failures_cannot_be_judged():
    with pytest.raises(yield_rule.RuleError):
        yield_rule.floor([(20.0, 0), (80.0, 1)])


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_tight_samples_hold(tmp_path, monkeypatch):
    out = build(tmp_path)
    assert judge(out, monkeypatch) == 0
    table = (out / "yield_rule.md").read_text()
    assert "| ss_cold | 0 | 0 |" in table and "| ss_cold | 1 | 0 |" in table


def test_one_wrong_read_fails_however_tight_the_rest(tmp_path, monkeypatch):
    steps = np.linspace(-1.0, 1.0, yield_rule.SAMPLES)
    column = [column_sample(300 + step, 280 + step) for step in steps]
    column[7] = column_sample(300, 280, errors_zero=1)
    out = build(tmp_path, column=column)
    assert judge(out, monkeypatch) == 1


def test_wide_split_fails_on_margin(tmp_path, monkeypatch):
    steps = np.linspace(-1.0, 1.0, yield_rule.SAMPLES)
    column = [column_sample(300 + 10 * step, 200 + 60 * step) for step in steps]
    out = build(tmp_path, column=column)
    assert judge(out, monkeypatch) == 1


def test_missing_sample_cannot_be_judged(tmp_path, monkeypatch):
    out = build(tmp_path, samples=yield_rule.SAMPLES - 1)
    assert judge(out, monkeypatch) == 2


def test_sample_without_split_cannot_be_judged(tmp_path, monkeypatch):
    steps = np.linspace(-1.0, 1.0, yield_rule.SAMPLES)
    column = [column_sample(300 + step, 280 + step) for step in steps]
    del column[3]["split_zero_mv"]
    out = build(tmp_path, column=column)
    assert judge(out, monkeypatch) == 2


def test_no_floor_runs_cannot_be_judged(tmp_path, monkeypatch):
    out = build(tmp_path)
    for log in (out / "floor").rglob("run.log"):
        log.unlink()
        log.parent.rmdir()
    assert judge(out, monkeypatch) == 2
