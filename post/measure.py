"""Measurements of sisfeed's benches: ngspice's output turned into figures."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input cannot give the figure asked for."""


# ---- ngspice wrdata tables ----

def read_table(path):
    """{name: array} from ngspice's wrdata (wr_singlescale, wr_vecnames); complex where two columns share a name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    if not names or re.fullmatch(r"[-+0-9.eE]+", names[0]):
        raise MeasureError(f"{path}: the first line names no vectors (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table, column = {}, 0
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def read_raw(path):
    """[{"name": plot name, "vectors": {name: array}}] from an ASCII rawfile, real plots only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    plots, n = [], 0
    while n < len(lines):
        if not lines[n].startswith("Title:"):
            if lines[n].strip():
                raise MeasureError(f"{path}:{n + 1}: expected a plot's Title line")
            n += 1
            continue
        head = {}
        while n < len(lines) and not lines[n].startswith("Variables:"):
            key, _, value = lines[n].partition(":")
            head[key.strip()] = value.strip()
            n += 1
        try:
            count, points = int(head["No. Variables"]), int(head["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: a plot without its variable and point counts") from None
        if "complex" in head.get("Flags", ""):
            raise MeasureError(f"{path}: complex plots are not read")
        names = []
        for line in lines[n + 1:n + 1 + count]:
            parts = line.strip("\n").split("\t")
            if len(parts) < 4 or not parts[1].strip().isdigit():
                raise MeasureError(f"{path}: garbled variable line {line.strip()[:60]!r}")
            names.append(parts[2])
        n += 1 + count
        if n >= len(lines) or lines[n].strip() != "Values:":
            raise MeasureError(f"{path}: no Values: after the variables")
        wanted, numbers, n = points * (count + 1), [], n + 1
        while len(numbers) < wanted and n < len(lines) and not lines[n].startswith("Title:"):
            try:
                numbers += [float(word) for word in lines[n].split()]
            except ValueError:
                raise MeasureError(f"{path}:{n + 1}: a value is not a number") from None
            n += 1
        if len(numbers) != wanted:
            raise MeasureError(f"{path}: {len(numbers)} numbers where {points} points of {count} variables need {wanted}")
        data = np.array(numbers).reshape(points, count + 1)
        if np.any(data[:, 0] != np.arange(points)):
            raise MeasureError(f"{path}: the points are not numbered 0 to {points - 1}")
        plots.append({"name": head.get("Plotname", ""), "vectors": {name: data[:, k + 1] for k, name in enumerate(names)}})
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def vector(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} (there are: {', '.join(list(table)[:12])})") from None


# ---- time-domain ----

def _window(t, t0, t1):
    if not (t1 > t0):
        raise MeasureError(f"empty window {t0:g} to {t1:g} s")
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("the time axis is not increasing")
    if t0 < t[0] - 1e-15 or t1 > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")


def _uniform(t, v, t0, t1, points):
    grid = np.linspace(t0, t1, points, endpoint=False)
    return grid, np.interp(grid, t, v)


def fundamental(t, v, freq, t0, t1):
    """Complex amplitude of v at freq over [t0, t1], a whole number of periods."""
    _window(t, t0, t1)
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:g} periods, not a whole number")
    grid, values = _uniform(t, v, t0, t1, max(4096, int(round(periods)) * 200))
    return 2 * np.mean(values * np.exp(-2j * np.pi * freq * grid))


def gain_phase(t, vin, vout, freq, t0, t1):
    """Gain (dB) and phase (degrees, in (-180, 180]) of vout against vin at freq."""
    a_in, a_out = fundamental(t, vin, freq, t0, t1), fundamental(t, vout, freq, t0, t1)
    if abs(a_in) == 0:
        raise MeasureError("the input has no component at the frequency")
    ratio = a_out / a_in
    if abs(ratio) == 0:
        raise MeasureError("the output has no component at the frequency")
    phase = math.degrees(np.angle(ratio))
    return 20 * math.log10(abs(ratio)), (phase if phase > -180 else phase + 360)


