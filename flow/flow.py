#!/usr/bin/env python3
# ==============================================================================
# flow.py
# Conversion control through the stock OpenROAD flow
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
VARIANT  = Path("sky130hd") / "sar_control" / "base"
FOLDERS  = ("logs", "objects", "reports", "results", "home", "runtime", "activity")
CORNERS  = ("slow", "fast")

# OpenROAD takes NUM_CORES threads in every step, and make runs the steps one
# at a time, so the flow keeps to two cores beside the other benches.
THREADS = 2

# Power at the kit's typical Liberty with the random run's activity
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ACTIVITY_SCOPE  = "logic_testbench/model/control"
POWER_SCRIPT    = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope {scope} {activity}
report_activity_annotation
report_power -digits 6
"""
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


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


def logic_power(run, environment):
    """Power of the routed logic in W, and the pins that the logic bench's random run annotates."""
    activity = run / "activity" / "activity.vcd"
    result = subprocess.run([sys.executable, "-m", "fulsar.logic_bench", "--activity", str(activity)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        fail(f"the activity run failed: {(result.stdout + result.stderr).strip()}")

    liberty = Path(os.environ.get("PDK_ROOT", "")) / TYPICAL_LIBERTY
    results = run / "results" / VARIANT
    inputs = {"odb": results / "6_final.odb", "sdc": results / "6_final.sdc", "spef": results / "6_final.spef",
              "liberty": liberty, "activity": activity}
    for name, path in inputs.items():
        if not path.is_file():
            fail(f"the power report has no {name} file at {path}")
    script = run / "power.tcl"
    script.write_text(POWER_SCRIPT.format(scope=ACTIVITY_SCOPE, **inputs))

    log_path = run / "power.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode or re.search(r"(?m)^\[?ERROR", text):
        fail(f"the power report failed, see {log_path}")

    # The VCD must reach the design, or every net keeps the default activity
    annotated = re.search(r"(?m)^vcd\s+(\d+)", text)
    if not annotated or int(annotated[1]) == 0:
        fail(f"{log_path} shows no pin annotated from the activity file")
    totals = [POWER_TOTAL.match(line) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        fail(f"{log_path} holds {len(totals)} total power lines, not one")
    try:
        total = float(totals[0][4])
    except ValueError:
        fail(f"unparsed total power line in {log_path}: {totals[0][0]!r}")
    if not math.isfinite(total) or total <= 0:
        fail(f"the total power in {log_path} is {total}")
    return total, int(annotated[1])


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

    power, annotated = logic_power(run, environment)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")
    print(f"logic power at {Path(TYPICAL_LIBERTY).stem} with the routed parasitics, "
          f"{annotated} pins annotated from the logic bench's random run, the rest propagated")
    print(f"logic_power_uw = {power * 1e6:.4f}")


if __name__ == "__main__":
    main()
