"""psrr bench: input-referred supply rejection at 1 kHz, CLK high and low; prints psrr_1k_db."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402


def rejection(place, clk, name="psrr"):
    """The closed-loop gain over the output per volt of the disturbance (NAME_supply_CLK.txt, the
    disturbance's run; NAME_gain_CLK.txt, the signal's), dB."""
    supply = measure.read_table(place / f"{name}_supply_{clk}.txt")
    gain = measure.read_table(place / f"{name}_gain_{clk}.txt")
    out_supply = measure.vector(supply, "v(outp)") - measure.vector(supply, "v(outn)")
    out_signal = measure.vector(gain, "v(outp)") - measure.vector(gain, "v(outn)")
    signal = measure.vector(gain, "v(vip)") - measure.vector(gain, "v(vin)")
    if len(out_supply) != 1 or len(signal) != 1:
        raise measure.MeasureError(f"expected one frequency point in each {name} table")
    if abs(signal[0]) == 0 or abs(out_signal[0]) == 0:
        raise measure.MeasureError("the closed-loop gain run has no signal")
    if abs(out_supply[0]) == 0:
        raise measure.MeasureError(f"the {name} disturbance's run gives exactly no output: its source is not driven")
    closed_loop = abs(out_signal[0] / signal[0])
    return 20 * math.log10(closed_loop / abs(out_supply[0]))


def evaluate(place, name="psrr"):
    values = {clk: rejection(place, clk, name) for clk in ("high", "low")}
    for clk, value in values.items():
        common.figure(f"{name}_1k_db_{clk}", value)
    common.figure(f"{name}_1k_db", min(values.values()))


if __name__ == "__main__":
    common.main(evaluate)
