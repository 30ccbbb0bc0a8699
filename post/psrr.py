"""psrr bench: input-referred supply rejection at 1 kHz, CLK high and low; prints psrr_1k_db."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402


def rejection(place, clk):
    supply = measure.read_table(place / f"psrr_supply_{clk}.txt")
    gain = measure.read_table(place / f"psrr_gain_{clk}.txt")
    out_supply = measure.vector(supply, "v(outp)") - measure.vector(supply, "v(outn)")
    out_signal = measure.vector(gain, "v(outp)") - measure.vector(gain, "v(outn)")
    signal = measure.vector(gain, "v(vip)") - measure.vector(gain, "v(vin)")
    if len(out_supply) != 1 or len(signal) != 1:
        raise measure.MeasureError("expected one frequency point in each psrr table")
    if abs(signal[0]) == 0 or abs(out_signal[0]) == 0:
        raise measure.MeasureError("the closed-loop gain run has no signal")
    if abs(out_supply[0]) == 0:
        raise measure.MeasureError("the supply run gives exactly no output: the deck's supply source is not driven")
    closed_loop = abs(out_signal[0] / signal[0])
    return 20 * math.log10(closed_loop / abs(out_supply[0]))


def evaluate(place):
    values = {clk: rejection(place, clk) for clk in ("high", "low")}
    for clk, value in values.items():
        common.figure(f"psrr_1k_db_{clk}", value)
    common.figure("psrr_1k_db", min(values.values()))


if __name__ == "__main__":
    common.main(evaluate)
