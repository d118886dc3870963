#!/usr/bin/env python3
# ============================================================================
# read_access.py - access, split, dip, word line and energy of reads
# ============================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bench import stimulus
from measure.crossing import (FALLING, NS, RISING, crossing_near, crossings_between,
                              first_crossing, integral, run, signoff_dir, signoff_vdd, value_at,
                              driven_height, window_min, word_at)
from measure.wavefile import MeasureError, read

BITS = 16
CYCLE = stimulus.PERIOD * NS


def access_time(wave, half, edge, stop, expected):
    settled = []
    for bit in range(BITS):
        values = wave[f"q{bit}"]
        direction = RISING if expected >> bit & 1 else FALLING
        found = crossings_between(wave.time, values, half, direction, edge, stop)
        final = value_at(wave.time, values, stop)
        if len(found) == 0 or (final > half) != (direction == RISING):
            raise MeasureError(f"q{bit} does not settle to {expected >> bit & 1} "
                               f"after the read edge at {edge / NS:.3f} ns")
        settled.append(found[-1])
    return max(settled) - edge


def node_splits(wave, vdd, edge, stop, expected):
    # Sense-node split at 25% of SAE, signed so that the stored bit is positive
    time = wave.time
    sense = first_crossing(time, wave["sae"], vdd / 2, RISING, edge, stop, "sae")
    early = crossings_between(time, wave["sae"], vdd / 4, RISING, edge, sense)
    if len(early) == 0:
        raise MeasureError(f"sae does not rise through 25% after the read edge at {edge / NS:.3f} ns")
    values = []
    for bit in range(BITS):
        sign = 1 if expected >> bit & 1 else -1
        values.append(sign * (value_at(time, wave[f"sn{bit}"], early[-1])
                              - value_at(time, wave[f"snb{bit}"], early[-1])))
    return values


def splits(wave, vdd, edge, stop, expected):
    # The lesser of the bitline split at 50% of SAE and the sense-node split
    time = wave.time
    sense = first_crossing(time, wave["sae"], vdd / 2, RISING, edge, stop, "sae")
    values = []
    for bit, node in enumerate(node_splits(wave, vdd, edge, stop, expected)):
        sign = 1 if expected >> bit & 1 else -1
        bitline = value_at(time, wave[f"bl{bit}"], sense) - value_at(time, wave[f"blb{bit}"], sense)
        values.append(min(sign * bitline, node))
    return values


def dips(wave, vdd, edge, stop, expected):
    time = wave.time
    isolate = first_crossing(time, wave["iso"], vdd / 2, RISING, edge, stop, "iso")
    precharge = first_crossing(time, wave["pch_n"], vdd / 2, FALLING, isolate, stop, "pch_n")
    values = []
    for bit in range(BITS):
        high = wave[f"bl{bit}" if expected >> bit & 1 else f"blb{bit}"]
        values.append(value_at(time, high, isolate) - window_min(time, high, isolate, precharge))
    return values


def wrong_bits(wave, vdd, sequence):
    # Each read word is taken from Q half a nanosecond before the next edge.
    wrong = 0
    for cycle in sequence.reads:
        sample = min(cycle.edge * NS + CYCLE, sequence.stop * NS) - 0.5 * NS
        word = word_at(wave, sample, vdd / 2, BITS)
        wrong += bin(word ^ cycle.data).count("1")
    return wrong


def word_line_peak(wave, edge, stop, address):
    # Height of the selected word line while its NOR pulls up, as a
    # fraction of VDDP. Rows 0 to 3 take PA_N from pa0_n, rows 12 to 15
    # from pa3_n.
    group = address // 4
    return driven_height(wave.time, wave[f"wl{address}"], wave[f"pa{group}_n"], wave["vddp"],
                         edge, stop, f"pa{group}_n")


def measure(wave, vdd, sequence):
    half = vdd / 2
    access, split, node, dip, energy, peak, safe = [], [], [], [], [], [], []
    power = wave["vdd"] * wave["idd"]
    for cycle in sequence.reads:
        scheduled = cycle.edge * NS
        edge = crossing_near(wave.time, wave["clk"], half, RISING, scheduled, "clk")
        stop = min(scheduled + CYCLE, sequence.stop * NS)
        if cycle.mode == stimulus.SAFE:
            safe += node_splits(wave, vdd, edge, stop, cycle.data)
            continue
        access.append(access_time(wave, half, edge, stop, cycle.data))
        split += splits(wave, vdd, edge, stop, cycle.data)
        node += node_splits(wave, vdd, edge, stop, cycle.data)
        dip += dips(wave, vdd, edge, stop, cycle.data)
        peak.append(word_line_peak(wave, edge, stop, cycle.address))

        # The window starts at the scheduled edge, not the pin crossing,
        # because the record ends exactly one period after the last edge.
        energy.append(integral(wave.time, power, scheduled, scheduled + CYCLE))
    if not access or not safe:
        raise MeasureError("the sequence needs FAST and SAFE reads")

    return {"access_ns": max(access) / NS,
            "split_mv": min(split) * 1e3,
            "node_split_fast_mv": min(node) * 1e3,
            "node_split_safe_mv": min(safe) * 1e3,
            "wl_peak_fast": min(peak),
            "bl_dip_mv": max(dip) * 1e3,
            "energy_pj": max(energy) * 1e12,
            "energy_mean_pj": float(np.mean(energy)) * 1e12}


def main():
    vdd = signoff_vdd()
    wave = read(signoff_dir() / "read_access.txt")
    return measure(wave, vdd, stimulus.read_access())


if __name__ == "__main__":
    run(main)
