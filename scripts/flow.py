#!/usr/bin/env python3

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

STAGE_PATH = Path("sky130hd") / "wistim_sequencer" / "base"
SEED = 20261
PERIOD_NS = 1000.0
PRODUCTS = ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds")
TIMING_LOG = "final_sta.log"
ROUTE_METRICS = "5_2_route.json"
ROUTE_REPORT = "5_route_drc.rpt"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def tail(path, lines=25):
    if not path.is_file():
        return f"({path} was not written)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def environment(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home} (set FLOW_HOME)")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")

    # The flow's make runs apart from the make that called this script, with none of its flags or job slots.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.update({
        "FLOW_HOME": str(flow_home),
        "NUM_CORES": str(min(len(os.sched_getaffinity(0)), 4)),
        "OR_SEED": str(SEED),
        "TMPDIR": "/tmp",
    })
    return flow_home, env


def make(flow_home, env, folder, log, *targets):
    config = Path("flow", "config.mk").resolve()
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={config}", f"WORK_HOME={folder}", *targets]
    with log.open("w") as handle:
        run = subprocess.run(command, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"'{' '.join(targets)}' failed with exit code {run.returncode}, see {log}:\n{tail(log)}")


def parse_slacks(text):
    slacks = {}
    for name in SLACKS:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one line '{name} = X' from the final timing, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"can't read {name} from '{values[0]}'") from None
        if not -PERIOD_NS < value < PERIOD_NS:
            raise FlowError(f"{name} = {values[0]} is no slack of a {PERIOD_NS:g} ns clock (no path timed?)")
        slacks[name] = value
    return slacks


def count_route_violations(metrics_path, report_path):
    if not metrics_path.is_file():
        raise FlowError(f"missing {metrics_path}")
    if not report_path.is_file():
        raise FlowError(f"missing {report_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"can't parse {metrics_path}: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no violation count in {metrics_path}")

    # the router's own report must agree with its metric
    listed = len(re.findall(r"^\s*violation type:", report_path.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report_path} lists {listed} violations, the metric says {count}")
    return count


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def judge(folder):
    for name in ("6_final.v", "6_final.spef"):
        read_report(folder / name)
    slacks = parse_slacks(read_report(folder / TIMING_LOG))
    violations = count_route_violations(folder / ROUTE_METRICS, folder / ROUTE_REPORT)
    return slacks, violations


def build(folder):
    flow_home, env = environment(folder)
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    for name in (*PRODUCTS, TIMING_LOG, ROUTE_METRICS, ROUTE_REPORT):
        (folder / name).unlink(missing_ok=True)

    make(flow_home, env, folder, folder / "flow.log", "all")

    results = folder / "results" / STAGE_PATH
    for name in PRODUCTS:
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {results / name}")

    sta_script = Path("flow", "final_sta.tcl").resolve()
    make(flow_home, env, folder, folder / TIMING_LOG, "run", f"RUN_SCRIPT={sta_script}", "RUN_LOG_NAME_STEM=final_sta")

    for name in PRODUCTS:
        shutil.copy(results / name, folder / name)
    shutil.copy(folder / "logs" / STAGE_PATH / ROUTE_METRICS, folder / ROUTE_METRICS)
    shutil.copy(folder / "reports" / STAGE_PATH / ROUTE_REPORT, folder / ROUTE_REPORT)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Routes the sequencer, or judges a routed build, and prints "
                                                 "its slacks and route violations.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--out", default="build/flow", help="folder to run the flow in")
    mode.add_argument("--judge", metavar="FOLDER", help="read the reports of a finished build and run nothing")
    options = parser.parse_args(arguments)

    try:
        if options.judge:
            folder = Path(options.judge)
        else:
            folder = Path(options.out).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            build(folder)
        slacks, violations = judge(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in SLACKS:
        print(f"{name} = {slacks[name]:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
