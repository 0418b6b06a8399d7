import importlib.util
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("flow_script", os.path.join(ROOT, "flow", "flow.py"))
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

REPORT = """Startpoint: valid$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
                            297.841   slack (MET)
setup_slack_ns = 297.8415
hold_slack_ns = -0.0420
"""


def test_slacks_read_with_their_sign():
    assert flow.slacks(REPORT) == {"setup_slack_ns": 297.8415, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("text", [
    REPORT.replace("hold_slack_ns = -0.0420\n", ""),
    REPORT.replace("-0.0420", "INF"),
    REPORT.replace("-0.0420", "1e+30"),
    REPORT.replace("-0.0420", "-0.04.20"),
    REPORT + "setup_slack_ns = 1.0\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_worst_corner_in_either_order():
    slow = {"setup_slack_ns": 297.8, "hold_slack_ns": 1.12}
    fast = {"setup_slack_ns": 299.1, "hold_slack_ns": 0.18}
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(per_corner, "setup_slack_ns") == 297.8
        assert flow.worst(per_corner, "hold_slack_ns") == 0.18
    with pytest.raises(flow.FlowError):
        flow.worst({}, "setup_slack_ns")


def write_route(folder, metrics, counts):
    (folder / "5_2_route.json").write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    (folder / "5_2_route.log").write_text("".join(
        f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
    return folder / "5_2_route.json", folder / "5_2_route.log"


def test_route_violations_from_the_last_iteration(tmp_path):
    paths = write_route(tmp_path, {"detailedroute__route__drc_errors__iter:0": 4,
                                   "detailedroute__route__drc_errors": 3}, [4, 3])
    assert flow.route_violations(*paths) == 3


@pytest.mark.parametrize("metrics, counts", [
    ({"detailedroute__route__drc_errors__iter:0": 4}, [4]),
    ({"detailedroute__route__drc_errors": "0"}, [0]),
    ({"detailedroute__route__drc_errors": 0}, [4, 2]),
    ({"detailedroute__route__drc_errors": 0}, []),
    ('{"detailedroute__route__drc_errors": 0', [0]),
])
def test_missing_or_disagreeing_route_count_fails(tmp_path, metrics, counts):
    with pytest.raises(flow.FlowError):
        flow.route_violations(*write_route(tmp_path, metrics, counts))


def test_failed_flow_prints_no_figure(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "make").write_text("#!/bin/sh\necho 'ERROR: flow stopped'\nexit 2\n")
    (fake / "make").chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"),
                       FLOW_HOME=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "flow.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "status 2" in result.stderr


def short_report():
    # both corners' reports have this form: the worst max and min paths with the derate, the
    # violators, the figures, and the same two paths without the derate
    with open(os.path.join(ROOT, "tests", "cases", "sta_short.log")) as handle:
        return handle.read()


def test_short_report():
    assert flow.read_corner(short_report(), "sta_short.log") == {
        "setup_slack_ns": 299.1067, "hold_slack_ns": 0.1757, "max_slew": 2, "max_capacitance": 1, "max_fanout": 0}


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.1757", "hold_slack_ns = 299.1067"),
    ("setup_slack_ns = 299.1067", "setup_slack_ns = 0.1757"),
    ("setup_slack_ns = 299.1067", "setup_slack_ns = 299.1367"),
    ("0.176   slack (MET)", "0.176   slack (MET)\n          0.180   slack (MET)"),
])
def test_figures_against_the_reported_paths(old, new):
    # the hold figure read from the setup path, and the reverse, pass the slacks alone
    text = short_report().replace(old, new, 1)
    flow.slacks(text)
    with pytest.raises(flow.FlowError):
        flow.read_corner(text, "sta_short.log")


def without_derate(text):
    # the paths without the derate replaced by the derated ones, as a report without the
    # derate would give
    derated, _ = text.split(flow.UNDERATED)
    paths = derated[:derated.index("max slew")]
    return derated + flow.UNDERATED + "\n" + paths


def underated(old, new):
    # one change to the paths without the derate
    def change(text):
        derated, plain = text.split(flow.UNDERATED)
        return derated + flow.UNDERATED + plain.replace(old, new, 1)
    return change


@pytest.mark.parametrize("change", [
    without_derate,
    lambda text: text.replace(flow.UNDERATED, ""),
    lambda text: text.replace(flow.UNDERATED, flow.UNDERATED + "\n" + flow.UNDERATED),
    lambda text: text[:text.rindex("Startpoint: frames[2]")],
    underated("Endpoint: valid", "Endpoint: run"),
    underated("  0.612   data arrival time", "  0.643   data arrival time"),
])
def test_derate_confirmed(change):
    # no derate, no marker or two, a path missing without the derate, another endpoint, and a
    # max path that the derate does not lengthen
    with pytest.raises(flow.FlowError):
        flow.read_corner(change(short_report()), "sta_short.log")


@pytest.mark.parametrize("old, new", [
    ("max_slew_violations = 2\n", ""),
    ("max_slew_violations = 2", "max_slew_violations = 0"),
    ("max_fanout_violations = 0", "max_fanout_violations = 1"),
    ("max_capacitance_violations = 1", "max_capacitance_violations = 1.0"),
    ("max_capacitance_violations = 1", "max_capacitance_violations = -1"),
    ("max_fanout_violations = 0", "max_fanout_violations = 0\nmax_fanout_violations = 0"),
    ("max capacitance\n", ""),
])
def test_violators_read_and_listed(old, new):
    # a count missing, disagreeing with the violators listed, not a count, or printed twice,
    # and violators listed under no heading
    with pytest.raises(flow.FlowError):
        flow.read_corner(short_report().replace(old, new, 1), "sta_short.log")


def test_violators_add_over_corners():
    clean = {name: 0 for name in flow.VIOLATOR_KINDS}
    assert flow.drv_violations({"slow": clean, "fast": clean}) == 0
    assert flow.drv_violations({"slow": clean, "fast": dict(clean, max_slew=2, max_fanout=1)}) == 3
    with pytest.raises(flow.FlowError):
        flow.drv_violations({})
