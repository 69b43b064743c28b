#!/usr/bin/env python3
"""Frame counter through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "pc_frame_counter"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, environment=None):
    print("running", " ".join(map(str, command)), flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, log {log}")


def figure(text, name, source):
    matches = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.M)
    if len(matches) != 1:
        fail(f"no single '{name}' line in {source}")
    return float(matches[0])


def main():
    work = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow")).resolve()
    if work == FLOW or FLOW in work.parents:
        fail(f"the work folder {work} lies inside FLOW_HOME")
    work.mkdir(parents=True, exist_ok=True)

    # Clear the last run, because make would otherwise keep its stages after a change of the RTL
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    start = time.monotonic()

    # Run the stock flow from synthesis to the final database
    make = ["make", "-C", str(FLOW), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
            f"PROJECT_ROOT={ROOT}", "finish"]
    run(make, work / "make.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        fail(f"{odb} is missing")
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)

    # Read the routing violations from the detailed router's own metrics
    route_metrics = logs / "5_2_route.json"
    if not route_metrics.is_file():
        fail(f"{route_metrics} is missing")
    metrics = json.loads(route_metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"{key} is not in {route_metrics}")
    route_violations = int(metrics[key])
    print(f"routing violations: {route_violations}", flush=True)

    # Time the final database at one corner at a time
    slacks = {}
    antenna = None
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ, FLOW_ODB=str(odb), FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
                           FLOW_LIBERTY=str(FLOW / "platforms" / PLATFORM / "lib" / liberty),
                           FLOW_RCX_RULES=str(FLOW / "platforms" / PLATFORM / "IHP_rcx_patterns.rules"),
                           PLATFORM_DIR=str(FLOW / "platforms" / PLATFORM))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "sta_corner.tcl")], log,
            environment)
        text = log.read_text(errors="replace")
        setup = figure(text, "setup_slack", log)
        hold = figure(text, "hold_slack", log)
        antenna = int(figure(text, "antenna_nets", log))
        slacks[corner] = min(setup, hold)
        print(f"{corner}: setup slack {setup} ns, hold slack {hold} ns", flush=True)

    print(f"violations = {route_violations + antenna}")
    print(f"slack_slow_ns = {slacks['slow']}")
    print(f"slack_fast_ns = {slacks['fast']}")
    print(f"flow and timing took {time.monotonic() - start:.0f} s", flush=True)


if __name__ == "__main__":
    main()
