"""The model's command benches: `python3 model/bench.py model|thd`."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract, fit  # noqa: E402
from post import common, measure  # noqa: E402
from post.measure import MeasureError  # noqa: E402

FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
LG_FREQ = 1e3
THD_FREQ = 50.0
THD_RIN = 252.0
GAIN30_RIN = 63.2


def twopass(place, deck, post):
    """A transistor bench through post/twopass.py in this folder: {figure: value}."""
    done = subprocess.run([sys.executable, str(ROOT / "post" / "twopass.py"), deck, post], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(place)), capture_output=True, text=True)
    (place / f"{Path(deck).stem}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{deck} failed on the transistors: {done.stderr.strip()[-300:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def icarus(place, runs, scale=1.0, dt_ns=10.0, noise=1.0):
    """Compile the model with this corner's parameters and run measure_tb once a plusarg set."""
    binary = place / f"measure_{scale:g}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(place), f"-Pmeasure_tb.RIN_SCALE={scale}",
                               f"-Pmeasure_tb.DT_NS={dt_ns}", f"-Pmeasure_tb.NOISE={noise}", "-o", str(binary),
                               str(ROOT / "model" / "sisfeed.sv"), str(ROOT / "model" / "measure_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    for plusargs in runs:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=place, capture_output=True, text=True)
        if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
            raise MeasureError(f"the model's run {' '.join(plusargs)} failed: {(done.stdout + done.stderr).strip()[-300:]}")


def plusargs(freq, amp, clk, file, from_us, to_us, every_ns):
    return [f"+freq={freq}", f"+amp={amp}", f"+clk={clk}", f"+file={file}", f"+from_us={from_us}",
            f"+to_us={to_us}", f"+every_ns={every_ns}"]


def bandwidths(p):
    """The nested corners f1..f5, Hz: w1 = (gb2/gt2) g1/C1, ... w4 = (gb5/gt5) gt4/C4, and w5 the
    output stage's gt5/C5 loaded by the specification's load above its corner (Rf || RL)."""
    g1, c1 = (p["G1_H"] + p["G1_L"]) / 2, (p["C1_H"] + p["C1_L"]) / 2
    w = [p["GB2"] / p["GT2"] * g1 / c1,
         p["GB3"] / p["GT3"] * p["GT2"] / p["C2"],
         p["GB4"] / p["GT4"] * p["GT3"] / p["C3"],
         p["GB5"] / p["GT5"] * p["GT4"] / p["C4"]]
    load = 2 / (1 / p["RF"] + 1 / p["RL_ADC"])
    w.append(p["GT5"] / p["C5"] * load / (load + p["RO5"]))
    return [value / (2 * math.pi) for value in w]


def loop_gain(place, state, rin, rf):
    samples = fit.read_samples(place / f"lg_{state}.txt", ["t", "e", "vout"])
    t = samples["t"]
    t0 = t[0]
    t1 = t0 + 2 / LG_FREQ
    db, _ = measure.gain_phase(t, samples["e"], samples["vout"], LG_FREQ, t0, t1)
    return db + 20 * math.log10(rin / (rin + rf))


def parameters(place):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise MeasureError("run under the sign-off: $SIGNOFF_HEADER and $SIGNOFF_NETLIST are not set") from None
    (place / "cpu.txt").touch()
    noise = twopass(place, "benches/noise.sp", "post/noise.py")
    if "en_nv" not in noise:
        raise MeasureError("the noise bench printed no en_nv")
    return header, netlist, noise["en_nv"]


def write_params(place, header, netlist, noise_nv):
    values = extract.parameters(place, header, netlist, {s: place / f"op_{s}.txt" for s in extract.STATES}, noise_nv)
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    (place / "sisfeed_params.svh").write_text(extract.svh(values, corner))
    for name, value in values.items():
        common.figure(f"p_{name.lower()}", value)
    return values


def model_bench(place):
    header, netlist, noise_nv = parameters(place)
    values = write_params(place, header, netlist, noise_nv)
    corners = bandwidths(values)
    for k, value in enumerate(corners, 1):
        common.figure(f"f{k}_khz", value / 1e3)
    # the nested loop needs each bypassed integrator slower than the one that bypasses it
    common.figure("f_rise_min", min(corners[k] / corners[k - 1] for k in range(1, 5)))
    loop = twopass(place, "benches/loop.sp", "post/loop.py")
    if "lg_1k_db" not in loop:
        raise MeasureError("the loop bench printed no lg_1k_db")
    # a small-signal figure: the input noise left out
    icarus(place, [plusargs(LG_FREQ, 0.01, state, f"lg_{state}.txt", 2000, 4000, 100) for state in extract.STATES],
           noise=0.0)
    model = {state: loop_gain(place, state, values["RIN"], values["RF"]) for state in extract.STATES}
    for state in extract.STATES:
        common.figure(f"lg_1k_db_model_{state}", model[state])
        if f"lg_1k_db_{state}" in loop:
            common.figure(f"lg_1k_db_transistors_{state}", loop[f"lg_1k_db_{state}"])
    common.figure("lg_1k_db_model", min(model.values()))
    common.figure("lg_1k_db_transistors", loop["lg_1k_db"])
    common.figure("lg_err_db", min(model.values()) - loop["lg_1k_db"])


def thd_bench(place):
    header, netlist, noise_nv = parameters(place)
    write_params(place, header, netlist, noise_nv)
    period_us = 1e6 / THD_FREQ
    # distortion alone: the input noise left out (a THD+N figure would be the noise's)
    # one period after half a period
    icarus(place, [plusargs(THD_FREQ, 0.2, "run", "thd.txt", period_us / 2, 1.5 * period_us, 1000)],
           scale=THD_RIN / GAIN30_RIN, dt_ns=20.0, noise=0.0)
    samples = fit.read_samples(place / "thd.txt", ["t", "vout"])
    t0 = samples["t"][0]
    common.figure("thd_db", fit.thd_db(samples["t"], samples["vout"], THD_FREQ, t0, t0 + 1 / THD_FREQ))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "thd"):
        print("usage: python3 model/bench.py model|thd", file=sys.stderr)
        sys.exit(2)
    common.main(model_bench if sys.argv[1] == "model" else thd_bench)


if __name__ == "__main__":
    main()