def period_means(t, v, period, t0, t1):
    """Mean of v over one period, taken at the end of each whole period from t0 to t1."""
    _window(t, t0, t1)
    count = int(math.floor((t1 - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window is shorter than one period")
    ends = t0 + period * np.arange(1, count + 1)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    at = np.interp(np.concatenate([[t0], ends]), t, integral)
    return ends, np.diff(at) / period


def fit_sine(t, v, freq):
    """Complex amplitude a of v(t) = c + |a| cos(2 pi f t + arg a), least squares."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 4 or len(t) != len(v):
        raise MeasureError(f"{len(t)} points cannot fit a sine and its offset")
    span = (t[-1] - t[0]) * freq
    if span < 0.25:
        raise MeasureError(f"the points span {span:.3g} periods: too little of the sine to fit")
    w = 2 * np.pi * freq * t
    basis = np.column_stack([np.ones_like(t), np.cos(w), np.sin(w)])
    (c, a, b), residual, rank, _ = np.linalg.lstsq(basis, v, rcond=None)
    if rank < 3:
        raise MeasureError("the points cannot tell the sine from its offset")
    return complex(a, -b)


def period_fit(t, vin, vout, freq, period, t0, t1):
    """Gain (dB) and phase (degrees) of vout against vin at freq, fitted to their period means."""
    # both means carry the same sinc and delay, which cancel in the ratio
    ends, mean_in = period_means(t, vin, period, t0, t1)
    _, mean_out = period_means(t, vout, period, t0, t1)
    centres = ends - period / 2
    a_in, a_out = fit_sine(centres, mean_in, freq), fit_sine(centres, mean_out, freq)
    if abs(a_in) == 0:
        raise MeasureError("the input has no component at the frequency")
    ratio = a_out / a_in
    if abs(ratio) == 0:
        raise MeasureError("the output has no component at the frequency")
    phase = math.degrees(np.angle(ratio))
    return 20 * math.log10(abs(ratio)), (phase if phase > -180 else phase + 360)


def mean(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoids on ngspice's own steps)."""
    _window(t, t0, t1)
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    values = np.interp(grid, t, v)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (t1 - t0))


def settle_time(times, values, t_step, final, band):
    """Time after t_step at which values last leave final +- band."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    after = times >= t_step
    if not np.any(after):
        raise MeasureError("no value after the step")
    times, values = times[after], values[after]
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(f"still {abs(values[-1] - final):.3g} from the final value at {times[-1]:g} s: it never settled")
    if not np.any(outside):
        return times[0] - t_step
    last = np.nonzero(outside)[0][-1]
    return times[last + 1] - t_step


def peak_to_peak(t, v, t0, t1):
    _window(t, t0, t1)
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the window")
    return float(np.ptp(v[inside]))


# ---- loop gain ----

def unwrapped_phase(loop):
    """Phase of a loop gain in degrees, unwrapped upwards in frequency from its lowest point."""
    return np.degrees(np.unwrap(np.angle(loop)))


def middlebrook(tv, ti):
    """Middlebrook's loop gain, T = (tv ti - 1) / (tv + ti + 2), tv = -v_return/v_forward, ti = i_return/i_forward."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def wrapped(phase):
    """An angle in degrees, wrapped into (-360, 0]."""
    value = np.asarray(phase, float) % 360
    return np.where(value > 0, value - 360, value)


def loop_margins(freq, loop, at=1e3):
    """(gain dB at `at`, crossover, phase margin, lowest gain margin below the crossover) of T = A beta."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency axis is not increasing")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("the loop gain is zero or not finite somewhere in the sweep")
    mag = 20 * np.log10(np.abs(loop))
    phase = unwrapped_phase(loop)
    if np.any(np.abs(np.diff(phase)) > 90):
        step = int(np.argmax(np.abs(np.diff(phase))))
        raise MeasureError(f"the phase moves {abs(phase[step + 1] - phase[step]):.0f} degrees between {freq[step]:.4g} and "
                           f"{freq[step + 1]:.4g} Hz: the sweep is too coarse to follow it")
    logf = np.log10(freq)
    gain_at = float(np.interp(math.log10(at), logf, mag))
    falls = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(falls) == 0 or mag[-1] >= 0:
        raise MeasureError("the loop gain never falls through 0 dB for good within the sweep")
    k = falls[-1]
    share = mag[k] / (mag[k] - mag[k + 1])
    crossover = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
    margin = 180 + float(wrapped(phase[k] + share * (phase[k + 1] - phase[k])))
    lowest = math.inf
    for n in range(k + 1):
        a, b = phase[n], phase[n + 1]
        for level in np.arange(math.ceil((min(a, b) - 180) / 360) * 360 + 180, max(a, b) + 1e-9, 360):
            if min(a, b) <= level <= max(a, b) and a != b:
                part = (level - a) / (b - a)
                lowest = min(lowest, float(mag[n] + part * (mag[n + 1] - mag[n])))
    return gain_at, float(crossover), margin, lowest


def phase_at(freq, transfer, at):
    """Wrapped phase in degrees, in (-180, 180], of a transfer function at one frequency."""
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    unwrapped = unwrapped_phase(np.asarray(transfer, complex))
    value = float(np.interp(math.log10(at), np.log10(freq), unwrapped))
    value = (value + 180) % 360 - 180
    return value if value > -180 else value + 360


def angle_within(value, expected, tolerance):
    """Whether two angles in degrees differ by at most tolerance, modulo 360."""
    return abs((value - expected + 180) % 360 - 180) <= tolerance


# ---- noise ----

def device_noise(vectors):
    """{device path: output noise density} from a noise plot's vectors."""
    # a device's total is the name that extends no other; onoise_n.x1.xm1.nsg13_hv_nmos -> x1.xm1
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError("the noise plot has no device contributions (the last .noise argument, points per summary, must be 1)")
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    found = {}
    for name in totals:
        path = name[len("onoise_"):]
        if path.startswith("n."):
            path = path[2:].rpartition(".")[0]
        if path in found:
            raise MeasureError(f"two noise totals for the device {path}")
        found[path] = np.asarray(vectors[name], float)
    return found


def noise_sum(densities, chosen):
    """Root of the sum of squares of the densities whose names `chosen` accepts."""
    total = sum(value ** 2 for name, value in densities.items() if chosen(name))
    return math.sqrt(total)
