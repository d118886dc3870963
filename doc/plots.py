#!/usr/bin/env python3
# ============================================================================
# plots.py - datasheet curves from the last sign-off run
# ============================================================================
# Reads the tt runs of read_access and snm under build/signoff/westor/spec,
# where `signoff run signoff/westor.toml` leaves them (or `signoff sim` with
# --out build/signoff/westor), and writes the PNG files of doc/. Each PNG
# says in its metadata that this script made it.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.wavefile import read

RUNS = ROOT / "build/signoff/westor/spec"
METADATA = {"Software": "doc/plots.py from the Westor sign-off run"}


def butterfly():
    wave = read(RUNS / "snm/tt/butterfly.txt", scale="x")
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=100)
    axes.plot(wave["x"], wave["y1"], label="q against qb")
    axes.plot(wave["y2"], wave["x"], label="qb against q")
    axes.set_xlabel("V(qb) (V)")
    axes.set_ylabel("V(q) (V)")
    axes.set_title("Read butterfly, tt, schematic", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/butterfly_tt.png", metadata=METADATA)


def read_cycle():
    wave = read(RUNS / "read_access/tt_mode_1/read_access.txt")
    window = (wave.time > 39.8e-9) & (wave.time < 43.0e-9)
    time = wave.time[window] * 1e9
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for name in ("clk", "bl0", "blb0", "sn0", "snb0", "iso", "sae", "q0"):
        axes.plot(time, wave[name][window], label=name, linewidth=1)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("FAST read of 0xFFFF after 0x0000, tt, extracted column", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/read_tt.png", metadata=METADATA)


if __name__ == "__main__":
    butterfly()
    read_cycle()
