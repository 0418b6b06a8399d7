import math

import pytest

import generate
from conftest import assert_failed, corrupt

ESTIMATE = ("noise figures are estimates from .noise and kT/C; noise_sources_uv is the bench's "
            "source resistors, left out of noise_uv")
TERMS = ("noise_reset_uv", "noise_amplify_uv", "noise_uv")


def test_rolled_off_densities(bench, tmp_path):
    # the amplify term lies below the kT/C floor and the reset term above it, so a swap shows
    expected = generate.noise_case(tmp_path)
    result = bench("noise", tmp_path)
    assert result.status == 0, result.stderr
    figures = result.figures
    assert figures["noise_floor_uv"] == pytest.approx(1e6 * expected["floor"], rel=1e-4)
    assert figures["noise_floor_uv"] == pytest.approx(109.97, abs=0.01)
    assert figures["noise_cp_ff"] == pytest.approx(200.0)
    assert figures["noise_reset_uv"] == pytest.approx(1e6 * expected["reset"], rel=3e-3)
    assert figures["noise_amplify_uv"] == pytest.approx(1e6 * expected["amplify"], rel=3e-3)
    assert figures["noise_uv"] == pytest.approx(1e6 * math.hypot(expected["reset"], expected["amplify"]), rel=3e-3)
    assert figures["noise_sources_uv"] == pytest.approx(1e6 * expected["sources"], rel=3e-3)
    assert result.notes[-1] == ESTIMATE


def test_sources_taken_out(bench, tmp_path):
    # sources as large as the stage itself must leave the stage's figures where they were
    expected = generate.noise_case(tmp_path, source_share=1.0)
    figures = bench("noise", tmp_path).figures
    assert figures["noise_reset_uv"] == pytest.approx(1e6 * expected["reset"], rel=3e-3)
    assert figures["noise_sources_uv"] == pytest.approx(1e6 * expected["sources"], rel=3e-3)
    assert figures["noise_sources_uv"] > 0.9 * figures["noise_uv"]


def test_cf_from_its_own_parameter(bench, tmp_path):
    # cs of 2 pF and cf of 0.5 pF: the floor grows as sqrt(cs + cf + cp) / cf
    generate.noise_case(tmp_path, params=(125.0, 2e-12, 0.5e-12, 0.2e-12))
    figures = bench("noise", tmp_path).figures
    expected = math.sqrt(1.380649e-23 * 398.15 * 2.7e-12) / 0.5e-12
    assert figures["noise_floor_uv"] == pytest.approx(1e6 * expected, rel=1e-4)


def test_device_parts_listed(bench, tmp_path):
    generate.noise_case(tmp_path)
    notes = bench("noise", tmp_path).notes
    assert "reset term, xota.xota.xm4: 60.9% of the power (flicker 90 uV, thermal 67.08 uV)" in notes
    assert "reset term, xota.xota.xrz: 39.1% of the power (flicker 0 uV, thermal 90 uV)" in notes
    assert not any("rvin" in note for note in notes)


@pytest.mark.parametrize("options, reason", [
    ({"vout_amplify": 0.92}, "amplify-phase output at 0.92 V, not within 10 mV of midscale"),
    ({"vout_amplify": 0.88}, "amplify-phase output at 0.88 V, not within 10 mV of midscale"),
    ({"fstart": 50e3}, "less than a decade above the dc path's corner")])
def test_amplify_point_checked(bench, tmp_path, options, reason):
    generate.noise_case(tmp_path, **options)
    result = bench("noise", tmp_path)
    assert result.status == 0
    assert "noise_reset_uv" in result.figures
    assert result.skipped("noise_amplify_uv") and result.skipped("noise_uv")
    assert any(reason in note for note in result.notes)


def test_reset_below_floor(bench, tmp_path):
    generate.noise_case(tmp_path, reset=(100e-6, 50e6))
    result = bench("noise", tmp_path)
    assert result.status == 0
    assert "noise_reset_uv" not in result.figures and "noise_amplify_uv" in result.figures
    assert result.skipped("noise_reset_uv") and result.skipped("noise_uv")


@pytest.mark.parametrize("options", [{"top": 500e6}, {"rolloff": 0}])
def test_density_not_rolled_off(bench, tmp_path, options):
    generate.noise_case(tmp_path, **options)
    result = bench("noise", tmp_path)
    assert result.status == 0
    for name in TERMS:
        assert result.skipped(name)


@pytest.mark.parametrize("name", ["noise_reset.txt", "noise_amplify.txt", "noise_params.txt",
                                  "noise_reset_devices.txt", "noise_amplify_devices.txt"])
def test_missing_file(bench, tmp_path, name):
    generate.noise_case(tmp_path)
    (tmp_path / name).unlink()
    assert_failed(bench("noise", tmp_path))


@pytest.mark.parametrize("name, row, text", [
    ("noise_reset.txt", 10, "1e5 --"),
    ("noise_amplify.txt", 10, "1e5 nan 1e-9"),
    ("noise_reset.txt", 10, "1.1e4 1e-9 2e-9"),
    ("noise_params.txt", 0, "temp_c cs cf"),
    ("noise_reset_devices.txt", 3, "onoise_total.q.xq1 = 1e-6"),
    ("noise_amplify_devices.txt", 3, "onoise_total.m.xota.xota.xm4.msky130_fd_pr__nfet_01v8_lvt.id = --")])
def test_garbled_file(bench, tmp_path, name, row, text):
    generate.noise_case(tmp_path)
    corrupt(tmp_path / name, row, text)
    assert_failed(bench("noise", tmp_path))
