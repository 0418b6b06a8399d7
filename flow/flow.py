import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "baoslew_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (\S+)$")
VIOLATOR_KINDS = ("max_slew", "max_capacitance", "max_fanout")
VIOLATORS = re.compile(r"^(max_slew|max_capacitance|max_fanout)_violations = (\S+)$")
# OpenSTA gives a huge slack where nothing is constrained
UNCONSTRAINED_NS = 1e6
# sta.tcl's derates, and the marker ahead of its reports without them
DERATE = {"max": 1.05, "min": 0.95}
UNDERATED = "paths without the derate:"
# the report prints three decimals, so a printed slack is within this of the figure
REPORT_ROUNDING = 0.0015
# a derate read from two arrival times of three decimals is this close on a path of 1 ns or more
DERATE_TOLERANCE = 0.002


class FlowError(Exception):
    pass


def slacks(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}")
        if not math.isfinite(found[name]) or abs(found[name]) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} = {value}: no constrained path")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise FlowError(f"no {name} in the timing report")
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def paths(text):
    # each reported path: its type, ends, launching clock edge, data arrival time and slack
    result = []
    current = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Startpoint: "):
            current = {"start": line.split()[1]}
            result.append(current)
        elif current is None:
            continue
        elif line.startswith("Endpoint: "):
            current["end"] = line.split()[1]
        elif line.startswith("Path Type: "):
            current["type"] = line.split()[2]
        elif re.search(r"\sclock \S+ \((rise|fall) edge\)$", " " + line) and "edge" not in current:
            current["edge"] = number(line.split()[-5], "launching clock edge")
        elif line.endswith(" data arrival time") and "arrival" not in current:
            current["arrival"] = number(line.split()[-4], "data arrival time")
        elif re.search(r" slack \((MET|VIOLATED)\)$", line):
            if "slack" in current:
                raise FlowError(f"two slacks in the path to {current.get('end')}")
            current["slack"] = number(line.split()[0], "slack")
    for path in result:
        missing = [key for key in ("end", "type", "edge", "arrival", "slack") if key not in path]
        if missing:
            raise FlowError(f"path from {path['start']}: no {', '.join(missing)} in the report")
        if path["type"] not in DERATE:
            raise FlowError(f"path from {path['start']}: path type {path['type']}")
    return result


def cross_check(text, figures):
    # the figures against the reported worst paths, and the derate against the same paths
    # timed again without it
    if text.count(UNDERATED) != 1:
        raise FlowError(f"'{UNDERATED}' appears {text.count(UNDERATED)} times in the timing report")
    derated, underated = (paths(part) for part in text.split(UNDERATED))
    for kind, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        worst = [path for path in derated if path["type"] == kind]
        again = [path for path in underated if path["type"] == kind]
        if len(worst) != 1 or len(again) != 1:
            raise FlowError(f"{len(worst)} {kind} paths with the derate and {len(again)} without, one each expected")
        worst, again = worst[0], again[0]
        if abs(worst["slack"] - figures[name]) > REPORT_ROUNDING:
            raise FlowError(f"{name} = {figures[name]} but the worst {kind} path reports a slack of {worst['slack']}")
        if (worst["start"], worst["end"]) != (again["start"], again["end"]):
            raise FlowError(f"the {kind} path without the derate runs from {again['start']} to {again['end']}, "
                            f"not from {worst['start']} to {worst['end']}")
        # every delay after the launching edge is derated, which holds while no worst path
        # starts at an input port with an external delay
        delay, plain = worst["arrival"] - worst["edge"], again["arrival"] - again["edge"]
        if plain <= 0 or abs(delay / plain - DERATE[kind]) > DERATE_TOLERANCE * max(1.0, 1.0 / plain):
            raise FlowError(f"the {kind} path to {worst['end']} takes {delay} ns with the derate and {plain} ns "
                            f"without, not {DERATE[kind]} times as long")


