# ============================================================================
# yield_rule.py - FAST split yield rule of the column under mismatch
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CONFIG = "bench/column_mismatch.toml"
CORNERS = ("ss_cold", "sf_cold", "fs_cold")
SAMPLES = 30
FACTOR = 6.0
VALUES = ("one", "zero")

# PA_N low times of the nominal slice in the floor search. The coarse sweep
# brackets the failing reads and the fine one splits that bracket, because
# the split climbs from a few tens of millivolts to its full value within
# about 0.1 ns of window once the word line clears its threshold.
COARSE_PULSES_NS = [0.70, 0.60, 0.50, 0.45, 0.40, 0.35, 0.30, 0.25, 0.20, 0.15]
FINE_STEPS = 10

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_sample_(?P<sample>\d+)$")


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

def figures(log):
    # Every "name = number" line of one run, the last one under a name
    # winning, as ngspice echoes each figure once.
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def sample_runs(folder, corner):
    # run.log of each sample of one corner, by sample number
    runs = {}
    for path in Path(folder).iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if match and match.group("corner") == corner:
            runs[int(match.group("sample"))] = figures(path / "run.log")
    return runs


def need(run, name, where):
    if name not in run:
        raise RuleError(f"{where} prints no {name}")
    return run[name]


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1))


def floor(points):
    # Smallest split of the nominal slice above which every read of the
    # sweep was correct. points holds (split_mv, errors) of each window. A
    # value that never failed gives only an upper bound, which is the safe
    # side of the rule. A read taken correctly at a split of zero or less
    # is the latch's own lean, not sensing, so the floor is never below 0 mV.
    if not points:
        raise RuleError("the floor search has no read")
    failing = [split for split, errors in points if errors > 0]
    correct = sorted(split for split, errors in points if errors == 0)
    above = [split for split in correct if not failing or split > max(failing)]
    if not above:
        raise RuleError("no window of the floor search read correctly above its failures")
    return max(above[0], 0.0), bool(failing)


def judge(splits, errors, offset_sigma, floor_mv):
    mean, sigma = spread(splits)
    margin = mean - FACTOR * math.hypot(sigma, offset_sigma) - floor_mv
    return {"errors": int(sum(errors)), "mean_mv": mean, "sigma_mv": sigma,
            "offset_sigma_mv": offset_sigma, "floor_mv": floor_mv, "margin_mv": margin}


def corner_rule(column_runs, offset_runs, floor_runs, corner):
    if len(column_runs) != SAMPLES:
        raise RuleError(f"{corner}: {len(column_runs)} column samples, not {SAMPLES}")
    if len(offset_runs) != SAMPLES:
        raise RuleError(f"{corner}: {len(offset_runs)} offset samples, not {SAMPLES}")

    offsets = [need(run, "offset_mv", f"{corner} offset sample {sample}")
               for sample, run in sorted(offset_runs.items())]
    _, offset_sigma = spread(offsets)

    rows = {}
    for value in VALUES:
        splits, errors = [], []
        for sample, run in sorted(column_runs.items()):
            where = f"{corner} column sample {sample}"
            splits.append(need(run, f"split_{value}_mv", where))
            errors.append(need(run, f"read_errors_{value}", where) + need(run, "write_errors", where))
        points = [(run[f"split_{value}_mv"], run[f"read_errors_{value}"]) for _, run in floor_runs
                  if f"split_{value}_mv" in run and f"read_errors_{value}" in run]
        floor_mv, bounded = floor(points)
        row = judge(splits, errors, offset_sigma, floor_mv)
        row["floor_seen_failing"] = bounded
        row["holds"] = row["errors"] == 0 and row["margin_mv"] > 0
        rows[value] = row
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench, corners, out, jobs, extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out)] + extra
    print("+ " + " ".join(command), flush=True)
    result = subprocess.run(command)
    # A read that fails its own row still leaves its log, which the rule
    # judges. Only a run with no logs at all stops here.
    if not (Path(out) / "spec").is_dir():
        raise RuleError(f"signoff sim {bench} left no runs under {out} (exit {result.returncode})")


