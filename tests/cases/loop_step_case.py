import math

import numpy as np

from generate import VDD, write

COLUMNS = ["time", "clk", "reset_step", "amplify_step", "out"]
STEP = 10e-3
RESET_STEP_TIME = 1.0e-6
CLOCK_RISE = 2.5e-6
AMPLIFY_STEP_TIME = 3.3e-6
END = 4.0e-6


def second_order(time, zeta, natural):
    # unit step response of a second-order loop, zero before the step
    t = np.maximum(time, 0.0)
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    return np.where(time > 0, response, 0.0)


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def ramp(time, when, before, after, edge=0.5e-9):
    return np.interp(time, [0, when - edge / 2, when + edge / 2, END], [before, before, after, after])


def loop_step_case(folder, reset_zeta=0.6, amplify_zeta=0.8, natural=2 * math.pi * 10e6,
                   reset_gain=1.0, amplify_gain=-1.0, clock=True):
    time = np.unique(np.concatenate([np.arange(0, END, 0.5e-9), [END]]))
    clk = ramp(time, CLOCK_RISE, 0.0, VDD) if clock else np.zeros_like(time)
    reset_step = ramp(time, RESET_STEP_TIME, 0.0, STEP)
    amplify_step = ramp(time, AMPLIFY_STEP_TIME, 0.9, 0.9 - STEP)

    # out follows the common-mode step in reset and moves against vref in the amplify phase
    out = 0.6 + reset_gain * STEP * second_order(time - RESET_STEP_TIME, reset_zeta, natural)
    out = np.where(time < CLOCK_RISE, out, 0.9)
    out = out + amplify_gain * (-STEP) * second_order(time - AMPLIFY_STEP_TIME, amplify_zeta, natural)
    table = dict(time=time, clk=clk, reset_step=reset_step, amplify_step=amplify_step, out=out)
    write(folder / "loop_step.txt", COLUMNS, table)
    return table
