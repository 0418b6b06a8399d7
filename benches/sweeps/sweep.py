import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# process, resistors and capacitors, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_hot": ("ss", "high", 125, 1.71),
    "ss_cold": ("ss", "high", -40, 1.71),
    "ff_cold": ("ff", "low", -40, 1.89),
    "ff_hot": ("ff", "low", 125, 1.71),
    # the kit's fs moves the nmos slow and the pmos fast
    "fs_hot": ("fs", "nom", 125, 1.71),
    "fs_cold": ("fs", "nom", -40, 1.71),
    "sf_hot": ("sf", "nom", 125, 1.71),
    "sf_cold": ("sf", "nom", -40, 1.71),
    "ff_hot_high_supply": ("ff", "low", 125, 1.89),
    # passives against transistors, which the signed-off corners leave out
    "ss_cold_low_rc": ("ss", "low", -40, 1.71),
    "ss_hot_low_rc": ("ss", "low", 125, 1.71),
    "ff_cold_high_rc": ("ff", "high", -40, 1.89),
    "ff_hot_high_rc": ("ff", "high", 125, 1.71),
}
CROSSINGS = ["ss_cold_low_rc", "ss_hot_low_rc", "ff_cold_high_rc", "ff_hot_high_rc",
             "ff_cold", "sf_cold", "sf_hot", "fs_cold"]
STAGE_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "fs_hot"]
SKEW_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "fs_hot", "fs_cold", "sf_hot", "sf_cold"]
# step figures summed over mismatch samples, with the bound of their rows
STEP_STATISTICS = [("tail_boost_rise", "min", 4), ("tail_boost_fall", "min", 4),
                   ("settle_rise_ns", "max", 400), ("settle_fall_ns", "max", 400)]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"


def header(corner, seed=0):
    process, passives, temp, vdd = CORNERS[corner]
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[passives]
    lines = [f"* {corner}: {process}, resistors and capacitors {passives}, {temp} C, {vdd} V"
             + (f", mismatch seed {seed}" if seed else "")]
    for name, value in (("MC_MM_SWITCH", 1 if seed else 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                        ("process_mc_factor", 1), ("mismatch_factor", 1)):
        lines.append(f".param {name}={value}")
    for part in (f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{passives}",
                 f"continuous/parameters_cap_{passives}", "continuous/models_global", "continuous/models_fet",
                 "continuous/models_bjt", "continuous/models_diodes", "continuous/models_resistors",
                 "continuous/models_capacitors", f"corners/{process}", f"corners/{process}/specialized_cells",
                 f"rescap/{rescap}", f"rescap/{rescap}__lin"):
        lines.append(f".include {KIT}/{part}.spice")
    lines += [f".option seed={max(seed, 1)} reltol=1e-4", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def inline(path):
    # the project's own includes are pasted in, so a run folder holds its whole deck
    text = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]) \
                    and os.path.exists(os.path.join(ROOT, words[1])):
                text.append(inline(os.path.join(ROOT, words[1])))
            else:
                text.append(line)
    return "".join(text)


def cell_netlist(cell, schematic=False):
    # the netlist that signoff/baoslew.toml simulates for a cell: its extraction where it is drawn
    if schematic:
        return os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    with open(os.path.join(ROOT, "signoff", "baoslew.toml"), "rb") as handle:
        drawn = {entry["name"]: entry["extracted"] for entry in tomllib.load(handle).get("cell", [])
                 if "extracted" in entry}
    path = os.path.join(ROOT, drawn.get(cell, os.path.join("build", "xschem", f"{cell}.spice")))
    if not os.path.exists(path):
        raise SystemExit(f"{path}: no netlist for {cell}; run make netlists layout")
    return path


