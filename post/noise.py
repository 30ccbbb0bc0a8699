"""noise bench: input noise density estimate, chopper frozen; prints en_nv."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

# nets of sisfeed_in inside its choppers: a device on one is chopped to 512 kHz;
# by net, not by name, since an extracted netlist renumbers its devices
I1 = "xdut.xamp.xi1."
I1_CELL = "sisfeed_in"
INSIDE = {"g1", "g2", "fa", "fb", "ta", "tb", "ga", "gb"}


def subckt_devices(text, cell):
    """{instance name: set of nets} of the devices of `cell` in a SPICE netlist (lower case)."""
    lines, inside, found = [], False, {}
    for raw in text.split("\n"):
        line = raw.split(";")[0].strip().lower()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside and found:
                raise measure.MeasureError(f"the netlist defines {cell} twice")
            continue
        if words[0].startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0] not in "xmrcdq":
            continue
        bare = [word for word in words[1:] if "=" not in word]
        if len(bare) < 2:
            raise measure.MeasureError(f"{cell}: cannot read the device line: {line[:80]}")
        found[words[0]] = set(bare[:-1])
    if not found:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell} with devices")
    return found


def chopped_devices(text):
    devices = subckt_devices(text, I1_CELL)
    if not any(nets & INSIDE for nets in devices.values()):
        raise measure.MeasureError(f"no device of {I1_CELL} touches a net inside the choppers "
                                   f"({' '.join(sorted(INSIDE))}): are the nets labelled?")
    return {I1 + name for name, nets in devices.items() if nets & INSIDE}, {I1 + name for name in devices}


def netlist_text(place):
    for path in (os.environ.get("SIGNOFF_NETLIST"), place / "cells.spice"):
        if path and Path(path).is_file():
            return Path(path).read_text(errors="replace")
    raise measure.MeasureError(f"no netlist: neither $SIGNOFF_NETLIST nor {place / 'cells.spice'}")


RIN_OVER_RF = 63.16 / 2000  # sisfeed_gain30


def spectral(place, name):
    """(frequencies, {device: output density}, output/input gain) of a noise run."""
    plots = [plot for plot in measure.read_raw(place / name) if plot["name"].startswith("Noise Spectral")]
    if len(plots) != 1:
        raise measure.MeasureError(f"{name}: expected one spectral noise plot, found {len(plots)}")
    vectors = plots[0]["vectors"]
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in vectors:
            raise measure.MeasureError(f"{name}: no vector {needed}")
    if np.any(vectors["inoise_spectrum"] <= 0):
        raise measure.MeasureError(f"{name}: the input-referred density is not positive")
    return vectors["frequency"], measure.device_noise(vectors), vectors["onoise_spectrum"] / vectors["inoise_spectrum"]


def point(freq, at, name):
    hits = np.nonzero(np.isclose(freq, at, rtol=1e-6))[0]
    if len(hits) != 1:
        raise measure.MeasureError(f"{name} has no point at {at:g} Hz")
    return hits[0]


def state(place, clk, chopped):
    f_band, band, gain = spectral(place, f"noise_{clk}_band.raw")
    band = {path: density / gain for path, density in band.items()}
    f_chop, chop, _ = spectral(place, f"noise_{clk}_chop.raw")
    wanted = {at: point(f_band, at, f"noise_{clk}_band.raw") for at in (1.0, 1e3)}
    k = point(f_chop, 512e3, f"noise_{clk}_chop.raw")
    i1 = measure.read_table(place / f"noise_{clk}_i1.txt")
    j = point(measure.vector(i1, "frequency").real, 512e3, f"noise_{clk}_i1.txt")
    y1 = measure.vector(i1, "v(xdut.xamp.y1p)") - measure.vector(i1, "v(xdut.xamp.y1n)")
    e = measure.vector(i1, "v(xdut.inp)") - measure.vector(i1, "v(xdut.inn)")
    i1_gain = abs(y1[j] / e[j]) / (1 + RIN_OVER_RF)
    common.figure(f"i1_gain_512k_{clk}", abs(y1[j] / e[j]))
    chop = {path: density / i1_gain for path, density in chop.items()}
    in_chop = [path for path in chop if chopped(path)]
    if not in_chop:
        raise measure.MeasureError("no device of sisfeed_in matched the list of chopped devices")
    chopped_nv = 1e9 * measure.noise_sum({path: chop[path][k] for path in chop}, chopped)
    unchopped = {at: 1e9 * measure.noise_sum({path: band[path][j] for path in band}, lambda path: not chopped(path))
                 for at, j in wanted.items()}
    worse_at = max(unchopped, key=unchopped.get)
    shares = sorted(((band[path][wanted[worse_at]] * 1e9, path) for path in band if not chopped(path)), reverse=True)[:6]
    shares += sorted(((chop[path][k] * 1e9, path + " (chopped, 512 kHz)") for path in in_chop), reverse=True)[:4]
    return {"en_nv": math.hypot(chopped_nv, unchopped[worse_at]), "en_chopped_nv": chopped_nv,
            "en_unchopped_nv": unchopped[worse_at], "worse_hz": worse_at}, in_chop, shares


def evaluate(place):
    chopped, i1_devices = chopped_devices(netlist_text(place))

    def is_chopped(path):
        if not path.startswith(I1):
            return False
        device = I1 + path[len(I1):].split(".")[0]
        if device not in i1_devices:
            raise measure.MeasureError(f"{path}: a noise source of {I1_CELL} that its netlist does not hold")
        return device in chopped

    states = {}
    for clk in ("high", "low"):
        figures, in_chop, shares = state(place, clk, is_chopped)
        states[clk] = figures
        for key, value in figures.items():
            common.figure(f"{key}_{clk}", value)
        print(f"CLK {clk}: counted as chopped at 512 kHz: {' '.join(sorted(in_chop))}")
        for value, path in shares:
            print(f"CLK {clk}: largest share {value:.3g} nV/rtHz from {path}")
    worse = max(states.values(), key=lambda figures: figures["en_nv"])
    print("note: an estimate from .noise with the chopper frozen in each phase")
    for key in ("en_nv", "en_chopped_nv", "en_unchopped_nv"):
        common.figure(key, worse[key])


if __name__ == "__main__":
    common.main(evaluate)
