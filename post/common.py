"""What every post script shares: where the run's files are, and how a failure is reported."""

import os
import sys
from pathlib import Path

from post.measure import MeasureError


def folder():
    """$SIGNOFF_DIR, else the first argument, else here."""
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")
    path = Path(place)
    if not path.is_dir():
        raise MeasureError(f"no run folder {place}")
    return path


def log_text(place):
    path = place / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no ngspice log")
    return path.read_text(errors="replace")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(body):
    try:
        body(folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