def run_deck(name, deck, corner, folder, seed=0, params=None, post=None, cells=None, files=(), schematic=False):
    os.makedirs(folder, exist_ok=True)
    for stale in glob.glob(os.path.join(folder, "*")):
        os.remove(stale)
    body = inline(os.path.join(ROOT, deck))
    title, rest = body.split("\n", 1)
    for key, value in (params or {}).items():
        rest, count = re.subn(rf"^\.param {key} = .*$", f".param {key} = {value}", rest, flags=re.M)
        if count != 1:
            raise SystemExit(f"{deck}: no single '.param {key} =' line to set")
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(header(corner, seed))
    for path in files:
        with open(os.path.join(ROOT, path)) as source, \
                open(os.path.join(folder, os.path.basename(path)), "w") as copy:
            copy.write(source.read())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n")
        if cells is not None:
            handle.write(header(corner, seed))
            for cell in cells:
                handle.write(inline(cell_netlist(cell, schematic)))
        handle.write(rest)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800).returncode
    figures, notes = {}, []
    if status != 0:
        notes.append(f"ngspice exited with {status}, see {os.path.relpath(folder, ROOT)}/run.log")
        return name, corner, seed, figures, notes
    if post is None:
        return name, corner, seed, figures, notes
    process = subprocess.run([sys.executable, os.path.join(ROOT, post), folder], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
    if process.returncode != 0:
        notes.append(f"{post} failed: {process.stderr.strip()}")
    for line in process.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("note: "):
            notes.append(line[6:])
        else:
            notes.append(f"unread line from {post}: {line}")
    return name, corner, seed, figures, notes


def limits():
    rows = {}
    for path in ("signoff/baoslew.limits.toml", "signoff/ota_core.limits.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                # rows held at named corners only (typical current, noise at ss_hot) do not apply here
                # and rows at another supply or gain are left to the runs that set them
                if spec.get("stretch") or spec.get("samples") or spec.get("corners") or spec.get("at"):
                    continue
                bench, figure = spec["figure"].split(".", 1)
                rows.setdefault((bench, figure), []).append(spec)
    return rows


def verdicts(bench, figures):
    out = []
    for figure, value in sorted(figures.items()):
        for spec in limits().get((bench, figure), []):
            low, high = spec.get("min"), spec.get("max")
            met = (low is None or value >= low) and (high is None or value <= high)
            bound = f">= {low}" if low is not None else f"<= {high}"
            out.append(f"{spec['name']} {value:.4g} ({bound}): {'met' if met else 'MISSED'}")
    return out


def stage_cells():
    with open(os.path.join(ROOT, "signoff", "baoslew.toml"), "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def step_samples(jobs, corners, samples, tag):
    cells = stage_cells()
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in corners:
            for seed in range(1, samples + 1):
                folder = os.path.join(ROOT, "build", "sweeps", tag, f"{corner}_{seed}")
                tasks.append(pool.submit(run_deck, "step", "benches/step.sp", corner, folder, seed=seed,
                                         post="benches/step.py", cells=cells))
        results = [task.result() for task in tasks]
    missed = False
    for corner in corners:
        runs = [figures for name, place, seed, figures, notes in results if place == corner]
        print(f"step at {corner}, {samples} mismatch samples (seeds 1 to {samples})")
        for _, _, seed, figures, notes in (result for result in results if result[1] == corner):
            for note in notes:
                print(f"  note: seed {seed}: {note}")
        for figure, kind, bound in STEP_STATISTICS:
            values = np.array([run[figure] for run in runs if figure in run])
            if len(values) < samples:
                print(f"  {figure}: {samples - len(values)} of {samples} samples gave no value: MISSED")
                missed = True
                continue
            mean, sigma = values.mean(), values.std(ddof=1)
            edge = mean - 3 * sigma if kind == "min" else mean + 3 * sigma
            met = edge >= bound if kind == "min" else edge <= bound
            missed |= not met
            print(f"  {figure}: mean {mean:.4g}, sd {sigma:.3g}, least {values.min():.4g}, "
                  f"greatest {values.max():.4g}, mean {'less' if kind == 'min' else 'plus'} three sigma "
                  f"{edge:.4g} ({'>=' if kind == 'min' else '<='} {bound}): {'met' if met else 'MISSED'}")
    return missed


def crossings(jobs):
    cells = stage_cells()
    work = [(bench, "benches/{}.sp".format(bench), f"benches/{bench}.py", cells) for bench in ("step", "slew", "loop")]
    work.append(("core", "benches/core.sp", "benches/slew.py", ["ota_core"]))
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in CROSSINGS:
            for bench, deck, post, used in work:
                folder = os.path.join(ROOT, "build", "sweeps", "crossings", bench, corner)
                tasks.append(pool.submit(run_deck, bench, deck, corner, folder, post=post, cells=used))
        results = [task.result() for task in tasks]
    missed = False
    for bench, corner, seed, figures, notes in results:
        print(f"{bench} at {corner}: " + ", ".join(f"{key}={value:.5g}" for key, value in figures.items()))
        for note in notes:
            print(f"  note: {note}")
        for line in verdicts(bench, figures):
            print(f"  {line}")
            missed |= "MISSED" in line
        missed |= not figures
    missed |= step_samples(jobs, ["sf_cold", "fs_cold"], 30, "crossings_mismatch")
    return 1 if missed else 0


def headroom(jobs):
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in SKEW_CORNERS:
            folder = os.path.join(ROOT, "build", "sweeps", "pair_headroom", corner)
            tasks.append(pool.submit(run_deck, "pair_headroom", "benches/sweeps/pair_headroom.sp", corner, folder,
                                     cells=["bias", "ota_core"], schematic=True))
        results = [task.result() for task in tasks]
    wanted = ["pair_margin_v", "pair_other_margin_v", "replica_margin_v", "replica_other_margin_v",
              "tail_margin_v", "replica_tail_margin_v", "load_margin_v", "tail_current_a"]
    print("corner    " + " ".join(f"{key[:-2]:>20}" for key in wanted))
    failed = False
    for name, corner, seed, figures, notes in results:
        folder = os.path.join(ROOT, "build", "sweeps", "pair_headroom", corner)
        with open(os.path.join(folder, "run.log")) as handle:
            figures = {key: float(value) for key, value in (match.groups() for match in map(FIGURE.match, handle)
                                                            if match)}
        print(f"{corner:<10}" + " ".join(f"{figures[key]:>20.4g}" if key in figures else f"{'none':>20}"
                                          for key in wanted))
        for note in notes:
            print(f"  note: {note}")
        failed |= bool(notes) or any(key not in figures for key in wanted)
    return 1 if failed else 0


def boost_release(jobs, corners, schematic):
    # the step deck with x written beside the tail current: how far the boost has fallen back by the
    # time x has come back to its settled value
    with open(os.path.join(ROOT, "benches", "step.sp")) as handle:
        deck = handle.read()
    deck = deck.replace("save v(clk) v(track)", "save v(xdut.x) v(clk) v(track)")
    deck = deck.replace("wrdata step.txt clk track", "let x = v(xdut.x)\nwrdata release.txt x clk track")
    if "v(xdut.x)" not in deck or "release.txt" not in deck:
        raise SystemExit("benches/step.sp: the save and wrdata lines have changed; boost-release needs them")
    os.makedirs(os.path.join(ROOT, "build", "sweeps"), exist_ok=True)
    copy = os.path.join("build", "sweeps", "boost_release.sp")
    with open(os.path.join(ROOT, copy), "w") as handle:
        handle.write(deck)
    cells = stage_cells()
    with ThreadPoolExecutor(jobs) as pool:
        tasks = [pool.submit(run_deck, "boost_release", copy, corner,
                             os.path.join(ROOT, "build", "sweeps", "boost_release", corner), cells=cells,
                             schematic=schematic)
                 for corner in corners]
        results = [task.result() for task in tasks]
    failed = False
    for name, corner, seed, figures, notes in results:
        for note in notes:
            print(f"  note: {note}")
        path = os.path.join(ROOT, "build", "sweeps", "boost_release", corner, "release.txt")
        if notes or not os.path.exists(path):
            print(f"boost_release at {corner}: no run")
            failed = True
            continue
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1)
        if len(names) != table.shape[1] or not {"time", "x", "clk", "itail"} <= set(names):
            raise SystemExit(f"{path}: columns {names} do not hold time, x, clk and itail")
        column = {name: table[:, k] for k, name in enumerate(names)}
        time, x, clk, itail = column["time"], column["x"], column["clk"], column["itail"]
        high = clk > 0.5 * clk.max()
        rises = time[1:][high[1:] & ~high[:-1]]
        ends = [rise + 380e-9 for rise in rises]
        idle = float(np.median([np.interp(end, time, itail) for end in ends]))
        print(f"boost_release at {corner}: idle tail {1e6 * idle:.1f} uA")
        for rise, end in zip(rises, ends):
            inside = (time >= rise) & (time <= end)
            t, dx, tail = time[inside], x[inside] - np.interp(end, time, x), itail[inside]
            peak = int(np.argmax(np.abs(dx)))
            if abs(dx[peak]) < 50e-3:
                continue
            sign = np.sign(dx[peak])
            back = np.nonzero(sign * dx[peak:] <= 0)[0]
            if not len(back):
                print(f"  frame at {1e6 * rise:.1f} us: x never comes back to its settled value")
                failed = True
                continue
            when = t[peak + back[0]]
            top = int(np.argmax(tail))
            released = np.nonzero(tail[top:] < 1.2 * idle)[0]
            beyond = max(0.0, float(np.max(-sign * dx[peak + back[0]:])))
            print(f"  frame at {1e6 * rise:.1f} us, {'falling' if sign > 0 else 'rising'} out, x stepped "
                  f"{1e3 * abs(dx[peak]):.0f} mV: tail peak {tail[top] / idle:.2f} of idle at "
                  f"{1e9 * (t[top] - rise):.1f} ns; x back at {1e9 * (when - rise):.1f} ns with the tail at "
                  f"{np.interp(when, t, tail) / idle:.2f} of idle; tail under 1.2 of idle at "
                  + (f"{1e9 * (t[top + released[0]] - rise):.1f} ns" if len(released) else "never")
                  + f"; x then passes its settled value by {1e3 * beyond:.2f} mV")
    return 1 if failed else 0


def vcm_source(jobs, corner):
    # the step deck with vcm's source resistance changed: the tail's swing kicks inp through the
    # pair's gate capacitance, and the kick must not cost settling
    deck = inline(os.path.join(ROOT, "benches", "step.sp"))
    if deck.count("rvcm vcm_src vcm 1k\n") != 1:
        raise SystemExit("benches/bench_common.spice: no single 'rvcm vcm_src vcm 1k' line to change")
    cells = stage_cells()
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for resistance in ("1", "1k", "3k", "10k", "30k"):
            copy = os.path.join("build", "sweeps", f"vcm_source_{resistance}.sp")
            with open(os.path.join(ROOT, copy), "w") as handle:
                handle.write(deck.replace("rvcm vcm_src vcm 1k\n", f"rvcm vcm_src vcm {resistance}\n"))
            folder = os.path.join(ROOT, "build", "sweeps", "vcm_source", resistance)
            tasks.append((resistance, pool.submit(run_deck, "step", copy, corner, folder, post="benches/step.py",
                                                  cells=cells)))
        results = [(resistance, task.result()) for resistance, task in tasks]
    missed = False
    print(f"step at {corner} against the source resistance of vcm")
    for resistance, (name, place, seed, figures, notes) in results:
        print(f"  {resistance:>4} ohm: " + ", ".join(f"{key}={figures[key]:.5g}" for key in
                                                  ("settle_rise_ns", "settle_fall_ns", "overshoot_fall_pct")
                                                  if key in figures))
        for note in notes:
            print(f"    note: {note}")
        for line in verdicts("step", figures):
            print(f"    {line}")
            missed |= "MISSED" in line
        missed |= not figures
    return 1 if missed else 0


def thd_frequency(jobs, corners):
    cells = stage_cells()
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in corners:
            for cycles in (7, 15, 23, 31):
                folder = os.path.join(ROOT, "build", "sweeps", "thd_frequency", f"{corner}_{cycles}")
                tasks.append(pool.submit(run_deck, f"thd {cycles}/64 MHz", "benches/thd.sp", corner, folder,
                                         params={"cycles": cycles}, post="benches/thd.py", cells=cells))
        results = [task.result() for task in tasks]
    failed = False
    for name, corner, seed, figures, notes in results:
        value = figures.get("thd_db")
        print(f"{name} at {corner}: thd_db = {value:.2f}" if value is not None else f"{name} at {corner}: no value")
        for note in notes:
            print(f"  note: {note}")
        failed |= value is None
    return 1 if failed else 0


def clkgen(jobs, seeds):
    files = ["build/xschem/tgate.spice", "build/xschem/nswitch.spice", "build/xschem/clkgen.spice"]
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in STAGE_CORNERS:
            for seed in range(seeds + 1):
                folder = os.path.join(ROOT, "build", "sweeps", "clkgen_timing", f"{corner}_{seed}")
                tasks.append(pool.submit(run_deck, "clkgen_timing", "benches/sweeps/clkgen_timing.sp", corner,
                                         folder, seed=seed, files=files))
        results = [task.result() for task in tasks]
    failed = False
    for name, corner, seed, figures, notes in results:
        folder = os.path.join(ROOT, "build", "sweeps", "clkgen_timing", f"{corner}_{seed}")
        with open(os.path.join(folder, "run.log")) as handle:
            lines = [line.rstrip() for line in handle if line.startswith(
                ("gap ", "phi1e fall", "track fall", "phi1 fall", "clk rise", "en low", "supply", "checks"))]
        label = "nominal" if seed == 0 else f"mismatch seed {seed}"
        print(f"clkgen_timing at {corner}, {label}")
        for line in lines:
            print(f"  {line}")
        for note in notes:
            print(f"  note: {note}")
        failed |= bool(notes) or not any(line.startswith("checks failed: 0") for line in lines)
    return 1 if failed else 0


def bias_startup(jobs):
    cells = stage_cells()
    tasks = []
    with ThreadPoolExecutor(jobs) as pool:
        for corner in STAGE_CORNERS:
            folder = os.path.join(ROOT, "build", "sweeps", "bias_startup", corner)
            tasks.append(pool.submit(run_deck, "bias_startup", "benches/sweeps/bias_startup.sp", corner, folder,
                                     cells=cells))
        results = [task.result() for task in tasks]
    failed = False
    for name, corner, seed, figures, notes in results:
        folder = os.path.join(ROOT, "build", "sweeps", "bias_startup", corner)
        with open(os.path.join(folder, "run.log")) as handle:
            figures = dict(match.groups() for match in map(FIGURE.match, handle) if match)
        wanted = ("tail_settle_us", "x_settle_us", "b1_settle_us")
        print(f"bias_startup at {corner}: " + ", ".join(f"{key} = {figures.get(key, 'none')}" for key in wanted))
        for note in notes:
            print(f"  note: {note}")
        failed |= bool(notes) or any(key not in figures for key in wanted)
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["crossings", "thd-frequency", "clkgen", "bias-startup", "headroom",
                                          "step-hundred", "boost-release", "vcm-source"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="ota_core from its schematic, not its extraction")
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--corners", default=",".join(STAGE_CORNERS))
    arguments = parser.parse_args()
    if arguments.sweep == "crossings":
        sys.exit(crossings(arguments.jobs))
    if arguments.sweep == "thd-frequency":
        sys.exit(thd_frequency(arguments.jobs, arguments.corners.split(",")))
    if arguments.sweep == "vcm-source":
        sys.exit(vcm_source(arguments.jobs, "ss_hot"))
    if arguments.sweep == "boost-release":
        sys.exit(boost_release(arguments.jobs, ["ff_hot_high_supply", "ff_hot", "tt"], arguments.schematic))
    if arguments.sweep == "headroom":
        sys.exit(headroom(arguments.jobs))
    if arguments.sweep == "step-hundred":
        sys.exit(1 if step_samples(arguments.jobs, ["ss_cold", "fs_hot"], 100, "step_hundred") else 0)
    if arguments.sweep == "bias-startup":
        sys.exit(bias_startup(arguments.jobs))
    sys.exit(clkgen(arguments.jobs, arguments.seeds))


if __name__ == "__main__":
    main()
