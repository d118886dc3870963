# ============================================================================
# test_checkerboard.py - checkerboard errors and power-down figures
# ============================================================================

import dataclasses

import numpy as np
import pytest

import measure_script
from bench import stimulus
from measure import checkerboard
from measure.wavefile import MeasureError, Waveform, read

VDD = 1.8
NS = 1e-9
PIN_DELAY = 0.3      # ns from source to macro pin
Q_DELAY = 2.0        # ns from the CLK pin crossing to Q
RAMP = 0.1
PERIOD = stimulus.CHECKERBOARD_PERIOD


class Trace:
    # Steps between levels, each over RAMP, with pulses added on top

    def __init__(self, level=0.0):
        self.level = level
        self.steps = []
        self.pulses = []

    def step(self, moment, level):
        self.steps.append((moment, level))

    def pulse(self, start, stop, height):
        self.pulses.append((start, stop, height))

    def breaks(self):
        times = [moment for moment, _ in self.steps]
        times += [start for start, _, _ in self.pulses] + [stop for _, stop, _ in self.pulses]
        return np.concatenate([times, np.add(times, RAMP)])

    def __call__(self, time):
        points, level = [(0.0, self.level)], self.level
        for moment, new in sorted(self.steps):
            points += [(moment, level), (moment + RAMP, new)]
            level = new
        times, levels = zip(*points)
        values = np.interp(time, times, levels)
        for start, stop, height in self.pulses:
            values += np.interp(time, [start, start + RAMP, stop, stop + RAMP], [0, height, height, 0])
        return values


def source(sequence, name):
    points = stimulus.waveforms(sequence)[name]
    trace = Trace(points[0][1] * VDD)
    for (_, old), (time, new) in zip(points, points[1:]):
        if new != old:
            trace.step(time - RAMP + PIN_DELAY, new * VDD)
    return trace


def macro(sequence, flips=(), late=(), early=(), spikes=None):
    # A memory that returns each read word Q_DELAY after its CLK pin crossing.
    # flips maps a read index to a mask of wrong bits; late and early list
    # reads whose word arrives after or leaves before the sample time.
    spikes = spikes or {}
    flips = dict(flips)
    traces = {"clk": source(sequence, "clk_src"), "pd": source(sequence, "pd_src")}
    q = [Trace() for _ in range(16)]
    for index, cycle in enumerate(sequence.reads):
        crossing = cycle.edge + PIN_DELAY + RAMP / 2
        arrival = crossing + (PERIOD - 0.3 if index in late else Q_DELAY)
        word = cycle.data ^ flips.get(index, 0)
        for bit in range(16):
            q[bit].step(arrival, VDD * (word >> bit & 1))
        if index in early:
            for bit in range(16):
                q[bit].step(crossing + PERIOD - 1.0, VDD * (1 - (word >> bit & 1)))
    word_lines = [Trace() for _ in range(16)]
    for cycle in sequence.accesses:
        word_lines[cycle.address].pulse(cycle.edge + 0.6, cycle.edge + 4.0, VDD)
    vddp, idd = Trace(VDD), Trace(0.2e-3)
    for cycle in sequence.accesses:
        idd.pulse(cycle.edge + 0.5, cycle.edge + 2.0, 8e-3)

    for number, (rise, release) in enumerate(sequence.power_downs, start=1):
        rise, release = rise + PIN_DELAY, release + PIN_DELAY
        for bit in range(16):
            q[bit].step(rise + 1.0, 0.0)
        spike = spikes.get(number, {})
        vddp.step(rise + 1.0, 0.9)
        vddp.pulse(rise + 10.0, rise + 12.0, 0.1 - 0.9)
        vddp.pulse(rise + 31.0, rise + 33.0, spike.get("vddp", 0.5) - 0.9)
        vddp.step(release + 0.5, VDD)
        bit, height = spike.get("q", (5, 0.2))
        q[bit].pulse(rise + 3.0, rise + 4.0, height)
        q[(bit + 7) % 16].pulse(rise + 0.2, rise + 0.8, 1.5)
        line, height = spike.get("wl", (3, 0.4))
        word_lines[line].pulse(release + 1.0, release + 2.0, height)
        word_lines[(line + 5) % 16].pulse(release - 3.0, release - 2.0, 1.2)
        idd.pulse(rise + 0.5, rise + 1.5, spike.get("entry", 2e-3) - 0.2e-3)
        idd.pulse(rise + 12.0, rise + 13.0, 9e-3)
        idd.pulse(release + 2.0, release + 3.0, spike.get("wake", 4e-3) - 0.2e-3)

    traces.update({f"q{bit}": trace for bit, trace in enumerate(q)})
    traces.update({f"wl{line}": trace for line, trace in enumerate(word_lines)})
    traces.update({"vddp": vddp, "idd": idd})
    breaks = np.concatenate([trace.breaks() for trace in traces.values()])
    time = np.union1d(np.arange(0, sequence.stop + 0.5, 0.5), breaks)
    time = time[time <= sequence.stop]
    columns = {"time": time * NS}
    columns.update({name: trace(time) for name, trace in traces.items()})
    return Waveform(columns)


