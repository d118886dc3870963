# ============================================================================
# model_blocks.py - model parameters from the block runs
# ============================================================================

import math

import numpy as np

from measure.crossing import (FALLING, NS, RISING, crossing_near, crossings_between, first_crossing,
                              integral, value_at, window, window_max)
from measure.read_access import access_time, splits
from measure.wavefile import MeasureError

BITS = 16

# VDD ramp and cycle starts of the block decks, in ns at the sources
RAMP = 2.0

COLUMN_WRITE = 9.0
COLUMN_PULSE = 14.0
COLUMN_READ = 19.0
COLUMN_END = 24.0
COLUMN_HIGH = 3.0

TAP_FAST = 3.0
TAP_SAFE = 10.0

DECODE_WRITE = 4.0
DECODE_FAST = 11.0
DECODE_SAFE = 18.0

SENSE_READS = (3.0, 10.0, 17.0)
SENSE_QRST_END = 2.5

POWER_RELEASE = 12.0

PERIOD = 7.0
HIGH = 3.5

# Word-line ramp of column B in the read, and the part of its hold over
# which the full cell current is averaged, in ns from the cycle start
RAMP_FROM = 0.2
RAMP_TO = 1.4
CURRENT_FROM = 1.5
CURRENT_TO = 2.1

# After the pulsed read, the time from the word line's fall at which the
# sense node must have joined its bitline, and how close it must be, in ns
# and V
SETTLE = 1.0
JOINED = 0.01


def _energy(time, voltage, current, start, stop):
    return integral(time, voltage * current, start * NS, stop * NS)


def _level(wave, moment):
    vddp = value_at(wave.time, wave["vddp"], moment * NS)
    if not vddp > 0.5:
        raise MeasureError(f"VDDP is {vddp:.3f} V at {moment:.1f} ns")
    return vddp


# ----------------------------------------------------------------------------
# Column
# ----------------------------------------------------------------------------

def column(wave):
    # Held read: cell current against the word line and the ceiling of the
    # sense-node split. Pulsed read: the capacitance that the cell
    # discharges, with the sense node on its bitline.
    time = wave.time
    vddp = _level(wave, COLUMN_READ)
    start, stop = COLUMN_READ * NS, (COLUMN_READ + COLUMN_HIGH) * NS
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

    clip = window_max(time, wave["sn"] - wave["snb"], start, stop)
    if not clip > 0:
        raise MeasureError(f"the sense nodes of the held read split the wrong way ({clip * 1e3:.1f} mV)")

    begin, end = COLUMN_PULSE * NS, (COLUMN_PULSE + COLUMN_HIGH) * NS
    rise = first_crossing(time, wave["wl"], vddp / 2, RISING, begin, end, "wl")
    fall = first_crossing(time, wave["wl"], vddp / 2, FALLING, rise, end, "wl")
    settled = fall + SETTLE * NS
    drop = value_at(time, wave["blb"], begin) - value_at(time, wave["blb"], settled)
    apart = value_at(time, wave["snb"], settled) - value_at(time, wave["blb"], settled)
    if not abs(apart) < JOINED:
        raise MeasureError(f"the sense node is {apart * 1e3:.1f} mV off its bitline "
                           f"{SETTLE:.1f} ns after the pulsed read")
    if not 0 < drop < clip:
        raise MeasureError(f"the pulsed read dropped the bitline by {drop * 1e3:.1f} mV, "
                           f"outside 0 to the {clip * 1e3:.1f} mV ceiling")
    charge = cell * effective_pulse(time, wave["wl"], curve, begin, end)

    write = _energy(time, wave["vddp"], wave["i_column"], COLUMN_WRITE, COLUMN_PULSE)
    return {
        "I_CELL": cell * 1e6,
        "C_BL": charge / drop * 1e15,
        "SPLIT_CLIP": clip,
        "E_COLUMN_WRITE": write * 1e12,
    }, curve


# ----------------------------------------------------------------------------
# Tap chain
# ----------------------------------------------------------------------------

def segment(wave, names, start, stop):
    # The named traces over one cycle, with times from the cycle start, for
    # the next block's sources.
    time = wave.time
    inside = (time >= start * NS) & (time <= stop * NS)
    if inside.sum() < 10:
        raise MeasureError(f"too few points between {start:.1f} ns and {stop:.1f} ns")
    return {"time": time[inside] - start * NS} | {name: wave[name][inside] for name in names}


