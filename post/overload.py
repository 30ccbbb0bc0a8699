"""overload bench: settling after the 150 mV to 20 mV step, and no oscillation left; prints settle_us."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

CHOP = 1 / 512e3
# 350 us after the step, its last 100 us as final (doc/failures.md, F13)
T_STEP, T_END, TAIL = 100e-6, 450e-6, 100e-6
HOLD = 99e-6
# reference ripple over its last 20 us: a 100 us window would count its own ramp's settling
REF_END, REF_TAIL = 150e-6, 20e-6
BAND = 1e-4  # 0.01% of the final value
RIPPLE_FACTOR, RIPPLE_FLOOR = 1.25, 20e-6


def evaluate(place):
    table = measure.read_table(place / "overload.txt")
    t = measure.vector(table, "time")
    load = measure.vector(table, "v(lp)") - measure.vector(table, "v(ln)")
    for name, plus, minus in [(f"y{k}", f"v(xdut.xamp.y{k}p)", f"v(xdut.xamp.y{k}n)") for k in range(1, 5)] + [("out", "v(outp)", "v(outn)")]:
        held = measure.vector(table, plus) - measure.vector(table, minus)
        common.figure(f"{name}_hold_v", float(np.interp(HOLD, t, held)))
    ends, means = measure.period_means(t, load, CHOP, 0.0, T_END)
    final = measure.mean(t, load, T_END - TAIL, T_END)
    tail = ends >= T_END - TAIL
    common.figure("final_v", final)
    common.figure("tail_mean_pp_uv", (means[tail].max() - means[tail].min()) * 1e6)
    settle = measure.settle_time(ends, means, T_STEP, final, BAND * abs(final))
    common.figure("settle_us", settle * 1e6)
    outp, outn = measure.vector(table, "v(outp)"), measure.vector(table, "v(outn)")
    reference = measure.read_table(place / "overload_ref.txt")
    t_ref = measure.vector(reference, "time")
    routp, routn = measure.vector(reference, "v(outp)"), measure.vector(reference, "v(outn)")
    _, ref_means = measure.period_means(t_ref, routp - routn, CHOP, REF_END - REF_TAIL, REF_END)
    common.figure("ref_mean_pp_uv", (ref_means.max() - ref_means.min()) * 1e6)
    if ref_means.max() - ref_means.min() > BAND * abs(final):
        raise measure.MeasureError(f"the reference run's chop-period means move {(ref_means.max() - ref_means.min()) * 1e6:.1f} uV "
                                   f"over its last {REF_TAIL * 1e6:.0f} us: it has not settled, so it gives no ripple to compare")
    for what, dut, ref in (("differential", outp - outn, routp - routn), ("common-mode", (outp + outn) / 2, (routp + routn) / 2)):
        moved = measure.peak_to_peak(t, dut, T_END - TAIL, T_END)
        ripple = measure.peak_to_peak(t_ref, ref, REF_END - REF_TAIL, REF_END)
        common.figure(f"tail_pp_{what.split('-')[0]}_uv", moved * 1e6)
        common.figure(f"ref_pp_{what.split('-')[0]}_uv", ripple * 1e6)
        if moved > RIPPLE_FACTOR * ripple + RIPPLE_FLOOR:
            raise measure.MeasureError(f"the {what} output moves {moved * 1e6:.0f} uV peak-to-peak over the last 100 us, "
                                       f"against {ripple * 1e6:.0f} uV of ripple without overload: a sustained oscillation")


if __name__ == "__main__":
    common.main(evaluate)
