# ============================================================================
# test_read_access.py - access, split, dip, word line and energy of reads
# ============================================================================

import numpy as np
import pytest

from bench import stimulus
from measure import read_access
from measure.wavefile import MeasureError, Waveform

VDD = 1.8
SUPPLY_PIN = 1.75    # the macro's own supply, below the nominal
NS = 1e-9
PIN_DELAY = 0.2      # ns from source to macro pin
READS = 6            # four FAST reads, then two SAFE reads
FAST_READS = 4


def trapezoid(time, points):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def macro(access=None, bitline=None, node=None, dip=None, current=None, stuck=None, peak=None):
    # Reads with per-read, per-column figures. Each table is READS x 16, or a
    # list of READS values for current and for the word-line peak (a
    # fraction of VDDP).
    sequence = stimulus.read_access()
    access = np.full((READS, 16), 1.0) if access is None else access
    bitline = np.full((READS, 16), 0.15) if bitline is None else bitline
    node = np.full((READS, 16), 0.20) if node is None else node
    dip = np.full((READS, 16), 0.03) if dip is None else dip
    current = [1e-3] * READS if current is None else current
    peak = [0.99] * READS if peak is None else peak

    time = np.arange(0, sequence.stop + 1e-9, 0.01)
    clk = np.zeros_like(time)
    for cycle in sequence.cycles:
        edge = cycle.edge + PIN_DELAY
        clk += trapezoid(time, [(0, 0), (edge, 0), (edge + 0.1, VDD), (edge + 5, VDD), (edge + 5.1, 0)])
    columns = {"time": time * NS, "clk": clk, "vdd": np.full_like(time, SUPPLY_PIN)}

    idd = np.full_like(time, 50e-6)
    for cycle in sequence.accesses:
        start = cycle.edge + 0.5
        height = current[sequence.reads.index(cycle)] if cycle.operation == "read" else 5e-3
        idd += trapezoid(time, [(0, 0), (start, 0), (start + 0.1, height),
                                (start + 2.0, height), (start + 2.1, 0)])
    columns["idd"] = idd

    # Precharged bitlines and sense nodes, with a pulse per read
    q = np.zeros((16, len(time)))
    lines = {name: np.full((16, len(time)), VDD) for name in ("bl", "blb", "sn", "snb")}
    sae, iso, pch_n = (np.zeros_like(time) for _ in range(3))
    wl = {address: np.zeros_like(time) for address in (0, 15)}
    pa = {address: np.full_like(time, SUPPLY_PIN) for address in (0, 15)}
    vddp = np.full_like(time, SUPPLY_PIN)
    for index, cycle in enumerate(sequence.reads):
        edge = cycle.edge + PIN_DELAY + 0.05
        # PA_N of the row's group is low from 0.2 to 0.8 ns, and its rise
        # kicks the word line up by 0.1 of VDDP as it starts to fall.
        pa[cycle.address] -= trapezoid(time, [(0, 0), (edge + 0.2, 0), (edge + 0.3, SUPPLY_PIN),
                                              (edge + 0.7, SUPPLY_PIN), (edge + 0.8, 0)])
        wl[cycle.address] += trapezoid(time, [(0, 0), (edge + 0.3, 0), (edge + 0.6, peak[index] * SUPPLY_PIN),
                                               (edge + 0.72, peak[index] * SUPPLY_PIN),
                                               (edge + 0.77, (peak[index] + 0.1) * SUPPLY_PIN), (edge + 0.9, 0)])
        sae += trapezoid(time, [(0, 0), (edge + 1.5, 0), (edge + 2.5, VDD), (edge + 7, VDD), (edge + 7.1, 0)])
        iso += trapezoid(time, [(0, 0), (edge + 2.0, 0), (edge + 2.1, VDD), (edge + 7, VDD), (edge + 7.1, 0)])
        pch_n += trapezoid(time, [(0, 0), (edge + 0.4, 0), (edge + 0.5, VDD), (edge + 6.0, VDD), (edge + 6.1, 0)])
        for bit in range(16):
            one = cycle.data >> bit & 1
            high, low = ("bl", "blb") if one else ("blb", "bl")

            # low side is down by the split when SAE is at 50 %, edge + 2.0
            split = bitline[index, bit]
            lines[low][bit] -= trapezoid(time, [(0, 0), (edge + 0.5, 0), (edge + 2.0, split),
                                                (edge + 3.5, 2 * split), (edge + 6.0, 2 * split),
                                                (edge + 6.5, 0)])
            # sense node split when SAE is at 25 %, edge + 1.75
            split = node[index, bit]
            lines["sn" if not one else "snb"][bit] -= trapezoid(
                time, [(0, 0), (edge + 0.5, 0), (edge + 1.75, split), (edge + 2.5, VDD), (edge + 7.0, VDD),
                       (edge + 7.5, 0)])
            # high side droops from ISO, with larger dips outside the window
            lines[high][bit] -= trapezoid(time, [(0, 0), (edge + 2.0, 0), (edge + 2.05, 0.005),
                                                 (edge + 4.0, 0.005 + dip[index, bit]), (edge + 5.5, 0)])
            lines[high][bit] -= trapezoid(time, [(0, 0), (edge + 1.0, 0), (edge + 1.2, 0.2), (edge + 1.4, 0)])
            lines[high][bit] -= trapezoid(time, [(0, 0), (edge + 6.3, 0), (edge + 6.5, 0.3), (edge + 6.7, 0)])

            if stuck == (index, bit):
                continue
            arrival = edge + access[index, bit]
            q[bit] = np.where(time >= arrival, VDD * one, q[bit])
            ramp = (time > arrival - 0.05) & (time < arrival + 0.05)
            q[bit][ramp] = VDD * (1 - one) + (2 * one - 1) * VDD * (time[ramp] - arrival + 0.05) / 0.1
    for name, values in lines.items():
        columns.update({f"{name}{bit}": values[bit] for bit in range(16)})
    columns.update({f"q{bit}": q[bit] for bit in range(16)})
    columns.update({"sae": sae, "iso": iso, "pch_n": pch_n, "wl0": wl[0], "wl15": wl[15], "vddp": vddp,
                    "pa0_n": pa[0], "pa3_n": pa[15]})
    return Waveform(columns)


