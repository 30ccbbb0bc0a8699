"""cmfb bench: phase margin of each common-mode loop, T = H/(1-H); prints pm_min_deg."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402

LOOPS = {"in": ("cmfb_in.txt", "v(y1p)", "v(y1n)"), "gmc": ("cmfb_gmc.txt", "v(y2p)", "v(y2n)"),
         "out": ("cmfb_out.txt", "v(outp)", "v(outn)")}


def margin(place, file, plus, minus):
    table = measure.read_table(place / file)
    f = measure.vector(table, "frequency").real
    h = (measure.vector(table, plus) + measure.vector(table, minus)) / 2
    if abs(h[0] - 1) > 0.05:
        raise measure.MeasureError(f"{file}: the output common mode follows its reference by {abs(h[0]):.3g} at {f[0]:g} Hz, "
                                   "not about 1: the CMFB does not hold it")
    loop = h / (1 - h)
    _, crossover, pm, _ = measure.loop_margins(f, loop, at=f[0])
    return pm, crossover


def evaluate(place):
    margins = {}
    for name, (file, plus, minus) in LOOPS.items():
        margins[name], crossover = margin(place, file, plus, minus)
        common.figure(f"pm_{name}_deg", margins[name])
        common.figure(f"fc_{name}_hz", crossover)
    common.figure("pm_min_deg", min(margins.values()))


if __name__ == "__main__":
    common.main(evaluate)