@pytest.fixture(scope="module")
def sequence():
    return stimulus.checkerboard()


@pytest.fixture(scope="module")
def clean(sequence):
    return checkerboard.measure(macro(sequence), VDD, sequence)


def test_clean_memory_has_no_errors(clean):
    assert (clean["errors"], clean["errors_fast"], clean["errors_safe"]) == (0, 0, 0)


def test_each_wake_reads_at_the_first_edge(clean):
    assert clean["wake_to_read1_ns"] == pytest.approx(6.8, abs=1e-3)
    assert clean["wake_to_read2_ns"] == pytest.approx(6.8, abs=1e-3)
    assert clean["wake_to_read_ns"] == pytest.approx(6.8, abs=1e-3)


@pytest.mark.parametrize("number", [1, 2])
def test_wake_is_the_longer_one(sequence, number):
    # Release PD of one wake 1 ns earlier
    rise, release = sequence.power_downs[number - 1]
    events = [(moment - 1.0 if moment == release else moment, levels)
              for moment, levels in sequence.events]
    power_downs = list(sequence.power_downs)
    power_downs[number - 1] = (rise, release - 1.0)
    early = dataclasses.replace(sequence, events=events, power_downs=power_downs)
    figures = checkerboard.measure(macro(early), VDD, early)
    assert figures[f"wake_to_read{number}_ns"] == pytest.approx(7.8, abs=1e-3)
    assert figures[f"wake_to_read{3 - number}_ns"] == pytest.approx(6.8, abs=1e-3)
    assert figures["wake_to_read_ns"] == pytest.approx(7.8, abs=1e-3)


def test_power_down_windows(clean):
    assert clean["vddp_min_pd1_v"] == pytest.approx(0.5, abs=1e-6)
    assert clean["q_max_pd1_v"] == pytest.approx(0.2, abs=1e-6)
    assert clean["wl_max_wake1_v"] == pytest.approx(0.4, abs=1e-6)
    assert clean["idd_peak_entry1_ma"] == pytest.approx(2.0, abs=1e-6)
    assert clean["idd_peak_wake1_ma"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [
    ({"vddp": 0.6, "q": (2, 0.3), "wl": (0, 0.7), "entry": 1e-3, "wake": 5e-3},
     {"vddp": 0.4, "q": (14, 0.1), "wl": (15, 0.2), "entry": 3e-3, "wake": 2e-3}),
    ({"vddp": 0.4, "q": (14, 0.1), "wl": (15, 0.2), "entry": 3e-3, "wake": 2e-3},
     {"vddp": 0.6, "q": (2, 0.3), "wl": (0, 0.7), "entry": 1e-3, "wake": 5e-3}),
])
def test_each_power_down_is_kept_apart(sequence, first, second):
    figures = checkerboard.measure(macro(sequence, spikes={1: first, 2: second}), VDD, sequence)
    for number, spike in ((1, first), (2, second)):
        assert figures[f"vddp_min_pd{number}_v"] == pytest.approx(spike["vddp"], abs=1e-6)
        assert figures[f"q_max_pd{number}_v"] == pytest.approx(spike["q"][1], abs=1e-6)
        assert figures[f"wl_max_wake{number}_v"] == pytest.approx(spike["wl"][1], abs=1e-6)
        assert figures[f"idd_peak_entry{number}_ma"] == pytest.approx(spike["entry"] * 1e3, abs=1e-6)
        assert figures[f"idd_peak_wake{number}_ma"] == pytest.approx(spike["wake"] * 1e3, abs=1e-6)
    assert figures["idd_peak_wake_ma"] == pytest.approx(max(first["wake"], second["wake"]) * 1e3, abs=1e-6)


