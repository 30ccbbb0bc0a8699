"""Operating-point health: a wrong state converges as cleanly as the right one (design-review R12),
so every bench prints its operating point's bias currents, common modes, integrator outputs and
supply current, and fails outside the bounds below.

A bench names what to probe in its deck, on one comment line:
    *> health amp=xdut.xamp out=outp,outn
(amp: the path of a sisfeed_amp, which stands for its bias cell, VCM, y1..y4 and its blocks), or
term by term, for a bench that builds its own chain of blocks:
    *> health bias=xb vcm=vcm y=y1p:y1n:in,y2p:y2n:gmc out=outp,outn blocks=bias,in,int2,sum,out
and optionally supply=vdd (the supply source) and inject=vcm (the source of the input common mode,
whose current reaches the output stage through the feedback network; none if the bench has none).

Bounds:
- bias currents: each of the 13 sinks of sisfeed_bias (XMO1..XMO13, 5 uA each at tt) within 5% of
  the bias cell's own reference branch (XMN1, the same device as each sink);
- common mode: every stage's output pair within 50 mV of VCM;
- integrator outputs: each differential y_k inside its clamp's knee, 0.6 V for I1 (kind in: its knee is
  0.67 to 0.73 V over the four corners, benches/blocks/sisfeed_in_tb.sp) and
  0.19 V for a gm-C integrator (kind gmc); the output pair (kind out) is printed, not bounded;
- supply current within 10% of the blocks' bias budget: the bias cell's own current times the sum
  of each block's current in units of its bias input (BUDGET), less half of the current that the
  input common mode drives into the output stage through the feedback network (a class-AB output
  stage lowers its supply-side device by about half of a current forced into its output).
"""

import math
import re

from post.measure import MeasureError

SINKS = 13
BIAS_SHARE = 0.05
CM_V = 0.05
KNEE_V = {"in": 0.6, "gmc": 0.19, "out": None}
SUPPLY_SHARE = 0.10
INJECT_SHARE = 0.5

# Each block's supply current in units of its bias input (one 5 uA sink of sisfeed_bias), counted
# from the mirror ratios (W/L against the block's diode) of its schematic; the class-AB output's
# quiescent current, set by its translinear loop and not by a mirror, is the one term taken from a
# tt operating point with no current forced into the outputs (254.8 uA for 5.03 uA).
BUDGET = {
    # beta multiplier: its two branches, the cascode-bias branch (MP5) and the VCM branch (MP8)
    "bias": 4.0,
    # I1: diode MB1 1, MB2 1, MB5 1, tail MT1 48, PMOS top sources MP1/MP2 3+3, boosters MA3/MA4
    # and MA7/MA8 1, CMFB MF5-MF8 2 and MF12 1, clamp sensing 3 (the clamp's output devices off)
    "in": 63.0,
    # S2 (sisfeed_sum2): diode 1, through tail 3, bypass diode 1 and tails 0.19; gm-C load: its
    # NMOS sinks 7 less the summer's 3.19 (the CMFB balances the PMOS tops), diodes, CMFB, clamp
    "int2": 12.45,
    # S3/S4 (sisfeed_sum): diode 1, through tail 3, bypass diode 1 and tail 0.375; gm-C as above
    "int": 12.45,
    # S5 alone (sisfeed_sum): 1 + 3 + 1 + 0.375
    "sum": 5.38,
    # I5: bias branches 6, first stage 3.6, class-AB quiescent about 19 a side, CMFB
    "out": 50.6,
}


