import csv
import sys

# rows of the results table: row name, figure label, limit, unit, the better direction
ROWS = [
    ("settle_rise", "settling, rising 1.0 V step, 0.5 mV", "at most 400", "ns", "low"),
    ("settle_fall", "settling, falling 1.0 V step, 0.5 mV", "at most 400", "ns", "low"),
    ("settle_fine_rise", "settling, rising step, 0.25 mV (stretch)", "at most 400", "ns", "low"),
    ("settle_fine_fall", "settling, falling step, 0.25 mV (stretch)", "at most 400", "ns", "low"),
    ("slew_rise", "slew rate, rising", "at least 40", "V/us", "high"),
    ("slew_fall", "slew rate, falling", "at least 40", "V/us", "high"),
    ("overshoot_rise", "overshoot, rising step", "at most 5", "%", "low"),
    ("overshoot_fall", "overshoot, falling step", "at most 5", "%", "low"),
    ("tail_boost_rise", "peak over quiescent tail, rising step", "at least 4", "", "high"),
    ("tail_boost_fall", "peak over quiescent tail, falling step", "at least 4", "", "high"),
    ("iq", "quiescent supply current", "at most 280", "uA", "low"),
    ("pm_amplify", "phase margin, amplify phase", "at least 55", "deg", "high"),
    ("pm_reset", "phase margin, reset phase", "at least 55", "deg", "high"),
    ("thd", "THD, 1.2 Vpp output, 64 samples", "at most -66", "dB", "low"),
    ("noise", "output noise at ss_hot (estimate)", "at most 250", "uV", "low"),
    ("function", "gain from sampled outputs", "1.98 to 2.02", "", None),
    ("startup", "start-up, en to first good sample", "at most 10", "us", "low"),
]
MISMATCH = ["settle_rise_mismatch", "settle_fall_mismatch", "tail_boost_rise_mismatch",
            "tail_boost_fall_mismatch", "iq_mismatch"]


def main(path, run):
    values = {}
    with open(path) as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))

    print("| Figure | Limit | Typical (tt) | Worst corner | Unit | Netlist | Run |")
    print("|---|---|---|---|---|---|---|")
    for row, label, limit, unit, better in ROWS:
        found = values.get(row)
        if not found:
            sys.exit(f"no values for row {row} in {path}")
        typical = [value for where, value, _ in found if where == "tt"]
        if better == "low":
            where, worst, netlist = max(found, key=lambda item: item[1])
        elif better == "high":
            where, worst, netlist = min(found, key=lambda item: item[1])
        else:
            where, worst, netlist = max(found, key=lambda item: abs(item[1] - 2.0))
        shown = f"{typical[0]:.4g}" if typical else "not run at tt"
        print(f"| {label} | {limit} | {shown} | {worst:.4g} ({where}) | {unit} | {netlist} | {run} |")
    for row in MISMATCH:
        found = values.get(row)
        if not found:
            sys.exit(f"no values for row {row} in {path}")
        least = min(value for _, value, _ in found)
        most = max(value for _, value, _ in found)
        print(f"| {row}, ten samples at tt | as above | {least:.4g} to {most:.4g} | | | {found[0][2]} | {run} |")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
