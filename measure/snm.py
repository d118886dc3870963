#!/usr/bin/env python3
# ============================================================================
# snm.py - read static noise margin from the butterfly curves
# ============================================================================

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure.crossing import run, signoff_dir
from measure.wavefile import MeasureError, read

ROOT2 = np.sqrt(2.0)


def rotated(horizontal, vertical, name):
    # Axes turned by 45 degrees, so a square's diagonal lies along w.
    u = (horizontal - vertical) / ROOT2
    w = (horizontal + vertical) / ROOT2
    if np.all(np.diff(u) < 0):
        u, w = u[::-1], w[::-1]
    if not np.all(np.diff(u) > 0):
        raise MeasureError(f"curve {name} is not a falling transfer curve")
    return u, w


def read_snm(x, y1, y2):
    u_a, w_a = rotated(x, y1, "A")
    u_b, w_b = rotated(y2, x, "B")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if not low < high:
        raise MeasureError("the two curves share no range along the rotated axis")

    u = np.union1d(u_a, u_b)
    u = u[(u >= low) & (u <= high)]
    separation = np.interp(u, u_a, w_a) - np.interp(u, u_b, w_b)

    # A missing lobe gives a side of zero or less, so a cell that is not
    # bistable reports no margin instead of failing.
    return min(separation.max(), -separation.min()) / ROOT2


def main():
    wave = read(signoff_dir() / "butterfly.txt", scale="x")
    return {"read_snm_mv": read_snm(wave["x"], wave["y1"], wave["y2"]) * 1e3}


if __name__ == "__main__":
    run(main)