def tap(wave):
    time = wave.time
    found, cycles = {}, {}
    for name, begin in (("FAST", TAP_FAST), ("SAFE", TAP_SAFE)):
        half = _level(wave, begin) / 2
        start, stop = begin * NS, (begin + PERIOD) * NS
        clock = first_crossing(time, wave["rclk"], half, RISING, start, stop, "rclk")
        hold = first_crossing(time, wave["rd_n"], half, FALLING, clock, stop, "rd_n")
        release = first_crossing(time, wave["rd_n"], half, RISING, hold, stop, "rd_n")
        isolate = first_crossing(time, wave["iso"], half, RISING, release, stop, "iso")
        sense = first_crossing(time, wave["sae"], half, RISING, release, stop, "sae")
        reopen = first_crossing(time, wave["iso"], half, FALLING, sense, stop, "iso")
        if name == "FAST":
            found["T_RCLK_RD"] = (hold - clock) / NS
        found[f"T_TAP_{name}"] = (release - hold) / NS
        found[f"T_RD_ISO_{name}"] = (isolate - release) / NS
        found[f"T_RD_SAE_{name}"] = (sense - release) / NS
        found[f"E_TAP_{name}"] = _energy(time, wave["vddp"], wave["i_tap"], begin, begin + PERIOD) * 1e12
        cycles[name] = segment(wave, ("rd_n", "iso", "sae"), begin, begin + PERIOD)
        cycles[name] |= {"hold": hold / NS - begin, "release": release / NS - begin,
                         "reopen": reopen / NS - begin}

    # The loads must have resolved, or the chain drove no real latch.
    after = (TAP_FAST + HIGH) * NS
    if not value_at(time, wave["sn"] - wave["snb"], after) > _level(wave, TAP_FAST) / 2:
        raise MeasureError("the sense amplifier loads of the tap chain did not resolve")
    return found, cycles


# ----------------------------------------------------------------------------
# Clock and decode
# ----------------------------------------------------------------------------

def effective_pulse(time, wordline, curve, start, stop):
    # Word-line pulse weighted by the cell current at each level, so that a
    # word line that never reaches VDDP counts for less than its width.
    times, levels = window(time, wordline, start, stop)
    weight = np.interp(levels, *curve)
    return float(np.sum((weight[1:] + weight[:-1]) * np.diff(times)) / 2)


def decode(wave, vdd, curve):
    time = wave.time
    found = {}
    for name, begin in (("FAST", DECODE_FAST), ("SAFE", DECODE_SAFE)):
        half = _level(wave, begin) / 2
        start, stop = begin * NS, (begin + HIGH) * NS
        edge = crossing_near(time, wave["clk"], vdd / 2, RISING, start, "clk")
        clock = first_crossing(time, wave["rclk"], half, RISING, edge, stop, "rclk")
        hold = first_crossing(time, wave["rd_n"], half, FALLING, start, stop, "rd_n")
        release = first_crossing(time, wave["rd_n"], half, RISING, hold, stop, "rd_n")
        rise = first_crossing(time, wave["wl"], half, RISING, hold, stop, "wl")
        fall = first_crossing(time, wave["wl"], half, FALLING, max(rise, release), stop, "wl")
        if name == "FAST":
            found["T_CLK_RCLK"] = (clock - edge) / NS
            found["T_RD_WL_RISE"] = (rise - hold) / NS
            found["T_RD_WL_FALL"] = (fall - release) / NS
        found[f"T_PULSE_{name}"] = (fall - rise) / NS
        found[f"T_PULSE_EFF_{name}"] = effective_pulse(time, wave["wl"], curve, start, stop) / NS
        found[f"WL_PEAK_{name}"] = window_max(time, wave["wl"], start, stop) / (2 * half)
        found[f"E_DECODE_{name}"] = _energy(time, wave["vddp"], wave["i_decode"], begin, begin + PERIOD) * 1e12

    start, stop = DECODE_WRITE * NS, (DECODE_WRITE + HIGH) * NS
    first_crossing(time, wave["wl"], _level(wave, DECODE_WRITE) / 2, RISING, start, stop, "wl")
    found["E_DECODE_WRITE"] = _energy(time, wave["vddp"], wave["i_decode"], DECODE_WRITE,
                                      DECODE_WRITE + PERIOD) * 1e12
    return found


# ----------------------------------------------------------------------------
# Sense amplifier and output
# ----------------------------------------------------------------------------

