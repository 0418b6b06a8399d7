import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "baoslew_ctrl.sv")
RESET_TEST = os.path.join(ROOT, "rtl", "baoslew_ctrl_reset_tb.sv")
BENCH = os.path.join(ROOT, "rtl", "baoslew_ctrl_tb.sv")
MODEL = os.path.join(ROOT, "model", "baoslew_model.sv")
FAULT = os.path.join(ROOT, "tests", "faults", "ctrl_sync_clear.patch")


def reset_test(tmp_path, rtl_text, testbench=RESET_TEST):
    design = tmp_path / "design.sv"
    design.write_text(rtl_text)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "reset.vvp"), str(testbench), str(design)],
                   check=True, capture_output=True, timeout=60)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "reset.vvp")], check=True, capture_output=True,
                            text=True, timeout=60)
    return [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]


def test_reset_test_counts_unknown_outputs(tmp_path):
    rtl = open(RTL).read()
    assert reset_test(tmp_path, rtl) == ["unknown_outputs = 0"]
    # valid without its reset is unknown until the first rising edge
    no_valid_reset = rtl.replace("if (!en) valid <= 1'b0;", "if (1'b0) valid <= 1'b0;")
    assert no_valid_reset != rtl
    assert reset_test(tmp_path, no_valid_reset) == ["unknown_outputs = 1"]
    # with no reset at all the count stays unknown, so run and valid never settle
    no_reset = rtl.replace("if (!en)", "if (1'b0)")
    assert reset_test(tmp_path, no_reset) == ["unknown_outputs = 2"]


# stand-ins for the sequencer whose outputs are unknown only between clock edges, which a test
# that looks at the edges alone never sees
LATE_RESET = """module baoslew_ctrl (input logic clk, input logic en, output logic run, output logic valid);
    initial begin
        run = 1'b0;
        valid = 1'bx;
        #500 valid = 1'b0;
    end
endmodule
"""
GLITCH = """module baoslew_ctrl (input logic clk, input logic en, output logic run, output logic valid);
    initial begin
        run = 1'b0;
        valid = 1'b0;
        #2300 run = 1'bx;
        #1 run = 1'b0;
    end
endmodule
"""
QUIET = """module baoslew_ctrl (input logic clk, input logic en, output logic run, output logic valid);
    initial begin
        #2 run = 1'b0;
        valid = 1'b0;
    end
endmodule
"""


@pytest.mark.parametrize("design, count", [(LATE_RESET, 1), (GLITCH, 1), (QUIET, 0)])
def test_reset_test_watches_outputs_between_edges(tmp_path, design, count):
    # the first clock edge comes at 1000 ns; outputs known within the reset's 10 ns are not counted
    assert reset_test(tmp_path, design) == [f"unknown_outputs = {count}"]


def test_enable_set_at_declaration_resets_nothing(tmp_path):
    # en declared as 0 never falls, so the asynchronous reset never fires
    testbench = tmp_path / "initialised.sv"
    text = open(RESET_TEST).read()
    testbench.write_text(text.replace("    logic en;", "    logic en = 1'b0;"))
    assert testbench.read_text() != text
    assert reset_test(tmp_path, open(RTL).read(), testbench) == ["unknown_outputs = 2"]


# a fit of the stage at tt (the model bench on the schematic, signoff sim at commit b946f4a), as
# rtl/logic.sh passes it, without start-up and noise
FITTED = {"sr_rise": 98.077, "sr_fall": 277.26, "dead_rise": 8.4055, "dead_fall": 5.0099, "knee_rise": 0.24249,
          "knee_fall": 0.034167, "tau": 25.756, "gain": 1.9988, "offset": 1.8722e-3, "curve2": -6.6413e-06,
          "curve3": -0.0019828, "track_tau": 2.3445, "track_slope": 0.75852, "track_curve": 0.69639,
          "track_centre": 0.9, "share": 0.69433, "reset_level": 0.60251, "track_on": 5.2326, "track_off": 0.48054}


def plusargs(fitted=FITTED):
    return [f"+{name}={value}" for name, value in fitted.items()]


def bench(tmp_path, rtl_text, testbench_text=None, arguments=None):
    design = tmp_path / "design.sv"
    design.write_text(rtl_text)
    testbench = tmp_path / "bench.sv"
    testbench.write_text(testbench_text if testbench_text is not None else open(BENCH).read())
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(testbench), str(design), MODEL],
                   check=True, capture_output=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")] + (plusargs() if arguments is None else arguments),
                          capture_output=True, text=True, timeout=60)


