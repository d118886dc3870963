# ============================================================================
# test_setup.py - applied window, errors and seeded wake figures
# ============================================================================

import numpy as np
import pytest

import measure_script
from bench import stimulus
from measure import setup
from measure.wavefile import MeasureError, Waveform, read

VDD = 1.8
NS = 1e-9
CLK_DELAY = 0.12     # ns from source to CLK pin
PIN_DELAY = 0.15     # ns from source to an input pin
Q_DELAY = 2.0        # ns from the CLK source edge to Q
STEP = 0.01          # ns
INPUTS = [name for name in stimulus.SOURCES if name not in ("clk_src", "mode_src", "pd_src")]


def pin_name(source):
    return source.replace("_src", "")


def shifted(time, points, delay):
    times, levels = zip(*points)
    return np.interp(time, np.add(times, delay), np.multiply(levels, VDD))


def macro(sequence, delays=None, flips=None, spike=None, seed=0.0, qrst_fall=4.5, vddp_up=1.0, glitch=None,
          power_on_fall=4.5):
    # A memory that returns each read word Q_DELAY after its edge. delays
    # maps a pin to its own source-to-pin delay, flips a read index to a
    # mask of wrong bits, and spike is (word line, ns after PD release, V).
    delays = delays or {}
    flips = flips or {}
    time = np.round(np.arange(0, sequence.stop + STEP / 2, STEP), 6)
    points = stimulus.waveforms(sequence)
    columns = {"time": time * NS,
               "clk": shifted(time, points["clk_src"], CLK_DELAY),
               "pd": shifted(time, points["pd_src"], PIN_DELAY)}
    for source in INPUTS:
        columns[pin_name(source)] = shifted(time, points[source], delays.get(pin_name(source), PIN_DELAY))

    q = np.zeros((16, len(time)))
    for index, cycle in enumerate(sequence.reads):
        word = cycle.data ^ flips.get(index, 0)
        after = time >= cycle.edge + Q_DELAY
        for bit in range(16):
            q[bit, after] = VDD * (word >> bit & 1)
    columns.update({f"q{bit}": q[bit] for bit in range(16)})

    release = sequence.power_downs[0][1]
    for line in range(16):
        columns[f"wl{line}"] = np.zeros(len(time))
    for cycle in sequence.accesses:
        high = (time > cycle.edge + 0.5) & (time < cycle.edge + 1.5)
        columns[f"wl{cycle.address}"][high] = VDD
    if spike:
        line, moment, height = spike
        columns[f"wl{line}"][(time > release + moment) & (time < release + moment + 0.3)] = height
    columns["vddp"] = np.where((time > sequence.power_downs[0][0] + 3) & (time < release + vddp_up), 0.0, VDD)
    _, steps = sequence.extra["seed_src"]
    seeded = (time > release) & (time < steps[-1][0] + 0.3)
    columns["en_seed"] = np.where(seeded, seed, columns["vddp"])
    columns["en_l"] = np.zeros(len(time))
    power_on = sequence.power_up_release
    columns["qrst"] = np.where(((time > sequence.power_downs[0][0]) & (time < release + qrst_fall))
                               | (time < power_on + power_on_fall), VDD, 0.0)
    if glitch:
        columns["qrst"][(time > power_on + glitch) & (time < power_on + glitch + 0.4)] = 0.0
    return Waveform(columns)


@pytest.fixture(scope="module")
def sequence():
    return stimulus.setup()


@pytest.fixture(scope="module")
def clean(sequence):
    return setup.measure(macro(sequence), VDD, sequence)


def test_clean_memory(clean):
    assert clean["errors"] == 0 and clean["wake_errors"] == 0
    assert clean["wl_max_wake_v"] == pytest.approx(0.0, abs=1e-9)
    assert clean["en_seed_node_v"] == pytest.approx(0.0, abs=1e-9)
    assert clean["vddp_seed_release_v"] == pytest.approx(VDD)
    assert clean["seed_to_reset_ns"] == pytest.approx(4.5 - stimulus.SEED_OFF, abs=0.02)
    assert clean["reset_releases"] == 1


def test_reset_glitch_at_power_on_counts(sequence):
    figures = setup.measure(macro(sequence, glitch=0.75), VDD, sequence)
    assert figures["reset_releases"] == 2


def test_reset_held_through_the_first_access_counts_none(sequence):
    figures = setup.measure(macro(sequence, power_on_fall=30.0), VDD, sequence)
    assert figures["reset_releases"] == 0


LEAD = stimulus.SETUP_LEAD
LAG = stimulus.HOLD_LAG


def test_window_is_the_source_window_with_equal_delays(clean):
    skew = PIN_DELAY - CLK_DELAY
    assert clean["setup_ns"] == pytest.approx(LEAD - skew, abs=1e-3)
    assert clean["setup_min_ns"] == pytest.approx(LEAD - skew, abs=1e-3)
    assert clean["hold_ns"] == pytest.approx(max(LAG.values()) + skew, abs=1e-3)
    assert clean["hold_min_ns"] == pytest.approx(min(LAG.values()) + skew, abs=1e-3)