def test_vddp_droop_is_taken_in_fast_reads_only(sequence):
    wave = macro(sequence)
    reads = sequence.reads
    fast = next(cycle for cycle in reads if cycle.mode == stimulus.FAST)
    safe = next(cycle for cycle in reads if cycle.mode == stimulus.SAFE)
    vddp = wave.columns["vddp"].copy()
    for cycle, level in ((fast, 1.70), (safe, 1.50)):
        window = (wave.time > (cycle.edge + 0.9) * NS) & (wave.time < (cycle.edge + 1.6) * NS)
        vddp[window] = level
    wave.columns["vddp"] = vddp
    figures = checkerboard.measure(wave, VDD, sequence)
    assert figures["vddp_min_fast_read_v"] == pytest.approx(1.70, abs=1e-6)


@pytest.mark.parametrize("flips, fast, safe", [
    ({3: 0x0007, 20: 0x8001}, 3, 2),
    ({3: 0x0001, 40: 0x0003, 50: 0xF0F0, 60: 0x0001}, 3, 9),
])
def test_wrong_bits_are_counted_by_mode(sequence, flips, fast, safe):
    figures = checkerboard.measure(macro(sequence, flips=flips), VDD, sequence)
    assert (figures["errors"], figures["errors_fast"], figures["errors_safe"]) == (fast + safe, fast, safe)


def test_word_is_sampled_late_in_the_cycle(sequence):
    figures = checkerboard.measure(macro(sequence, late=[10], early=[40]), VDD, sequence)
    assert figures["errors_fast"] == 32
    assert figures["errors_safe"] == 0


def test_missing_clock_edge_fails(sequence):
    wave = macro(sequence)
    wave.columns["clk"] = np.where(wave.time > 500 * NS, 0.0, wave.columns["clk"])
    with pytest.raises(MeasureError, match="clk does not rise"):
        checkerboard.measure(wave, VDD, sequence)


def test_missing_column_fails(sequence):
    wave = macro(sequence)
    del wave.columns["wl7"]
    with pytest.raises(MeasureError, match="no column wl7"):
        checkerboard.measure(wave, VDD, sequence)


def test_short_record_fails(sequence):
    wave = macro(sequence)
    keep = wave.time < (sequence.stop - 10) * NS
    with pytest.raises(MeasureError, match="outside the record"):
        checkerboard.measure(Waveform({name: values[keep] for name, values in wave.columns.items()}),
                             VDD, sequence)


def test_script_prints_figures(sequence, tmp_path):
    wave = macro(sequence, flips={0: 0x0100})
    names = [f"v({name})" if name.startswith(("q", "wl", "clk", "pd")) else name for name in wave.columns]
    table = np.column_stack(list(wave.columns.values()))
    np.savetxt(tmp_path / "checkerboard.txt", table, fmt="%.9e", header=" ".join(names), comments="")
    assert read(tmp_path / "checkerboard.txt")["q0"].shape == wave.time.shape

    figures = measure_script.figures(measure_script.run("checkerboard", tmp_path, SIGNOFF_VDD="1.8"))
    assert figures["errors"] == "1" and figures["errors_fast"] == "1"
    assert float(figures["wake_to_read_ns"]) == pytest.approx(6.8, abs=1e-3)
    assert float(figures["wake_to_read2_ns"]) == pytest.approx(6.8, abs=1e-3)
    assert len(figures) == 18