def violators(text):
    # the counts that sta.tcl prints, against the violators that report_check_types lists under
    # each heading
    found = {}
    for line in text.splitlines():
        match = VIOLATORS.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise FlowError(f"{name}_violations printed twice")
        if not value.isdigit():
            raise FlowError(f"{name}_violations is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in VIOLATOR_KINDS if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(name + '_violations' for name in missing)} in the timing report")

    listed = dict.fromkeys(VIOLATOR_KINDS, 0)
    section = None
    for line in text.splitlines():
        line = line.strip()
        heading = line.replace(" ", "_")
        if heading in listed:
            section = heading
        elif line.startswith("Startpoint: ") or FIGURE.match(line) or VIOLATORS.match(line):
            section = None
        elif line.endswith("(VIOLATED)") and section is not None:
            listed[section] += 1
    for name in VIOLATOR_KINDS:
        if listed[name] != found[name]:
            raise FlowError(f"{found[name]} {name.replace('_', ' ')} violators counted, {listed[name]} listed")
    return found


def read_corner(text, log):
    # the figures of one corner, each read and checked against the report it came from
    try:
        figures = slacks(text)
        cross_check(text, figures)
        figures.update(violators(text))
    except FlowError as error:
        raise FlowError(f"{log}: {error}")
    return figures


def worst(per_corner, name):
    if not per_corner:
        raise FlowError("no corner was timed")
    return min(figures[name] for figures in per_corner.values())


def drv_violations(per_corner):
    # every slew, capacitance and fanout violator at every corner
    if not per_corner:
        raise FlowError("no corner was timed")
    return sum(figures[name] for figures in per_corner.values() for name in VIOLATOR_KINDS)


def route_violations(metrics_path, log_path):
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"no detailedroute__route__drc_errors in {metrics_path}")

    # the router's own last count must agree
    try:
        with open(log_path) as handle:
            counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", handle.read())
    except OSError as error:
        raise FlowError(f"cannot read {log_path}: {error}")
    if not counts or int(counts[-1]) != count:
        raise FlowError(f"{metrics_path} gives {count} violations, {log_path} {counts[-1:] or 'none'}")
    return count


def run(command, log, environment=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-20:]))
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}")


def main():
    work = os.path.abspath(os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR")
                           else os.path.join(ROOT, "build", "flow"))
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"

    # a fresh run every time, so that no step is taken from an older one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder, PLATFORM, DESIGN), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    run(["make", "--no-print-directory", "-f", os.path.join(flow_home, "Makefile"),
         "DESIGN_CONFIG=flow/config.mk", f"WORK_HOME={work}", "NUM_CORES=2"], os.path.join(work, "flow.log"))

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    per_corner = {}
    for corner, liberty in LIBERTY.items():
        environment = dict(os.environ,
                           STA_LIBERTY=os.path.join(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib", liberty),
                           STA_ODB=os.path.join(results, "6_final.odb"),
                           STA_SPEF=os.path.join(results, "6_final.spef"),
                           STA_SDC=os.path.join(ROOT, "flow", "baoslew_ctrl.sdc"))
        for key in ("STA_LIBERTY", "STA_ODB", "STA_SPEF"):
            if not os.path.isfile(environment[key]):
                raise FlowError(f"missing {environment[key]}")
        log = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", os.path.join(ROOT, "flow", "sta.tcl")],
            log, environment)
        with open(log) as handle:
            per_corner[corner] = read_corner(handle.read(), log)
    violations = route_violations(os.path.join(logs, "5_2_route.json"), os.path.join(logs, "5_2_route.log"))

    for corner, figures in per_corner.items():
        print(f"note: {corner}: setup {figures['setup_slack_ns']} ns, hold {figures['hold_slack_ns']} ns, "
              f"{figures['max_slew']} slew, {figures['max_capacitance']} capacitance and "
              f"{figures['max_fanout']} fanout violators")
    print(f"setup_slack_ns = {worst(per_corner, 'setup_slack_ns')}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold_slack_ns')}")
    print(f"drv_violations = {drv_violations(per_corner)}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
