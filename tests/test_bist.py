# ============================================================================
# test_bist.py - self-test bench and flow figures, and their refusals
# ============================================================================

from pathlib import Path

import pytest

from flow.bist_flow import FlowError, read_slacks, router_violations, worst
from tb.bist_bench import BenchError, read_count, simulate

CASES = Path(__file__).resolve().parent / "cases"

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


def test_worst_slack_of_missing_view_is_refused():
    with pytest.raises(FlowError, match="no slack for slow_b"):
        worst({"slow_a": (0.4, 0.9)}, ["slow_a", "slow_b"], 0)
