import json
import math
import os

import numpy as np

VDD = 1.8
EDGE = 0.5e-9
TRACK_DELAY = 3e-9
# track falls this long after the clock, the top plate's hold this long after either clock edge
TRACK_LAG = 1e-9
HOLD_DELAY = 0.2e-9
LOW_TIME = 600e-9
TAIL = 35e-6

# the adc array, its top plate's own capacitance and the input side's capacitance to ground
ARRAY = 2e-12
TOP = 20e-15
BOTTOM = 100e-15
VCM = 0.6
PROBE = 10e6


def write(path, columns, table):
    data = np.column_stack([table[name] for name in columns])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(columns), comments="")


def write_params(path, **values):
    with open(path, "w") as handle:
        handle.writelines(f"{name} = {value if isinstance(value, str) else format(value, '.10e')}\n"
                          for name, value in values.items())


def write_array(folder, top=TOP, bottom=BOTTOM):
    # 1 A into the top plate at PROBE with both plates floating, as the decks measure it
    omega = 2 * math.pi * PROBE
    share = ARRAY / (ARRAY + bottom)
    voltage = 1 / (1j * omega * (top + ARRAY * (1 - share)))
    table = {"frequency": [PROBE], "top_re": [voltage.real], "top_im": [voltage.imag],
             "adc_re": [(share * voltage).real], "adc_im": [(share * voltage).imag],
             "c_array": [ARRAY], "vcm_adc": [VCM]}
    write(os.path.join(folder, "adc_array.txt"), list(table), table)


def pwl(grid, breaks):
    times, values = zip(*breaks)
    return np.interp(grid, times, values)


def ramp_breaks(events, initial, ramp):
    # events are (centre time, new value); each change is a linear ramp centred on its time
    breaks = [(0.0, initial)]
    level = initial
    for when, value in events:
        breaks += [(when - ramp / 2, level), (when + ramp / 2, value)]
        level = value
    return breaks


class Clocked:
    # hold_delay None never releases the top plate; hold_low holds it again that long after release
    def __init__(self, highs, first_rise=1e-6, tail=100e-9, dense=0.25e-9, coarse=1e-9, track_lag=TRACK_LAG,
                 hold_delay=HOLD_DELAY, hold_low=None):
        self.rises, self.falls = [], []
        now = first_rise
        for high in highs:
            self.rises.append(now)
            self.falls.append(now + high)
            now += high + LOW_TIME
        self.end = self.falls[-1] + tail
        self.track_rises = [rise + TRACK_DELAY for rise in self.rises]
        self.track_falls = [fall + track_lag for fall in self.falls]
        if hold_delay is None:
            self.releases, self.reholds = [], []
        else:
            self.releases = [fall + hold_delay for fall in self.falls]
            self.reholds = [rise + hold_delay for rise in self.rises[1:]] + [self.end + 1]
            if hold_low is not None:
                self.reholds = [release + hold_low for release in self.releases]

        pieces = [np.arange(0.0, self.end, coarse), [self.end]]
        for rise, fall in zip(self.rises, self.falls):
            pieces.append(np.arange(rise, fall + 5e-9, dense))
        self.extra = []
        for edge in self.rises + self.falls + self.track_rises + self.track_falls + self.releases + self.reholds:
            self.extra += [edge - EDGE / 2, edge, edge + EDGE / 2]
        self.pieces = pieces

    def build(self, more=()):
        grid = np.unique(np.concatenate(self.pieces + [self.extra, list(more)]))
        self.grid = grid[(grid >= 0) & (grid <= self.end)]
        edges = sorted([(t, VDD) for t in self.rises] + [(t, 0.0) for t in self.falls])
        self.clk = pwl(self.grid, ramp_breaks(edges, 0.0, EDGE))
        edges = sorted([(t, VDD) for t in self.track_rises] + [(t, 0.0) for t in self.track_falls])
        self.track = pwl(self.grid, ramp_breaks(edges, 0.0, EDGE))
        edges = sorted([(t, VDD) for t in self.reholds] + [(t, 0.0) for t in self.releases])
        self.hold = pwl(self.grid, ramp_breaks(edges, VDD, EDGE))
        return self.grid

    def inputs(self, values, initial):
        # inputs change halfway through the sample phase ahead of each frame
        events = [(rise - 300e-9, value) for rise, value in zip(self.rises, values)]
        return pwl(self.grid, ramp_breaks(events, initial, 1e-9))

    def adc(self, response, initial):
        # response(k, seconds after the clock edge, start) gives the array voltage while track is high
        adc = np.full_like(self.grid, initial)
        held = initial
        for k, (rise, on, off) in enumerate(zip(self.rises, self.track_rises, self.track_falls)):
            later = self.grid >= on
            adc[later] = held
            during = later & (self.grid <= off)
            adc[during] = response(k, self.grid[during] - rise, held)
            held = float(response(k, np.array([off - rise]), held)[0])
            adc[self.grid > off] = held
        return adc

    def array(self, adc, charge=lambda k, level: 0.0, kick=0.0):
        # the top plate and the input side once the top plate floats. charge(k, level) is what
        # the top plate takes as it is released with the input side at level, and kick is the
        # input switch's step on the floating input side. Returns the input side, the top plate
        # and the held value of each released frame.
        grid = self.grid
        adc = adc.copy()
        top = np.full_like(grid, VCM)
        held = []
        for k, (release, rehold) in enumerate(zip(self.releases, self.reholds)):
            off = self.track_falls[k]
            level = float(np.interp(release, grid, adc))
            charge_k = charge(k, level)
            total = ARRAY * (VCM - level) + TOP * VCM + charge_k
            held.append(level - charge_k / ARRAY)
            floating = (grid > release) & (grid < rehold)
            adc[floating & (grid > off)] += kick * np.clip((grid[floating & (grid > off)] - off) / 0.3e-9, 0, 1)
            top[floating] = (total + ARRAY * adc[floating]) / (ARRAY + TOP)
            # once held again the input side sits at the held value until track rises
            following = self.track_rises[k + 1] if k + 1 < len(self.track_rises) else self.end + 1
            adc[(grid >= rehold) & (grid < following)] = held[-1]
        return adc, top, held


