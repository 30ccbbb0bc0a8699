"""cmrr bench: common-mode rejection at 1 kHz, CLK static high and low; the worse as cmrr_1k_db."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, psrr  # noqa: E402

if __name__ == "__main__":
    common.main(lambda place: psrr.evaluate(place, "cmrr"))
