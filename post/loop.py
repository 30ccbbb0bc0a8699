"""loop and loop0 benches: loop gain, phase margin, lowest gain margin below the crossover, and
the sign of every path from e = INP-INN to y1..y4, for the chopper frozen high and low.

The loop gain joins Middlebrook's voltage and current injections at the amplifier's inputs.
Prints the worse state's lg_1k_db, pm_deg and gm_low_db, and each state's figures under names
of their own. Fails when T or a path has the wrong sign (design-review R3): with five
non-inverting integrators and the network inverting, T at 1 kHz has the phase of five
integrators, -450 degrees.

Path signs: every stage is non-inverting, so at 1 kHz (above the stages' own poles, below the
bypass corners) y_k/e has the phase of k cascaded integrators, -90 k degrees, and at 1 MHz
(above the bypass corners) that of the one through-path integrator, -90 degrees. A path with
the wrong sign is 180 degrees away; 75 degrees of tolerance leaves room for the own poles.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

STATES = ("high", "low")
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
    """The worse of the states for each figure: the lowest, since every limit is a minimum."""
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
