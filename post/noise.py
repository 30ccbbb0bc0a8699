"""noise bench: the input noise density estimate of sisfeed at 30 dB, chopper frozen.

Every device but I1's chopped ones: its output density is referred to the input by the
closed-loop gain at its frequency (onoise_spectrum / inoise_spectrum), at 1 Hz and 1 kHz, the
worse counted. I1's chopped devices (CHOPPED, inside sisfeed_in's choppers): their density at
y1 at 512 kHz, referred by I1's own gain y1/e there and by the network's 1 + Rin/Rf. Prints, for
the worse CLK state, en_nv = sqrt(chopped^2 + unchopped^2) and both parts, and each state's;
lists which devices were counted as chopped and the largest contributors.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

# The devices of sisfeed_in (cells/sisfeed_in.sch) that sit inside its choppers, by their path
# in the noise bench: the input pair XM1/XM2, the folding sinks XMN1-4, the NMOS gain-boost
# amplifiers XMA1-4 (they sense the folding nodes inside the choppers), the top sources
# XMP1/XMP2, and the switches of the four choppers (XSI*, XSF*, XST*, XSG*). Every other device
# is unchopped: the cascodes XMC1-4, the PMOS boosters XMA5-8, the tail, the CMFB, the clamp, the
# bias and the clock buffer, and every device of the later stages.
I1 = r"xdut\.xamp\.xi1\."
CHOPPED = re.compile(I1 + r"(xm[12]|xmn[1-4]|xma[1-4]|xmp[12]|xsi[1-4][np]|xsf[1-4]|xst[1-4]|xsg[1-4])$", re.I)


RIN_OVER_RF = 63.16 / 2000  # sisfeed_gain30


def spectral(place, name):
    """The spectral plot of a noise run: (frequencies, {device: output density}, output/input gain)."""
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
    states = {}
    for clk in ("high", "low"):
        figures, in_chop, shares = state(place, clk, lambda path: bool(CHOPPED.search(path)))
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
