"""The model's parameters at one corner, from the block runs of model/blocks/."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from post import health, opnodes, twopass  # noqa: E402
from post.measure import MeasureError  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
AMP = ROOT / "spice" / "sisfeed_amp.spice"
# the specification's load, a side: the ADC's anti-alias filter
RL_ADC = 500.0
CL_ADC = 20e-9
# where a free integrator's capacitor is read: above every own pole, below the next poles
C_AT = 1e3
STATES = ("high", "low")
# a leak that the fit finds none of
NO_LEAK = 1e15


def capacitor_sides():
    """{c1side: um, ...}: the defaults of sisfeed_amp's capacitor parameters."""
    found = re.search(r"(?im)^\.subckt\s+sisfeed_amp\b(.*)$", AMP.read_text())
    if not found:
        raise MeasureError(f"{AMP}: no .subckt sisfeed_amp")
    sides = {name.lower(): value for name, value in re.findall(r"(c\dside)\s*=\s*([-+0-9.eE]+)", found[1])}
    if sorted(sides) != ["c1side", "c2side", "c3side", "c4side"]:
        raise MeasureError(f"{AMP}: sisfeed_amp's capacitor parameters are {sorted(sides)}")
    return sides


def seed_lines(deck, op_path):
    """Nodesets of the deck's seeded instances and nets from the amplifier's operating point."""
    found = re.search(r"(?m)^\*> seed (.*)$", Path(deck).read_text())
    if not found:
        raise MeasureError(f"{deck}: no '*> seed' line")
    pairs = [(word.split("=")[0].lower(), word.split("=")[-1].lower()) for word in found[1].split()]
    values = health.read_print(op_path)
    prefix = amp_prefix(values, op_path)
    taken = {}
    for name, value in values.items():
        if not name.startswith(prefix):
            continue
        inner = name[len(prefix):]
        for mine, theirs in pairs:
            if inner == theirs:
                taken[mine] = value
            elif inner.startswith(theirs + "."):
                taken[mine + inner[len(theirs):]] = value
    if not taken:
        raise MeasureError(f"{op_path}: none of the deck's seeded nodes")
    return opnodes.nodeset_lines(taken)


def amp_prefix(values, op_path):
    """The path of the sisfeed_amp in an operating point: xamp. (loop bench) or xdut.xamp."""
    prefix = next((p for p in ("xamp.", "xdut.xamp.") if any(k.startswith(p) for k in values)), None)
    if prefix is None:
        raise MeasureError(f"{op_path}: no node of a sisfeed_amp (xamp.*)")
    return prefix


def folding(op_path):
    """The common mode of I5's folding nodes f5p, f5n in the amplifier's operating point."""
    values = health.read_print(op_path)
    prefix = amp_prefix(values, op_path)
    if f"{prefix}f5p" not in values or f"{prefix}f5n" not in values:
        raise MeasureError(f"{op_path}: no f5p, f5n of a sisfeed_amp")
    return (values[f"{prefix}f5p"] + values[f"{prefix}f5n"]) / 2


