"""Runs a bench deck from a Newton-converged operating point: `python3 post/twopass.py DECK`.

ngspice's Newton iteration does not find the whole amplifier's operating point from its own
start, and its transient fallback fails at some corners and samples (docs/failures.md). So the
deck runs twice on the signed-off netlist and corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, the same
mismatch sample, in $SIGNOFF_DIR):
  1. settle: the deck's circuit alone, every node starting at 0 V (uic) with its sources as they
     are, run for 200 us with no operating-point solver; its final node voltages become a nodeset;
  2. the deck itself with that nodeset, whose operating points must converge by Newton.
A run fails on any ngspice error, or when the second run's log shows the transient fallback.
Prints the deck's figures.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, measure, opnodes  # noqa: E402

SETTLE = "tran 100u 200u 0 5n uic"
FAILED = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$")
ANALYSIS = re.compile(r"(?i)\s*\.(tran|ac|noise|op|dc|meas\w*|save|print|plot|probe|control|endc)\b")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def deck_lines(deck):
    """The deck without its title and .end, with its includes made absolute."""
    lines = []
    for line in Path(deck).read_text().split("\n")[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        lines.append(f".include {(Path(deck).parent / include[1]).resolve()}" if include else line)
    return lines


def circuit_lines(lines):
    """The deck's circuit: every line outside .control blocks that is not an analysis or output."""
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not ANALYSIS.match(line):
            kept.append(line)
    return kept


def fallback(text):
    return "transient op" in text.lower() or "transient operation point" in text.lower()


def simulate(place, name, lines):
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (place / f"{name}.log").write_text(text)
    found = FAILED.search(text)
    if done.returncode != 0 or found:
        raise measure.MeasureError(f"ngspice failed in {name}.sp: {found[1].strip()[:160] if found else f'exit code {done.returncode}'}")
    return text


def run(place, deck):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise measure.MeasureError("run under the sign-off (make sim BENCH=...): $SIGNOFF_HEADER and $SIGNOFF_NETLIST are not set") from None
    start = [f"* {Path(deck).stem}", f'.include "{header}"', f'.include "{netlist}"']
    body = deck_lines(deck)
    settle = ["* settling pass: no operating-point solver; interp keeps the points of the 100 us grid",
              ".options interp", ".control", "set wr_vecnames", SETTLE, "wrdata settle_all.txt all", ".endc"]
    simulate(place, "settle", start + circuit_lines(body) + settle)
    nodes = opnodes.nodeset_lines(opnodes.read_op(place / "settle_all.txt"))
    (place / "nodeset.inc").write_text("* The end of settle.sp, as a nodeset\n" + "\n".join(nodes) + "\n")
    text = simulate(place, "run", start + [f'.include "{place / "nodeset.inc"}"'] + body)
    if fallback(text):
        raise measure.MeasureError("an operating point converged only by the transient fallback, even from the nodeset")
    for name, value in FIGURE.findall(text):
        print(f"{name} = {value}")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 post/twopass.py DECK", file=sys.stderr)
        sys.exit(2)
    common.main(lambda place: run(place, sys.argv[1]))


if __name__ == "__main__":
    main()