def measure(wave):
    return read_access.measure(wave, VDD, stimulus.read_access())


def one_slow(value, read, bit, base):
    table = np.full((READS, 16), base)
    table[read, bit] = value
    return table


@pytest.mark.parametrize("read, bit", [(1, 3), (2, 12), (0, 0)])
def test_access_is_the_slowest_bit(read, bit):
    access = np.full((READS, 16), 1.0)
    access[read, bit] = 2.5
    access[(read + 1) % READS, (bit + 5) % 16] = 1.8
    assert measure(macro(access=access))["access_ns"] == pytest.approx(2.5, abs=0.01)


def test_access_waits_for_a_glitch_to_settle():
    # q4 falls at 51.25 ns for the read of word 0, bounces high, and falls
    # again through 50 % at 52.05 ns.
    wave = macro()
    wave.columns["q4"] = wave.columns["q4"] + trapezoid(
        wave.time / NS, [(0, 0), (51.6, 0), (51.7, VDD), (52.0, VDD), (52.1, 0), (80, 0)])
    assert measure(wave)["access_ns"] == pytest.approx(52.05 - 50.25, abs=0.01)


def test_bit_that_does_not_cross_fails():
    with pytest.raises(MeasureError, match="q9 does not settle to 0"):
        measure(macro(stuck=(1, 9)))


@pytest.mark.parametrize("bitline, node, expected", [
    (one_slow(0.120, 2, 4, 0.15), one_slow(0.110, 1, 7, 0.20), 110),
    (one_slow(0.105, 0, 9, 0.15), one_slow(0.130, 3, 2, 0.20), 105),
    (one_slow(-0.05, 3, 15, 0.15), np.full((READS, 16), 0.20), -50),
    (np.full((READS, 16), 0.15), one_slow(-0.08, 2, 0, 0.20), -80),
])
def test_split_is_the_smallest_signed(bitline, node, expected):
    assert measure(macro(bitline=bitline, node=node))["split_mv"] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("dip", [one_slow(0.07, 1, 5, 0.03), one_slow(0.07, 2, 14, 0.01)])
def test_dip_is_the_largest(dip):
    assert measure(macro(dip=dip))["bl_dip_mv"] == pytest.approx(70, abs=0.5)