def run(place, name, deck, header, netlist, op_path, params):
    lines = [f"* {name}", f'.include "{header}"', f'.include "{netlist}"',
             f".include {ROOT / 'spice' / 'sisfeed_int.spice'}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             *seed_lines(deck, op_path), *twopass.deck_lines(deck)]
    folder = place / name
    folder.mkdir(exist_ok=True)
    init = place / ".spiceinit"
    if init.is_file():
        (folder / ".spiceinit").write_text(init.read_text())
    twopass.simulate(folder, name, lines)
    with open(place / "cpu.txt", "a") as record:
        record.write((folder / "cpu.txt").read_text())
    return folder


def held(folder, file, plus, minus, p, n):
    return fit.held(folder / file, plus, minus, p, n)


def summer(folder, through, bypass, p, n, x_names):
    """A summer into its held output: (gt, It, gb, Ib, input offset at the through input)."""
    e0 = held(folder, through[0], "v(inp)", "v(inn)", p, n)
    gt, i0 = fit.slope(*e0)
    it = fit.tail(*fit.joined(held(folder, through[1], "v(inp)", "v(inn)", p, n),
                              held(folder, through[2], "v(inp)", "v(inn)", p, n)), gt)
    gb, _ = fit.slope(*held(folder, bypass[0], *x_names, p, n))
    ib = fit.tail(*fit.joined(held(folder, bypass[1], *x_names, p, n), held(folder, bypass[2], *x_names, p, n)), gb)
    return gt, it, gb, ib, -i0 / gt


def parameters(place, header, netlist, op, noise_nv):
    """The model's parameters at this corner, from the block runs."""
    sides = capacitor_sides()
    values = {}
    vdd = float(re.search(r"(?im)^\.param\s+.*\bvdd\s*=\s*([-+0-9.eE]+)", Path(header).read_text())[1])
    values["VDD0"] = vdd
    # I1, each frozen CLK state
    for state in STATES:
        folder = run(place, f"i1_{state}", BLOCKS / "i1.sp", header, netlist, op[state],
                     {**sides, "clkv": vdd if state == "high" else 0})
        p, n = "i(vhp)", "i(ehn)"
        g, i0 = fit.slope(*held(folder, "i1_e0.txt", "v(inp)", "v(inn)", p, n))
        tag = state[0].upper()
        values[f"G1_{tag}"] = g
        values[f"EOS1_{tag}"] = -i0 / g
        values[f"I1_MAX_{tag}"] = fit.tail(*fit.joined(held(folder, "i1_ep.txt", "v(inp)", "v(inn)", p, n),
                                                      held(folder, "i1_en.txt", "v(inp)", "v(inn)", p, n)), g)
        r, knee, gk = fit.resistance_and_clamp(*fit.joined(held(folder, "i1_vp.txt", "v(y1p)", "v(y1n)", p, n),
                                                            held(folder, "i1_vn.txt", "v(y1p)", "v(y1n)", p, n)))
        c, _ = fit.capacitance(folder / "i1_free.txt", "v(inp)", "v(inn)", "v(y1p)", "v(y1n)", g, C_AT)
        values[f"R1_{tag}"], values[f"VK1_{tag}"], values[f"GK1_{tag}"], values[f"C1_{tag}"] = r, knee, gk, c
        supply = fit.supply_gain(folder / "i1_vdd.txt", "v(vdd)", p, n)
        values[f"PS1_{tag}"] = supply / g
    # I2..I4
    folder = run(place, "int", BLOCKS / "int.sp", header, netlist, op["high"], {**sides, "vf5": folding(op["high"])})
    for k in (2, 3, 4):
        p, n = f"i(vh{k})", f"i(eh{k})"
        gt, it, gb, ib, eos = summer(folder, ("int_e0.txt", "int_ep.txt", "int_en.txt"),
                                     (f"int{k}_x0.txt", f"int{k}_xp.txt", f"int{k}_xn.txt"), p, n,
                                     (f"v(x{k}p)", f"v(x{k}n)"))
        r, knee, gk = fit.resistance_and_clamp(*fit.joined(held(folder, f"int{k}_vp.txt", f"v(y{k}p)", f"v(y{k}n)", p, n),
                                                            held(folder, f"int{k}_vn.txt", f"v(y{k}p)", f"v(y{k}n)", p, n)))
        c, _ = fit.capacitance(folder / "int_free.txt", "v(inp)", "v(inn)", f"v(y{k}p)", f"v(y{k}n)", gt, C_AT)
        values.update({f"GT{k}": gt, f"IT{k}": it, f"GB{k}": gb, f"IB{k}": ib, f"EOS{k}": eos,
                       f"R{k}": r, f"VK{k}": knee, f"GK{k}": gk, f"C{k}": c})
    p, n = "i(vh5)", "i(eh5)"
    gt, it, gb, ib, eos = summer(folder, ("int_e0.txt", "int_ep.txt", "int_en.txt"),
                                 ("int5_x0.txt", "int5_xp.txt", "int5_xn.txt"), p, n, ("v(x5p)", "v(x5n)"))
    # I5 and the network
    folder = run(place, "out", BLOCKS / "out.sp", header, netlist, op["high"], sides)
    op_out = health.read_print(folder / "out_op.txt")
    rin, rf = 0.1 / abs(op_out["i(vti)"]), 0.1 / abs(op_out["i(vtf)"])
    w, a, b, ro = fit.output_stage(folder / "out_free_e.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)", rf, RL_ADC, CL_ADC)
    values.update({"GT5": gt, "IT5": it, "GB5": gb, "IB5": ib, "EOS5": eos, "C5": gt / w,
                   "R5": 1 / (gt * a) if a > 0 else NO_LEAK, "G5": 1 / (gt * b) if b > 0 else NO_LEAK, "RO5": ro,
                   "VSW": min(fit.swing(folder / "out_swp.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)"),
                              fit.swing(folder / "out_swn.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)")),
                   "VCM_OUT": op_out["vcmo"], "RIN": rin, "RF": rf,
                   "RL_ADC": RL_ADC, "CL_ADC": CL_ADC, "EN": noise_nv * 1e-9})
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"the model's {name} is {value}")
    return values


def svh(values, corner):
    lines = [f"// sisfeed's model parameters at {corner}: written by model/extract.py from the block runs"
             " of model/blocks/ (generated; do not edit)"]
    lines += [f"localparam real {name} = {value:.9g};" for name, value in values.items()]
    return "\n".join(lines) + "\n"
