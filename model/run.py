#!/usr/bin/env python3
# ============================================================================
# run.py - block runs, the model in Icarus, and a macro read
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure import model_blocks
from measure.crossing import report, signoff_dir, signoff_vdd
from measure.wavefile import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"

# Leaf cells of the one-cell column that loads the periphery run
ROW_COLUMN = """\
.subckt row_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK D DB ISO SAE QRST Q BL BLB SN SNB VDDP VDD VSS
XC15 BL BLB WL15 VDD VSS bitcell
XPCH BL BLB PCH_N VDDP VDD precharge
XWD  BL BLB WCLK D DB VSS write_driver
XSA  BL BLB ISO SAE SN SNB VDDP VDD VSS sense_amp
XOL  SN SNB SAE QRST Q VDDP VDD VSS output_latch
"""

# Lines of the column whose extracted wire is lumped onto the one-cell column
LINES = ("WL15", "PCH_N", "WCLK", "ISO", "SAE", "QRST", "Q", "SN", "SNB", "D", "DB")

MACRO_SAVE = (["v(clk)", "v(vdd_m)", "vidd#branch"] + [f"v(q{bit})" for bit in range(16)]
              + [f"v(xdut.{net}{bit})" for bit in range(16) for net in ("bl", "blb", "sn", "snb")]
              + ["v(xdut.sae)", "v(xdut.iso)", "v(xdut.pch_n)"])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise MeasureError(f"{name} names no file: {value}")
    return path


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    return text.replace("\n+", " ").split("\n")


def line_capacitance(netlist):
    # Every capacitor of the extracted column that touches a line, counted
    # to ground, in farads.
    text = netlist.read_text(errors="replace")
    match = re.search(r"(?ms)^\.subckt column .*?^\.ends", text)
    if not match:
        raise MeasureError(f"{netlist} holds no column subcircuit")
    total = dict.fromkeys(LINES, 0.0)
    for line in logical_lines(match[0]):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"capacitor {words[0]} of the column has no plain value") from None
            for node in words[1:3]:
                if node in total:
                    total[node] += value
    if not total["SAE"] > 0:
        raise MeasureError("the column netlist has no capacitance on SAE, so it is not an extraction")
    return total


def row_column(netlist):
    loads = [f"CW{name} {name} VSS {value:.5g}" for name, value in line_capacitance(netlist).items()]
    return ROW_COLUMN + "\n".join(loads) + "\n.ends row_column\n"


def macro_netlist(row_columns):
    # The macro without its own includes. The column comes from the cell
    # netlist (extracted), or is the one-cell column with its supply measured.
    lines = [f'.include "{ROOT / "spice" / "wires.spice"}"']
    if row_columns:
        lines.append(row_column(environment("SIGNOFF_NETLIST")))
    for line in logical_lines((ROOT / "spice" / "westor.spice").read_text()):
        words = line.split()
        if words[:1] == [".include"]:
            continue
        if row_columns and words and re.fullmatch(r"XCOL\d+", words[0]):
            if words[-1] != "column":
                raise MeasureError(f"column instance {words[0]} is not of the column")
            line = re.sub(r"\bvddp\b", "vddp_columns", line)
            line = line[: line.rstrip().rfind(" ")] + " row_column"
        if row_columns and words[:1] == [".ends"]:
            lines.append("VCOLUMNS vddp vddp_columns 0")
        lines.append(line)
    if row_columns and "VCOLUMNS vddp vddp_columns 0" not in lines:
        raise MeasureError("spice/westor.spice has no .ends for the macro")
    return "\n".join(lines) + "\n"


def deck(title, body):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n"


def control(names, save, table, stop):
    # wrdata writes the named vectors under plain names.
    lets = "\n".join(f"let {name} = {vector}" for name, vector in names.items())
    return f""".control
save {' '.join(save)}
tran 10p {stop}n 0 100p
{lets}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(names)}
.endc"""


def column_deck(timed=None):
    body = f'.include "{ROOT / "bench" / "model_column.spice"}"'
    if timed:
        body += "\n.param pulse_a={:.4g}n pulse_b={:.4g}n".format(*timed)
    return deck("Westor model bench, column block run", body)


