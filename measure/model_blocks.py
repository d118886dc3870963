# ============================================================================
# model_blocks.py - model parameters from the block runs
# ============================================================================

import math

import numpy as np

from measure.crossing import (FALLING, NS, RISING, crossing_near, first_crossing, integral,
                              value_at, window, window_max, window_min)
from measure.read_access import access_time, splits
from measure.wavefile import MeasureError

BITS = 16

# Cycle starts of bench/model_column.spice, in ns
COLUMN_WRITE = 9.0
COLUMN_READ_A = 14.0
COLUMN_READ_B = 19.0
COLUMN_READ_C = 24.0
COLUMN_END = 29.0
COLUMN_HIGH = 3.0

# Word-line ramp of column B in the last cycle, and the part of its hold
# over which the full cell current is averaged, in ns from the cycle start
RAMP_FROM = 0.2
RAMP_TO = 1.4
CURRENT_FROM = 1.5
CURRENT_TO = 2.1

# Bitline levels below the precharge between which the slope is taken
SLOPE_FROM = 0.05
SLOPE_TO = 0.15


def _energy(time, voltage, current, start, stop):
    return integral(time, voltage * current, start * NS, stop * NS)


def _sense(wave, vddp, start, stop):
    # Split at 25% of SAE, SAE at its half level, and the falling sense node
    # at a quarter of VDDP, for a read that must return 1. At ff_hot the
    # common-mode dip takes both nodes under half of VDDP before SAE rises.
    time = wave.time
    sae = first_crossing(time, wave["sae"], vddp / 2, RISING, start, stop, "sae")
    tail = first_crossing(time, wave["sae"], vddp / 4, RISING, start, sae, "sae")
    split = value_at(time, wave["sn"], tail) - value_at(time, wave["snb"], tail)
    if split <= 0:
        raise MeasureError(f"the sense nodes split the wrong way ({split * 1e3:.1f} mV) "
                           f"in the read at {start / NS:.1f} ns")
    fall = first_crossing(time, wave["snb"], vddp / 4, FALLING, sae, stop, "snb")
    return split, fall - sae, fall


def pulses(wave):
    # Pulses for the two timed reads of the next column run, aimed at 30 and
    # 60 % of the largest split, from the slope of the held read.
    parameters, _ = column(wave, timed=False)
    slope = parameters["I_CELL"] / parameters["C_BL"]
    return 0.3 * parameters["SPLIT_CLIP"] / slope, 0.6 * parameters["SPLIT_CLIP"] / slope


def column(wave, timed=True):
    time = wave.time
    vddp = value_at(time, wave["vddp"], COLUMN_READ_A * NS)
    if not vddp > 0.5:
        raise MeasureError(f"VDDP of the column is {vddp:.3f} V at the first read")

    # held read: cell current against the word line, bitline slope, and the
    # clip of the sense nodes
    start, stop = COLUMN_READ_C * NS, (COLUMN_READ_C + COLUMN_HIGH) * NS
    rise = first_crossing(time, wave["wl"], vddp / 2, RISING, start, stop, "wl")
    begin, end = start + CURRENT_FROM * NS, start + CURRENT_TO * NS
    if ((time >= begin) & (time <= end)).sum() < 2:
        raise MeasureError("too few points in the cell current window")
    cell = integral(time, wave["i_cell"], begin, end) / (end - begin)
    if not cell > 0:
        raise MeasureError(f"the cell current is {cell * 1e6:.2f} uA, not positive")
    ramp = (time >= start + RAMP_FROM * NS) & (time <= start + RAMP_TO * NS)
    level, current = wave["wl_b"][ramp], wave["i_cell"][ramp]
    if len(level) < 10 or np.any(np.diff(level) <= 0):
        raise MeasureError("the word-line ramp of the current sweep does not rise steadily")
    curve = (np.concatenate(([-1.0], level, [level[-1] + 1.0])),
             np.concatenate(([0.0], np.maximum(current, 0.0) / cell, [1.0])))
    level = value_at(time, wave["blb"], rise)
    upper = first_crossing(time, wave["blb"], level - SLOPE_FROM, FALLING, rise, stop, "blb")
    lower = first_crossing(time, wave["blb"], level - SLOPE_TO, FALLING, upper, stop, "blb")
    slope = (SLOPE_TO - SLOPE_FROM) / (lower - upper)
    clip = window_max(time, wave["sn"] - wave["snb"], start, stop)

    if not timed:
        return {"I_CELL": cell * 1e6, "C_BL": cell / slope * 1e15, "SPLIT_CLIP": clip}, curve

    # pulsed reads: the latch time constant
    sensed = []
    for begin in (COLUMN_READ_A, COLUMN_READ_B):
        sensed.append(_sense(wave, vddp, begin * NS, (begin + COLUMN_HIGH) * NS))
    (split_a, resolve_a, fall_a), (split_b, resolve_b, _) = sensed
    if not split_b > 1.05 * split_a:
        raise MeasureError(f"the longer pulse gave no larger split ({split_a * 1e3:.1f} mV, "
                           f"{split_b * 1e3:.1f} mV), so the latch time constant can't be fitted")
    tau = (resolve_a - resolve_b) / math.log(split_b / split_a)
    if not tau > 0:
        raise MeasureError(f"the latch resolved faster at the smaller split (tau {tau / NS:.4f} ns)")

    start, stop = COLUMN_READ_A * NS, COLUMN_READ_B * NS

    # energies of the first read and of the write of a 1 over a 0
    column_read = _energy(time, wave["vddp"], wave["i_column"], COLUMN_READ_A, COLUMN_READ_B)
    q_load = _energy(time, wave["vddp"], wave["i_q"], COLUMN_READ_A, COLUMN_READ_B)
    swing = vddp - window_min(time, wave["blb"], start, stop)
    capacitance = cell / slope
    sense_latch = column_read - q_load - capacitance * vddp * swing
    column_write = _energy(time, wave["vddp"], wave["i_column"], COLUMN_WRITE, COLUMN_READ_A)

    return {
        "I_CELL": cell * 1e6,
        "C_BL": capacitance * 1e15,
        "SPLIT_CLIP": clip,
        "TAU_RESOLVE": tau / NS,
        "E_SENSE_LATCH": sense_latch * 1e12,
        "E_Q": q_load * 1e12,
        "E_COLUMN_WRITE": column_write * 1e12,
    }, curve


