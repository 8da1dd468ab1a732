#!/usr/bin/env python3
# ==============================================================================
# flow.py
# Conversion control through the stock OpenROAD flow
# ==============================================================================

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
VARIANT  = Path("sky130hd") / "sar_control" / "base"
FOLDERS  = ("logs", "objects", "reports", "results", "home", "runtime")
CORNERS  = ("slow", "fast")

# OpenROAD takes NUM_CORES threads in every step, and make runs the steps one
# at a time, so the flow keeps to two cores beside the other benches.
THREADS = 2


def fail(message):
    sys.exit(f"flow.py: {message}")


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"can't read {path}: {error}")
    if not isinstance(metrics, dict):
        fail(f"{path} holds no metrics table")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        fail(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    # OpenSTA reports 1e30 for a check with no path
    if not math.isfinite(value) or abs(value) >= 1e29:
        fail(f"{key} in {path} is {value}, so nothing was timed")
    return value


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        fail("FLOW_HOME does not point to OpenROAD-flow-scripts")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()

    # Fresh run folder
    run.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS:
        shutil.rmtree(run / name, ignore_errors=True)
    (run / "home").mkdir()
    (run / "runtime").mkdir(mode=0o700)

    # Synthesis to the final report
    # KLayout and Qt keep their settings under HOME and XDG_RUNTIME_DIR, so
    # both point into the run folder, and make runs there.
    environment = dict(os.environ, HOME=str(run / "home"), XDG_RUNTIME_DIR=str(run / "runtime"))
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}",
               f"NUM_CORES={THREADS}", "finish"]
    log_path = run / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        fail(f"make finish exited with {result.returncode}, see {log_path}")

    # Both corners timed
    logs = run / "logs" / VARIANT
    report_log = logs / "6_report.log"
    try:
        report_text = report_log.read_text()
    except OSError as error:
        fail(f"can't read {report_log}: {error}")
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in report_text:
            fail(f"{report_log} reads no Liberty for the {corner} corner")

    # Figures
    final_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    final = read_metrics(final_path)
    route = read_metrics(route_path)
    setup = number(final, "finish__timing__setup__ws", final_path)
    hold = number(final, "finish__timing__hold__ws", final_path)
    violations = number(route, "detailedroute__route__drc_errors", route_path)
    if violations < 0 or violations != int(violations):
        fail(f"detailedroute__route__drc_errors in {route_path} is not a count: {violations}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    main()