def settling(final, delay, tau, bumps=()):
    # bumps are (seconds after the clock edge, height in the direction of the step, sigma)
    def response(elapsed, start):
        direction = math.copysign(1.0, final - start)
        value = np.where(elapsed < delay, start,
                         final + (start - final) * np.exp(-np.clip(elapsed - delay, 0, None) / tau))
        for centre, height, sigma in bumps:
            value = value + direction * height * np.exp(-0.5 * ((elapsed - centre) / sigma) ** 2)
        return value
    return response


# midscale frames, a frame to 0.4 V, then stretched frames that step to 1.4 V and back to 0.4 V in
# turn, the first a rise. tau, boost, bumps and drift (a ramp in V/s from the clock edge) hold one
# entry per stretched frame. Spikes are (start, width, height in units of the design tail current)
# added to itail. idle_tails gives the tail current of the first frames, one entry each. pedestal
# is the top plate's own step as it is released, kick the input switch's step on the array.
def step_case(folder, tau=(15e-9, 20e-9), delay=10e-9, boost=(5.5, 4.5), bumps=None, drift=None,
              offset=1.7e-3, spikes=(), fault=None, tail=TAIL, midscale_frames=6, track_lag=TRACK_LAG,
              hold_delay=HOLD_DELAY, kick=0.0, pedestal=0.0, stretch=1.5e-6, gain=2.0, idle_tails=()):
    count = len(tau)
    bumps = bumps or ((),) * count
    drift = drift or (0.0,) * count
    outputs = [0.9] * midscale_frames + [0.4] + [(1.4, 0.4)[j % 2] for j in range(count)]
    vins = [(output + (gain - 1) * 0.9) / gain for output in outputs]
    highs = [400e-9] * (midscale_frames + 1) + [stretch] * count
    clocked = Clocked(highs, track_lag=track_lag, hold_delay=hold_delay)
    stepped = {midscale_frames + 1 + j: j for j in range(count)}
    spike_breaks = [t for when, width, height in spikes for t in (when, when + 0.05e-9,
                                                                    when + width - 0.05e-9, when + width)]
    grid = clocked.build(spike_breaks)
    targets = [gain * vin - (gain - 1) * 0.9 for vin in vins]

    def response(k, elapsed, start):
        if fault in ("track_low", "adc_hold"):
            return np.full_like(elapsed, 0.4)
        if fault == "bias_off":
            return np.full_like(elapsed, 0.9)
        if fault == "swapped":
            return settling(VDD, delay, 5e-9)(elapsed, start)
        if k in stepped:
            j = stepped[k]
            return settling(targets[k] + offset, delay, tau[j], bumps[j])(elapsed, start) + drift[j] * elapsed
        which = 0 if targets[k] >= (targets[k - 1] if k else 0.9) else 1
        return settling(targets[k] + offset, delay, tau[which])(elapsed, start)

    initial = {"track_low": 0.4, "adc_hold": 0.4, "bias_off": 0.9}.get(fault, 0.9 + offset)
    adc, top, _ = clocked.array(clocked.adc(response, initial), lambda k, level: -ARRAY * pedestal, kick)

    if fault == "bias_off":
        tail = 1e-9
    itail = np.full_like(grid, tail)
    # the tail settles through the first frames after en
    for k, level in enumerate(idle_tails):
        stop = clocked.rises[k + 1] if k + 1 < len(clocked.rises) else grid[-1] + 1
        itail[(grid >= clocked.rises[k]) & (grid < stop)] = level
    for k, rise in enumerate(clocked.rises):
        change = abs(targets[k] - (targets[k - 1] if k else 0.9))
        if change < 0.1 or fault == "bias_off":
            continue
        height = (boost[stepped.get(k, 0)] - 1) * tail
        start = rise + delay
        itail += pwl(grid, [(0, 0), (start, 0), (start + 2e-9, height), (start + 22e-9, height),
                            (start + 42e-9, 0), (grid[-1] + 1, 0)])
    for when, width, height in spikes:
        itail += pwl(grid, [(0, 0), (when, 0), (when + 0.05e-9, height * TAIL),
                            (when + width - 0.05e-9, height * TAIL), (when + width, 0),
                            (grid[-1] + 1, 0)])
    clock_supply = 12e-6 if fault == "bias_off" else 50e-6
    base = 0.0 if fault == "bias_off" else 115e-6
    isupply = base + itail + clock_supply * clocked.clk / VDD

    track = np.zeros_like(grid) if fault == "track_low" else clocked.track
    table = {"time": grid, "clk": clocked.clk, "track": track, "adc": adc, "top": top, "hold": clocked.hold,
             "vin": clocked.inputs(vins, 0.9), "vref": np.full_like(grid, 0.9),
             "itail": itail, "isupply": isupply}
    write(os.path.join(folder, "step.txt"), list(table), table)
    write_params(os.path.join(folder, "step_params.txt"), gain=gain)
    write_array(folder)
    return clocked