def parse_directive(line):
    """{key: value} from a '*> health k=v ...' line."""
    words = line.split()
    if len(words) < 3 or words[0] != "*>" or words[1] != "health":
        raise MeasureError(f"not a health line: {line.strip()[:80]}")
    spec = {}
    for word in words[2:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise MeasureError(f"health line: {word!r} is not key=value")
        spec[key] = value
    return expand(spec)


def expand(spec):
    """The full probe list: bias, vcm, stages [(name, p, n, kind)], blocks, supply, inject."""
    spec = dict(spec)
    amp = spec.pop("amp", None)
    if amp:
        spec.setdefault("bias", f"{amp}.xbias")
        spec.setdefault("vcm", f"{amp}.vcm")
        spec.setdefault("y", ",".join(f"{amp}.y{k}p:{amp}.y{k}n:{'in' if k == 1 else 'gmc'}" for k in range(1, 5)))
        spec.setdefault("blocks", "bias,in,int2,int,int,sum,out")
        spec.setdefault("inject", "vcm")
    unknown = set(spec) - {"bias", "vcm", "y", "out", "blocks", "supply", "inject"}
    if unknown:
        raise MeasureError(f"health line: unknown keys {sorted(unknown)}")
    for key in ("bias", "vcm", "y", "out", "blocks"):
        if key not in spec:
            raise MeasureError(f"health line: no {key}=")
    stages = []
    for k, item in enumerate(spec["y"].split(","), 1):
        parts = item.split(":")
        if len(parts) != 3 or parts[2] not in KNEE_V:
            raise MeasureError(f"health line: y item {item!r} is not P:N:KIND with KIND one of {sorted(KNEE_V)}")
        stages.append((f"y{k}", parts[0], parts[1], parts[2]))
    out = spec["out"].split(",")
    if len(out) != 2:
        raise MeasureError("health line: out= names two nodes")
    stages.append(("out", out[0], out[1], "out"))
    blocks = spec["blocks"].split(",")
    for block in blocks:
        if block not in BUDGET:
            raise MeasureError(f"health line: block {block!r} has no budget (known: {sorted(BUDGET)})")
    inject = spec.get("inject", "none")
    return {"bias": spec["bias"].lower(), "vcm": spec["vcm"].lower(), "stages": [(a, p.lower(), n.lower(), kind) for a, p, n, kind in stages],
            "blocks": blocks, "supply": spec.get("supply", "vdd").lower(), "inject": None if inject == "none" else inject.lower()}


def device(bias, name):
    """The drain current vector of a kit NMOS of the bias cell, as ngspice names its OSDI instance."""
    return f"@n.{bias}.{name}.nsg13_hv_nmos[ids]"


def vectors(spec):
    """The device vectors to save before the operating point (nodes and branches come with 'all')."""
    return [device(spec["bias"], "xmn1")] + [device(spec["bias"], f"xmo{k}") for k in range(1, SINKS + 1)]


def _get(values, name):
    try:
        value = values[name]
    except KeyError:
        raise MeasureError(f"the operating point has no {name}") from None
    if not math.isfinite(value):
        raise MeasureError(f"the operating point's {name} is {value}")
    return value


def evaluate(values, spec):
    """[(figure name, value, bound, within)] for one operating point ({vector: value})."""
    rows = []
    own = _get(values, device(spec["bias"], "xmn1"))
    if own <= 0:
        raise MeasureError(f"the bias cell's own current is {own:g} A: it has not started")
    rows.append(("ibias_ua", own * 1e6, None, True))
    worst, which = 0.0, 0
    for k in range(1, SINKS + 1):
        share = _get(values, device(spec["bias"], f"xmo{k}")) / own - 1
        if abs(share) > abs(worst):
            worst, which = share, k
    rows.append(("ib_dev_pct", worst * 100, BIAS_SHARE * 100, abs(worst) <= BIAS_SHARE))
    rows.append(("ib_worst_sink", which, None, True))
    vcm = _get(values, spec["vcm"])
    rows.append(("vcm_v", vcm, None, True))
    for name, plus, minus, kind in spec["stages"]:
        p, n = _get(values, plus), _get(values, minus)
        cm = (p + n) / 2 - vcm
        rows.append((f"cm_{name}_mv", cm * 1e3, CM_V * 1e3, abs(cm) <= CM_V))
        knee = KNEE_V[kind]
        rows.append((f"{name}_v", p - n, knee, knee is None or abs(p - n) <= knee))
    supply = -_get(values, f"{spec['supply']}#branch")
    inject = -_get(values, f"{spec['inject']}#branch") if spec["inject"] else 0.0
    expected = own * sum(BUDGET[block] for block in spec["blocks"]) - INJECT_SHARE * inject
    if expected <= 0:
        raise MeasureError(f"the expected supply current is {expected:g} A")
    share = supply / expected - 1
    rows.append(("idd_ua", supply * 1e6, None, True))
    rows.append(("idd_expected_ua", expected * 1e6, None, True))
    rows.append(("idd_dev_pct", share * 100, SUPPLY_SHARE * 100, abs(share) <= SUPPLY_SHARE))
    return rows


def failures(rows):
    return [f"{name} = {value:.4g} outside +-{bound:g}" for name, value, bound, within in rows if not within]


LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_print(path):
    """{vector: value} from ngspice's `print all > FILE` after an operating point."""
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found:
            raise MeasureError(f"{path}:{number}: not 'name = value': {line.strip()[:60]}")
        try:
            values[found[1].lower()] = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {found[1]} is not a number: {found[2]}") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values
