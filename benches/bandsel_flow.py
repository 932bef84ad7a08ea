#!/usr/bin/env python3
# ==============================================================================
# bandsel_flow.py    ORFS flow of bandsel and its sign-off slack
# ==============================================================================
"""Runs the kit's OpenROAD-flow-scripts on rtl/bandsel.sv for sky130hd into
build/flow, then times the routed design with OpenSTA at the slow and the fast
Liberty corner, one corner a session, with a 5% derate."""

import json
import os
import re
import shutil
import subprocess
import sys

from benchlib import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = os.path.join(ROOT, "flow", "bandsel")
PLATFORM = "sky130hd"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v76.lib",
}

FLOW_SECONDS = 900
REPORT_SECONDS = 300


# ==============================================================================
# Reports
# ==============================================================================

def parse_report(text):
    """Setup slack, hold slack (ns) and antenna nets printed by report.tcl."""
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        values = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"report printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"report gave {name} {values[0]!r}") from None
        if abs(found[name]) > 1e6:
            raise BenchError(f"report gave {name} {values[0]}, no path was timed")
    return found


def route_violations(text):
    """Detailed-routing violations from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"route metrics unreadable: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"route metrics have no {key}")
    return int(metrics[key])


def worst(reports, drc_errors):
    """Figures over every corner: least slack, most antenna nets."""
    if not reports:
        raise BenchError("no corner was reported")
    return {
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports.values()),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in reports.values()),
        "violations": drc_errors + max(int(report["antenna_nets"]) for report in reports.values()),
    }


# ==============================================================================
# Runs
# ==============================================================================

def run_logged(command, log_path, env, timeout):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=env, cwd=WORK, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} timed out, see {log_path}") from None
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def run_flow(env):
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise BenchError("FLOW_HOME is not set to an ORFS flow folder")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")

    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(WORK, folder, PLATFORM, "bandsel"), ignore_errors=True)
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN}/config.mk",
                f"WORK_HOME={WORK}", "NUM_CORES=1"],
               os.path.join(WORK, "flow.log"), env, FLOW_SECONDS)


def report_corners(env):
    results = os.path.join(WORK, "results", PLATFORM, "bandsel", "base")
    libraries = os.path.join(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    for name in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise BenchError(f"the flow wrote no {name}")

    reports = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env,
                          BANDSEL_ODB=os.path.join(results, "6_final.odb"),
                          BANDSEL_SPEF=os.path.join(results, "6_final.spef"),
                          BANDSEL_SDC=os.path.join(DESIGN, "constraint.sdc"),
                          BANDSEL_LIB=os.path.join(libraries, liberty))
        text = run_logged(["openroad", "-exit", "-no_init", "-threads", "1",
                           os.path.join(DESIGN, "report.tcl")],
                          os.path.join(WORK, f"report_{corner}.log"), corner_env,
                          REPORT_SECONDS)
        reports[corner] = parse_report(text)

    metrics = os.path.join(WORK, "logs", PLATFORM, "bandsel", "base", "5_2_route.json")
    if not os.path.isfile(metrics):
        raise BenchError(f"no route metrics {metrics}")
    with open(metrics) as handle:
        drc_errors = route_violations(handle.read())
    return reports, drc_errors


def main():
    os.makedirs(WORK, exist_ok=True)
    env = dict(os.environ, BANDSEL_ROOT=ROOT, OMP_NUM_THREADS="1")
    if "PDK_ROOT" not in env:
        print("bandsel_flow: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        run_flow(env)
        reports, drc_errors = report_corners(env)
        figures = worst(reports, drc_errors)
    except (BenchError, OSError) as error:
        print(f"bandsel_flow: {error}", file=sys.stderr)
        return 1

    for corner, report in reports.items():
        print(f"corner {corner}: setup {report['setup_slack_ns']:.3f} ns, "
              f"hold {report['hold_slack_ns']:.3f} ns, antenna nets {report['antenna_nets']:.0f}")
    print(f"routing violations {drc_errors}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