# bottom plate stepped down at 300 ns and back up at 900 ns, slopes in V/us. Each pair of
# (rise, fall) slopes in cycles repeats this 1.2 us later. With lead_in the bottom plate starts
# just under 0.9 V and the output near vcm, as before the first clock edge. With inverting false
# the bottom plate moves with the output instead of against it.
def slew_case(folder, rise_slopes=(50.0, 80.0), fall_slopes=(60.0, 45.0), swing=1.0,
              bottom_step=1.0, kick=True, lead_in=True, cycles=(), inverting=True):
    period = 1.2e-6
    pairs = [(rise_slopes, fall_slopes)] + list(cycles)
    low, high = 0.4, 0.4 + swing

    def output(edge, start, stop, slopes):
        direction = 1.0 if stop > start else -1.0
        size = abs(stop - start)
        breaks = [(edge - 1e-9, start)]
        if kick:
            breaks += [(edge + 0.5e-9, start - direction * 0.03), (edge + 3e-9, start),
                       (edge + 3.25e-9, start + direction * 0.1 * size)]
            level, now = start + direction * 0.1 * size, edge + 3.25e-9
        else:
            breaks += [(edge + 3e-9, start)]
            level, now = start, edge + 3e-9
        for slope, share in zip(slopes, (0.5, 0.95)):
            target = start + direction * share * size
            now += abs(target - level) / (slope * 1e6)
            breaks.append((now, target))
            level = target
        return breaks, now, level

    edges, moves = [], []
    for j, (rise, fall) in enumerate(pairs):
        edges += [300e-9 + j * period, 900e-9 + j * period]
        moves += [(low, high, rise), (high, low, fall)]
    stop = 1.5e-6 + (len(pairs) - 1) * period
    shapes = [output(edge, *move) for edge, move in zip(edges, moves)]
    dense = [np.arange(edge - 10e-9, edge + 100e-9, 0.1e-9) for edge in edges]
    grid = np.unique(np.concatenate([np.arange(0, stop, 1e-9), [stop]] + dense
                                    + [[t for t, _ in breaks] for breaks, _, _ in shapes]))
    out = np.full_like(grid, low)
    for k, (edge, (start, final, slopes), (breaks, end, level)) in enumerate(zip(edges, moves, shapes)):
        following = edges[k + 1] - 1e-9 if k + 1 < len(edges) else stop + 1
        segment = (grid >= edge - 1e-9) & (grid < following)
        out[segment] = pwl(grid[segment], breaks + [(end + 1, level)])
        tail = segment & (grid >= end)
        out[tail] = final + (level - final) * np.exp(-(grid[tail] - end) / 5e-9)

    sense = 1.0 if inverting else -1.0
    bottom_low, bottom_high = 0.9 - sense * (bottom_step - 0.5), 0.9 + sense * 0.5
    events = [(edge, bottom_low if k % 2 == 0 else bottom_high) for k, edge in enumerate(edges)]
    if lead_in:
        out[grid < 150e-9] = 0.6
        settling = (grid >= 150e-9) & (grid < edges[0] - 1e-9)
        out[settling] = low + 0.2 * np.exp(-(grid[settling] - 150e-9) / 5e-9)
        events.insert(0, (150e-9, bottom_high))
    bottom = pwl(grid, ramp_breaks(events, 0.89 if lead_in else bottom_high, 0.4e-9))
    write(os.path.join(folder, "slew.txt"), ["time", "bottom", "out"],
          {"time": grid, "bottom": bottom, "out": out})


