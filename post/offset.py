"""offset bench: the figure vos_uv is the deck's; this fails the run when its operating point
came from ngspice's transient fallback, which starts the chopping transient unsettled
(design-review R10)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure  # noqa: E402


def evaluate(place):
    text = common.log_text(place)
    if "transient op" in text.lower() or "transient operation point" in text.lower():
        raise measure.MeasureError("the operating point converged only by the transient fallback; the offset would be measured unsettled")
    if "vos_uv" not in text:
        raise measure.MeasureError("the log has no vos_uv")


if __name__ == "__main__":
    common.main(evaluate)
