import math

import pytest

import generate
from conftest import assert_failed, corrupt

ESTIMATE = "noise figures are estimates from .noise and kT/C"


def test_rolled_off_densities(bench, tmp_path):
    # the amplify term lies below the kT/C floor and the reset term above it, so a swap shows
    expected = generate.noise_case(tmp_path)
    result = bench("noise", tmp_path)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["noise_floor_uv"] == pytest.approx(1e6 * expected["floor"], rel=1e-4)
    assert figures["noise_floor_uv"] == pytest.approx(109.97, abs=0.01)
    assert figures["noise_reset_uv"] == pytest.approx(1e6 * expected["reset"], rel=3e-3)
    assert figures["noise_amplify_uv"] == pytest.approx(1e6 * expected["amplify"], rel=3e-3)
    assert figures["noise_uv"] == pytest.approx(1e6 * math.hypot(expected["reset"], expected["amplify"]), rel=3e-3)
    assert result.notes == [ESTIMATE]


def test_reset_below_floor(bench, tmp_path):
    generate.noise_case(tmp_path, reset=(100e-6, 50e6))
    result = bench("noise", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"noise_floor_uv", "noise_amplify_uv"}
    assert result.skipped("noise_reset_uv") and result.skipped("noise_uv")
    assert ESTIMATE in result.notes


@pytest.mark.parametrize("options", [{"top": 500e6}, {"rolloff": 0}])
def test_density_not_rolled_off(bench, tmp_path, options):
    generate.noise_case(tmp_path, **options)
    result = bench("noise", tmp_path)
    assert result.status == 0
    assert set(result.figures) == {"noise_floor_uv"}
    for name in ("noise_reset_uv", "noise_amplify_uv", "noise_uv"):
        assert result.skipped(name)


@pytest.mark.parametrize("name", ["noise_reset.txt", "noise_amplify.txt", "noise_params.txt"])
def test_missing_file(bench, tmp_path, name):
    generate.noise_case(tmp_path)
    (tmp_path / name).unlink()
    assert_failed(bench("noise", tmp_path))


@pytest.mark.parametrize("name, row, text", [
    ("noise_reset.txt", 10, "1e5 --"),
    ("noise_amplify.txt", 10, "1e5 nan"),
    ("noise_params.txt", 0, "temp_c cs cf")])
def test_garbled_file(bench, tmp_path, name, row, text):
    generate.noise_case(tmp_path)
    corrupt(tmp_path / name, row, text)
    assert_failed(bench("noise", tmp_path))
