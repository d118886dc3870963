#!/usr/bin/env python3
# ============================================================================
# draw.py - types out the leaf schematics from their device tables
# ============================================================================
# Each leaf is a table of kit devices. This script places them on a grid,
# names every terminal with a net label and writes the reason for each size
# beside its device. Run it after editing a table; the .sch files carry a
# line that says they were made here.

import sys
from pathlib import Path

from cells import CELLS

HERE = Path(__file__).resolve().parent
PITCH_X = 420
PITCH_Y = 260
PER_ROW = 4

# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------
# Terminal offsets of the kit's four-terminal symbols, drain listed first.

NMOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
PIN_SYMBOL = {"in": "ipin", "out": "opin", "inout": "iopin"}


def junctions(width, fingers):
    """Drain and source areas and perimeters, as the kit's symbols compute them."""
    per = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return {
        "ad": drains * per * 0.29, "as": sources * per * 0.29,
        "pd": 2 * drains * (per + 0.29), "ps": 2 * sources * (per + 0.29),
    }


def device_lines(index, device):
    name, model, drain, gate, source, bulk, width, length, fingers, reason = device
    x, y = 200 + (index % PER_ROW) * PITCH_X, 200 + (index // PER_ROW) * PITCH_Y
    junction = junctions(width, fingers)
    fields = (f"name={name} L={length:g} W={width:g} nf={fingers} mult=1 "
              f"ad={junction['ad']:.4g} as={junction['as']:.4g} pd={junction['pd']:.4g} ps={junction['ps']:.4g} "
              f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0 model={model} spiceprefix=X")
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{fields}}}"]
    offsets = PMOS_PINS if model.startswith("pfet") else NMOS_PINS
    for terminal, net in zip("DGSB", (drain, gate, source, bulk)):
        dx, dy = offsets[terminal]
        flip = 0 if terminal == "G" else 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{name}_{terminal} sig_type=std_logic lab={net}}}")
    lines.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return lines


def schematic(name, cell):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name} - typed out by xschem/draw.py from xschem/cells.py}} 0 -120 0 0 0.4 0.4 {{}}"]
    for index, (port, direction) in enumerate(cell["ports"]):
        lines.append(f"C {{{PIN_SYMBOL[direction]}.sym}} 0 {index * 20} 0 0 {{name=p{index} lab={port}}}")
    for index, device in enumerate(cell["devices"]):
        lines += device_lines(index, device)
    return "\n".join(lines) + "\n"


def main(names):
    for name in names or CELLS:
        (HERE / f"{name}.sch").write_text(schematic(name, CELLS[name]))


if __name__ == "__main__":
    main(sys.argv[1:])
