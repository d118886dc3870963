#!/usr/bin/env python3
# ============================================================================
# setup.py - applied setup and hold, errors and seeded wake figures
# ============================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure.crossing import (FALLING, NS, RISING, crossing_near, crossings_between, first_crossing, run,
                              signoff_dir, signoff_vdd, value_at, window_max, word_at)
from measure.wavefile import MeasureError, read

WORDS = 16
BITS = 16

SAMPLE = (stimulus.CHECKERBOARD_PERIOD - 0.5) * NS   # after the read edge
SPAN = 3.0 * NS              # either side of the edge, short of the falling edges


def pin_window(time, values, half, edge, level, name):
    # The pin must cross once into its level before the edge and once out of
    # it after, inside SPAN, and hold the level at the edge.
    found = sorted(list(crossings_between(time, values, half, RISING, edge - SPAN, edge + SPAN))
                   + list(crossings_between(time, values, half, FALLING, edge - SPAN, edge + SPAN)))
    if len(found) != 2:
        raise MeasureError(f"{name} crosses {len(found)} times within {SPAN / NS:.1f} ns "
                           f"of the edge at {edge / NS:.3f} ns, not twice")
    if (value_at(time, values, edge) > half) != bool(level):
        raise MeasureError(f"{name} is not {level} at the edge at {edge / NS:.3f} ns")
    return edge - found[0], found[1] - edge


def measure(wave, vdd, sequence):
    time = wave.time
    half = vdd / 2
    release = sequence.power_downs[0][1]

    def clock_edge(cycle):
        return crossing_near(time, wave["clk"], half, RISING, cycle.edge * NS, "clk")

    # applied window, every pin of every access
    setup, hold = [], []
    for cycle in sequence.accesses:
        edge = clock_edge(cycle)
        for source, level in stimulus.taken(cycle).items():
            name = source.replace("_src", "")
            before, after = pin_window(time, wave[name], half, edge, level, name)
            setup.append(before)
            hold.append(after)

    # read data before and after the wake
    errors = {"setup": 0, "wake": 0}
    for cycle in sequence.reads:
        word = word_at(wave, clock_edge(cycle) + SAMPLE, half, BITS)
        errors["wake" if cycle.edge > release else "setup"] += bin(word ^ cycle.data).count("1")

    # seeded wake
    pd_fall = crossing_near(time, wave["pd"], half, FALLING, release * NS, "pd")
    first_access = clock_edge(sequence.first_access_after(release))
    word_lines = max(window_max(time, wave[f"wl{line}"], pd_fall, first_access) for line in range(WORDS))
    _, steps = sequence.extra["seed_src"]
    seed_off = steps[-1][0] * NS
    seeded = value_at(time, wave["en_seed"], seed_off)
    if seeded > half:
        raise MeasureError(f"the EN latch node is {seeded:.3f} V when the seed is released at "
                           f"{seed_off / NS:.3f} ns, so the seed did not take")
    vddp = value_at(time, wave["vddp"], seed_off)
    if vddp < 0.8 * vdd:
        raise MeasureError(f"VDDP is under 80% of VDD when the seed is released at {seed_off / NS:.3f} ns")
    if value_at(time, wave["qrst"], seed_off) < half:
        raise MeasureError(f"QRST has fallen when the seed is released at {seed_off / NS:.3f} ns, "
                           "so the seed outlasts the wake delay")
    reset_end = first_crossing(time, wave["qrst"], half, FALLING, seed_off, first_access, "qrst")

    # QRST must fall once in each wake, the first after power-on included,
    # so the figure is the count furthest from one
    releases = []
    for moment in (sequence.power_up_release, release):
        fall = crossing_near(time, wave["pd"], half, FALLING, moment * NS, "pd")
        access = clock_edge(sequence.first_access_after(moment))
        releases.append(len(crossings_between(time, wave["qrst"], half, FALLING, fall, access)))

    return {"errors": errors["setup"],
            "setup_ns": max(setup) / NS,
            "hold_ns": max(hold) / NS,
            "setup_min_ns": min(setup) / NS,
            "hold_min_ns": min(hold) / NS,
            "wake_errors": errors["wake"],
            "wl_max_wake_v": word_lines,
            "en_seed_node_v": seeded,
            "vddp_seed_release_v": vddp,
            "seed_to_reset_ns": (reset_end - seed_off) / NS,
            "reset_releases": max(releases, key=lambda count: abs(count - 1))}


def main():
    vdd = signoff_vdd()
    wave = read(signoff_dir() / "setup.txt")
    return measure(wave, vdd, stimulus.setup())


if __name__ == "__main__":
    run(main)
