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


def test_enable_set_at_declaration_resets_nothing(tmp_path):
    # en declared as 0 never falls, so the asynchronous reset never fires
    testbench = tmp_path / "initialised.sv"
    text = open(RESET_TEST).read()
    testbench.write_text(text.replace("    logic en;", "    logic en = 1'b0;"))
    assert testbench.read_text() != text
    assert reset_test(tmp_path, open(RTL).read(), testbench) == ["unknown_outputs = 2"]


def bench(tmp_path, rtl_text, testbench_text=None):
    design = tmp_path / "design.sv"
    design.write_text(rtl_text)
    testbench = tmp_path / "bench.sv"
    testbench.write_text(testbench_text if testbench_text is not None else open(BENCH).read())
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(testbench), str(design), MODEL],
                   check=True, capture_output=True, timeout=60)
    return subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)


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


def runner(tmp_path, tool, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / tool).write_text("#!/bin/sh\n" + script + "\n")
    (fake / tool).chmod(0o755)
    environment = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([os.path.join(ROOT, "rtl", "logic.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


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
    assert result.stdout == "unknown_outputs = 0\nunknown_outputs = 0\nfailures = 3\n"
    assert "FAIL at 1.0 ns: example" in result.stderr
