"""gain bench: closed-loop gain and phase at 1 kHz; prints gain_db and phase_deg."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

FSIG, CHOP, T0, T1 = 1e3, 1 / 512e3, 0.1e-3, 0.4e-3


def evaluate(place):
    table = measure.read_table(place / "gain.txt")
    t = measure.vector(table, "time")
    vin = measure.vector(table, "v(vip)") - measure.vector(table, "v(vin)")
    vout = measure.vector(table, "v(outp)") - measure.vector(table, "v(outn)")
    gain, phase = measure.period_fit(t, vin, vout, FSIG, CHOP, T0, T1)
    common.figure("gain_db", gain)
    common.figure("phase_deg", phase)
    if not measure.angle_within(phase, 180, 5):
        raise measure.MeasureError(f"the output's phase is {phase:.1f} degrees against the input, not 180 +- 5: not inverting")


if __name__ == "__main__":
    common.main(evaluate)
