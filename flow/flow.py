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
# OpenSTA gives a huge slack where nothing is constrained
UNCONSTRAINED_NS = 1e6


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


def worst(per_corner, name):
    if not per_corner:
        raise FlowError("no corner was timed")
    return min(figures[name] for figures in per_corner.values())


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
            per_corner[corner] = slacks(handle.read())
    violations = route_violations(os.path.join(logs, "5_2_route.json"), os.path.join(logs, "5_2_route.log"))

    for corner, figures in per_corner.items():
        print(f"note: {corner}: setup {figures['setup_slack_ns']} ns, hold {figures['hold_slack_ns']} ns")
    print(f"setup_slack_ns = {worst(per_corner, 'setup_slack_ns')}")
    print(f"hold_slack_ns = {worst(per_corner, 'hold_slack_ns')}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
