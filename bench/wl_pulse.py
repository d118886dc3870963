#!/usr/bin/env python3
# ============================================================================
# wl_pulse.py - FAST word-line pulse of the reduced macro
# ============================================================================

import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure import wl_pulse
from measure.crossing import run, signoff_dir, signoff_vdd
from measure.wavefile import MeasureError
from model.run import environment, logical_lines, ngspice, row_column

ROOT = Path(__file__).resolve().parents[1]

# Column kept whole, so its bitlines, sense amplifier and output latch are
# the extracted ones. The others keep only the cell on WL15.
FULL_COLUMN = "XCOL0"

NAMES = {"clk": "v(clk)", "wl15": "v(xdut.wl15)", "sae": "v(xdut.sae)", "iso": "v(xdut.iso)",
         "bl0": "v(xdut.bl0)", "blb0": "v(xdut.blb0)", "sn0": "v(xdut.sn0)",
         "snb0": "v(xdut.snb0)", "q0": "v(q0)", "rd_n": "v(xdut.rd_n)", "aclk": "v(xdut.aclk)",
         "pa3_n": "v(xdut.pa3_n)", "vddp": "v(xdut.vddp)"}


def reduced_macro(netlist):
    lines = [f'.include "{ROOT / "spice" / "wires.spice"}"', row_column(netlist)]
    found = False
    for line in logical_lines((ROOT / "spice" / "westor.spice").read_text()):
        words = line.split()
        if words[:1] == [".include"]:
            continue
        if words and re.fullmatch(r"XCOL\d+", words[0]):
            if words[-1] != "column":
                raise MeasureError(f"column instance {words[0]} is not of the column")
            if words[0] == FULL_COLUMN:
                found = True
            else:
                line = line[: line.rstrip().rfind(" ")] + " row_column"
        lines.append(line)
    if not found:
        raise MeasureError(f"spice/westor.spice has no {FULL_COLUMN}")
    return "\n".join(lines) + "\n"


def deck(folder, sequence):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    (folder / "westor_reduced.spice").write_text(reduced_macro(netlist))
    lets = "\n".join(f"let {name} = {vector}" for name, vector in NAMES.items())
    return f"""Westor FAST word-line pulse, reduced macro
.include "{header}"
.include "{netlist}"
.include "{folder / "westor_reduced.spice"}"
.include "{ROOT / "bench" / "harness.spice"}"
.include "{ROOT / "bench" / "wl_pulse_stimulus.spice"}"
.option trtol=1
.control
set num_threads=1
save {' '.join(NAMES.values())}
tran 10p {sequence.stop}n 0 100p
{lets}
set wr_singlescale
set wr_vecnames
wrdata wl_pulse.txt {' '.join(NAMES)}
.endc
.end
"""


def main():
    folder, vdd = signoff_dir(), signoff_vdd()
    sequence = stimulus.wl_pulse()
    return wl_pulse.measure(ngspice(folder, "wl_pulse", deck(folder, sequence)), vdd, sequence)


if __name__ == "__main__":
    run(main)
