"""power bench: mean supply power; prints p_mw."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

CHOP = 1 / 512e3
T0, PERIODS = 20e-6, 20


def evaluate(place):
    table = measure.read_table(place / "power.txt")
    t = measure.vector(table, "time")
    # source current flows into its + node: negative while it delivers
    power = -measure.vector(table, "v(vdd)") * measure.vector(table, "i(vdd)")
    common.figure("p_mw", measure.mean(t, power, T0, T0 + PERIODS * CHOP) * 1e3)


if __name__ == "__main__":
    common.main(evaluate)