def loop_gain(frequency, gain, poles):
    s = 2j * np.pi * frequency
    value = gain * np.ones_like(s)
    for pole in poles:
        value = value / (1 + s / (2 * np.pi * pole))
    return value


# double injection on a two-pole loop whose source resistance is loaded by an RC network
def loop_case(folder, phase, gain=1000.0, poles=(10e3, 20e6), fmin=1.0, fmax=10e9):
    frequency = np.logspace(math.log10(fmin), math.log10(fmax), int(20 * math.log10(fmax / fmin)) + 1)
    s = 2j * np.pi * frequency
    source = 2e3
    load = 1 / (1 / 50e3 + s * 2e-12)
    loop = loop_gain(frequency, gain, poles)

    # with amplifier gain a, source resistance zo and load zi the return ratio is a*zi/(zi+zo)
    amplifier = loop * (load + source) / load
    voltage_ratio = amplifier + source / load
    current_ratio = (amplifier + 1) * load / source
    vfwd = 1 / (1 + voltage_ratio)
    ifwd = 1 / (1 + current_ratio)
    table = {"frequency": frequency,
             "vfwd_re": vfwd.real, "vfwd_im": vfwd.imag,
             "vret_re": (-voltage_ratio * vfwd).real, "vret_im": (-voltage_ratio * vfwd).imag,
             "ifwd_re": ifwd.real, "ifwd_im": ifwd.imag,
             "iret_re": (-current_ratio * ifwd).real, "iret_im": (-current_ratio * ifwd).imag}
    write(os.path.join(folder, f"loop_{phase}.txt"), list(table), table)
    return loop, voltage_ratio, current_ratio


