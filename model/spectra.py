import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in ("model", "benches", os.path.join("benches", "sweeps")):
    sys.path.insert(0, os.path.join(ROOT, folder))
import fit  # noqa: E402
import noise  # noqa: E402
import spectrum  # noqa: E402
import sweep  # noqa: E402
from waveforms import InputError  # noqa: E402

POINTS = 4096
WARMUP = 8
# 449/4096 MHz lies next to the thd bench's 7/64 MHz; the sweep takes n/64 MHz plus one cycle for odd n,
# so that every record is coherent with 4096 distinct phases
MAIN_CYCLES = 449
SWEEP_CYCLES = [64 * n + 1 for n in (1, 3, 7, 11, 15, 19, 23, 27, 31)]
NOISE_CORNER = "ss_hot"
SEED = 1


def prepare(corner, folder):
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(sweep.header(corner))
    with open(netlist, "w") as handle:
        for cell in sweep.stage_cells():
            handle.write(sweep.inline(sweep.cell_netlist(cell)))
    return header, netlist, sweep.CORNERS[corner][3]


def noise_figure(folder, header, netlist):
    text = fit.compose(fit.bench_source("noise"), "noise: the stage's own noise, for the model", header, netlist)
    fit.simulate(folder, "noise", text, ["noise_params.txt", "noise_reset.txt", "noise_amplify.txt"])
    lines = noise.measure(folder).lines
    values = {name: value for name, value, reason in lines if name is not None and value is not None}
    reasons = {name: reason for name, value, reason in lines if name is not None and value is None}
    return values.get("noise_uv"), reasons.get("noise_uv")


def fit_one(corner):
    folder = os.path.join(ROOT, "build", "model", corner)
    try:
        header, netlist, vdd = prepare(corner, folder)
        noise_uv, reason = noise_figure(os.path.join(folder, "noise"), header, netlist)
        parameters = fit.fit_corner(folder, header, netlist, vdd)
    except (fit.FitError, InputError) as error:
        return corner, None, None, str(error)
    return corner, parameters, noise_uv, reason


def record(binary, folder, parameters, cycles, name):
    fit.run_model(binary, folder, parameters, [f"+samples={name}", f"+cycles={cycles}", f"+points={POINTS}",
                                               f"+warmup={WARMUP}", "+step=50", f"+seed={SEED}"])
    path = os.path.join(folder, name)
    noisy = spectrum.read_samples(path, "sample")[-POINTS:]
    clean = spectrum.read_samples(path, "clean")[-POINTS:]
    if len(clean) < POINTS:
        raise spectrum.SpectrumError(f"{path}: {len(clean)} samples, {POINTS} needed")
    return noisy, clean


def spectra_one(binary, corner, parameters):
    folder = os.path.join(ROOT, "build", "model", corner)
    noisy, clean = record(binary, folder, parameters, MAIN_CYCLES, "spectrum.txt")
    main = spectrum.figures(noisy, MAIN_CYCLES)
    main["thd_clean_db"] = spectrum.figures(clean, MAIN_CYCLES)["thd_db"]
    sweep_thd = []
    for cycles in SWEEP_CYCLES:
        if cycles == MAIN_CYCLES:
            sweep_thd.append(main["thd_clean_db"])
            continue
        noisy, clean = record(binary, folder, parameters, cycles, f"sweep_{cycles}.txt")
        sweep_thd.append(spectrum.figures(clean, cycles)["thd_db"])
    return main, sweep_thd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=sweep.STAGE_CORNERS, choices=sweep.STAGE_CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    corners = list(arguments.corners)
    if NOISE_CORNER not in corners:
        corners.append(NOISE_CORNER)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        fitted = list(pool.map(fit_one, corners))
    failed = [(corner, reason) for corner, parameters, noise_uv, reason in fitted if parameters is None]
    for corner, reason in failed:
        print(f"{corner}: fit failed: {reason}")
    if failed:
        return 1
    noise_at = {corner: noise_uv for corner, parameters, noise_uv, reason in fitted}
    if noise_at[NOISE_CORNER] is None:
        print(f"{NOISE_CORNER}: the noise bench prints no noise figure, so no spectrum carries noise")
        return 1

    # the noise bench prints a figure only where its reset term has rolled off within its sweep;
    # elsewhere the spectra carry the slow, hot corner's figure of the specification's noise row
    binary = fit.compile_model(os.path.join(ROOT, "build", "model"))
    lines, rows = [], []
    status = 0
    for corner, parameters, noise_uv, reason in fitted:
        if corner not in arguments.corners:
            continue
        source = corner if noise_uv is not None else NOISE_CORNER
        parameters["noise"] = 1e-6 * noise_at[source]
        fit.write_parameters(os.path.join(ROOT, "build", "model", corner, "parameters.txt"), parameters)
        try:
            main_figures, sweep_thd = spectra_one(binary, corner, parameters)
        except (fit.FitError, spectrum.SpectrumError) as error:
            print(f"{corner}: model record failed: {error}")
            status = 1
            continue
        lines.append(f"{corner} noise_uv = {noise_at[source]:.4g} (noise bench at {source})")
        if reason and source != corner:
            lines.append(f"{corner} note: the noise bench at {corner} printed no noise_uv: {reason}")
        for printed, name, scale in fit.PRINTED:
            lines.append(f"{corner} {printed} = {scale * parameters[name]:.6g}")
        for name in ("amplitude_v", "sndr_db", "enob", "thd_db", "thd_clean_db", "sfdr_db"):
            lines.append(f"{corner} {name} = {main_figures[name]:.5g}")
        for cycles, value in zip(SWEEP_CYCLES, sweep_thd):
            lines.append(f"{corner} thd_clean_db at {cycles}/{POINTS} MHz = {value:.5g}")
        rows.append((corner, sweep_thd))

    with open(os.path.join(ROOT, "build", "model", "spectra.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(ROOT, "build", "model", "thd_frequency.txt"), "w") as handle:
        handle.write("corner " + " ".join(f"{cycles / POINTS:.6f}" for cycles in SWEEP_CYCLES) + "\n")
        for corner, values in rows:
            handle.write(corner + " " + " ".join(f"{value:.4f}" for value in values) + "\n")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
