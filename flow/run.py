#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pa_ctrl.sdc"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
FLOW_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# PARSING
def figures(text, names):
    """The value of each 'name = number' line named; each must appear exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{name}: {len(lines)} lines in the report, one expected")
        value = lines[0].strip()
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{name}: '{value}' is not a number")
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name}: {value} is no timed figure (an unconstrained path reads as infinite)")
        found[name] = number
    return found


def make_variables(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if not match or not match.group(1).strip():
            raise FlowError(f"the flow does not define {name}")
        found[name] = match.group(1).strip()
    return found


def route_drc(log_text, report_text):
    """Violations left by the detailed router: its last count in the log, checked against its report."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    return max(int(counts[-1]), listed)


def worst_slack(slacks):
    if not slacks:
        raise FlowError("no slack to judge")
    return min(slacks.values())


# STEPS
def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    orfs = work / "orfs"
    timing = work / "timing"

    # A fresh tree every run, so that no figure comes from an older layout.
    shutil.rmtree(orfs, ignore_errors=True)
    shutil.rmtree(timing, ignore_errors=True)
    orfs.mkdir(parents=True)
    timing.mkdir(parents=True)

    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", "NUM_CORES=2"]

    # FLOW
    run(make + ["finish"], work / "flow.log", cwd=orfs)
    listing = run(make + [f"print-{name}" for name in FLOW_VARIABLES], work / "variables.log", cwd=orfs)
    paths = make_variables(listing, FLOW_VARIABLES)
    results = Path(paths["RESULTS_DIR"])
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    drc = route_drc(read(Path(paths["LOG_DIR"]) / "5_2_route.log"),
                    read(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"))

    # TIMING, ONE CORNER A SESSION
    slacks = {}
    layout = []
    for corner in CORNERS:
        env = dict(os.environ,
                   TIMING_CORNER=corner,
                   TIMING_LIBS=paths[f"{corner.upper()}_LIB_FILES"],
                   TIMING_ODB=str(odb),
                   TIMING_RCX=paths["RCX_RULES"],
                   TIMING_SPEF=str(timing / f"{corner}.spef"),
                   TIMING_SDC=str(SDC))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_TCL)],
                   timing / f"{corner}.log", cwd=timing, env=env)
        if re.search(r"^\[ERROR", text, re.MULTILINE):
            raise FlowError(f"OpenROAD reported an error, see {timing / corner}.log")
        values = figures(text, [f"setup_{corner}_ns", f"hold_{corner}_ns",
                                "constraint_issues", "antenna", "unrouted", "cells"])
        if values["constraint_issues"] > 0:
            raise FlowError(f"check_setup found {values['constraint_issues']:.0f} problems at {corner}, "
                            f"see {timing / corner}.log")
        slacks[f"setup_{corner}_ns"] = values[f"setup_{corner}_ns"]
        slacks[f"hold_{corner}_ns"] = values[f"hold_{corner}_ns"]
        layout.append(values)

    antenna = int(max(values["antenna"] for values in layout))
    unrouted = int(max(values["unrouted"] for values in layout))

    # FIGURES
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"drc = {drc}")
    print(f"antenna = {antenna}")
    print(f"unrouted = {unrouted}")
    print(f"cells = {int(layout[0]['cells'])}")
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"slack_ns = {worst_slack(slacks):.4f}")
    print(f"violations = {drc + antenna + unrouted}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
