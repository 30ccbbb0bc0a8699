"""startup bench: time from VDD at 90% until sisfeed has started for good; prints t_us."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, health, measure  # noqa: E402

CHOP = 1 / 512e3
# started: bias currents, VCM and output common mode near op_low.txt's, load voltage near zero
CURRENT_SHARE, LEVEL_V, LOAD_V = 0.05, 0.05, 1e-3
HELD = 20  # chop periods


def currents(table):
    names = [name for name in table if name.startswith("@") and name.endswith("[ids]")]
    if not names:
        raise measure.MeasureError("no bias current was written")
    return names


def at_op(op, name):
    """The operating point's value of a transient vector."""
    key = name[2:-1] if name.startswith("v(") else name
    try:
        return op[key]
    except KeyError:
        raise measure.MeasureError(f"the operating point (op_low.txt) has no {key}") from None


def evaluate(place):
    op = health.read_print(place / "op_low.txt")
    tran = measure.read_table(place / "startup.txt")
    t = measure.vector(tran, "time")
    vdd = measure.vector(tran, "v(vdd)")
    op_vdd = at_op(op, "v(vdd)")
    if op_vdd < 2.5:
        raise measure.MeasureError(f"the operating point was solved at {op_vdd:g} V, not at the full supply")
    reached = np.nonzero(vdd >= 0.9 * op_vdd)[0]
    if len(reached) == 0:
        raise measure.MeasureError("the supply never reaches 90%")
    t90 = t[reached[0]]
    ramp_end = t[np.nonzero(vdd >= (1 - 1e-6) * op_vdd)[0][0]]
    ends, _ = measure.period_means(t, vdd, CHOP, t[0], t[-1])
    bad_until = np.full(len(ends), False)
    checks = []
    for name in currents(tran):
        target = at_op(op, name)
        if target <= 0:
            raise measure.MeasureError(f"{name} is {target:g} A at the operating point: not a bias current")
        _, means = measure.period_means(t, measure.vector(tran, name), CHOP, t[0], t[-1])
        checks.append((name, np.abs(means - target) > CURRENT_SHARE * target))
    for name, signal, target in (
            ("VCM", measure.vector(tran, "v(xdut.xamp.vcm)"), at_op(op, "v(xdut.xamp.vcm)")),
            ("output common mode", (measure.vector(tran, "v(outp)") + measure.vector(tran, "v(outn)")) / 2,
             (at_op(op, "v(outp)") + at_op(op, "v(outn)")) / 2)):
        _, means = measure.period_means(t, signal, CHOP, t[0], t[-1])
        checks.append((name, np.abs(means - target) > LEVEL_V))
    _, load = measure.period_means(t, measure.vector(tran, "v(lp)") - measure.vector(tran, "v(ln)"), CHOP, t[0], t[-1])
    checks.append(("load voltage", np.abs(load) > LOAD_V))
    for name, outside in checks:
        if outside[-1]:
            raise measure.MeasureError(f"{name} is still outside its band at the end of the run: sisfeed never started")
        bad_until |= outside
    last = np.nonzero(bad_until)[0]
    first_after_ramp = np.nonzero(ends - CHOP >= ramp_end)[0]
    if len(first_after_ramp) == 0:
        raise measure.MeasureError("the record ends before a whole chop period after the supply ramp")
    held = len(ends) - max(last[-1] + 1 if len(last) else 0, first_after_ramp[0])
    if held < HELD:
        raise measure.MeasureError(f"started for only the last {held} chop periods of the record, not {HELD}: "
                                   "sisfeed has not started for good within it")
    started = ends[last[-1] + 1] if len(last) else ends[0]
    common.figure("t_us", max(started - t90, 0.0) * 1e6)


if __name__ == "__main__":
    common.main(evaluate)
