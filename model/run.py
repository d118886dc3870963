#!/usr/bin/env python3
# ============================================================================
# run.py - block runs, the model in Icarus, and a macro read
# ============================================================================

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import stimulus
from measure import model_blocks
from measure.crossing import NS, report, signoff_dir, signoff_vdd
from measure.wavefile import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CONFIGURATION = ROOT / "signoff" / "westor.toml"
LIMITS = ROOT / "signoff" / "westor.limits.toml"

# Block figures that the model takes as parameters, by block run
PARAMETERS = (
    "T_CLK_RCLK", "T_RD_WL_RISE", "T_RD_WL_FALL", "T_PULSE_EFF_FAST", "T_PULSE_EFF_SAFE",
    "E_DECODE_FAST", "E_DECODE_SAFE", "E_DECODE_WRITE",
    "T_RCLK_RD", "T_TAP_FAST", "T_TAP_SAFE", "T_RD_SAE_FAST", "T_RD_SAE_SAFE",
    "E_TAP_FAST", "E_TAP_SAFE",
    "I_CELL", "C_BL", "SPLIT_CLIP", "E_COLUMN_WRITE",
    "T_RESOLVE", "SPLIT_REF", "TAU_RESOLVE", "T_OUT", "E_SENSE_LATCH", "E_Q",
    "T_WAKE",
)

# CPU seconds of each ngspice run
CPU = {}

# Leaf cells of a one-cell column, for reduced macros
ROW_COLUMN = """\
.subckt row_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_N WCLK D DB ISO SAE QRST Q BL BLB SN SNB VDDP VDD VSS
XC15 BL BLB WL15 VDD VSS bitcell
XPCH BL BLB PCH_N VDDP VDD precharge
XWD  BL BLB WCLK D DB VSS write_driver
XSA  BL BLB ISO SAE SN SNB VDDP VDD VSS sense_amp
XOL  SN SNB SAE QRST Q VDDP VDD VSS output_latch
"""

# Lines of the column whose extracted wire is lumped onto a block's load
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


def macro_netlist():
    # The macro without its own includes, so the column comes from the cell
    # netlist (extracted).
    lines = [f'.include "{ROOT / "spice" / "wires.spice"}"']
    for line in logical_lines((ROOT / "spice" / "westor.spice").read_text()):
        if line.split()[:1] != [".include"]:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck(title, body):
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n"


def control(names, save, table, stop):
    # wrdata writes the named vectors under plain names.
    lets = "\n".join(f"let {name} = {vector}" for name, vector in names.items())
    return f""".control
set num_threads=1
save {' '.join(save)}
tran 10p {stop}n 0 100p
{lets}
set wr_singlescale
set wr_vecnames
wrdata {table} {' '.join(names)}
.endc"""


def loads(lines):
    # Line capacitance of one column, for the block decks
    names = ("wl", "pch", "wclk", "iso", "sae", "qrst", "sn", "snb", "q")
    nets = ("WL15", "PCH_N", "WCLK", "ISO", "SAE", "QRST", "SN", "SNB", "Q")
    return ".param " + " ".join(f"c_{name}={lines[net]:.5g}" for name, net in zip(names, nets))


def pwl(name, nodes, time, values, shifts):
    # One source that repeats a recorded cycle at each shift, in ns.
    points, last = [], -1.0
    for shift in shifts:
        for moment, value in zip(time + shift * NS, values):
            if moment > last + 1e-15:
                points.append(f"{moment:.6e} {value:.6g}")
                last = moment
    lines = [f"{name} {nodes} pwl(0 {values[0]:.6g}"]
    lines += [f"+ {' '.join(points[start:start + 4])}" for start in range(0, len(points), 4)]
    return "\n".join(lines) + ")"


def block(name, title, lines, *extra):
    body = [f'.include "{ROOT / "spice" / "wires.spice"}"', loads(lines), *extra,
            f'.include "{ROOT / "bench" / f"{name}.spice"}"']
    return deck(f"Westor model bench, {title}", "\n".join(body))


def bitline_source(cycle, splits, vdd):
    # BLB falls over the word-line pulse of the tap run and is restored once
    # ISO has reopened.
    points = [f"{model_blocks.RAMP:.4f}n {vdd:.5g}"]
    for begin, split in zip(model_blocks.SENSE_READS, splits):
        for moment, level in ((cycle["hold"], vdd), (cycle["release"], vdd - split),
                              (cycle["reopen"], vdd - split), (cycle["reopen"] + 0.1, vdd)):
            points.append(f"{begin + moment:.4f}n {level:.5g}")
    return "vblb blb_src 0 pwl(0 0 " + " ".join(points) + ")"


def column_deck():
    return deck("Westor model bench, column block run", f'.include "{ROOT / "bench" / "model_column.spice"}"')


