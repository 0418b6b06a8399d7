import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make(*arguments, environment):
    return subprocess.run(["make", "-n", "-C", ROOT, *arguments], capture_output=True, text=True,
                          timeout=60, env=environment)


def test_missing_kit_is_named():
    environment = dict(os.environ, PDK_ROOT="/nokit")
    result = make("step", environment=environment)
    assert result.returncode != 0
    assert "no sky130A kit at /nokit/sky130A" in result.stderr


def test_unset_kit_takes_the_default_location():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make("-B", "netlists", environment=environment)
    if not os.path.isdir("/opt/pdk/sky130A"):
        assert "no sky130A kit at /opt/pdk/sky130A" in result.stderr
        return
    assert result.returncode == 0, result.stderr
    assert "--rcfile /opt/pdk/sky130A/libs.tech/xschem/xschemrc" in result.stdout


def test_clean_needs_no_kit():
    environment = dict(os.environ, PDK_ROOT="/nokit")
    assert make("clean", environment=environment).returncode == 0