def periphery_deck(folder, sequence):
    (folder / "westor_row.spice").write_text(macro_netlist(row_columns=True))
    names = {"clk": "v(clk)", "vdd": "v(vdd_m)", "idd": "i(vidd)", "vddp": "v(xdut.vddp)",
             "i_columns": "i(v.xdut.vcolumns)", "wl15": "v(xdut.wl15)", "sae": "v(xdut.sae)",
             "pd": "v(pd)", "qrst": "v(xdut.qrst)", "sn0": "v(xdut.sn0)", "snb0": "v(xdut.snb0)",
             "q0": "v(q0)"}
    save = ["v(clk)", "v(vdd_m)", "vidd#branch", "v(xdut.vddp)", "v.xdut.vcolumns#branch",
            "v(xdut.wl15)", "v(xdut.sae)", "v(pd)", "v(xdut.qrst)", "v(xdut.sn0)", "v(xdut.snb0)",
            "v(q0)"]
    body = "\n".join([
        f'.include "{folder / "westor_row.spice"}"',
        f'.include "{ROOT / "bench" / "harness.spice"}"',
        f'.include "{ROOT / "bench" / "model_periphery_stimulus.spice"}"',
        ".option trtol=1",
        control(names, save, "model_periphery.txt", sequence.stop)])
    return deck("Westor model bench, periphery with one-cell columns", body)


def macro_deck(folder, sequence):
    (folder / "westor_macro.spice").write_text(macro_netlist(row_columns=False))
    names = {"clk": "v(clk)", "vdd": "v(vdd_m)", "idd": "i(vidd)"}
    names |= {f"q{bit}": f"v(q{bit})" for bit in range(16)}
    names |= {f"{net}{bit}": f"v(xdut.{net}{bit})" for bit in range(16) for net in ("bl", "blb", "sn", "snb")}
    names |= {"sae": "v(xdut.sae)", "iso": "v(xdut.iso)", "pch_n": "v(xdut.pch_n)"}
    body = "\n".join([
        f'.include "{folder / "westor_macro.spice"}"',
        f'.include "{ROOT / "bench" / "harness.spice"}"',
        f'.include "{ROOT / "bench" / "model_read_stimulus.spice"}"',
        ".param mode=1",
        ".option trtol=1",
        control(names, MACRO_SAVE, "model_read.txt", sequence.stop)])
    return deck("Westor model bench, short FAST read of the macro", body)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(folder, name, text, table=None):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or failures:
        raise MeasureError(f"ngspice failed in {name}: "
                           f"{failures[0] if failures else f'exit code {done.returncode}'}; see {log}")
    return read(folder / (table or f"{name}.txt"))


def parameter_file(parameters):
    width = max(map(len, parameters))
    lines = ["// model_parameters.svh - generated by model/run.py for one corner, never edited"]
    lines += [f"defparam dut.{name:<{width}} = {value:.6g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def icarus(folder, parameters):
    (folder / "model_parameters.svh").write_text(parameter_file(parameters))
    image = folder / "model_bench.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                               str(MODEL / "westor.sv"), str(MODEL / "model_bench.sv")],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed: {done.stderr.strip()[:300]}")
    return parse_model(done.stdout)


MODEL_FIGURES = ("access_ns", "split_mv", "read_energy_pj", "write_energy_pj", "safe_access_ns",
                 "safe_split_mv", "safe_read_energy_pj", "errors")


def parse_model(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"the model printed {line.strip()!r}") from None
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    if found["errors"] != 0:
        raise MeasureError(f"the model bench counted {found['errors']:.0f} errors")
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder, vdd = signoff_dir(), signoff_vdd()

    # block runs
    timed = model_blocks.pulses(ngspice(folder, "model_slope", column_deck(), "model_column.txt"))
    column, curve = model_blocks.column(ngspice(folder, "model_column", column_deck(timed)))
    sequence = stimulus.model_periphery()
    periphery = model_blocks.periphery(ngspice(folder, "model_periphery", periphery_deck(folder, sequence)),
                                       vdd, sequence, curve)
    parameters = {"VDD": vdd} | {name: value for name, value in periphery.items()
                                 if not name.startswith("T_CLK_TAP")} | column

    # model, then transistors
    model = icarus(folder, parameters)
    sequence = stimulus.model_read()
    macro = model_blocks.macro(ngspice(folder, "model_read", macro_deck(folder, sequence)), vdd, sequence)

    figures = {f"param_{name.lower()}": value for name, value in {**periphery, **column}.items()}
    figures |= {"column_pulse_a_ns": timed[0], "column_pulse_b_ns": timed[1]}
    figures |= {
        "model_access_ns": model["access_ns"],
        "model_split_mv": model["split_mv"],
        "model_read_energy_pj": model["read_energy_pj"],
        "model_write_energy_pj": model["write_energy_pj"],
        "model_safe_access_ns": model["safe_access_ns"],
        "model_safe_split_mv": model["safe_split_mv"],
        "transistor_access_ns": macro["access_ns"],
        "transistor_split_mv": macro["split_mv"],
        "transistor_read_energy_pj": macro["energy_pj"],
        "access_error_pct": 100 * abs(model["access_ns"] - macro["access_ns"]) / macro["access_ns"],
        "read_energy_error_pct": 100 * abs(model["read_energy_pj"] - macro["energy_pj"]) / macro["energy_pj"],
    }
    return figures


if __name__ == "__main__":
    try:
        report(main())
    except MeasureError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
