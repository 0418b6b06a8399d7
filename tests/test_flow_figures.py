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
