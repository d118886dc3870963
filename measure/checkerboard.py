#!/usr/bin/env python3
# ============================================================================
# checkerboard.py - bit errors and power-down figures of the checkerboard
# ============================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure.crossing import (FALLING, NS, RISING, crossing_near, run, signoff_dir, signoff_vdd,
                              window_max, window_min, word_at)
from measure.wavefile import read

WORDS = 16
BITS = 16

SAMPLE = (stimulus.CHECKERBOARD_PERIOD - 0.5) * NS   # after the read edge
READ = 3.5 * NS              # high phase of a read, for the VDDP droop
VDDP_SETTLE = 30 * NS        # after PD rise
Q_SETTLE = 2 * NS            # after PD rise
ENTRY = 10 * NS              # after PD rise


def measure(wave, vdd, sequence):
    time = wave.time
    half = vdd / 2
    q = [wave[f"q{bit}"] for bit in range(BITS)]
    word_lines = [wave[f"wl{word}"] for word in range(WORDS)]
    vddp, idd = wave["vddp"], wave["idd"]

    def clock_edge(cycle):
        return crossing_near(time, wave["clk"], half, RISING, cycle.edge * NS, "clk")

    # read data, and the VDDP droop of FAST reads
    errors = {stimulus.FAST: 0, stimulus.SAFE: 0}
    droop = []
    for cycle in sequence.reads:
        edge = clock_edge(cycle)
        word = word_at(wave, edge + SAMPLE, half, BITS)
        errors[cycle.mode] += bin(word ^ cycle.data).count("1")
        if cycle.mode == stimulus.FAST:
            droop.append(window_min(time, vddp, edge, edge + READ))
    figures = {"errors": errors[stimulus.FAST] + errors[stimulus.SAFE],
               "errors_fast": errors[stimulus.FAST],
               "errors_safe": errors[stimulus.SAFE],
               "vddp_min_fast_read_v": min(droop)}

    # power-downs
    wake = []
    for number, (rise, release) in enumerate(sequence.power_downs, start=1):
        pd_rise = crossing_near(time, wave["pd"], half, RISING, rise * NS, "pd")
        pd_fall = crossing_near(time, wave["pd"], half, FALLING, release * NS, "pd")
        first_read = clock_edge(sequence.first_access_after(release, "read"))
        first_access = clock_edge(sequence.first_access_after(release))
        wake.append(first_read - pd_fall)
        figures[f"wake_to_read{number}_ns"] = wake[-1] / NS

        figures[f"vddp_min_pd{number}_v"] = window_min(time, vddp, pd_rise + VDDP_SETTLE, pd_fall)
        figures[f"wl_max_wake{number}_v"] = max(window_max(time, line, pd_fall, first_access)
                                                for line in word_lines)
        figures[f"q_max_pd{number}_v"] = max(window_max(time, bit, pd_rise + Q_SETTLE, pd_fall)
                                             for bit in q)
        figures[f"idd_peak_entry{number}_ma"] = window_max(time, idd, pd_rise, pd_rise + ENTRY) * 1e3
        figures[f"idd_peak_wake{number}_ma"] = window_max(time, idd, pd_fall, first_access) * 1e3
    figures["wake_to_read_ns"] = max(wake) / NS
    figures["idd_peak_wake_ma"] = max(figures[f"idd_peak_wake{number}_ma"]
                                      for number in range(1, len(sequence.power_downs) + 1))
    return figures


def main():
    vdd = signoff_vdd()
    wave = read(signoff_dir() / "checkerboard.txt")
    return measure(wave, vdd, stimulus.checkerboard())


if __name__ == "__main__":
    run(main)