def macro_deck(folder, sequence):
    (folder / "westor_macro.spice").write_text(macro_netlist())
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    failures = [line for line in log.read_text(errors="replace").splitlines()
                if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or failures:
        raise MeasureError(f"ngspice failed in {name}: "
                           f"{failures[0] if failures else f'exit code {done.returncode}'}; see {log}")
    return read(folder / (table or f"{name}.txt"))


def parameter_file(parameters, instance="dut"):
    width = max(map(len, parameters))
    lines = ["// model_parameters.svh - generated by model/run.py for one corner, never edited"]
    lines += [f"defparam {instance}.{name:<{width}} = {value:.6g};" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def icarus(folder, parameters, model=MODEL / "westor.sv"):
    (folder / "model_parameters.svh").write_text(parameter_file(parameters))
    image = folder / "model_bench.vvp"
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                               str(model), str(MODEL / "model_bench.sv")],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise MeasureError(f"iverilog failed: {compile_.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed: {done.stderr.strip()[:300]}")
    return parse_model(done.stdout)


MODEL_FIGURES = ("access_ns", "split_mv", "sae_ns", "resolve_ns", "read_energy_pj", "write_energy_pj", "safe_access_ns",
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
# Quoted figures
# ----------------------------------------------------------------------------

def row_limit(path, name):
    # The max of one [[spec]] row of a sign-off configuration
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path} can't be read: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise MeasureError(f"{path} holds no single row {name} with a max")
    return float(found[0]["max"])


def quoted():
    return {
        "OFFSET_SIGMA": row_limit(LIMITS, "sa_offset_sigma") * 1e-3,
        "T_SETUP": row_limit(CONFIGURATION, "setup_applied"),
        "T_HOLD": row_limit(CONFIGURATION, "hold_applied"),
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder, vdd = signoff_dir(), signoff_vdd()
    lines = line_capacitance(environment("SIGNOFF_NETLIST"))

    # column, then the tap chain, whose RD_N, ISO and SAE drive the decode
    # and sense runs
    column, curve = model_blocks.column(ngspice(folder, "model_column", column_deck()))
    tap, cycles = model_blocks.tap(ngspice(folder, "model_tap", block("model_tap", "tap chain", lines)))

    fast, safe = cycles["FAST"], cycles["SAFE"]
    sources = pwl("vrd", "rd_n 0", np.concatenate((fast["time"], safe["time"] + model_blocks.PERIOD * NS)),
                  np.concatenate((fast["rd_n"], safe["rd_n"])), [model_blocks.DECODE_FAST])
    decode = model_blocks.decode(ngspice(folder, "model_decode", block("model_decode", "clock and decode",
                                                                       lines, sources)), vdd, curve)

    # The large split is the FAST split that the model will form, so that the
    # latch is timed at the model's own operating point.
    swing = column["I_CELL"] / column["C_BL"] * decode["T_PULSE_EFF_FAST"]
    large = min(swing, column["SPLIT_CLIP"])
    sources = [pwl(f"v{name}", f"{name} 0", fast["time"], fast[name], model_blocks.SENSE_READS)
               for name in ("iso", "sae")]
    sources.append(bitline_source(fast, (large, large, large / 2), vdd))
    sense = model_blocks.sense(ngspice(folder, "model_sense", block("model_sense", "sense amplifier",
                                                                    lines, *sources)))

    power = model_blocks.power(ngspice(folder, "model_power", block("model_power", "power-down", lines)),
                               vdd, model_blocks.POWER_RELEASE)

    blocks = column | tap | decode | sense | power
    try:
        parameters = {"VDD": vdd} | quoted() | {name: blocks[name] for name in PARAMETERS}
    except KeyError as error:
        raise MeasureError(f"no block run gave the parameter {error}") from None

    # model, then transistors
    model = icarus(folder, parameters)
    sequence = stimulus.model_read()
    macro = model_blocks.macro(ngspice(folder, "model_read", macro_deck(folder, sequence)), vdd, sequence)

    figures = {f"param_{name.lower()}": value for name, value in blocks.items()}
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
        "transistor_bitline_split_mv": macro["bitline_split_mv"],
        "transistor_sense_split_mv": macro["sense_split_mv"],
        "model_clk_sae_ns": model["sae_ns"],
        "transistor_clk_sae_ns": macro["clk_sae_ns"],
        "model_sae_sense_ns": model["resolve_ns"],
        "transistor_sae_sense_ns": macro["sae_sense_ns"],
        "model_sense_q_ns": parameters["T_OUT"],
        "transistor_sense_q_ns": macro["sense_q_ns"],
        "access_error_pct": 100 * abs(model["access_ns"] - macro["access_ns"]) / macro["access_ns"],
        "access_error_signed_pct": 100 * (model["access_ns"] - macro["access_ns"]) / macro["access_ns"],
        "split_error_signed_mv": model["split_mv"] - macro["split_mv"],
        "read_energy_error_signed_pct": 100 * (model["read_energy_pj"] - macro["energy_pj"]) / macro["energy_pj"],
    }
    figures |= {f"cpu_s_{name}": seconds for name, seconds in CPU.items()}
    figures["cpu_minutes"] = sum(CPU.values()) / 60
    return figures


if __name__ == "__main__":
    try:
        report(main())
    except MeasureError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
