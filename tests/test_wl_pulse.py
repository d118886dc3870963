# ============================================================================
# test_wl_pulse.py - word-line pulse and split of FAST reads
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from bench import stimulus, wl_pulse as bench
from measure import wl_pulse
from measure.wavefile import MeasureError, Waveform

VDD = 1.62
HALF = VDD / 2
NS = 1e-9
PIN_DELAY = 0.2      # ns from source to macro pin
CASES = Path(__file__).resolve().parent / "cases"


def trapezoid(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def reads(peaks=(1.2, 1.2), widths=(0.3, 0.3), nodes=(0.2, 0.2), bitlines=(0.25, 0.25), q=None,
          drop=None):
    # The two reads of the word-line sequence, the first of a 1 and the
    # second of a 0. Each word line rises and falls over 0.1 ns.
    sequence = stimulus.wl_pulse()
    time = np.arange(0, sequence.stop + 1e-9, 0.005)
    columns = {"time": time * NS, "clk": np.zeros_like(time), "wl15": np.zeros_like(time),
               "sae": np.zeros_like(time), "iso": np.zeros_like(time), "q0": np.zeros_like(time),
               "vddp": np.full_like(time, VDD), "pa3_n": np.full_like(time, VDD)}
    for name in ("bl0", "blb0", "sn0", "snb0"):
        columns[name] = np.full_like(time, VDD)
    for cycle in sequence.cycles:
        edge = cycle.edge + PIN_DELAY
        columns["clk"] += trapezoid(time, [(0, 0), (edge, 0), (edge + 0.1, VDD),
                                           (edge + 3.4, VDD), (edge + 3.5, 0)])
    for index, cycle in enumerate(sequence.reads):
        edge = cycle.edge + PIN_DELAY
        on = edge + 0.6
        off = on + widths[index]
        columns["wl15"] += trapezoid(time, [(0, 0), (on - 0.05, 0), (on + 0.05, peaks[index]),
                                            (off - 0.05, peaks[index]), (off + 0.05, 0), (on + 2, 0)])
        # PA_N falls 0.1 ns before the word line rises and rises 0.05 ns
        # before it falls
        columns["pa3_n"] -= trapezoid(time, [(0, 0), (on - 0.15, 0), (on - 0.1, VDD), (off - 0.1, VDD),
                                             (off - 0.05, 0), (on + 2, 0)])
        iso, sae = off + 0.4, off + 0.7
        columns["iso"] += trapezoid(time, [(0, 0), (iso, 0), (iso + 0.1, VDD), (edge + 3.3, VDD),
                                           (edge + 3.4, 0)])
        columns["sae"] += trapezoid(time, [(0, 0), (sae, 0), (sae + 0.1, VDD), (edge + 3.2, VDD),
                                           (edge + 3.3, 0)])
        falling = ("blb0", "snb0") if cycle.data & 1 else ("bl0", "sn0")
        for name, split in zip(falling, (bitlines[index], nodes[index])):
            columns[name] -= trapezoid(time, [(0, 0), (on, 0), (off, split), (edge + 3.5, split),
                                              (edge + 3.6, 0)])
        level = VDD * (cycle.data & 1) if q is None else VDD * q[index]
        columns["q0"] = np.where(time > sae + 0.3, level, columns["q0"])
    if drop:
        del columns[drop]
    return Waveform({name: np.asarray(values, dtype=float) for name, values in columns.items()}), sequence


def test_known_pulse_and_splits():
    wave, sequence = reads(peaks=(1.25, 1.2), widths=(0.33, 0.4), nodes=(0.18, 0.22),
                           bitlines=(0.3, 0.26))
    figures = wl_pulse.measure(wave, VDD, sequence)
    assert figures["read_errors"] == 0
    assert figures["wl_peak_1_v"] == pytest.approx(1.25, abs=1e-3)
    assert figures["wl_peak_v"] == pytest.approx(1.2, abs=1e-3)
    # a 0.1 ns edge to 1.25 V crosses 0.81 V about 0.065 ns in, both ways
    assert figures["wl_width_1_ps"] == pytest.approx(330 + 100 * (1 - 2 * HALF / 1.25), abs=3)
    assert figures["wl_width_ps"] == pytest.approx(figures["wl_width_1_ps"])
    assert figures["split_mv"] == pytest.approx(180, abs=2)
    assert figures["bitline_split_mv"] == pytest.approx(260, abs=2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_read_in_either_order(order):
    nodes, peaks = (0.12, 0.3), (1.0, 1.3)
    wave, sequence = reads(nodes=tuple(nodes[index] for index in order),
                           peaks=tuple(peaks[index] for index in order))
    figures = wl_pulse.measure(wave, VDD, sequence)
    assert figures["split_mv"] == pytest.approx(120, abs=2)
    assert figures["wl_peak_v"] == pytest.approx(1.0, abs=1e-3)


def test_wrong_sign_split_is_negative():
    # The read of a 0 with BLB and SNB falling, as a flipped cell gives.
    wave, sequence = reads()
    for name in ("bl0", "blb0", "sn0", "snb0"):
        wave.columns[name] = wave.columns[name].copy()
    second = sequence.reads[1].edge * NS
    late = wave.time > second
    wave.columns["bl0"][late], wave.columns["blb0"][late] = wave["blb0"][late], wave["bl0"][late].copy()
    wave.columns["sn0"][late], wave.columns["snb0"][late] = wave["snb0"][late], wave["sn0"][late].copy()
    figures = wl_pulse.measure(wave, VDD, sequence)
    assert figures["split_2_mv"] == pytest.approx(-200, abs=2)
    assert figures["split_mv"] == pytest.approx(-200, abs=2)


def test_runt_has_no_width():
    wave, sequence = reads(peaks=(0.79, 1.2))
    figures = wl_pulse.measure(wave, VDD, sequence)
    assert figures["wl_width_1_ps"] == 0
    assert figures["wl_width_ps"] == 0
    assert figures["wl_peak_v"] == pytest.approx(0.79, abs=1e-3)


def test_wrong_q_counts():
    wave, sequence = reads(q=(0, 0))
    assert wl_pulse.measure(wave, VDD, sequence)["read_errors"] == 1


def test_two_pulses_in_a_read_fail():
    wave, sequence = reads()
    edge = sequence.reads[0].edge + PIN_DELAY
    time = wave.time / NS
    wave.columns["wl15"] = wave["wl15"] + trapezoid(time, [(0, 0), (edge + 2.0, 0), (edge + 2.1, 1.2),
                                                           (edge + 2.3, 1.2), (edge + 2.4, 0), (50, 0)])
    with pytest.raises(MeasureError):
        wl_pulse.measure(wave, VDD, sequence)


@pytest.mark.parametrize("name", ["wl15", "sn0", "iso", "q0"])
def test_missing_signal_fails(name):
    wave, sequence = reads(drop=name)
    with pytest.raises(MeasureError):
        wl_pulse.measure(wave, VDD, sequence)


def test_reduced_macro_keeps_one_whole_column():
    text = bench.reduced_macro(CASES / "column_lines.spice")
    instances = [line.split() for line in text.splitlines() if line.startswith("XCOL")]
    assert len(instances) == 16
    assert [words[-1] for words in instances].count("column") == 1
    assert instances[0][0] == "XCOL0" and instances[0][-1] == "column"
    assert ".subckt row_column" in text


def test_reduced_macro_needs_an_extraction():
    with pytest.raises(MeasureError):
        bench.reduced_macro(CASES / "column_missing.spice")


@pytest.mark.parametrize("peaks", [(1.6, 1.5), (1.45, 1.62)])
def test_peak_as_a_fraction_of_vddp(peaks):
    wave, sequence = reads(peaks=peaks)
    figures = wl_pulse.measure(wave, VDD, sequence)
    assert figures["wl_peak_frac"] == pytest.approx(min(peaks) / VDD, abs=1e-3)


def test_missing_periphery_supply_fails():
    wave, sequence = reads()
    wave.columns["vddp"] = np.zeros_like(wave.time)
    with pytest.raises(MeasureError, match="vddp is 0.000 V"):
        wl_pulse.measure(wave, VDD, sequence)