def test_lag_follows_the_pin_direction(sequence):
    # EN falls after every access, so only the falling lag applies to it.
    figures = setup.measure(macro(sequence, delays={"en": PIN_DELAY + 0.3}), VDD, sequence)
    skew = PIN_DELAY - CLK_DELAY
    assert figures["hold_ns"] == pytest.approx(LAG[0] + skew + 0.3, abs=1e-3)
    assert figures["setup_min_ns"] == pytest.approx(LEAD - skew - 0.3, abs=1e-3)


@pytest.mark.parametrize("early, late", [("d3", "a1"), ("a1", "d3"), ("we", "d12")])
def test_worst_pin_sets_each_side(sequence, early, late):
    # An early pin gives the longest setup, a late one the longest hold.
    figures = setup.measure(macro(sequence, delays={early: PIN_DELAY - 0.04, late: PIN_DELAY + 0.03}),
                            VDD, sequence)
    skew = PIN_DELAY - CLK_DELAY
    assert figures["setup_ns"] == pytest.approx(LEAD - skew + 0.04, abs=1e-3)
    assert figures["setup_min_ns"] == pytest.approx(LEAD - skew - 0.03, abs=1e-3)
    assert figures["hold_ns"] == pytest.approx(max(LAG.values()) + skew + 0.03, abs=1e-3)
    assert figures["hold_min_ns"] == pytest.approx(min(LAG.values()) + skew - 0.04, abs=1e-3)


def test_every_input_toggles_at_each_access(sequence):
    for cycle in sequence.accesses:
        assert all(stimulus.taken(cycle)[name] != level for name, level in stimulus.opposite(cycle).items())


@pytest.mark.parametrize("flips, before, after", [
    ({0: 0x0001, 2: 0x8000}, 2, 0),
    ({3: 0x00F0}, 0, 4),
    ({1: 0x0003, 4: 0x0100}, 2, 1),
])
def test_wrong_bits_are_split_at_the_wake(sequence, flips, before, after):
    figures = setup.measure(macro(sequence, flips=flips), VDD, sequence)
    assert (figures["errors"], figures["wake_errors"]) == (before, after)


def test_word_line_in_the_wake(sequence):
    figures = setup.measure(macro(sequence, spike=(6, 5.0, 1.2)), VDD, sequence)
    assert figures["wl_max_wake_v"] == pytest.approx(1.2)
    # a spike after the first access edge belongs to that access
    figures = setup.measure(macro(sequence, spike=(6, 13.0, 1.2)), VDD, sequence)
    assert figures["wl_max_wake_v"] == pytest.approx(0.0, abs=1e-9)


def test_seed_that_did_not_take_fails(sequence):
    with pytest.raises(MeasureError, match="seed did not take"):
        setup.measure(macro(sequence, seed=1.2), VDD, sequence)


def test_seed_released_before_vddp_fails(sequence):
    with pytest.raises(MeasureError, match="VDDP is under 80%"):
        setup.measure(macro(sequence, vddp_up=4.0), VDD, sequence)


def test_seed_past_the_wake_delay_fails(sequence):
    with pytest.raises(MeasureError, match="outlasts the wake delay"):
        setup.measure(macro(sequence, qrst_fall=1.5), VDD, sequence)


def test_reset_held_past_the_first_access_fails(sequence):
    with pytest.raises(MeasureError, match="qrst does not fall"):
        setup.measure(macro(sequence, qrst_fall=20.0), VDD, sequence)


def test_pin_that_does_not_switch_fails(sequence):
    wave = macro(sequence)
    wave.columns["d7"] = np.full(len(wave.time), VDD)
    with pytest.raises(MeasureError, match="d7 crosses 0 times"):
        setup.measure(wave, VDD, sequence)


def test_pin_at_the_wrong_level_fails(sequence):
    # inverted pin: it still crosses twice, but holds the opposite level
    wave = macro(sequence)
    wave.columns["a2"] = VDD - wave.columns["a2"]
    with pytest.raises(MeasureError, match="a2 is not"):
        setup.measure(wave, VDD, sequence)


def test_missing_column_fails(sequence):
    wave = macro(sequence)
    del wave.columns["qrst"]
    with pytest.raises(MeasureError, match="no column qrst"):
        setup.measure(wave, VDD, sequence)


def test_script_prints_figures(sequence, tmp_path):
    wave = macro(sequence, flips={0: 0x0100})
    names = [f"v({name})" if name not in ("time", "vddp", "en_l", "qrst", "en_seed") and not name.startswith("wl")
             else name for name in wave.columns]
    table = np.column_stack(list(wave.columns.values()))
    np.savetxt(tmp_path / "setup.txt", table, fmt="%.9e", header=" ".join(names), comments="")
    assert read(tmp_path / "setup.txt")["d15"].shape == wave.time.shape

    figures = measure_script.figures(measure_script.run("setup", tmp_path, SIGNOFF_VDD="1.8"))
    assert figures["errors"] == "1" and figures["wake_errors"] == "0"
    assert float(figures["hold_ns"]) == pytest.approx(max(LAG.values()) + PIN_DELAY - CLK_DELAY, abs=1e-3)
    assert len(figures) == 11 and figures["reset_releases"] == "1"
