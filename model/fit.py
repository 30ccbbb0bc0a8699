"""Measurements of the block runs and of the model's records."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import measure  # noqa: E402
from post.measure import MeasureError  # noqa: E402

# the span about zero over which a slope is a small-signal one, V
SMALL = 0.03
# a clamp's knee: where the incremental conductance first reaches this many times the slope at 0
KNEE_RATIO = 10


def held(path, plus, minus, current_p, current_n):
    """(x, i): a held sweep's differential input plus - minus and the block's differential output
    current (I_P - I_N)/2, the current that its floating capacitor integrates."""
    table = measure.read_table(path)
    x = (measure.vector(table, plus) - measure.vector(table, minus)).real
    i = ((measure.vector(table, current_p) - measure.vector(table, current_n)) / 2).real
    if len(x) < 3:
        raise MeasureError(f"{path}: {len(x)} points, too few for a sweep")
    return x, i


def joined(first, second):
    """Two sweeps out from zero made one, in rising order of x."""
    x = np.concatenate([first[0], second[0]])
    i = np.concatenate([first[1], second[1]])
    x, index = np.unique(x, return_index=True)
    return x, i[index]


def slope(x, i):
    """(slope, value at zero) of the straight line fitted over the points within SMALL of zero."""
    near = np.abs(x) <= SMALL
    if near.sum() < 3 or np.ptp(x[near]) == 0:
        raise MeasureError("fewer than three distinct points near zero")
    g, i0 = np.polyfit(x[near], i[near], 1)
    return float(g), float(i0)


def tail(x, i, g):
    """The limit I of a pair's output current, fitted as i = i(0) + I tanh(g x / I) by least squares
    over the whole sweep, g being the slope at zero: I from a search over 1 to 1000 times the
    largest |i - i(0)|, refined tenfold three times. A fit whose residual exceeds 5 % of that
    largest current fails (the pair is not tanh-like)."""
    if x[0] >= 0 or x[-1] <= 0:
        raise MeasureError("the sweep does not reach both sides of zero")
    if g <= 0:
        raise MeasureError(f"the slope at zero is {g:.3g}, not positive")
    i = i - np.interp(0.0, x, i)
    top = np.max(np.abs(i))
    if top == 0:
        raise MeasureError("the output current does not change")

    def error(limit):
        return float(np.sqrt(np.mean((i - limit * np.tanh(g * x / limit)) ** 2)))

    low, high = math.log(top), math.log(1000 * top)
    for _ in range(4):
        grid = np.linspace(low, high, 41)
        errors = [error(math.exp(value)) for value in grid]
        k = int(np.argmin(errors))
        step = grid[1] - grid[0]
        low, high = grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)]
    best = math.exp(grid[k])
    if errors[k] > 0.05 * top:
        raise MeasureError(f"the tanh fit misses by {errors[k] / top:.0%} of the largest current")
    if k == len(grid) - 1 and step > 0 and high >= math.log(1000 * top) - 1e-9:
        raise MeasureError("the output current bends too little to tell its limit")
    return best


def resistance_and_clamp(x, i):
    """(R, knee, clamp conductance) of a held output swept by x = vd: R = -1/slope at zero; the
    knee the smallest |vd| where the incremental conductance reaches KNEE_RATIO / R on either side;
    the clamp's conductance the chord from the knee to the largest current that the clamp takes on
    each side (beyond it a clamp fed from the stage's own current sources folds back), less 1/R,
    the mean of both sides. A sweep that never reaches the knee fails."""
    g0, _ = slope(x, i)
    if g0 >= 0:
        raise MeasureError(f"the output conductance at zero is {g0:.3g} S, not negative: no resistive output")
    r = -1 / g0
    g = -np.gradient(i, x)
    beyond = np.abs(x)[g >= KNEE_RATIO / r]
    if len(beyond) == 0:
        raise MeasureError("the sweep never reaches the clamp's knee")
    knee = float(beyond.min())
    chords = []
    for side in (x < 0, x > 0):
        j = int(np.argmax(np.abs(i[side])))
        at, taken = abs(x[side][j]), abs(i[side][j])
        if at <= knee * 1.05:
            raise MeasureError("one side of the sweep does not pass the clamp's knee")
        chords.append(taken / (at - knee) - 1 / r)
    return float(r), knee, float(np.mean(chords))


def capacitance(path, plus, minus, out_p, out_n, g, at):
    """(C, R) of a free integrator from the ac transfer H = (out_p - out_n)/(plus - minus) at the
    frequency `at`: 1/H = (1 + j w R C)/(g R), so C = g Im(1/H)/w and R = 1/(g Re(1/H))."""
    table = measure.read_table(path)
    f = measure.vector(table, "frequency").real
    h = (measure.vector(table, out_p) - measure.vector(table, out_n)) / (measure.vector(table, plus) - measure.vector(table, minus))
    k = int(np.argmin(np.abs(f - at)))
    if abs(f[k] - at) > 1e-3 * at:
        raise MeasureError(f"{path}: no point at {at:g} Hz")
    inverse = 1 / h[k]
    if inverse.imag <= 0:
        raise MeasureError(f"{path}: the transfer at {at:g} Hz does not lag (1/H = {inverse:.3g}): not an integrator")
    c = g * inverse.imag / (2 * np.pi * f[k])
    r = 1 / (g * inverse.real) if inverse.real > 0 else math.inf
    return float(c), float(r)


def output_stage(path, plus, minus, out_p, out_n, rf, rl, cl, top=1e6):
    """(w, a, b, Ro) of the Miller output stage from its ac transfer H = (out_p - out_n)/(plus - minus)
    with its load on, fitted to 1/H = (j 2 pi f / w + a)(1 + Ro/Zd) + b/Zd up to `top`: Zd the
    differential load (two sides of Rf to the network's held input, parallel with rl + 1/(j 2 pi f
    cl)), w the unity gain (rad/s), a its own leak (1/(gt R)), b the leak that the load current
    draws (1/(gt G)), Ro its output resistance. For each Ro of a log grid from 0.1 Ohm to 100 kOhm
    (601 points) the rest by least squares weighted by 1/|H|; the fit of least rms log error, none
    of w, a, b negative. A fit that misses |H| by more than 5 % fails."""
    table = measure.read_table(path)
    f = measure.vector(table, "frequency").real
    h = (measure.vector(table, out_p) - measure.vector(table, out_n)) / (measure.vector(table, plus) - measure.vector(table, minus))
    keep = f <= top
    if keep.sum() < 6:
        raise MeasureError(f"{path}: too few points up to {top:g} Hz")
    f, h = f[keep], h[keep]
    omega = 2 * np.pi * f
    zd = 2 / (1 / rf + 1 / (rl + 1 / (1j * omega * cl)))
    inverse = 1 / h
    weight = np.concatenate([1 / np.abs(inverse), 1 / np.abs(inverse)])
    best = None
    for ro in np.logspace(-1, 5, 601):
        basis = np.column_stack([1j * omega * (1 + ro / zd), 1 + ro / zd, 1 / zd])
        rows = np.vstack([basis.real, basis.imag]) * weight[:, None]
        p, *_ = np.linalg.lstsq(rows, np.concatenate([inverse.real, inverse.imag]) * weight, rcond=None)
        if p[0] <= 0 or p[1] < 0 or p[2] < 0:
            continue
        error = float(np.sqrt(np.mean(np.abs(np.log((basis @ p) * h)) ** 2)))
        if best is None or error < best[0]:
            best = (error, float(1 / p[0]), float(p[1]), float(p[2]), float(ro))
    if best is None:
        raise MeasureError(f"{path}: the transfer fits no Miller stage with positive terms")
    if best[0] > 0.05:
        raise MeasureError(f"{path}: the output stage's fit misses by {best[0]:.1%}")
    return best[1:]


def swing(path, plus, minus, out_p, out_n):
    """The differential output's swing: |out_p - out_n| at the end of an input sweep out from zero
    that drives it into a rail, where it must have flattened (the last tenth of the sweep within
    2 % of its end)."""
    table = measure.read_table(path)
    x = (measure.vector(table, plus) - measure.vector(table, minus)).real
    y = (measure.vector(table, out_p) - measure.vector(table, out_n)).real
    if abs(x[-1]) <= abs(x[0]):
        raise MeasureError(f"{path}: the sweep does not start at zero")
    tenth = max(2, len(x) // 10)
    end = y[-tenth:]
    if np.ptp(end) > 0.02 * abs(y[-1]):
        raise MeasureError(f"{path}: the output has not flattened at the sweep's end")
    return float(abs(y[-1]))


def thd_db(t, v, freq, t0, t1, harmonics=10):
    """Total harmonic distortion, dB: the root sum square of harmonics 2..harmonics over the
    fundamental, each from its own projection over a whole number of periods in [t0, t1]."""
    if harmonics < 2:
        raise MeasureError("no harmonic to count")
    first = abs(measure.fundamental(t, v, freq, t0, t1))
    if first == 0:
        raise MeasureError("no fundamental")
    rest = math.sqrt(sum(abs(measure.fundamental(t, v, k * freq, t0, t1)) ** 2 for k in range(2, harmonics + 1)))
    if rest == 0:
        return -math.inf
    return 20 * math.log10(rest / first)


def read_samples(path, names):
    """{name: array} of a model run's sample file: a header line of names, then rows of numbers."""
    table = measure.read_table(path)
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(measure.vector(table, names[0])) < 2:
        raise MeasureError(f"{path}: no samples")
    return {name: measure.vector(table, name).real for name in names}


def supply_gain(path, supply, current_p, current_n):
    """The held output's differential current per volt of supply, signed by its real part, from an
    ac run with the supply driven: ((I_P - I_N)/2)/v(supply) at the run's one frequency."""
    table = measure.read_table(path)
    v = measure.vector(table, supply)
    if len(v) != 1:
        raise MeasureError(f"{path}: {len(v)} frequencies, not one")
    if abs(v[0]) == 0:
        raise MeasureError(f"{path}: the supply is not driven")
    ratio = ((measure.vector(table, current_p) - measure.vector(table, current_n)) / 2 / v)[0]
    return float(math.copysign(abs(ratio), ratio.real))
