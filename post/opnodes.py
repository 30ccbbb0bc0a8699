"""A nodeset from the end of a settling run, to start a second run's Newton iteration."""

import math
from pathlib import Path

from post.measure import MeasureError


def read_op(path, back=0):
    """{node: volts} at the last row of `wrdata FILE all` (wr_vecnames), or `back` rows before."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: expected a header and rows of values, found {len(lines)} lines")
    if len(lines) < 2 + back:
        raise MeasureError(f"{path}: no point {back} before the last in {len(lines) - 1} rows")
    names, values = lines[0].split(), lines[-1 - back].split()
    if len(names) != len(values) or len(names) % 2:
        raise MeasureError(f"{path}: {len(names)} names and {len(values)} values")
    scale = names[0]
    found = {}
    for name, value in zip(names[1::2], values[1::2]):
        if name == scale:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{path}: {name} is {value}")
        found[name] = number
    return found


def nodeset_lines(voltages):
    lines = []
    # not branches, device quantities or nodes inside a compiled model ('#'): a netlist cannot name them
    for name, value in voltages.items():
        if "#" in name or name.startswith(("i(", "n.", "@")) or name.endswith("branch"):
            continue
        if not math.isfinite(value):
            raise MeasureError(f"the operating point's {name} is {value}")
        lines.append(f".nodeset v({name})={value:.12g}")
    if not lines:
        raise MeasureError("the operating point names no node")
    return lines