def two_pole_margin(gain, poles):
    # |T| = 1 is a quadratic in w^2 for two real poles
    a, b = (2 * math.pi * pole for pole in poles)
    x = (-(a * a + b * b) + math.sqrt((a * a + b * b) ** 2 + 4 * a * a * b * b * (gain ** 2 - 1))) / 2
    unity = math.sqrt(x)
    margin = 180 - math.degrees(math.atan(unity / a) + math.atan(unity / b))
    return unity / (2 * math.pi), margin


def sampled_case(folder, name, vins, samples, extra=None, breaks=(), initial=0.0, charge=lambda k, level: 0.0,
                 kick=-0.25, hold_delay=HOLD_DELAY):
    clocked = Clocked([400e-9] * len(vins), coarse=2e-9, dense=1e-9, hold_delay=hold_delay)
    grid = clocked.build([t + shift for t in breaks for shift in (-EDGE / 2, 0, EDGE / 2)])
    values = list(samples)

    def response(k, elapsed, start):
        return values[k] + (start - values[k]) * np.exp(-np.clip(elapsed - 5e-9, 0, None) / 10e-9)

    adc, top, held = clocked.array(clocked.adc(response, initial), charge, kick)
    table = {"time": grid, "clk": clocked.clk, "track": clocked.track, "adc": adc, "top": top,
             "hold": clocked.hold, "vin": clocked.inputs(vins, vins[0]), "vref": np.full_like(grid, 0.9)}
    if extra:
        table.update({key: function(grid) for key, function in extra.items()})
    write(os.path.join(folder, f"{name}.txt"), list(table), table)
    return held


def pedestal_charge(coefficients):
    # the charge that moves the held value by sum(c_i x^i), x the level less 0.9 V
    return lambda k, level: -ARRAY * sum(c * (level - 0.9) ** i for i, c in enumerate(coefficients))


# cosine input, and each sample carries the given amplitude of each harmonic order of the output.
# cycles is what the input does and claimed what the deck says it did. lead_error is added to the
# warm-up frames, pedestal gives the held value's step as a polynomial of the level less 0.9 V.
def thd_case(folder, harmonics=None, cycles=7, warmup=6, frames=64, dc=0.5e-3, error=None, claimed=None,
             gain=2.0, swing=1.2, lead_error=0.0, pedestal=(), hold_delay=HOLD_DELAY):
    harmonics = harmonics or {}
    write_params(os.path.join(folder, "thd_params.txt"), cycles=cycles if claimed is None else claimed, gain=gain)
    write_array(folder)
    theta = 2 * np.pi * cycles * np.arange(warmup + frames) / 64
    vins = 0.9 + swing / 2 / gain * np.cos(theta)
    samples = gain * vins - (gain - 1) * 0.9 + dc
    for order, height in harmonics.items():
        samples = samples + height * np.cos(order * theta)
    samples[:warmup] += lead_error
    if error is not None:
        samples[error[0]] += error[1]
    return sampled_case(folder, "thd", vins, samples, charge=pedestal_charge(pedestal), hold_delay=hold_delay)


