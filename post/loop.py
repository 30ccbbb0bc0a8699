"""loop and loop0 benches: Middlebrook loop gain, margins and path signs, CLK high and low."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

STATES = ("high", "low")
# T at 1 kHz: five integrators, -450; y_k/e: -90 k at 1 kHz, -90 at 1 MHz (through-path);
# a wrong sign is 180 away, 75 leaves room for the stages' own poles
TOLERANCE = 75
INJECTED = 1.0  # the differential current of Ijp/Ijn, A


def state(place, name):
    volts = measure.read_table(place / f"loop_v_{name}.txt")
    amps = measure.read_table(place / f"loop_i_{name}.txt")
    f = measure.vector(volts, "frequency").real
    if len(measure.vector(amps, "frequency")) != len(f) or np.any(measure.vector(amps, "frequency").real != f):
        raise measure.MeasureError(f"loop_v_{name}.txt and loop_i_{name}.txt have different frequencies")
    e = measure.vector(volts, "v(ai_p)") - measure.vector(volts, "v(ai_n)")
    back = measure.vector(volts, "v(ni_p)") - measure.vector(volts, "v(ni_n)")
    forward = -(measure.vector(amps, "i(vjp)") - measure.vector(amps, "i(vjn)"))  # into the amplifier's inputs
    loop = measure.middlebrook(-back / e, (INJECTED - forward) / forward)
    lg, fc, pm, gm_low = measure.loop_margins(f, loop)
    wrong = []
    phase = measure.phase_at(f, loop, 1e3)
    common.figure(f"loop_1000hz_deg_{name}", phase)
    if not measure.angle_within(phase, -450, TOLERANCE):
        wrong.append(f"T at 1 kHz is {phase:.0f} degrees, not -90 (-450): not negative feedback")
    for k in range(1, 5):
        y = measure.vector(volts, f"v(xamp.y{k}p)") - measure.vector(volts, f"v(xamp.y{k}n)")
        for at, expected in ((1e3, -90 * k), (1e6, -90)):
            phase = measure.phase_at(f, y / e, at)
            common.figure(f"path_y{k}_{int(at)}hz_deg_{name}", phase)
            if not measure.angle_within(phase, expected, TOLERANCE):
                wrong.append(f"y{k}/e at {at:g} Hz is {phase:.0f} degrees, not {expected % 360 - 360 * (expected % 360 > 180):.0f}")
    return {"lg_1k_db": lg, "fc_hz": fc, "pm_deg": pm, "gm_low_db": gm_low}, wrong


def worst(figures):
    """The lowest of the states: every limit is a minimum."""
    return {key: min(one[key] for one in figures) for key in ("lg_1k_db", "pm_deg", "gm_low_db")}


def evaluate(place):
    figures, wrong = [], []
    for name in STATES:
        one, bad = state(place, name)
        figures.append(one)
        wrong += [f"CLK {name}: {text}" for text in bad]
        for key, value in one.items():
            if math.isfinite(value):
                common.figure(f"{key}_{name}", value)
    for key, value in worst(figures).items():
        if math.isfinite(value):
            common.figure(key, value)
    if wrong:
        raise measure.MeasureError("path sign: " + "; ".join(wrong))


if __name__ == "__main__":
    common.main(evaluate)