def effective_pulse(time, wordline, curve, start, stop):
    # Word-line pulse weighted by the cell current at each level, so that a
    # word line that never reaches VDDP counts for less than its width.
    times, levels = window(time, wordline, start, stop)
    weight = np.interp(levels, *curve)
    return float(np.sum((weight[1:] + weight[:-1]) * np.diff(times)) / 2)


def periphery(wave, vdd, sequence, curve):
    # Reads in FAST then SAFE, with the write before them, on one-cell
    # columns. The columns' supply is taken out of the energies, and column 0
    # gives the latch and output delays under the macro's own SAE.
    time = wave.time
    half = vdd / 2
    write, fast, safe = sequence.accesses
    if (write.operation, fast.operation, safe.operation) != ("write", "read", "read") \
            or (fast.mode, safe.mode) != (1, 0):
        raise MeasureError("the periphery sequence is not a write, a FAST read and a SAFE read")
    outside = wave["vdd"] * wave["idd"] - wave["vddp"] * wave["i_columns"]
    period = (fast.edge - write.edge) * NS
    found = {}
    for cycle, name in ((fast, "FAST"), (safe, "SAFE")):
        scheduled = cycle.edge * NS
        edge = crossing_near(time, wave["clk"], half, RISING, scheduled, "clk")
        stop = cycle.fall * NS
        rise = first_crossing(time, wave["wl15"], half, RISING, edge, stop, "wl15")
        fall = first_crossing(time, wave["wl15"], half, FALLING, rise, stop, "wl15")
        sense = first_crossing(time, wave["sae"], half, RISING, fall, stop, "sae")
        if name == "FAST":
            found["T_CLK_WL"] = (rise - edge) / NS
            tail = first_crossing(time, wave["sae"], half / 2, RISING, fall, sense, "sae")
            node = first_crossing(time, wave["snb0"], half / 2, FALLING, sense, stop, "snb0")
            output = first_crossing(time, wave["q0"], half, RISING, node, stop, "q0")
            found["SPLIT_REF"] = value_at(time, wave["sn0"], tail) - value_at(time, wave["snb0"], tail)
            found["T_RESOLVE"] = (node - sense) / NS
            found["T_OUT"] = (output - node) / NS
        found[f"T_PULSE_EFF_{name}"] = effective_pulse(time, wave["wl15"], curve, edge, sense) / NS
        found[f"T_PULSE_{name}"] = (fall - rise) / NS
        found[f"T_WL_SAE_{name}"] = (sense - fall) / NS
        found[f"T_CLK_TAP_{name}"] = (fall - edge) / NS
        found[f"E_PERIPHERY_{name}"] = integral(time, outside, scheduled, scheduled + period) * 1e12
    found["E_PERIPHERY_WRITE"] = integral(time, outside, write.edge * NS, write.edge * NS + period) * 1e12

    release = sequence.power_up_release * NS
    pin = first_crossing(time, wave["pd"], half, FALLING, release - 0.5 * NS, release + 3 * NS, "pd")
    clamp = first_crossing(time, wave["qrst"], half, FALLING, pin, write.edge * NS, "qrst")
    found["T_WAKE"] = (clamp - pin) / NS
    return found


def macro(wave, vdd, sequence):
    # The FAST read that raises every Q bit, on transistors.
    time = wave.time
    half = vdd / 2
    reads = sequence.reads
    if len(reads) != 1 or reads[0].data != 0xFFFF:
        raise MeasureError("the macro sequence needs exactly one read of 0xFFFF")
    read = reads[0]
    scheduled = read.edge * NS
    edge = crossing_near(time, wave["clk"], half, RISING, scheduled, "clk")
    stop = sequence.stop * NS
    period = stop - scheduled
    access = access_time(wave, half, edge, stop, read.data)
    split = min(splits(wave, vdd, edge, stop, read.data))
    energy = integral(time, wave["vdd"] * wave["idd"], scheduled, scheduled + period)
    return {"access_ns": access / NS, "split_mv": split * 1e3, "energy_pj": energy * 1e12}
