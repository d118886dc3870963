# ============================================================================
# crossing.py - threshold crossings and windows of a waveform
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure.wavefile import MeasureError

RISING = 1
FALLING = -1
NS = 1e-9

# Search window around a scheduled edge, for the deck's input buffers
EARLY = 0.5 * NS
LATE = 3.0 * NS

# Slack at the ends of the record, for rounding of the stop time
SLACK = 1e-12


def crossings(time, values, level, direction):
    below = values < level
    if direction == RISING:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings_between(time, values, level, direction, start, stop):
    found = crossings(time, values, level, direction)
    return found[(found >= start) & (found <= stop)]


def crossing_near(time, values, level, direction, scheduled, name):
    found = crossings_between(time, values, level, direction, scheduled - EARLY, scheduled + LATE)
    if len(found) == 0:
        sense = "rise" if direction == RISING else "fall"
        raise MeasureError(f"{name} does not {sense} through {level:.3f} V near {scheduled / NS:.3f} ns")
    return found[0]


def first_crossing(time, values, level, direction, start, stop, name):
    found = crossings_between(time, values, level, direction, start, stop)
    if len(found) == 0:
        sense = "rise" if direction == RISING else "fall"
        raise MeasureError(f"{name} does not {sense} through {level:.3f} V "
                           f"between {start / NS:.3f} ns and {stop / NS:.3f} ns")
    return found[0]


def value_at(time, values, moment):
    if moment < time[0] - SLACK or moment > time[-1] + SLACK:
        raise MeasureError(f"{moment / NS:.3f} ns lies outside the record")
    return float(np.interp(moment, time, values))


def word_at(wave, moment, half, bits=16):
    return sum(1 << bit for bit in range(bits) if value_at(wave.time, wave[f"q{bit}"], moment) > half)


def window(time, values, start, stop):
    if start < time[0] - SLACK or stop > time[-1] + SLACK or stop <= start:
        raise MeasureError(f"window {start / NS:.3f} ns to {stop / NS:.3f} ns lies outside the record")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def window_max(time, values, start, stop):
    return float(window(time, values, start, stop)[1].max())


def window_min(time, values, start, stop):
    return float(window(time, values, start, stop)[1].min())


def driven_height(time, line, driver, supply, start, stop, name):
    # Highest level of a word line while its NOR pulls up, as a fraction of
    # the supply at that moment. The pull-up is on from the fall of the
    # driver input (PA_N) through half the supply until that input turns up
    # again: the last moment within 1% of the supply of its lowest point
    # before it rises back through 10%. The kick that the rising input
    # couples into the line through the NOR's gate-drain capacitance comes
    # after that and is not height.
    level = value_at(time, supply, start)
    if level <= 0:
        raise MeasureError(f"vddp is {level:.3f} V at {start / NS:.3f} ns")
    on = first_crossing(time, driver, level / 2, FALLING, start, stop, name)
    off = crossings_between(time, driver, 0.1 * level, RISING, on, stop)
    if len(off) == 0:
        raise MeasureError(f"{name} does not rise back through 10% after {on / NS:.3f} ns")
    inputs, levels = window(time, driver, on, off[0])
    bottom = inputs[np.flatnonzero(levels <= levels.min() + 0.01 * level)[-1]]
    times, points = window(time, line, on, max(bottom, on + SLACK))
    top = int(np.argmax(points))
    return float(points[top] / value_at(time, supply, times[top]))


def integral(time, values, start, stop):
    times, points = window(time, values, start, stop)
    return float(np.sum((points[1:] + points[:-1]) * np.diff(times)) / 2)


# ----------------------------------------------------------------------------
# Script frame
# ----------------------------------------------------------------------------

def signoff_dir():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(directory)


def signoff_vdd():
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {supply}") from None
    if not vdd > 0:
        raise MeasureError(f"SIGNOFF_VDD is not positive: {supply}")
    return vdd


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def run(measurement):
    try:
        report(measurement())
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