# each density is given as (rms over all frequencies, corner frequency)
# each term is (rms of the stage's own noise, corner); the bench's sources add a flat density of
# source_share times the term's rms, spread to the top of the sweep
def noise_case(folder, reset=(150e-6, 50e6), amplify=(90e-6, 20e6), top=10e9,
               params=(125.0, 1e-12, 1e-12, 0.2e-12), rolloff=2, source_share=0.3, rdc=10e6,
               fstart=None, vout_amplify=0.905, devices=None, cint=1e-12, cfb=None):
    # rms figures are output-referred; the reset file holds the density of the charge on cint, as
    # v(charge) of the deck, so it is written cfb / cint times the output's. rolloff 2 falls as
    # f^-4 in power above the pole, 1 as f^-2 (one pole) and 0 is flat to the top
    temp, cs, cf, cp = params
    cfb = cf if cfb is None else cfb
    corner = 1 / (2 * math.pi * rdc * cfb)
    fstart = 10 * corner if fstart is None else fstart
    expected = {}
    sources = {}
    for name, (rms, pole), start in (("reset", reset, 1e4), ("amplify", amplify, fstart)):
        frequency = np.logspace(math.log10(start), math.log10(top), int(20 * math.log10(top / start)) + 1)
        x = frequency / pole
        if rolloff == 2:
            level = rms ** 2 / (pole * math.pi / 4)
            density = np.sqrt(level / (1 + x ** 2) ** 2)
            primitive = lambda u: u / (2 * (1 + u ** 2)) + np.arctan(u) / 2
            beyond = math.pi / 4
        elif rolloff == 1:
            level = rms ** 2 / (pole * math.pi / 2)
            density = np.sqrt(level / (1 + x ** 2))
            primitive = np.arctan
            beyond = math.pi / 2
        else:
            level = rms ** 2 / top
            density = np.full_like(frequency, math.sqrt(level))
            primitive = lambda u: u
            beyond = math.inf
        expected[name] = math.sqrt(level * pole * (primitive(x[-1]) - primitive(x[0])))
        expected[f"{name}_unbounded"] = math.sqrt(level * pole * (beyond - primitive(x[0])))
        source = np.full_like(frequency, source_share * rms / math.sqrt(top - start))
        sources[name] = source_share * rms * math.sqrt((frequency[-1] - frequency[0]) / (top - start))
        written = cfb / cint if name == "reset" else 1.0
        write(os.path.join(folder, f"noise_{name}.txt"), ["frequency", "onoise", "sources"],
              {"frequency": frequency, "onoise": written * np.sqrt(density ** 2 + source ** 2),
               "sources": written * source})
        parts = devices if devices is not None else default_devices(rms, sources[name])
        write_devices(os.path.join(folder, f"noise_{name}_devices.txt"),
                      [(device, part, written * value) for device, part, value in parts])
    with open(os.path.join(folder, "noise_params.txt"), "w") as handle:
        handle.write("temp_c ctot cp cfb cint rdc fstart vout_amplify\n")
        handle.write(f"{temp:.6e} {cs + cf + cp:.6e} {cp:.6e} {cfb:.6e} {cint:.6e} {rdc:.6e} {fstart:.6e} "
                     f"{vout_amplify:.6e}\n")
    kelvin = temp + 273.15
    expected["floor"] = math.sqrt(1.380649e-23 * kelvin * (cs + cf + cp)) / cfb
    expected["sources"] = math.hypot(sources["reset"], sources["amplify"])
    return expected


# integrated noise by device and part, as ngspice prints its summary; the mirror has 64% of the power
def default_devices(rms, source):
    return [("m.xota.xota.xm4.msky130_fd_pr__nfet_01v8_lvt", "1overf", 0.6 * rms),
            ("m.xota.xota.xm4.msky130_fd_pr__nfet_01v8_lvt", "id", 0.2 * math.sqrt(5) * rms),
            ("m.xota.xota.xm4.msky130_fd_pr__nfet_01v8_lvt", "rbdb", 0.0),
            ("r.xota.xota.xrz.x0.rbody", "thermal", 0.6 * rms),
            ("r.xota.xota.xrz.x0.rbody", "1overf", 0.0),
            ("rvin", "thermal", source)]


