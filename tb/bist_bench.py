#!/usr/bin/env python3
# ============================================================================
# bist_bench.py - self-test bench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL   = ["rtl/westor_bist.sv"]
MODEL = ["model/westor.sv"]

# Each run: testbench, its sources and the counts that it prints
RUNS = [
    ("westor_bist_tb",       RTL + MODEL + ["tb/westor_bist_tb.sv"], ["failures"]),
    ("westor_bist_reset_tb", RTL + ["tb/westor_bist_reset_tb.sv"],   ["unknown_outputs", "restart_failures"]),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    """Return the one count that a log prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{name}: expected one line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name}: '{values[0]}' is not a count")
    return int(values[0])


def simulate(top, sources, work):
    for source in sources:
        if not (ROOT / source).is_file():
            raise BenchError(f"{source} is missing")

    image = work / f"{top}.vvp"
    log = work / f"{top}.log"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", top, "-o", str(image)]
        + [str(ROOT / s) for s in sources],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise BenchError(f"iverilog failed on {top}, see {log}")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    log.write_text(compile_run.stderr + sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise BenchError(f"vvp failed on {top}, see {log}")
    return sim_run.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist"))
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    for top, sources, names in RUNS:
        try:
            text = simulate(top, sources, work)
            values = {name: read_count(text, name) for name in names}
        except (BenchError, OSError, subprocess.SubprocessError) as error:
            print(f"bist: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in values.items():
            print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