def floor_runs(folder, corner):
    # One run a window, in a folder that --at names after the value. The
    # shortest windows leave a runt word line and signoff fails their row,
    # but their reads still print and count like any other.
    runs = []
    for path in sorted(Path(folder).iterdir()):
        match = re.fullmatch(re.escape(corner) + r"_wl_pulse_([0-9.]+)n", path.name)
        if match:
            runs.append((float(match.group(1)), figures(path / "run.log")))
    return runs


def bracket(runs):
    # Longest window with a failing read and the shortest longer one that
    # reads both values correctly
    failing = [pulse for pulse, run in runs
               if any(run.get(f"read_errors_{value}", 0) > 0 for value in VALUES)]
    if not failing:
        return None
    longest = max(failing)
    correct = [pulse for pulse, run in runs if pulse > longest
               and all(run.get(f"read_errors_{value}") == 0 for value in VALUES)]
    if not correct:
        raise RuleError(f"no window longer than {longest:g} ns reads both values correctly")
    return longest, min(correct)


def search_floor(corner, out, jobs):
    coarse = out / "floor" / corner / "coarse"
    simulate("column", [corner], coarse, jobs,
             ["--samples", "0", "--at", "wl_pulse=" + ",".join(f"{pulse:g}n" for pulse in COARSE_PULSES_NS)])
    runs = floor_runs(coarse / "spec" / "column", corner)
    limits = bracket(runs)
    if limits:
        low, high = limits
        pulses = [round(low + (high - low) * step / FINE_STEPS, 4) for step in range(1, FINE_STEPS)]
        fine = out / "floor" / corner / "fine"
        simulate("column", [corner], fine, jobs,
                 ["--samples", "0", "--at", "wl_pulse=" + ",".join(f"{pulse:g}n" for pulse in pulses)])


def collected_floor_runs(out, corner):
    runs = []
    for stage in ("coarse", "fine"):
        folder = out / "floor" / corner / stage / "spec" / "column"
        if folder.is_dir():
            runs += floor_runs(folder, corner)
    if not runs:
        raise RuleError(f"{corner}: the floor search left no runs")
    return runs


def table(results):
    lines = ["| Corner | Read | Errors | Mean split (mV) | Split sigma (mV) | Offset sigma (mV) "
             "| Floor (mV) | Margin (mV) | Holds |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        for value in VALUES:
            row = rows[value]
            floor_text = f"{row['floor_mv']:.1f}" + ("" if row["floor_seen_failing"] else " (no failure seen)")
            lines.append(f"| {corner} | {1 if value == 'one' else 0} | {row['errors']} | {row['mean_mv']:.1f} "
                         f"| {row['sigma_mv']:.1f} | {row['offset_sigma_mv']:.2f} | {floor_text} "
                         f"| {row['margin_mv']:.1f} | {'yes' if row['holds'] else 'no'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/yield_rule")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--reuse", action="store_true", help="judge the runs already under --out")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    out = Path(arguments.out)

    if not arguments.reuse:
        simulate("column", corners, out / "column", arguments.jobs, ["--samples", str(SAMPLES)])
        simulate("sa_offset", corners, out / "offset", arguments.jobs, ["--samples", str(SAMPLES)])
        for corner in corners:
            search_floor(corner, out, arguments.jobs)

    results = {}
    try:
        for corner in corners:
            results[corner] = corner_rule(sample_runs(out / "column" / "spec" / "column", corner),
                                          sample_runs(out / "offset" / "spec" / "sa_offset", corner),
                                          collected_floor_runs(out, corner), corner)
    except (RuleError, OSError) as error:
        print(f"yield rule could not be judged: {error}")
        return 2

    text = table(results)
    (out / "yield_rule.md").write_text(text + "\n")
    print(text)
    holds = all(row["holds"] for rows in results.values() for row in rows.values())
    print(f"yield rule {'holds' if holds else 'fails'} at {', '.join(corners)}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
