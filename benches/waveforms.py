import math
import os
import sys
from dataclasses import dataclass

import numpy as np

# a logic column that never reaches this was never asserted, whatever its noise
LOGIC_MIN_HIGH = 0.5


class InputError(Exception):
    pass


def run_folder():
    if len(sys.argv) > 1:
        return sys.argv[1]
    return os.environ.get("SIGNOFF_DIR") or "."


def read_table(folder, name, columns, min_rows=2):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    if not lines:
        raise InputError(f"{path}: empty file")

    # ngspice writes node voltages by bare name, but accept v(name) too
    header = [word[2:-1] if word.lower().startswith("v(") and word.endswith(")") else word
              for word in lines[0][1]]
    index = {}
    for column in columns:
        found = [position for position, word in enumerate(header) if word == column]
        if not found:
            raise InputError(f"{path}: no column {column} in header {' '.join(lines[0][1])}")
        if len(found) > 1:
            raise InputError(f"{path}: column {column} appears {len(found)} times")
        index[column] = found[0]

    rows = lines[1:]
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} rows of data, at least {min_rows} needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
    try:
        data = np.array([fields for number, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise InputError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
        raise InputError(f"{path}: numbers that numpy cannot read")
    finite = np.all(np.isfinite(data), axis=1)
    if not finite.all():
        raise InputError(f"{path}:{rows[int(np.argmin(finite))][0]}: NaN or infinite value")

    table = {column: data[:, index[column]] for column in columns}
    scale = columns[0]
    if np.any(np.diff(table[scale]) < 0):
        bad = int(np.argmax(np.diff(table[scale]) < 0))
        raise InputError(f"{path}:{rows[bad + 1][0]}: {scale} runs backwards")
    return table


def crossings(time, values, level, direction):
    if direction > 0:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    before, after = values[hits], values[hits + 1]
    return time[hits] + (level - before) * (time[hits + 1] - time[hits]) / (after - before)


def logic_threshold(values):
    return 0.5 * values.max()


def logic_edges(time, values, direction):
    if values.max() < LOGIC_MIN_HIGH:
        return np.empty(0)
    return crossings(time, values, logic_threshold(values), direction)


def logic_high(time, values, when):
    return values.max() >= LOGIC_MIN_HIGH and np.interp(when, time, values) > logic_threshold(values)


def at(time, values, when):
    return float(np.interp(when, time, values))


def window(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop < start:
        raise InputError(f"window {start:.6g} s to {stop:.6g} s lies outside the run "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return points, samples


def trapezoid(points, samples):
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def mean(time, values, start, stop):
    points, samples = window(time, values, start, stop)
    return trapezoid(points, samples) / (stop - start)


def running_integral(time, values, when):
    # exact integral of the piecewise-linear waveform from time[0] to each instant in when
    total = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    row = np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 1)
    level = np.interp(when, time, values)
    return total[row] + 0.5 * (values[row] + level) * (when - time[row])


@dataclass
class Frame:
    rise: float
    fall: float
    sample_time: float
    end: float
    vin: float
    vref: float
    sample: float

    @property
    def target(self):
        return 2.0 * self.vin - self.vref

    @property
    def high_time(self):
        return None if self.fall is None else self.fall - self.rise


def frames(table):
    time = table["time"]
    rises = logic_edges(time, table["clk"], +1)
    falls = logic_edges(time, table["clk"], -1)
    track_falls = logic_edges(time, table["track"], -1)

    result = []
    for k, rise in enumerate(rises):
        end = float(rises[k + 1]) if k + 1 < len(rises) else None
        limit = end if end is not None else time[-1]
        fall = falls[(falls > rise) & (falls <= limit)]
        sample = track_falls[(track_falls > rise) & (track_falls <= limit)]
        # the window closes at the clock's fall or at track's, whichever comes first: track
        # normally follows the clock by a gate delay, and the charge kicked onto the array as
        # the adc switch opens belongs to the adc, not to the stage's settling
        sample_time = float(sample[0]) if len(sample) else None
        if sample_time is not None and len(fall):
            sample_time = min(sample_time, float(fall[0]))
        result.append(Frame(
            rise=float(rise),
            fall=float(fall[0]) if len(fall) else None,
            sample_time=sample_time,
            end=end,
            vin=at(time, table["vin"], rise),
            vref=at(time, table["vref"], rise),
            sample=None if sample_time is None else at(time, table["adc"], sample_time)))
    return result


def complete(frame_list):
    while frame_list and frame_list[-1].sample is None:
        frame_list = frame_list[:-1]
    return frame_list


class Report:
    def __init__(self):
        self.lines = []

    def figure(self, name, value):
        self.lines.append((name, float(value), None))

    def skip(self, names, reason):
        for name in [names] if isinstance(names, str) else names:
            self.lines.append((name, None, reason))

    def remark(self, text):
        self.lines.append((None, None, text))

    def emit(self):
        for name, value, reason in self.lines:
            if name is not None and value is not None and not math.isfinite(value):
                raise InputError(f"{name} came out as {value}")
        for name, value, reason in self.lines:
            if name is None:
                print(f"note: {reason}")
            elif value is None:
                print(f"note: {name} not computed: {reason}")
            else:
                print(f"{name} = {value:.6g}")


def run(measure):
    try:
        report = measure(run_folder())
        report.emit()
    except InputError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(2)
