#!/usr/bin/env python3
# ==============================================================================
# run.py -- sar_logic through the stock ORFS flow
# ==============================================================================

import argparse
import json
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT = os.path.join(ROOT, "flow", "report.tcl")
SYNTH_SCRIPT = "rtl/synth.tcl"
DESIGN = "sar_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
HD_LIB = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
LIBS = {"SLOW_LIB_FILES": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "FAST_LIB_FILES": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORNERS = ["slow", "fast"]
STAGES = ["logs", "objects", "reports", "results"]


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
def run(command, log_path, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log_path}):\n{tail}")
    return text


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FlowError(f"{source}: '{text}' is not a number")
    return value


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def timing(text, source):
    """Values of the 'flow result NAME [CORNER] VALUE' lines of report.tcl."""
    values = {}
    ended = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] != ["flow", "result"]:
            continue
        if fields[2:] == ["end"]:
            ended = True
        elif len(fields) == 5:
            values[(fields[2], fields[3])] = number(fields[4], source)
        elif len(fields) == 4:
            values[(fields[2], None)] = number(fields[3], source)
        else:
            raise FlowError(f"{source}: unreadable line '{line}'")
    if not ended:
        raise FlowError(f"{source}: the report was cut short")
    return values


def route_violations(logs, reports):
    """Detailed-route DRC count, from the stage's metrics and its DRC report."""
    metrics_path = os.path.join(logs, "5_2_route.json")
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics.get(key), int):
        raise FlowError(f"{metrics_path}: no integer {key}")
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    with open(drc_path) as handle:
        listed = sum(1 for line in handle if line.startswith("violation type"))
    if listed != metrics[key]:
        raise FlowError(f"{drc_path} lists {listed} violations, the metrics {metrics[key]}")
    return metrics[key]


def need(values, name, corner, source):
    if (name, corner) not in values:
        raise FlowError(f"{source}: no {name} {corner or ''}".rstrip())
    return values[(name, corner)]


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/flow", help="run folder (default: build/flow)")
    args = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: " + ", ".join(missing))
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no ORFS flow at FLOW_HOME '{flow_home}'")
    lib_folder = os.path.join(os.environ.get("PDK_ROOT", ""), HD_LIB)
    libs = {key: os.path.join(lib_folder, name) for key, name in LIBS.items()}
    for path in libs.values():
        if not os.path.isfile(path):
            raise FlowError(f"no Liberty file {path}")

    # A result left from an earlier run must never be read as this one's.
    work = os.path.abspath(os.path.join(ROOT, args.work))
    for stage in STAGES:
        shutil.rmtree(os.path.join(work, stage), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    env = dict(os.environ, SYNTH_OUTPUT=os.path.join(work, DESIGN))
    run(["yosys", "-q", "-l", os.path.join(work, "synth.log"), "-c", SYNTH_SCRIPT],
        os.path.join(work, "yosys.log"), env)

    # one core, as every other bench of the sign-off run
    env = dict(os.environ, NUM_CORES="1")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"],
        os.path.join(work, "flow.log"), env)

    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    results = os.path.join(work, "results", tail)
    for name in ["6_final.odb", "6_final.sdc", "6_final.spef"]:
        if not os.path.isfile(os.path.join(results, name)):
            raise FlowError(f"the flow left no {name} in {results}")
    env = dict(os.environ, RESULTS_DIR=results, **libs)
    log = os.path.join(work, "report.log")
    values = timing(run(["openroad", "-exit", "-no_init", "-threads", "1", REPORT], log, env), log)
    violations = route_violations(os.path.join(work, "logs", tail), os.path.join(work, "reports", tail))

    unconstrained = need(values, "unconstrained_endpoints", None, log)
    if unconstrained != 0:
        raise FlowError(f"{log}: {unconstrained:.0f} endpoints are not constrained")

    for corner in CORNERS:
        print(f"flow {corner}: setup {need(values, 'setup_slack', corner, log):.3f} ns, "
              f"hold {need(values, 'hold_slack', corner, log):.3f} ns, "
              f"rdy to dacgo {need(values, 'dacgo_min', corner, log):.3f} to "
              f"{need(values, 'dacgo_max', corner, log):.3f} ns, "
              f"rdy to controls {need(values, 'control_min', corner, log):.3f} to "
              f"{need(values, 'control_max', corner, log):.3f} ns")
    setup = min(need(values, "setup_slack", corner, log) for corner in CORNERS)
    hold = min(need(values, "hold_slack", corner, log) for corner in CORNERS)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"period_ns = {need(values, 'period', None, log):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
