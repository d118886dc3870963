#!/usr/bin/env python3
# ============================================================================
# bist_flow.py - self-test through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SLOW_VIEWS = ["ss_n40C_1v60", "ss_100C_1v60"]
FAST_VIEWS = ["ff_n40C_1v95", "ff_100C_1v95"]

# Beyond this the timer found no constrained path
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def router_violations(metrics_path):
    """Return the detailed router's final violation count from its metrics."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"router metrics unreadable: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"router metrics hold no violation count: {value!r}")
    return value


def log_value(text, name):
    """Return the text after name on the one line of a log that starts with it."""
    values = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name}: expected one line, found {len(values)}")
    return values[0]


def read_antennas(text):
    """Return the count of nets that break the antenna rule from antenna.tcl."""
    value = log_value(text, "antenna_violations")
    if not re.fullmatch(r"\d+", value):
        raise FlowError(f"antenna_violations: '{value}' is not a count")
    return int(value)


def read_slacks(text):
    """Return (setup, hold) in ns from one run of sta.tcl."""
    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = log_value(text, name)
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name}: '{value}' is not a number")
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise FlowError(f"{name}: {value} means no path was timed")
        slacks.append(slack)
    return tuple(slacks)


def worst(slacks, views, check):
    """Smallest slack of one check (0 setup, 1 hold) over some views."""
    missing = [view for view in views if view not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return min(slacks[view][check] for view in views)


def corner_slacks(slacks):
    """Setup and hold, each the worst over the slow and the fast views."""
    views = SLOW_VIEWS + FAST_VIEWS
    return worst(slacks, views, 0), worst(slacks, views, 1)


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bist_flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results/sky130hd/westor_bist/base"

    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

        # Stock flow
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        cores = len(os.sched_getaffinity(0))
        run(["make", "-f", str(flow_home / "Makefile"),
             f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}"],
            work / "flow.log", cwd=work)

        violations = router_violations(work / "logs/sky130hd/westor_bist/base/5_2_route.json")

        # Antenna rule on the final layout
        log = work / "antenna.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/antenna.tcl")], log,
            env=dict(os.environ, BIST_ODB=str(results / "6_final.odb"),
                     BIST_ANTENNA_REPORT=str(work / "antenna.rpt")))
        antennas = read_antennas(log.read_text())

        # One view a session
        slacks = {}
        for view in SLOW_VIEWS + FAST_VIEWS:
            environment = dict(os.environ,
                               BIST_VIEW=view,
                               BIST_LIB=str(library / f"sky130_fd_sc_hd__{view}.lib"),
                               BIST_ODB=str(results / "6_final.odb"),
                               BIST_SPEF=str(results / "6_final.spef"),
                               BIST_SDC=str(ROOT / "flow/westor_bist.sdc"))
            log = work / f"sta_{view}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")],
                log, env=environment)
            slacks[view] = read_slacks(log.read_text())

        setup, hold = corner_slacks(slacks)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1

    print(f"router_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    for view in SLOW_VIEWS + FAST_VIEWS:
        print(f"setup_slack_{view}_ns = {slacks[view][0]:.3f}")
        print(f"hold_slack_{view}_ns = {slacks[view][1]:.3f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
