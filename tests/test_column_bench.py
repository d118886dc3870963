# ============================================================================
# test_column_bench.py - row drivers and row cells of the column bench
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def devices(text, subckt=None):
    # (kind, W, L) of every MOSFET, in the named subcircuit or at the top of
    # an xschem leaf netlist
    if subckt:
        match = re.search(rf"(?ms)^\.subckt {subckt} .*?^\.ends", text)
        if not match:
            raise ValueError(f"no subcircuit {subckt}")
        text = match[0]
    else:
        text = text.split("\n.subckt", 1)[0]
    found = []
    for line in text.replace("\n+", " ").splitlines():
        kind = re.search(r"sky130_fd_pr__([np])fet_01v8", line)
        if not line[:1].lower() == "x" or not kind:
            continue
        width = re.search(r"\bw=([\d.]+)", line, re.I)
        length = re.search(r"\bl=([\d.]+)", line, re.I)
        if not width or not length:
            raise ValueError(f"no plain W and L in {line[:40]}")
        found.append((kind[1], float(width[1]), float(length[1])))
    if not found:
        raise ValueError("no devices")
    return sorted(found)


@pytest.mark.parametrize("leaf, copy", [("wordline_driver", "row_driver"), ("bitcell", "row_cell")])
def test_bench_copy_matches_leaf(leaf, copy):
    bench = (ROOT / "bench" / "column.sp").read_text()
    netlist = (ROOT / "build" / "xschem" / f"{leaf}.spice").read_text()
    # the NOR of wordline_driver sits in its nor2 gate
    if leaf == "wordline_driver":
        sizes = re.search(r"^XW PA_N PB_N WL VDDP VDD VSS nor2 wn=(\S+) wp=(\S+)$", netlist, re.M)
        assert sizes
        netlist = netlist.replace("W=wn", f"W={sizes[1]}").replace("W=wp", f"W={sizes[2]}")
        assert devices(bench, copy) == devices(netlist, "nor2")
    else:
        assert devices(bench, copy) == devices(netlist)


def test_changed_width_is_caught():
    bench = (ROOT / "bench" / "column.sp").read_text()
    netlist = (ROOT / "build" / "xschem" / "bitcell.spice").read_text()
    assert devices(bench, "row_cell") != devices(netlist.replace("W=0.84", "W=0.42", 1))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        devices((ROOT / "bench" / "column.sp").read_text(), "no_such_cell")
