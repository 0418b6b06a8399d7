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


def logic_edges(time, values, direction, fraction=0.5):
    if values.max() < LOGIC_MIN_HIGH:
        return np.empty(0)
    return crossings(time, values, fraction * values.max(), direction)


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


def read_params(folder, name, keys):
    # lines of "name = number", as ngspice prints scalars
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    values = {}
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise InputError(f"{path}: unreadable line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise InputError(f"{path}: {words[2]} is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}: {words[0]} is {value}")
        if words[0] in values:
            raise InputError(f"{path}: {words[0]} appears twice")
        values[words[0]] = value
    for key in keys:
        if key not in values:
            raise InputError(f"{path}: no line '{key} = number'")
    return values


def read_gain(folder, name):
    gain = read_params(folder, name, ["gain"])["gain"]
    if not 1.5 <= gain <= 8:
        raise InputError(f"{os.path.join(folder, name)}: a stage gain of {gain:g} is out of range")
    return gain


ARRAY_COLUMNS = ["frequency", "top_re", "top_im", "adc_re", "adc_im", "c_array", "vcm_adc"]
# the held value is read this long after track falls, once the input switch is off
HOLD_READ = 10e-9
# a switch gate is off below this share of its swing, and an edge starts where it crosses one
# less this, while what it drives has not yet moved
GATE_OFF = 0.1


@dataclass
class Array:
    capacitance: float
    top: float
    vcm: float

    def held(self, top, bottom):
        # charge on the floating top plate, returned to the array's input side
        charge = self.capacitance * (top - bottom) + self.top * top
        return self.vcm - (charge - self.top * self.vcm) / self.capacitance


def read_array(folder, name="adc_array.txt"):
    # an ac current of 1 A into the top plate with the input switch open
    table = read_table(folder, name, ARRAY_COLUMNS, min_rows=1)
    path = os.path.join(folder, name)
    if len(table["frequency"]) != 1:
        raise InputError(f"{path}: {len(table['frequency'])} rows, one expected")
    value = {column: float(table[column][0]) for column in ARRAY_COLUMNS}
    top = complex(value["top_re"], value["top_im"])
    bottom = complex(value["adc_re"], value["adc_im"])
    capacitance = value["c_array"]
    if value["frequency"] <= 0 or top == 0 or not 0 < capacitance < 1e-9:
        raise InputError(f"{path}: frequency, top-plate voltage or array capacitance out of range")
    omega = 2 * math.pi * value["frequency"]
    parasitic = (1 / top).imag / omega - capacitance * (1 - (bottom / top).real)
    if not 0 < parasitic < 0.5 * capacitance:
        raise InputError(f"{path}: top-plate capacitance of {1e15 * parasitic:.4g} fF against "
                         f"{1e12 * capacitance:.4g} pF of array")
    return Array(capacitance, parasitic, value["vcm_adc"])


@dataclass
class Frame:
    rise: float
    fall: float
    rejoin: float
    window_end: float
    end: float
    vin: float
    vref: float
    gain: float
    sample: float
    instant: float
    problem: str

    @property
    def target(self):
        return self.gain * self.vin - (self.gain - 1) * self.vref

    @property
    def high_time(self):
        return None if self.fall is None else self.fall - self.rise


def first_in(edges, start, stop):
    inside = edges[(edges > start) & (edges <= stop)]
    return float(inside[0]) if len(inside) else None


class Hold:
    # edges of the top plate's switch and of the input switch, for the held value
    def __init__(self, table):
        time = table["time"]
        self.opened = logic_edges(time, table["hold"], -1, GATE_OFF)
        self.closing = logic_edges(time, table["hold"], +1, GATE_OFF)
        self.track_leaves = logic_edges(time, table["track"], -1, 1 - GATE_OFF)
        self.track_rises = logic_edges(time, table["track"], +1)

    def sample(self, table, array, rise, limit, track_fall):
        # (held value, problem); neither for a frame that the run cuts off
        time = table["time"]
        opened = first_in(self.opened, rise, limit)
        if opened is None:
            return None, "the top plate is never released"
        if track_fall is None:
            return None, None
        leaves = first_in(self.track_leaves, rise, limit)
        if leaves is not None and leaves <= opened:
            return None, (f"the top plate is released {1e9 * (opened - leaves):.2f} ns after "
                          f"track starts to fall")
        earlier = self.track_rises[self.track_rises < track_fall]
        if len(earlier) and not logic_high(time, table["hold"], float(earlier[-1])):
            return None, f"the top plate floats when track rises at {1e6 * earlier[-1]:.3f} us"
        read = track_fall + HOLD_READ
        if read > time[-1]:
            return None, None
        closing = first_in(self.closing, opened, read)
        if closing is not None:
            return None, (f"the top plate is held again {1e9 * (closing - track_fall):.1f} ns after "
                          f"track's fall, before the held value is read")
        return array.held(at(time, table["top"], read), at(time, table["adc"], read)), None


def frames(table, gain=2.0, array=None):
    # without an array, as in a run that writes no top plate, the frames carry no held value
    time = table["time"]
    rises = logic_edges(time, table["clk"], +1)
    falls = logic_edges(time, table["clk"], -1)
    falls_start = logic_edges(time, table["clk"], -1, 1 - GATE_OFF)
    track_rises = logic_edges(time, table["track"], +1)
    track_falls = logic_edges(time, table["track"], -1)
    track_falls_start = logic_edges(time, table["track"], -1, 1 - GATE_OFF)
    hold = None if array is None else Hold(table)

    result = []
    for k, rise in enumerate(rises):
        end = float(rises[k + 1]) if k + 1 < len(rises) else None
        limit = end if end is not None else time[-1]
        fall = first_in(falls, rise, limit)
        track_fall = first_in(track_falls, rise, limit)
        # the settling window closes as the clock or track starts to fall, whichever comes first:
        # track and the top plate's hold follow the clock by gate delays, and what their edges
        # kick onto the array belongs to the adc, not to the stage's settling
        window_end = first_in(track_falls_start, rise, limit)
        clock_end = first_in(falls_start, rise, limit)
        if window_end is not None and clock_end is not None:
            window_end = min(window_end, clock_end)
        # the array keeps the previous sample from the clock's rise until track rises
        stop = window_end if window_end is not None else limit
        track_rise = track_rises[(track_rises >= rise) & (track_rises <= stop)]
        rejoin = 0.5 * (rise + float(track_rise[0])) if len(track_rise) else None
        sample = problem = None
        if hold is not None:
            sample, problem = hold.sample(table, array, rise, limit, track_fall)
        result.append(Frame(
            rise=float(rise), fall=fall, rejoin=rejoin, window_end=window_end, end=end,
            vin=at(time, table["vin"], rise), vref=at(time, table["vref"], rise), gain=gain,
            sample=sample, instant=None if window_end is None else at(time, table["adc"], window_end),
            problem=problem))
    return result


def complete(frame_list):
    # frames cut off by the end of the run are dropped; a frame with a problem is kept
    while frame_list and frame_list[-1].sample is None and frame_list[-1].problem is None:
        frame_list = frame_list[:-1]
    return frame_list


def unsampled(frame_list):
    # why a frame of the list has no held value, or None
    for frame in frame_list:
        if frame.sample is None:
            reason = frame.problem or "no held value"
            return f"frame at {1e6 * frame.rise:.3f} us: {reason}"
    return None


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
