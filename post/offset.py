"""offset bench: residual input offset, mean output over the noise gain; prints vos_uv."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

CHOP = 1 / 512e3
T0, PERIODS = 100e-6, 20
# sisfeed_gain30: Rf 19 x 105.26 Ohm, Rin 3 series x 5 parallel; source 0.1 Ohm a side
RF, RIN, RS = 2000.0, 63.16, 0.1


def evaluate(place):
    table = measure.read_table(place / "offset.txt")
    t = measure.vector(table, "time")
    out = measure.vector(table, "v(outp)") - measure.vector(table, "v(outn)")
    vout = measure.mean(t, out, T0, T0 + PERIODS * CHOP)
    common.figure("vos_uv", vout / (1 + RF / (RIN + RS)) * 1e6)


if __name__ == "__main__":
    common.main(evaluate)