def failures(result):
    assert result.returncode == 0
    counts = [int(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(counts) == 1
    messages = [line for line in result.stdout.splitlines() if line.startswith("FAIL at ")]
    assert len(messages) == counts[0]
    assert not any(" = " in message for message in messages)
    return counts[0], "\n".join(messages)


def test_bench_passes_the_design(tmp_path):
    count, messages = failures(bench(tmp_path, open(RTL).read()))
    assert count == 0
    assert messages == ""


@pytest.mark.parametrize("missing", ["tau", "knee_fall", "gain"])
def test_bench_stops_without_the_fit(tmp_path, missing):
    fitted = {name: value for name, value in FITTED.items() if name != missing}
    result = bench(tmp_path, open(RTL).read(), arguments=plusargs(fitted))
    assert f"no +{missing}= from the fit of the stage" in result.stdout + result.stderr
    assert "failures = " not in result.stdout


def test_bench_checks_samples_against_the_fitted_transfer(tmp_path):
    # the samples are judged on the gain that the fit passes, not on the model's own default
    result = bench(tmp_path, open(RTL).read(), arguments=plusargs(dict(FITTED, gain=2.01)))
    count, messages = failures(result)
    assert count == 0
    slow = dict(FITTED, tau=100.0)
    count, messages = failures(bench(tmp_path, open(RTL).read(), arguments=plusargs(slow)))
    assert "sample with valid high is" in messages


MUTANTS = {
    # a drop of en between two edges is missed by valid
    "valid cleared on the clock": (
        "always_ff @(posedge clk or negedge en) begin\n        if (!en) valid",
        "always_ff @(posedge clk) begin\n        if (!en) valid",
        ["valid still high 1 ns after en fell", "mV from its settled value"]),
    "count one frame short": (
        "(frames == COUNT_BITS'(SETTLE_FRAMES))", "(frames == COUNT_BITS'(SETTLE_FRAMES - 1))",
        ["valid rose at rising edge 6 after en, not 7", "run rose after rising edge 5 after en, not 6"]),
    "count one frame long": (
        "(frames == COUNT_BITS'(SETTLE_FRAMES))", "(frames == COUNT_BITS'(SETTLE_FRAMES + 1))",
        ["valid rose at rising edge 8 after en, not 7", "valid low at the end of frame 7"]),
    "run on the rising edge": (
        "always_ff @(negedge clk or negedge en)", "always_ff @(posedge clk or negedge en)",
        ["run changed while clk was high"]),
    "run never rises": (
        "else     run <= settled;", "else     run <= 1'b0;",
        ["valid never rose", "samples with valid high, expected"]),
}


@pytest.mark.parametrize("name", MUTANTS)
def test_bench_catches_a_mutant(tmp_path, name):
    old, new, expected = MUTANTS[name]
    rtl = open(RTL).read()
    assert old in rtl
    count, messages = failures(bench(tmp_path, rtl.replace(old, new, 1)))
    assert count > 0
    for message in expected:
        assert message in messages


def test_bench_catches_the_planted_fault(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    count, messages = failures(bench(tmp_path, (tmp_path / "rtl" / "baoslew_ctrl.sv").read_text()))
    assert count > 0
    assert "valid rose at rising edge 5 after en, not 7" in messages
    # the reset test alone does not see it
    assert reset_test(tmp_path, (tmp_path / "rtl" / "baoslew_ctrl.sv").read_text()) == ["unknown_outputs = 0"]


def test_bench_checks_samples_against_the_bias_start_up(tmp_path):
    # a start-up longer than the count leaves the first samples of each release unsettled
    text = open(BENCH).read()
    slow = text.replace("localparam real STARTUP = 1330.0;", "localparam real STARTUP = 6500.0;")
    assert slow != text
    count, messages = failures(bench(tmp_path, open(RTL).read(), slow))
    assert "before the bias and a whole sample phase" in messages
    assert re.search(r"sample with valid high is -?[0-9.]+ mV from its settled value", messages)


def test_bench_stops_with_an_error_when_the_clock_stops(tmp_path):
    text = open(BENCH).read()
    stuck = text.replace("            clk = 1'b1;\n", "")
    assert stuck != text
    result = bench(tmp_path, open(RTL).read(), stuck)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


# stand-ins for the model fit and the flow in the runner's tests: the fit writes what fit.py
# writes, and the flow leaves the RTL as its netlist, at the routed or the synthesised step
FAKE_FIT = """#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = --parameters ] && out=$2; shift; done
printf '""" + "".join(f"{name} = {value}\\n" for name, value in dict(FITTED, startup=977.0, noise=0.0).items()) + """' > "$out"
"""
FAKE_FLOW = """#!/bin/sh
for word in "$@"; do
    case $word in WORK_HOME=*) home=${word#WORK_HOME=} ;; synth) synth=1 ;; esac
done
results=$home/results/sky130hd/baoslew_ctrl/base
mkdir -p "$results"
if [ -n "$synth" ]; then cp rtl/baoslew_ctrl.sv "$results/1_2_yosys.v"; exit 0; fi
ROUTED
"""


def runner(tmp_path, tool=None, script=None, fit=FAKE_FIT, routed='cp rtl/baoslew_ctrl.sv "$results/6_final.v"'):
    fake = tmp_path / "bin"
    fake.mkdir()
    tools = {"python3": fit, "make": FAKE_FLOW.replace("ROUTED", routed)}
    if tool is not None:
        tools[tool] = "#!/bin/sh\n" + script + "\n"
    for name, text in tools.items():
        (fake / name).write_text(text)
        (fake / name).chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([os.path.join(ROOT, "rtl", "logic.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_runner_passes_the_fit_and_runs_the_routed_netlist(tmp_path):
    result = runner(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "note: the gate-level reset test ran the routed netlist, " \
                       "flow/results/sky130hd/baoslew_ctrl/base/6_final.v"
    assert lines[1:] == ["unknown_outputs = 0", "unknown_outputs = 0", "failures = 0"]


def test_runner_says_when_the_flow_gives_no_routed_netlist(tmp_path):
    result = runner(tmp_path, routed="exit 2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == (
        "note: the flow gave no routed netlist (see flow.log), so the gate-level reset test ran the "
        "synthesised netlist, flow/results/sky130hd/baoslew_ctrl/base/1_2_yosys.v")


@pytest.mark.parametrize("fit, reason", [
    ("#!/bin/sh\necho 'fit.py: SIGNOFF_HEADER is not set' >&2\nexit 1\n", "the model fit failed"),
    ("#!/bin/sh\nwhile [ $# -gt 0 ]; do [ \"$1\" = --parameters ] && out=$2; shift; done\n"
     "printf 'tau: 3\\n' > \"$out\"\n", "unreadable line")])
def test_runner_fails_without_a_fit(tmp_path, fit, reason):
    result = runner(tmp_path, fit=fit)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


def test_runner_fails_when_icarus_fails(tmp_path):
    result = runner(tmp_path, "iverilog", "echo 'syntax error' >&2; exit 1")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "does not build" in result.stderr


def test_runner_fails_without_a_figure(tmp_path):
    result = runner(tmp_path, "vvp", "echo 'finished'")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no single unknown_outputs" in result.stderr


def test_runner_fails_on_a_garbled_figure(tmp_path):
    result = runner(tmp_path, "vvp", "echo 'unknown_outputs = x'")
    assert result.returncode != 0
    assert result.stdout == ""


def vvp_printing(*lines):
    return "printf '" + "\\n".join(lines) + "\\n'"


@pytest.mark.parametrize("lines", [
    ["unknown_outputs = 0"],
    ["unknown_outputs = 0", "failures = 0", "failures = 0"],
    ["unknown_outputs = 0", "failures = 0", "failures = x"],
    ["unknown_outputs = 0", "failures = 0.5"],
    ["unknown_outputs = 0", "failures = -1"],
    ["unknown_outputs = 0", "failures ="],
])
def test_runner_fails_without_a_single_failures_line(tmp_path, lines):
    result = runner(tmp_path, "vvp", vvp_printing(*lines))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bench printed no single failures" in result.stderr


def test_runner_fails_when_the_bench_stops(tmp_path):
    script = 'case "$2" in *bench.vvp) echo "FATAL: schedule did not finish"; exit 1;; esac\n' \
             + vvp_printing("unknown_outputs = 0")
    result = runner(tmp_path, "vvp", script)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bench stopped with an error" in result.stderr


def test_runner_prints_every_figure_last(tmp_path):
    result = runner(tmp_path, "vvp", vvp_printing("unknown_outputs = 0", "FAIL at 1.0 ns: example", "failures = 3"))
    assert result.returncode == 0
    assert result.stdout.splitlines()[1:] == ["unknown_outputs = 0", "unknown_outputs = 0", "failures = 3"]
    assert "FAIL at 1.0 ns: example" in result.stderr
