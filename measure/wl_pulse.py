# ============================================================================
# wl_pulse.py - word-line pulse and split of FAST reads
# ============================================================================

import numpy as np

from measure.crossing import (FALLING, NS, RISING, crossing_near, crossings_between, driven_height,
                              first_crossing, value_at, window, word_at)
from measure.wavefile import MeasureError


def pulse(time, values, half, start, stop):
    # Peak and width at the half level of the one pulse in the window. A
    # runt that never reaches the half level has no width.
    times, points = window(time, values, start, stop)
    peak = float(points.max())
    if peak <= half:
        return peak, 0.0
    rise = crossings_between(time, values, half, RISING, start, stop)
    fall = crossings_between(time, values, half, FALLING, start, stop)
    if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
        raise MeasureError(f"the word line makes {len(rise)} rises and {len(fall)} falls through "
                           f"{half:.3f} V between {start / NS:.3f} ns and {stop / NS:.3f} ns")
    return peak, float(fall[0] - rise[0])


def splits(wave, vdd, start, stop, bit):
    # Sense-node split at 25% of SAE and bitline split as ISO closes, signed
    # so that the direction of the stored bit is positive.
    time = wave.time
    sign = 1 if bit else -1
    sense = first_crossing(time, wave["sae"], vdd / 2, RISING, start, stop, "sae")
    early = crossings_between(time, wave["sae"], vdd / 4, RISING, start, sense)
    if len(early) == 0:
        raise MeasureError(f"sae does not rise through 25% after {start / NS:.3f} ns")
    isolate = first_crossing(time, wave["iso"], vdd / 2, RISING, start, stop, "iso")
    node = value_at(time, wave["sn0"], early[-1]) - value_at(time, wave["snb0"], early[-1])
    bitline = value_at(time, wave["bl0"], isolate) - value_at(time, wave["blb0"], isolate)
    return sign * node, sign * bitline


def measure(wave, vdd, sequence):
    half = vdd / 2
    period = (sequence.cycles[1].edge - sequence.cycles[0].edge) * NS
    peaks, widths, nodes, bitlines, heights, wrong = [], [], [], [], [], 0
    for cycle in sequence.reads:
        scheduled = cycle.edge * NS
        edge = crossing_near(wave.time, wave["clk"], half, RISING, scheduled, "clk")
        stop = min(scheduled + period, sequence.stop * NS)
        peak, width = pulse(wave.time, wave["wl15"], half, edge, stop)
        heights.append(driven_height(wave.time, wave["wl15"], wave["pa3_n"], wave["vddp"], edge, stop, "pa3_n"))
        node, bitline = splits(wave, vdd, edge, stop, cycle.data & 1)
        peaks.append(peak)
        widths.append(width)
        nodes.append(node)
        bitlines.append(bitline)

        # Q0 half a nanosecond before the next edge
        wrong += (word_at(wave, stop - 0.5 * NS, half, 1) ^ cycle.data) & 1

    figures = {"read_errors": wrong,
               "wl_peak_v": min(peaks),
               "wl_width_ps": min(widths) / 1e-12,
               "wl_peak_frac": min(heights),
               "split_mv": min(nodes) * 1e3,
               "bitline_split_mv": min(bitlines) * 1e3}
    for index, (peak, width, node) in enumerate(zip(peaks, widths, nodes), start=1):
        figures |= {f"wl_peak_{index}_v": peak, f"wl_width_{index}_ps": width / 1e-12,
                    f"split_{index}_mv": node * 1e3}
    if not all(np.isfinite(value) for value in figures.values()):
        raise MeasureError("a figure of the word-line pulse is not finite")
    return figures
