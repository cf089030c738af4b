#!/usr/bin/env python3
"""seq through the stock OpenROAD flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
FLOW_DIR = os.path.join(ROOT, "flow", "seq")
WORK = os.path.join(ROOT, "build", "flow", "seq")
RESULTS = os.path.join(WORK, "results", "ihp-sg13g2", "seq", "base")
LOGS = os.path.join(WORK, "logs", "ihp-sg13g2", "seq", "base")

# Liberty of each corner and the RC scale of its extraction, about 11 % from nominal
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
HOLES = re.compile(r"unconstrained|unclocked|no clock|missing set_(?:input|output)_delay", re.IGNORECASE)


class FlowError(Exception):
    pass


def route_violations(path):
    """Violations left by detailed routing, from the flow's route metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics {path} unreadable: {error}")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics {path} have no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics {path}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def worst_slacks(text):
    """Setup and hold worst slack in ns from one corner's report."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{value}' is not a number")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the report")
    holes = HOLES.findall(text)
    if holes:
        raise FlowError(f"the constraints leave paths untimed: {', '.join(sorted(set(holes)))}")
    return found["max"], found["min"]


def corner_slack(text):
    """The worse of setup and hold at one corner."""
    return min(worst_slacks(text))


def run(command, log, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} exited with {done.returncode}; see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")

    # fresh work folders, so that no earlier result is read
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    env = dict(os.environ, NUM_CORES="1")

    print("seq_flow: synthesis to routing with the stock flow", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk", f"WORK_HOME={WORK}",
         "NUM_CORES=1", "finish"], os.path.join(WORK, "flow.log"), env)
    odb = os.path.join(RESULTS, "6_final.odb")
    if not os.path.isfile(odb):
        raise FlowError(f"the flow wrote no {odb}")

    violations = route_violations(os.path.join(LOGS, "5_2_route.json"))
    print(f"routed with {violations} violations", flush=True)

    # one corner a session, extracted afresh at its RC scale
    slacks = {}
    for corner, (liberty, rc) in CORNERS.items():
        log = os.path.join(WORK, f"slack_{corner}.log")
        corner_env = dict(env, SEQ_ODB=odb, SEQ_LIB=os.path.join(platform, "lib", liberty),
                          SEQ_RC=str(rc), SEQ_RCX_RULES=os.path.join(platform, "rcx_patterns.rules"),
                          SEQ_SPEF=os.path.join(WORK, f"seq_{corner}.spef"),
                          SEQ_SDC=os.path.join(FLOW_DIR, "constraint.sdc"))
        run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW_DIR, "slack.tcl")],
            log, corner_env)
        with open(log) as handle:
            setup, hold = worst_slacks(handle.read())
        slacks[corner] = min(setup, hold)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns", flush=True)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing took {cpu.ru_utime + cpu.ru_stime:.0f} CPU seconds", flush=True)

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
