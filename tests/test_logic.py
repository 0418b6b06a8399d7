import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "baoslew_ctrl.sv")
RESET_TEST = os.path.join(ROOT, "rtl", "baoslew_ctrl_reset_tb.sv")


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
