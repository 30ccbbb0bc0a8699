"""offset bench, run as a command: the residual input offset from a Newton-converged start.

ngspice's Newton iteration does not find the whole amplifier's operating point by itself, and
its transient fallback leaves a start that design-review R10 refuses. So the deck
benches/offset.sp is run twice on the signed-off netlist and corner ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST, the same mismatch sample): first powered up from 0 V and run 300 us with no
operating-point solver (benches/offset_op.control), whose final node voltages become a nodeset;
then the chopping transient itself, whose operating point must converge by Newton from it.
Fails when the second run's log shows the transient fallback, or on any ngspice error. Prints
vos_uv, the deck's figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure, opnodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
OP_CONTROL = ROOT / "benches" / "offset_op.control"
FAILED = re.compile(r"(?im)^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted)")


def deck_lines():
    """benches/offset.sp without its title and .end, with its includes made absolute."""
    lines = []
    for line in DECK.read_text().split("\n")[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        lines.append(f".include {(DECK.parent / include[1]).resolve()}" if include else line)
    return lines


def fallback(text):
    return "transient op" in text.lower() or "transient operation point" in text.lower()


def simulate(place, name, lines):
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (place / f"{name}.log").write_text(text)
    if done.returncode != 0 or FAILED.search(text):
        found = FAILED.search(text)
        raise measure.MeasureError(f"ngspice failed in {name}.sp: {found[0].strip() if found else f'exit code {done.returncode}'}")
    return text


def evaluate(place):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise measure.MeasureError("run under the sign-off (make sim BENCH=offset): $SIGNOFF_HEADER and $SIGNOFF_NETLIST are not set") from None
    start = ["* offset bench", f'.include "{header}"', f'.include "{netlist}"']
    body = deck_lines()
    circuit = [line for line in body if not re.match(r"(?i)\s*\.(tran|meas|save)", line)]
    simulate(place, "offset_op", start + circuit + OP_CONTROL.read_text().split("\n"))
    nodes = opnodes.nodeset_lines(opnodes.read_op(place / "op_all.txt"))
    (place / "nodeset.inc").write_text("* The operating point of offset_op.sp, as a nodeset\n" + "\n".join(nodes) + "\n")
    text = simulate(place, "offset_run", start + [f'.include "{place / "nodeset.inc"}"'] + body)
    if fallback(text):
        raise measure.MeasureError("the operating point converged only by the transient fallback, even from the nodeset; "
                                   "the offset would be measured from an unsettled start")
    found = re.findall(r"(?m)^vos_uv\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise measure.MeasureError("offset_run.log has no single vos_uv")
    common.figure("vos_uv", float(found[0]))


if __name__ == "__main__":
    common.main(evaluate)
