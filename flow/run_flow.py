#!/usr/bin/env python3

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_sar"
THREADS = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def count(metrics, key):
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metric {key} is {value!r}, not a count")
    return value


def route_violations(text):
    """Detailed-route DRC errors plus antenna violations from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")

    # the flow stops with an error on an unrouted net, so only these two are counted
    return (count(metrics, "detailedroute__route__drc_errors")
            + count(metrics, "detailedroute__antenna__violating__nets"))


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"timing report has two '{name}' sections")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing report."""
    found = sections(text)
    for name in ("annotation", "check_setup", "slack"):
        if name not in found:
            raise FlowError(f"timing report has no '{name}' section")

    # parasitics
    drivers = None
    partial = None
    unannotated = []
    for line in found["annotation"]:
        match = re.fullmatch(r"Found (\d+) (partially )?unannotated drivers\.", line.strip())
        if match:
            if match.group(2):
                partial = int(match.group(1))
            else:
                drivers = int(match.group(1))
        elif line.strip():
            unannotated.append(line.strip())
    if drivers is None or partial is None:
        raise FlowError("timing report does not say how many drivers lack parasitics")
    if drivers != len(unannotated):
        raise FlowError(f"timing report counts {drivers} unannotated drivers and lists {len(unannotated)}")
    if partial:
        raise FlowError(f"{partial} drivers are partly without parasitics")

    # the clock tree's dummy loads drive no wire, so they have no parasitics to annotate
    wired = [pin for pin in unannotated if not pin.startswith("clkload")]
    if wired:
        raise FlowError("drivers without parasitics: " + " ".join(wired))

    problems = [line.strip() for line in found["check_setup"] if line.strip()]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))

    slacks = {}
    for line in found["slack"]:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unread line in the slack section: {line.strip()}")
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"timing report gives the worst {side} slack twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack is {value}, not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"worst {side} slack is {value}: no path was timed")
        slacks[side] = slack
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"timing report has no worst {side} slack")
    return slacks["max"], slacks["min"]


def worst(values):
    """The least of each figure over the corners."""
    if not values:
        raise FlowError("no corner was timed")
    least = {}
    for figures in values.values():
        for name, value in figures.items():
            least[name] = min(value, least.get(name, value))
    return least


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # tools and kit
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no Makefile")
    liberty_dir = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for name in LIBERTY.values():
        if not (liberty_dir / name).is_file():
            raise FlowError(f"{liberty_dir / name} is missing")

    # results of an earlier run are removed, so that every figure comes from this one
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    for corner in LIBERTY:
        (work / f"sta_{corner}.rpt").unlink(missing_ok=True)

    # stock flow
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work / "flow.log")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    print(f"violations = {route_violations(read(logs / '5_2_route.json'))}", flush=True)

    # timing, one corner a session
    values = {}
    for corner, name in LIBERTY.items():
        report = work / f"sta_{corner}.rpt"
        environment = dict(os.environ, STA_LIBERTY=str(liberty_dir / name), STA_RESULTS=str(results),
                           STA_REPORT=str(report), TRIM_SAR_SDC=str(FLOW / "trim_sar.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "sta.tcl")],
            work / f"sta_{corner}.log", environment)
        setup, hold = worst_slacks(read(report))
        values[corner] = {"setup_slack_ns": setup, "hold_slack_ns": hold}
        print(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns", flush=True)

    least = worst(values)
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {least[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