def _sense(wave, begin):
    # Split at 25% of SAE, SAE at its half level, and the falling sense node
    # at a quarter of VDDP, for a read that must return 1. At ff_hot the
    # common-mode dip takes both nodes under half of VDDP before SAE rises.
    time = wave.time
    vddp = _level(wave, begin)
    start, stop = begin * NS, (begin + PERIOD) * NS
    sae = first_crossing(time, wave["sae"], vddp / 2, RISING, start, stop, "sae")
    tail = first_crossing(time, wave["sae"], vddp / 4, RISING, start, sae, "sae")
    split = value_at(time, wave["sn"], tail) - value_at(time, wave["snb"], tail)
    if split <= 0:
        raise MeasureError(f"the sense nodes split the wrong way ({split * 1e3:.1f} mV) "
                           f"in the read at {begin:.1f} ns")
    fall = first_crossing(time, wave["snb"], vddp / 4, FALLING, sae, stop, "snb")
    energy = (_energy(time, wave["vddp"], wave["i_sense"], begin, begin + PERIOD)
              + _energy(time, wave["bl"], wave["i_bl"], begin, begin + PERIOD)
              + _energy(time, wave["blb"], wave["i_blb"], begin, begin + PERIOD))
    return split, fall - sae, fall, energy


def sense(wave):
    # The first read raises Q, the second repeats its split with Q already
    # high, and the third halves the split for the latch time constant.
    time = wave.time
    (split, resolve, fall, raising), (_, _, _, holding), (small, slower, _, _) = \
        [_sense(wave, begin) for begin in SENSE_READS]
    half = _level(wave, SENSE_READS[0]) / 2
    if not value_at(time, wave["q"], SENSE_QRST_END * NS) < half:
        raise MeasureError("Q is not reset before the first read")
    output = first_crossing(time, wave["q"], half, RISING, fall, (SENSE_READS[0] + PERIOD) * NS, "q")
    if not wave["q"][time >= output].min() > half:
        raise MeasureError("Q falls again in the reads of a 1 that follow")
    if not split > 1.5 * small:
        raise MeasureError(f"the halved bitline split gave {small * 1e3:.1f} mV against "
                           f"{split * 1e3:.1f} mV, so the latch time constant can't be fitted")
    tau = (slower - resolve) / math.log(split / small)
    if not tau > 0:
        raise MeasureError(f"the latch resolved faster at the smaller split (tau {tau / NS:.4f} ns)")
    return {
        "T_RESOLVE": resolve / NS,
        "SPLIT_REF": split,
        "TAU_RESOLVE": tau / NS,
        "T_OUT": (output - fall) / NS,
        "E_SENSE_LATCH": holding * 1e12,
        "E_Q": (raising - holding) * 1e12,
    }


# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------

def power(wave, vdd, release):
    time = wave.time
    half = vdd / 2
    pin = first_crossing(time, wave["pd"], half, FALLING, (release - 0.5) * NS, (release + 3) * NS, "pd")
    clamp = first_crossing(time, wave["qrst"], half, FALLING, pin, time[-1], "qrst")
    return {"T_WAKE": (clamp - pin) / NS}


# ----------------------------------------------------------------------------
# Macro
# ----------------------------------------------------------------------------

def macro(wave, vdd, sequence):
    # The FAST read that raises every Q bit, on transistors, with its stages
    # at SAE and at the last falling sense node, and its bitline and
    # sense-node splits apart.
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

    sae = first_crossing(time, wave["sae"], half, RISING, edge, stop, "sae")
    tail = crossings_between(time, wave["sae"], vdd / 4, RISING, edge, sae)[-1]
    bitline = min(value_at(time, wave[f"bl{bit}"], sae) - value_at(time, wave[f"blb{bit}"], sae)
                  for bit in range(BITS))
    node = min(value_at(time, wave[f"sn{bit}"], tail) - value_at(time, wave[f"snb{bit}"], tail)
               for bit in range(BITS))
    fall = max(first_crossing(time, wave[f"snb{bit}"], vdd / 4, FALLING, sae, stop, f"snb{bit}")
               for bit in range(BITS))
    return {
        "access_ns": access / NS,
        "split_mv": split * 1e3,
        "energy_pj": energy * 1e12,
        "bitline_split_mv": bitline * 1e3,
        "sense_split_mv": node * 1e3,
        "clk_sae_ns": (sae - edge) / NS,
        "sae_sense_ns": (fall - sae) / NS,
        "sense_q_ns": (edge + access - fall) / NS,
    }
