# ============================================================================
# test_bist.py - self-test bench and flow figures, and their refusals
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from flow.bist_flow import FlowError, corner_slacks, read_antennas, read_slacks, router_violations, worst
from tb.bist_bench import MODEL, RTL, RUNS, BenchError, read_count, simulate

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FAULTS = TESTS / "faults"
ROOT = TESTS.parent

# ----------------------------------------------------------------------------
# Bench counts
# ----------------------------------------------------------------------------


def test_count_known_answer():
    text = (CASES / "bist_bench.log").read_text()
    assert read_count(text, "failures") == 2
    assert read_count(text, "cycles") == 322


@pytest.mark.parametrize("case, message", [
    ("bist_bench_no_count.log", "found 0"),
    ("bist_bench_garbled.log", "not a count"),
])
def test_garbled_bench_log_is_refused(case, message):
    with pytest.raises(BenchError, match=message):
        read_count((CASES / case).read_text(), "failures")


def test_missing_source_is_refused(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        simulate("westor_bist_tb", ["tests/cases/no_such_model.sv"], tmp_path)


def test_broken_source_is_refused(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        simulate("westor_bist_tb", ["tests/cases/bist_broken.sv"], tmp_path)


def test_reset_run_prints_both_counts():
    assert dict((top, names) for top, _, names in RUNS)["westor_bist_reset_tb"] == [
        "unknown_outputs", "restart_failures"]

# ----------------------------------------------------------------------------
# Bench cases in Icarus
# ----------------------------------------------------------------------------

BENCH = RTL + MODEL + ["tb/westor_bist_tb.sv"]


def verdicts(text):
    return dict(re.findall(r"^(\w+)\s+done .*: (right|WRONG)$", text, re.MULTILINE))


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return simulate("westor_bist_tb", BENCH, tmp_path_factory.mktemp("bench"))


def test_every_case_is_right(bench_log):
    assert verdicts(bench_log) == dict.fromkeys(
        ["clean", "stuck_at_0", "stuck_at_1", "transition", "address_decoder", "coupling_down",
         "retention_last", "held_start"], "right")
    assert read_count(bench_log, "failures") == 0
    assert read_count(bench_log, "cycles") == 322


def test_retention_is_seen_by_the_last_read_only(bench_log):
    assert re.search(r"^retention_last\s+fail before done 0", bench_log, re.MULTILINE)
    assert re.search(r"^held_start\s+fail before done 0", bench_log, re.MULTILINE)


def test_held_start_keeps_its_result(bench_log):
    assert re.search(r"^held_start\s+0 of 40 held cycles changed", bench_log, re.MULTILINE)
    assert re.search(r"^held_start\s+new test after start fell and rose: right", bench_log, re.MULTILINE)


def test_reset_in_a_test_and_restart(tmp_path):
    text = simulate("westor_bist_reset_tb", RTL + ["tb/westor_bist_reset_tb.sv"], tmp_path)
    assert read_count(text, "unknown_outputs") == 0
    assert read_count(text, "restart_failures") == 0
    assert read_count(text, "checks") > 300


@pytest.mark.parametrize("patch, wrong", [
    ("bist_descending_ascending.patch", {"coupling_down", "retention_last", "held_start"}),
    ("bist_held_start_restarts.patch", {"held_start"}),
])
def test_planted_fault_fails_the_bench(patch, wrong, tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/westor_bist.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)], check=True)
    sources = [str(tmp_path / "rtl/westor_bist.sv")] + MODEL + ["tb/westor_bist_tb.sv"]
    text = simulate("westor_bist_tb", sources, tmp_path)
    assert {case for case, verdict in verdicts(text).items() if verdict == "WRONG"} == wrong
    assert read_count(text, "failures") >= 1

# ----------------------------------------------------------------------------
# Router and timer figures
# ----------------------------------------------------------------------------


def test_router_known_answer():
    assert router_violations(CASES / "bist_route_metrics.json") == 3


@pytest.mark.parametrize("case, message", [
    ("bist_route_metrics_no_count.json", "no violation count"),
    ("bist_route_metrics_cut.json", "unreadable"),
    ("no_such_metrics.json", "unreadable"),
])
def test_garbled_router_metrics_are_refused(case, message):
    with pytest.raises(FlowError, match=message):
        router_violations(CASES / case)


def test_antenna_known_answer():
    assert read_antennas((CASES / "bist_antenna.log").read_text()) == 2


@pytest.mark.parametrize("case, message", [
    ("bist_antenna_no_count.log", "found 0"),
    ("bist_antenna_garbled.log", "not a count"),
])
def test_garbled_antenna_log_is_refused(case, message):
    with pytest.raises(FlowError, match=message):
        read_antennas((CASES / case).read_text())


def test_slack_known_answer():
    setup, hold = read_slacks((CASES / "bist_sta.log").read_text())
    assert setup == pytest.approx(0.7282)
    assert hold == pytest.approx(-0.0125)


@pytest.mark.parametrize("case, message", [
    ("bist_sta_no_hold.log", "hold_slack_ns: expected one line"),
    ("bist_sta_garbled.log", "not a number"),
    ("bist_sta_unconstrained.log", "no path was timed"),
])
def test_garbled_timer_log_is_refused(case, message):
    with pytest.raises(FlowError, match=message):
        read_slacks((CASES / case).read_text())


@pytest.mark.parametrize("order", [["slow_a", "slow_b"], ["slow_b", "slow_a"]])
def test_worst_slack_either_order(order):
    slacks = {"slow_a": (0.40, 0.90), "slow_b": (-0.20, 1.30)}
    assert worst(slacks, order, 0) == pytest.approx(-0.20)
    assert worst(slacks, order, 1) == pytest.approx(0.90)


def test_each_check_takes_every_view():
    # Setup binds in a fast view and hold in a slow one, so neither is lost
    slacks = {"ss_n40C_1v60": (0.50, 0.30), "ss_100C_1v60": (0.40, -0.05),
              "ff_n40C_1v95": (0.20, 0.60), "ff_100C_1v95": (0.90, 0.70)}
    assert corner_slacks(slacks) == pytest.approx((0.20, -0.05))


def test_corner_slacks_need_all_four_views():
    slacks = {"ss_n40C_1v60": (0.5, 0.3), "ss_100C_1v60": (0.4, 0.2), "ff_n40C_1v95": (0.2, 0.6)}
    with pytest.raises(FlowError, match="no slack for ff_100C_1v95"):
        corner_slacks(slacks)


def test_worst_slack_of_missing_view_is_refused():
    with pytest.raises(FlowError, match="no slack for slow_b"):
        worst({"slow_a": (0.4, 0.9)}, ["slow_a", "slow_b"], 0)