def write_devices(path, devices):
    lines = ["inoise_total = 1.0e-02", "onoise_total = 1.0e-04"]
    for device, part, value in devices:
        if device.startswith("m."):
            lines.append(f"onoise_total.{device} = {value:.10e}")
            lines.append(f"onoise_total.{device}.{part} = {value:.10e}")
        else:
            lines.append(f"onoise_total_{device} = {value:.10e}")
            lines.append(f"onoise_total_{device}_{part} = {value:.10e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# one run per entry of enables, clock from 1 us with samples at each clock fall. The first
# run, function.txt, goes on to the eight gain inputs, then drops en for pulse = (low, high) seconds
# after the last gain sample and holds the start-up input for restart_frames more. valid rises
# valid_delay after each rise of en (one entry per run, or None for never; restart_delay
# after the pulse, if given) and falls valid_drop
# after en falls (None for never). Each sample after en misses its settled value by error0 decaying
# with decay_time from en's last rise, and reads 0.6 V while en is low. settled_shift moves the
# start-up runs' settled value away from the gain frames' own. glitch is (run, frame, height). gain
# is the stage's own, deck_gain the deck's; pedestal and hold_delay are as for thd_case.
def function_case(folder, gain=1.994, offset=1.2e-3, enables=(1.997e-6, 1.7e-6, 2.2e-6, 2.45e-6),
                  valid_delay=(1.5e-6,) * 4, error0=50e-3, decay_time=0.25e-6, startup_frames=6,
                  glitch=None, settled_shift=0.0, inputs=(0.94, 0.66, 1.18, 0.70, 1.10, 0.78, 1.02, 0.86),
                  startup_vin=1.1, names=("function", "startup_1", "startup_2", "startup_3"),
                  vin_kick=None, pulse=(50e-9, 400e-9), valid_drop=1e-9, restart_frames=5,
                  restart_delay=None, deck_gain=2.0, pedestal=(), hold_delay=HOLD_DELAY):
    # vin_kick is (run, frame, volts) added to the vin node alone, as a source loaded by the
    # bottom plates still charging after en reads at the clock's rise
    write_params(os.path.join(folder, "function_params.txt"), gain=deck_gain)
    write_array(folder)
    settled = lambda vin: gain * vin - (gain - 1) * 0.9 + offset
    for run, (name, enable, delay) in enumerate(zip(names, enables, valid_delay)):
        vins = [startup_vin] * (1 + startup_frames)
        rises, falls = ([] if enable is None else [enable]), []
        if run == 0:
            vins += list(inputs)
            if pulse is not None:
                last_sample = 1e-6 * len(vins) + 400e-9
                falls.append(last_sample + pulse[0])
                rises.append(last_sample + pulse[0] + pulse[1])
                vins += [startup_vin] * restart_frames

        samples = []
        for k, vin in enumerate(vins):
            when = 1e-6 * (k + 1) + 400e-9
            since = [rise for rise in rises if rise < when]
            if not since or any(since[-1] < fall < when for fall in falls):
                samples.append(0.0 if not since else 0.6)
                continue
            value = settled(vin) + error0 * math.exp(-(when - since[-1]) / decay_time)
            if run > 0:
                value += settled_shift
            samples.append(value)
        if glitch is not None and glitch[0] == run:
            samples[glitch[1]] += glitch[2]
        if vin_kick is not None and vin_kick[0] == run:
            vins[vin_kick[1]] += vin_kick[2]

        en_events = sorted([(rise, VDD) for rise in rises] + [(fall, 0.0) for fall in falls])
        valid_events = []
        if delay is not None:
            valid_events += [(rise + (delay if k == 0 or restart_delay is None else restart_delay), VDD)
                             for k, rise in enumerate(rises)]
        if valid_drop is not None:
            valid_events += [(fall + valid_drop, 0.0) for fall in falls]
        valid_events.sort()
        extra = {"en": lambda grid, events=en_events: pwl(grid, ramp_breaks(events, 0.0, EDGE)),
                 "valid": lambda grid, events=valid_events: pwl(grid, ramp_breaks(events, 0.0, EDGE))}
        sampled_case(folder, name, vins, samples, extra=extra, breaks=[when for when, _ in en_events + valid_events],
                     charge=pedestal_charge(pedestal), hold_delay=hold_delay)


# a signoff run folder with spec/values.csv; rows maps a row to its (where, value) pairs, and
# statuses maps a row to its status in report.json, which is written only when statuses is given
def results_case(folder, rows, statuses=None, name="baoslew", verdict="OPEN", netlist="schematic"):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, pairs in rows.items():
            for where, value in pairs:
                handle.write(f'{row},"{where}",{value},,{netlist}\n')
    if statuses is not None:
        items = []
        for row, status in statuses.items():
            item = {"name": row, "status": "fail" if status == "pending" else status, "text": ""}
            if status == "pending":
                item["pending"] = "a reason"
            items.append(item)
        report = {"version": "1", "name": name, "verdict": verdict, "figures": {},
                  "checks": {"spec": {"status": "open", "items": items}}}
        with open(os.path.join(folder, "report.json"), "w") as handle:
            json.dump(report, handle)
