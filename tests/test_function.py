import pytest

import generate
from conftest import assert_failed, corrupt

# en at 2.3 us, frames from 1 us with samples 398 ns after each clock edge, valid at 6.9 us
STARTUP_US = 7.398 - 2.3


@pytest.mark.parametrize("gain, offset", [(1.994, 1.2e-3), (2.008, -1.5e-3)])
def test_startup_and_gain(bench, tmp_path, gain, offset):
    generate.function_case(tmp_path, gain=gain, offset=offset)
    result = bench("function", tmp_path)
    assert result.status == 0, result.stderr
    assert result.notes == []
    assert result.figures["startup_us"] == pytest.approx(STARTUP_US, abs=1e-3)
    assert result.figures["gain"] == pytest.approx(gain, abs=1e-4)


@pytest.mark.parametrize("options", [
    {"valid": 4.9e-6},
    {"valid": None},
    {"enable": None},
    {"glitch": (10, 0.8e-3)},
    {"glitch": (10, -0.8e-3)},
    {"glitch": (13, 0.8e-3)},
    {"startup_frames": 3}])
def test_startup_not_settled(bench, tmp_path, options):
    generate.function_case(tmp_path, **options)
    result = bench("function", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"gain"}
    assert result.skipped("startup_us")


def test_early_valid_names_the_sample(bench, tmp_path):
    generate.function_case(tmp_path, valid=4.9e-6)
    result = bench("function", tmp_path)
    assert "sample at 5.398 us" in result.stdout


@pytest.mark.parametrize("options", [
    {"inputs": (0.94, 0.66, 1.18, 0.70, 1.10, 0.78, 1.02, 0.94)},
    {"inputs": (0.80, 0.82, 0.84, 0.86, 0.88, 0.90, 0.92, 0.94)},
    {"gain": 1.9}])
def test_gain_not_computed(bench, tmp_path, options):
    generate.function_case(tmp_path, **options)
    result = bench("function", tmp_path)
    assert result.status == 0
    assert "gain" not in result.figures
    assert result.skipped("gain")


def test_missing_file(bench, tmp_path):
    assert_failed(bench("function", tmp_path))


@pytest.mark.parametrize("row, text", [(300, "6e-7 0 0 0 1.1 0.9 0 x"), (0, "time clk track adc vin vref en")])
def test_garbled_file(bench, tmp_path, row, text):
    generate.function_case(tmp_path)
    corrupt(tmp_path / "function.txt", row, text)
    assert_failed(bench("function", tmp_path))