@pytest.mark.parametrize("current", [[0.5e-3, 1.0e-3, 0.8e-3, 0.6e-3, 2e-3, 2e-3],
                                     [1.0e-3, 0.5e-3, 0.6e-3, 0.8e-3, 0.1e-3, 0.1e-3]])
def test_energy_per_read(current):
    # Only the FAST reads count, so the SAFE reads' currents are set apart
    figures = measure(macro(current=current))
    base = SUPPLY_PIN * 50e-6 * 10 * NS
    energies = [(SUPPLY_PIN * amps * 2.0 * NS + base) * 1e12 for amps in current[:FAST_READS]]
    assert figures["energy_pj"] == pytest.approx(max(energies), rel=1e-3)
    assert figures["energy_mean_pj"] == pytest.approx(np.mean(energies), rel=1e-3)


def test_sense_enable_missing_fails():
    wave = macro()
    wave.columns["sae"] = np.zeros_like(wave.time)
    with pytest.raises(MeasureError, match="sae does not rise"):
        measure(wave)


@pytest.mark.parametrize("column", ["snb3", "wl15"])
def test_missing_column_fails(column):
    wave = macro()
    del wave.columns[column]
    with pytest.raises(MeasureError, match=f"no column {column}"):
        measure(wave)


def test_read_words_are_checked():
    sequence = stimulus.read_access()
    assert read_access.wrong_bits(macro(), VDD, sequence) == 0
    assert read_access.wrong_bits(macro(stuck=(1, 3)), VDD, sequence) == 1
    late = np.full((READS, 16), 1.0)
    late[2, :] = 9.8
    assert read_access.wrong_bits(macro(access=late), VDD, sequence) == 16


# ----------------------------------------------------------------------------
# FAST and SAFE reads apart, and the word-line peak
# ----------------------------------------------------------------------------

def test_sequence_ends_with_two_safe_reads():
    modes = [cycle.mode for cycle in stimulus.read_access().reads]
    assert modes == [stimulus.FAST] * FAST_READS + [stimulus.SAFE] * (READS - FAST_READS)


@pytest.mark.parametrize("read, value", [(0, 0.91), (3, 0.80), (2, 0.97)])
def test_word_line_peak_is_the_lowest_fast_peak(read, value):
    peak = [0.99] * READS
    peak[read] = value
    assert measure(macro(peak=peak))["wl_peak_fast"] == pytest.approx(value, abs=1e-3)


def test_word_line_peak_leaves_out_safe_reads():
    peak = [0.99] * FAST_READS + [0.5, 0.6]
    assert measure(macro(peak=peak))["wl_peak_fast"] == pytest.approx(0.99, abs=1e-3)


def test_safe_reads_leave_the_fast_figures_alone():
    access = np.full((READS, 16), 1.0)
    access[FAST_READS:, :] = 3.0
    node = np.full((READS, 16), 0.20)
    node[FAST_READS + 1, 6] = 0.05
    figures = measure(macro(access=access, node=node))
    assert figures["access_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["split_mv"] == pytest.approx(150, abs=0.5)
    assert figures["node_split_fast_mv"] == pytest.approx(200, abs=0.5)
    assert figures["node_split_safe_mv"] == pytest.approx(50, abs=0.5)


def test_safe_split_is_the_smallest_signed():
    node = np.full((READS, 16), 0.40)
    node[FAST_READS, 11] = -0.02
    assert measure(macro(node=node))["node_split_safe_mv"] == pytest.approx(-20, abs=0.5)


def test_missing_periphery_supply_fails():
    wave = macro()
    wave.columns["vddp"] = np.zeros_like(wave.time)
    with pytest.raises(MeasureError, match="vddp is 0.000 V"):
        measure(wave)


def test_kick_after_the_driver_turns_off_is_not_height():
    # Each word line is kicked 0.1 of VDDP above its level after PA_N rises
    assert measure(macro(peak=[0.90] * READS))["wl_peak_fast"] == pytest.approx(0.90, abs=1e-3)


def test_driver_input_that_never_rises_fails():
    wave = macro()
    wave.columns["pa3_n"] = np.where(wave.time > 40.5 * NS, 0.0, wave.columns["pa3_n"])
    with pytest.raises(MeasureError, match="pa3_n does not rise back"):
        measure(wave)
