#!/usr/bin/env python3
"""Seavane encoder through the stock flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CONFIG = os.path.join(HERE, "config.mk")
SDC = os.path.join(HERE, "seavane_enc.sdc")
TIMING = os.path.join(HERE, "timing.tcl")

CORNERS = ["slow", "fast"]

# Each slice output makes one transition over the 69 samples of the ramp
RAMP_ACTIVITY = 1 / 69

# Die-level density rules of the DRC deck. They hold for the finished chip, whose fill
# covers a 95 um block, and the block alone fails them whatever it contains.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

ROUTE_COUNT = re.compile(r"DRT-0199\]\s+Number of violations\s*=\s*(\d+)")
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ ")
POWER_TOTAL = re.compile(r"^Total(\s+\S+){4}")


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or garbled."""


def route_violations(text):
    """Violations left by the detailed router: its last count."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("the route log has no DRT-0199 count of violations")
    return int(counts[-1])


def drc_items(path):
    """Items of the flow's KLayout DRC report, as (counted, density)."""
    if not os.path.exists(path):
        raise FlowError(f"{path}: no DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as problem:
        raise FlowError(f"{path}: {problem}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path}: not a KLayout report database")

    counted = density = 0
    for item in root.find("items").iter("item"):
        category = item.findtext("category", "").strip().strip("'")
        if category in DENSITY_RULES:
            density += 1
        else:
            counted += 1
    return counted, density


def timing_figures(text):
    """Worst setup and hold slack (ns) and total power (uW) of one corner's session."""
    warnings = [line for line in text.splitlines() if SETUP_WARNING.match(line)]
    if warnings:
        raise FlowError("the constraints leave paths unchecked: " + "; ".join(warnings))

    slacks = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise FlowError(f"{kind} slack {value!r} is not a number")
        slacks[kind] = min(number, slacks.get(kind, number))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowError(f"the timing session printed no {kind} slack")

    totals = [line.split() for line in text.splitlines() if POWER_TOTAL.match(line)]
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} Total rows, expected one")
    try:
        power = float(totals[0][4]) * 1e6
    except ValueError:
        raise FlowError(f"the power total {totals[0][4]!r} is not a number") from None
    return slacks["setup"], slacks["hold"], power


def run(command, log, environment=None):
    """Run a command into a log, failing on a non-zero exit."""
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n{''.join(tail)}")


def make_variables(flow_home, work, names):
    """Values of the flow's own variables for this design."""
    output = subprocess.run(["make", "--no-print-directory", "-C", flow_home,
                             f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
                            + [f"print-{name}" for name in names],
                            capture_output=True, text=True)
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if output.returncode != 0 or missing:
        raise FlowError(f"the flow does not give {', '.join(missing) or 'its variables'}")
    return values


def flow(directory):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the flow's folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Start from an empty work folder, so that no earlier result is reused
    work = os.path.join(os.path.abspath(directory), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    variables = make_variables(flow_home, work, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR",
                                                 "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = variables["RESULTS_DIR"][0]
    logs = variables["LOG_DIR"][0]
    reports = variables["REPORTS_DIR"][0]

    # Synthesise, place, route and check the layout
    print("running the flow", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish", "drc"], os.path.join(directory, "flow.log"))

    route_log = os.path.join(logs, "5_2_route.log")
    if not os.path.exists(route_log):
        raise FlowError(f"{route_log}: no route log")
    with open(route_log) as handle:
        routing = route_violations(handle.read())
    drc, density = drc_items(os.path.join(reports, "6_drc.lyrdb"))
    print(f"route_violations = {routing}")
    print(f"drc_violations = {drc}")
    print(f"drc_density_items = {density}")
    print(f"violations = {routing + drc}", flush=True)

    # Time each corner in a session of its own
    for corner in CORNERS:
        print(f"timing the {corner} corner", flush=True)
        environment = dict(os.environ,
                           ENCODER_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                           ENCODER_ODB=os.path.join(results, "6_final.odb"),
                           ENCODER_SPEF=os.path.join(results, "6_final.spef"),
                           ENCODER_SDC=SDC,
                           ENCODER_ACTIVITY=f"{RAMP_ACTIVITY:.5f}")
        log = os.path.join(directory, f"timing_{corner}.log")
        run(["openroad", "-no_init", "-no_splash", "-exit", TIMING], log, environment)
        with open(log) as handle:
            setup, hold, power = timing_figures(handle.read())
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"power_{corner}_uw = {power:.2f}", flush=True)


def main():
    directory = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "encoder_flow")
    os.makedirs(directory, exist_ok=True)
    try:
        flow(directory)
    except (FlowError, OSError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
