"""Operating-point health of a bench: bias currents, common modes, integrator outputs, supply current."""

import math
import re

from post.measure import MeasureError

SINKS = 13
BIAS_SHARE = 0.05
CM_V = 0.05
# inside each clamp's knee (I1's: 0.67 to 0.73 V at the corners); the output's not bounded
KNEE_V = {"in": 0.6, "gmc": 0.19, "out": None}
SUPPLY_SHARE = 0.10

# sisfeed_out, one side: supply-side device current against the sourced current (negative: sunk),
# in bias units; benches/blocks/sisfeed_out_force.sp, scripts/class_ab_table, mean of four corners
CLASS_AB = ((-60, 5.09), (-50, 5.47), (-40, 6.12), (-30, 7.62), (-20, 9.79), (-10, 13.16), (0, 18.69),
            (10, 25.43), (20, 33.45), (30, 42.36), (40, 51.71), (50, 59.99), (60, 69.89), (70, 79.73),
            (80, 89.33))

# supply current in units of a block's 5 uA bias input, from its schematic's mirror ratios;
# the class-AB quiescent current from a tt operating point (254.8 uA for 5.03 uA)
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
    """{key: value} from a '*> health amp=PATH out=P,N' or 'bias= vcm= y=P:N:KIND,... out= blocks=' line."""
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
        if "drive" not in spec:
            spec.setdefault("inject", "vcm")
    unknown = set(spec) - {"bias", "vcm", "y", "out", "blocks", "supply", "inject", "drive"}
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
    drive = spec.get("drive", "none")
    if drive != "none":
        if inject != "none":
            raise MeasureError("health line: drive= and inject= both name the network's sources; give one")
        drive = drive.split(",")
        if len(drive) != 2 or not all(drive):
            raise MeasureError("health line: drive= names two sources, the VIP side's and the VIN side's")
    return {"bias": spec["bias"].lower(), "vcm": spec["vcm"].lower(), "stages": [(a, p.lower(), n.lower(), kind) for a, p, n, kind in stages],
            "blocks": blocks, "supply": spec.get("supply", "vdd").lower(), "inject": None if inject == "none" else inject.lower(),
            "drive": None if drive == "none" else [name.lower() for name in drive]}


def device(bias, name):
    """The drain current vector of a kit NMOS of the bias cell."""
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
    sourced = forced(values, spec)
    rows.append(("iout_p_ua", sourced[0] * 1e6, None, True))
    rows.append(("iout_n_ua", sourced[1] * 1e6, None, True))
    expected = own * (sum(BUDGET[block] for block in spec["blocks"])
                      + sum(class_ab(current / own) - class_ab(0.0) for current in sourced))
    if expected <= 0:
        raise MeasureError(f"the expected supply current is {expected:g} A")
    share = supply / expected - 1
    rows.append(("idd_ua", supply * 1e6, None, True))
    rows.append(("idd_expected_ua", expected * 1e6, None, True))
    rows.append(("idd_dev_pct", share * 100, SUPPLY_SHARE * 100, abs(share) <= SUPPLY_SHARE))
    return rows


def forced(values, spec):
    """(OUTP's, OUTN's) sourced DC current, A."""
    # at DC a side's source current all runs through Rin and Rf into its output; a common source's, half each
    if spec.get("drive"):
        return tuple(_get(values, f"{name}#branch") for name in spec["drive"])
    if spec["inject"]:
        half = _get(values, f"{spec['inject']}#branch") / 2
        return half, half
    return 0.0, 0.0


def class_ab(x):
    """One output's supply-side device current for a sourced current x, in bias units."""
    if not math.isfinite(x):
        raise MeasureError(f"the forced output current is {x} bias units")
    (x0, h0), (x1, h1) = CLASS_AB[0], CLASS_AB[-1]
    if x <= x0:
        return h0
    if x >= x1:
        return h1 + (x - x1)
    for (xa, ha), (xb, hb) in zip(CLASS_AB, CLASS_AB[1:]):
        if x <= xb:
            return ha + (hb - ha) * (x - xa) / (xb - xa)
    raise AssertionError("unreachable")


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
