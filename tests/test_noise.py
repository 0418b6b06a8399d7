import math

import numpy as np
import pytest

import generate
import noise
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


def test_held_charge_referred_through_the_feedback_capacitance(bench, tmp_path):
    # the charge is integrated on 1 pF and the feedback half is 0.25 pF, as at a gain of four: a
    # script that read the charge node as output volts, or divided by all of cf, would be 4 or 2
    # times off
    expected = generate.noise_case(tmp_path, reset=(600e-6, 50e6), params=(125.0, 1e-12, 0.5e-12, 0.2e-12),
                                   cfb=0.25e-12)
    figures = bench("noise", tmp_path).figures
    assert figures["noise_reset_uv"] == pytest.approx(1e6 * expected["reset"], rel=3e-3)
    assert figures["noise_floor_uv"] == pytest.approx(1e6 * expected["floor"], rel=1e-4)
    assert expected["floor"] == pytest.approx(math.sqrt(1.380649e-23 * 398.15 * 1.7e-12) / 0.25e-12)


def test_reset_devices_referred_to_the_output(bench, tmp_path):
    generate.noise_case(tmp_path, cint=2e-12)
    notes = bench("noise", tmp_path).notes
    assert "reset term, xota.xota.xm4: 60.9% of the power (flicker 90 uV, thermal 67.08 uV)" in notes


def test_one_pole_rolled_off_by_a_terahertz(bench, tmp_path):
    # one pole leaves f^-2 in power: 3% of it lies above 1 GHz, 0.03% above 100 GHz
    expected = generate.noise_case(tmp_path, rolloff=1, top=1e12)
    figures = bench("noise", tmp_path).figures
    assert figures["noise_reset_uv"] == pytest.approx(1e6 * expected["reset_unbounded"], rel=3e-3)
    assert figures["noise_amplify_uv"] == pytest.approx(1e6 * expected["amplify_unbounded"], rel=3e-3)
    notes = bench("noise", tmp_path).notes
    assert any(note.startswith("noise_reset.txt holds 0.0") and note.endswith("where it falls as f^-2.00")
               for note in notes)


def test_one_pole_cut_at_ten_gigahertz_is_refused(bench, tmp_path):
    generate.noise_case(tmp_path, rolloff=1, top=10e9)
    result = bench("noise", tmp_path)
    assert result.status == 0
    for name in TERMS:
        assert result.skipped(name)
    assert any("% of its power in its top decade and beyond, so it has not rolled off" in note
               for note in result.notes)


def test_tail_of_a_power_law():
    frequency = np.logspace(9, 12, 61)
    assert noise.tail_beyond(frequency, 1e3 / frequency ** 2) == pytest.approx(1e3 / 1e12, rel=1e-9)
    assert noise.tail_beyond(frequency, 1e3 / frequency ** 3) == pytest.approx(0.5e3 / 1e24, rel=1e-9)
    assert noise.tail_beyond(frequency, np.zeros_like(frequency)) == 0.0
    # as 1/f or flatter the tail has no end, and a density that reaches zero within the top
    # decade cannot be fitted
    assert noise.tail_beyond(frequency, 1e3 / frequency) is None
    assert noise.tail_beyond(frequency, np.full_like(frequency, 1e-15)) is None
    assert noise.tail_beyond(frequency, np.where(frequency > 5e11, 0.0, 1e3 / frequency ** 2)) is None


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


@pytest.mark.parametrize("options, reason", [
    ({"top": 500e6}, "below 1 GHz"),
    ({"rolloff": 0}, "does not fall faster than 1/f over its top decade")])
def test_density_not_rolled_off(bench, tmp_path, options, reason):
    generate.noise_case(tmp_path, **options)
    result = bench("noise", tmp_path)
    assert result.status == 0
    for name in TERMS:
        assert result.skipped(name)
    assert any(reason in note for note in result.notes)


def test_top_decade_without_own_power(bench, tmp_path):
    # sources as large as the total at the top leave no power of the stage's own to fit a slope to
    generate.noise_case(tmp_path, top=1e12)
    path = tmp_path / "noise_amplify.txt"
    lines = path.read_text().splitlines()
    frequency, total, sources = lines[-1].split()
    lines[-1] = f"{frequency} {total} {total}"
    path.write_text("\n".join(lines) + "\n")
    result = bench("noise", tmp_path)
    assert result.status == 0
    assert result.skipped("noise_amplify_uv") and result.skipped("noise_uv")
    assert any("so its slope there cannot be read" in note for note in result.notes)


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
    ("noise_params.txt", 0, "temp_c ctot cp cfb"),
    ("noise_params.txt", 1, "1.25e2 1e-12 2e-13 1e-12 1e-12 1e7 1e5 9e-1"),
    ("noise_reset_devices.txt", 3, "onoise_total.q.xq1 = 1e-6"),
    ("noise_amplify_devices.txt", 3, "onoise_total.m.xota.xota.xm4.msky130_fd_pr__nfet_01v8_lvt.id = --")])
def test_garbled_file(bench, tmp_path, name, row, text):
    generate.noise_case(tmp_path)
    corrupt(tmp_path / name, row, text)
    assert_failed(bench("noise", tmp_path))
