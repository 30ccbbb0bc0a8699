"""Runs a bench deck from Newton-converged operating points: `python3 post/twopass.py DECK [POST]`.

Every sign-off bench that needs an operating point runs through here, as a command bench: on the
signed-off netlist and corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, the same mismatch sample for
every ngspice run, in $SIGNOFF_DIR). The deck states on comment lines
    *> clk high low        the frozen CLK states it needs (a chopping deck: the state of its
                           clock pulse at t = 0, low for pulse(0 ...))
    *> health ...          what post/health.py probes (see there)
    *> start zero          (optional) its transient starts from 0 V (uic): the final run gets no
                           nodeset, which ngspice would take as a uic transient's initial values
and names its clock source Vclk. For each CLK state:
  0. shared_STATE: Newton from the mismatch-free operating point of the same bench, corner, netlist
     and state (SHARED, in <out>/spec/opseed/; any mismatch sample or swept condition of the
     bench starts from it), from its converged node voltages, else (shared2_STATE) from the seed
     that it converged from. The first run to need it finds it and shares it, and the runs after
     it wait for it (a file lock held only while it is found): a run without mismatch by its own
     routes (1 and 2), a mismatch sample by the same routes on its circuit without mismatch
     (files nominal_STATE);
  1. where that fails (or no seed could be found): otherN_STATE, Newton from the other CLK state's
     operating point of the same circuit where that is found already (the two states differ in
     the clock logic alone); newton_STATE, ngspice's plain Newton from its own start, only where
     PLAIN_NEWTON says it pays; then ramped settling runs of the same corner, sample and state
     (rampN_STATE, RAMPS: ngspice's pseudo-transient with the supplies ramped over 20 us, 60 to
     300 us long, each in a fresh run), and Newton from each one's end (seeded_STATE). Every
     Newton attempt is Newton alone (NEWTON_ALONE), so that a failing one costs about a second;
  2. where those stop too, settle_STATE, a 300 us transient that starts at the other state's
     converged operating point and switches CLK to this state in a 50 ns edge of ten pieces (the
     other state is converged for this where the deck does not need it), with Newton from its
     last point or, where that fails, from the points 10 and 20 us before it; or, in a mismatch
     sample where every state's settling run stops, nominal_STATE, a 300 us transient from the
     same state's operating point without mismatch (.ic, uic). The seed that Newton converged from
     (or, for plain Newton, the converged point) is nodeset_STATE.inc, which later runs start from;
  3. the converged operating point's health (post/health.py) is printed as op_STATE_*, and fails
     outside its bounds;
  4. run_STATE: the deck itself with that nodeset (a frozen deck's Vclk held at the state); or,
     for a chopping deck that declares records ('*> record', '*> save'), each record made by
     post/records.py from that nodeset (or from 0 V for '*> start zero'), its clock as it is, so
     that it starts from the converged operating point of CLK's state at t = 0; the runs of a
     record are NAME_NNN, its stops in retries.txt, and it is written joined to NAME.txt. The
     control variable clkstate names the state for a frozen deck's output files (wrdata
     loop_v_{$clkstate}.txt).
Any ngspice error, a 'timestep too small' outside a record, or a final log that shows the
transient fallback fails the run. Then the figures that the deck printed are passed on, and POST
(the bench's own post script) runs on the folder; its figures are printed even where the health
has failed the run. Each ngspice run's CPU time is written to cpu.txt.
"""

import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from post import common, health, measure, opnodes, records  # noqa: E402

STATES = ("high", "low")
ROUTES = ("newton", "ramp", "settle", "nominal", "shared", "other")  # printed as op_STATE_route, by index
# Every Newton attempt is Newton alone: no gmin or source stepping and no pseudo-transient after it
# (a step of 0 turns optran off), so that a failure ends at once (1 to 3 s) rather than in
# stepping and a pseudo-transient from NaN (15 to 60 s); a converging Newton is the same.
NEWTON_ALONE = "optran 1 0 0 0 1n 0"
# Plain Newton from ngspice's own start is tried before the ramps only where this is set: it
# converged for no bench, corner or state measured (doc/failures.md).
PLAIN_NEWTON = False
# A clock-logic node of a frozen CLK state sits within a leakage voltage of a rail: the other state's
# point with those nodes mirrored (v -> supply - v) seeds Newton in this state. The leakage
# voltage moves with the corner, and so does that of the analog nodes nearest a rail (clamp and
# cascode nodes): at most 1.7e-9, 1.3e-8 and 2e-10 V in the clock logic against at least
# 8.7e-8, 1.2e-6 and 2e-9 V in the analog nodes at tt, ss_hot and ss_cold (loop and psrr
# benches, without mismatch). So each bound is tried in turn where it mirrors another set. At
# ff_hot none served (loop, loop0, noise, psrr; 1e-6 V neither), nor at ss_hot every time: the
# stack nodes inside the clock logic's gates do not mirror (doc/failures.md).
MIRROR_V = (1e-8, 1e-7, 5e-10)
# Ramped runs (ngspice's pseudo-transient with no Newton before it and the supplies ramped over
# 20 us), each in its own ngspice run, tried in turn: a ramp's stop depends on its step sequence,
# and a stop costs three to seven times a finished ramp (doc/failures.md). A 50 ns step through
# 60 us finished, and Newton from its end converged, where 80 and 100 ns through 300 us had
# stopped (tt: loop0 CLK high, offset and overload CLK low); where Newton from its end failed
# (ss_hot, CLK low), a 30 ns step through 100 us served.
RAMPS = ("optran 0 0 0 50n 60u 20u", "optran 0 0 0 30n 100u 20u", "optran 0 0 0 80n 300u 20u")
SETTLE_STEP_US = 10  # the settling run's print step, the spacing of its points
SETTLE = f"tran {SETTLE_STEP_US}u 300u 0 100n"
FAILED = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*fatal error.*)$")
ANALYSIS = re.compile(r"(?i)\s*\.(tran|ac|noise|op|dc|meas\w*|save|print|plot|probe|control|endc|options?|ic|nodeset)\b")
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
CLOCK = re.compile(r"(?i)^\s*vclk\s+(\S+)\s+(\S+)\s+(.*)$")
PULSE = re.compile(r"(?i)pulse\s*\(\s*(\S+)")


class SimulationError(measure.MeasureError):
    """An ngspice run ended in an error, or its operating point in the transient fallback."""


def deck_lines(deck):
    """The deck without its title and .end, with its includes made absolute."""
    lines = []
    for line in Path(deck).read_text().split("\n")[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        lines.append(f".include {(Path(deck).parent / include[1]).resolve()}" if include else line)
    return lines


def header_params(text):
    """The names that the sign-off's header sets by .param (the corner's vdd, a row's swept
    condition such as tramp)."""
    names = set()
    for line in text.split("\n"):
        if line.strip().lower().startswith(".param"):
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", line)}
    return names


def without_params(lines, names):
    """The deck's lines with its own .param values for the given names left out, so that the
    header's stand."""
    out = []
    for line in lines:
        if line.strip().lower().startswith(".param"):
            kept = [item for item in re.findall(r"(\w+\s*=\s*(?:\{[^}]*\}|'[^']*'|\S+))", line.strip()[len(".param"):])
                    if item.split("=")[0].strip().lower() not in names]
            if kept:
                out.append(".param " + " ".join(kept))
            continue
        out.append(line)
    return out


def directives(lines):
    """The deck's CLK states, its health probes and whether its transient starts from zero, from
    its '*> clk', '*> health' and '*> start zero' lines."""
    states, probe, zero = None, None, False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0] == "*>":
            if words[1] == "clk":
                states = words[2:]
                if not states or any(state not in STATES for state in states) or len(set(states)) != len(states):
                    raise measure.MeasureError(f"'*> clk' names {states}, not high and/or low")
            elif words[1] == "health":
                probe = health.parse_directive(line)
            elif words[1:] == ["start", "zero"]:
                zero = True
            elif words[1] in ("save", "record"):
                pass  # post/records.py reads them
            else:
                raise measure.MeasureError(f"unknown directive {line.strip()[:60]}")
    if states is None:
        raise measure.MeasureError("the deck has no '*> clk STATES' line")
    if probe is None:
        raise measure.MeasureError("the deck has no '*> health ...' line")
    return states, probe, zero


def circuit_lines(lines, leave_out=ANALYSIS):
    """The deck's circuit: every line outside .control blocks that `leave_out` does not match (an
    analysis, an output, options or initial conditions)."""
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not leave_out.match(line):
            kept.append(line)
    return kept


def clocked(lines, state, keep_pulse):
    """The lines with Vclk held at the state (0 or {vdd}); a pulse is kept where asked, and must
    then start in the state (a deck's other state may still be converged, as a seed)."""
    found, out = 0, []
    for line in lines:
        clock = CLOCK.match(line)
        if not clock:
            out.append(line)
            continue
        found += 1
        pulse = PULSE.search(clock[3])
        if pulse and keep_pulse:
            start = pulse[1]
            if (start in ("0", "0.0")) != (state == "low"):
                raise measure.MeasureError(f"Vclk's pulse starts at {start}, not in the state '{state}' that the deck names")
            out.append(line)
            continue
        out.append(f"Vclk {clock[1]} {clock[2]} {'{vdd}' if state == 'high' else 0}")
    if found != 1:
        raise measure.MeasureError(f"the deck has {found} Vclk sources, not one")
    return out


SOURCE = re.compile(r"(?i)^\s*([vi]\S*)\s+(\S+)\s+(\S+)\s+(.*)$")
FUNCTION = re.compile(r"(?i)\b(sin|pulse|pwl|exp|sffm|am)\s*\(([^)]*)\)")


def static_sources(lines):
    """The lines with every independent source's time function replaced by the value that the
    operating point takes: its dc value where it has one, else the function's value at t = 0 (the
    offset of sin, the first level of pulse and exp, the first value of pwl), so that a settling
    run holds the circuit at that point rather than playing the bench's stimulus."""
    out = []
    for line in lines:
        source = SOURCE.match(line)
        if not source or line.lstrip().startswith(("*", ".")) or not FUNCTION.search(source[4]):
            out.append(line)
            continue
        rest = source[4]
        function = FUNCTION.search(rest)
        dc = re.search(r"(?i)\bdc\s+(\S+)", rest)
        if dc:
            value = dc[1]
        else:
            words = function[2].replace(",", " ").split()
            if not words:
                raise measure.MeasureError(f"a source with an empty {function[1]}(): {line.strip()[:80]}")
            value = words[1] if function[1].lower() == "pwl" and len(words) > 1 else words[0]
        ac = re.search(r"(?i)\bac\b.*$", rest.replace(function[0], ""))
        out.append(f"{source[1]} {source[2]} {source[3]} dc {value}" + (f" {ac[0].strip()}" if ac else ""))
    return out


def fallback(text):
    return "transient op" in text.lower() or "transient operation point" in text.lower()


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(place, name, lines):
    """Run one deck as NAME.sp in the folder: (its log, ngspice's exit code); its CPU time goes to
    cpu.txt."""
    deck = place / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    before = cpu_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    spent = cpu_seconds() - before
    with open(place / "cpu.txt", "a") as record:
        record.write(f"{name} {spent:.2f}\n")
    text = done.stdout + done.stderr
    (place / f"{name}.log").write_text(text)
    return text, done.returncode


def simulate(place, name, lines, allow_fallback=False):
    """Run one deck; raise SimulationError on any error, or on the transient fallback unless asked."""
    text, code = ngspice(place, name, lines)
    found = FAILED.search(text)
    if code != 0 or found:
        raise SimulationError(f"ngspice failed in {name}.sp: {found[1].strip()[:160] if found else f'exit code {code}'}")
    if fallback(text) and not allow_fallback:
        raise SimulationError(f"{name}.sp: the operating point came from the transient fallback")
    return text


def record_run(place, name, lines):
    """One run of a checkpointed record: its log, whether or not it stopped ('timestep too small',
    which post/records.py handles); any other failure or exit code raises SimulationError, and so
    does the transient fallback at a record's first operating point."""
    text, code = ngspice(place, name, lines)
    stopped = records.STOPPED.search(text)
    found = FAILED.search(text)
    # a run that stops before its first pause ends with exit code 1 ("no simulations run")
    if not stopped and (code != 0 or found):
        raise SimulationError(f"ngspice failed in {name}.sp: {found[1].strip()[:160] if found else f'exit code {code}'}")
    if fallback(text):
        raise SimulationError(f"{name}.sp: the operating point came from the transient fallback")
    return text


def op_control(probe, file, before=(NEWTON_ALONE,)):
    """An operating point printed to file: by Newton alone, or after the given commands (a ramp)."""
    return [".control", "save all " + " ".join(health.vectors(probe)), *before, "op", f"print all > {file}", ".endc"]


def mirrored(values, limit, fixed=()):
    """Nodeset lines of an operating point of the other CLK state with the clock logic's levels
    mirrored: a node within limit of ground (not on it: a resistor's thermal node) or of the
    highest node voltage (the supply; on it too), other than the nodes that the bench's sources
    hold (fixed), becomes that supply less its value. The frozen states of a circuit without
    mismatch differ in those nodes alone (tt, loop bench: 20 nodes from rail to rail; the two
    nodes of the clock logic's series stacks swap, every other node within 1 mV)."""
    nodes = opnodes.nodeset_lines(values)
    supply = max(float(line.split("=", 1)[1]) for line in nodes)
    out = []
    for line in nodes:
        name, value = line.split("=", 1)
        volts = float(value)
        if name[len(".nodeset v("):-1] not in fixed and (0 < abs(volts) < limit or abs(supply - volts) < limit):
            line = f"{name}={supply - volts:.12g}"
        out.append(line)
    return out


def source_nodes(circuit):
    """The nodes of the circuit's own (top-level) independent sources, lower case."""
    return {node.lower() for line in circuit if (source := SOURCE.match(line)) and not line.lstrip().startswith(("*", "."))
            for node in source.group(2, 3)}


def held(start, circuit, state):
    """The run's first lines and the circuit at its operating point: Vclk held at the state and every
    source at its value at t = 0."""
    return start + static_sources(clocked(circuit, state, keep_pulse=False))


def write_nodeset(place, key, values):
    """A converged operating point as nodeset_KEY.inc, which later runs start from."""
    (place / f"nodeset_{key}.inc").write_text(f"* The {key} operating point, as a nodeset\n" +
                                              "\n".join(opnodes.nodeset_lines(values)) + "\n")


def first_try(place, start, circuit, probe, state, key=None, other=None):
    """The state's own operating point where no shared seed gave it: (values, route), or None where
    every route below stopped or gave no converging seed. Files are named by key (the state unless
    given). In turn:
    - other: Newton from the other CLK state's converged operating point of the same circuit (its
      values given as other) with its clock-logic levels mirrored (mirrored(), each of MIRROR_V);
    - newton: Newton from ngspice's own start, where PLAIN_NEWTON says it pays;
    - ramp: a ramped settling run (RAMPS, each in a fresh run) and Newton from its end."""
    key = key or state
    lines = held(start, circuit, state)
    tried = []
    for index, limit in enumerate(MIRROR_V if other is not None else (), 1):
        seed = mirrored(other, limit, source_nodes(circuit))
        if seed in tried:
            continue
        tried.append(seed)
        path = place / f"mirrored{index}_{key}.inc"
        path.write_text(f"* The other CLK state's operating point, clock logic within {limit:g} V of a rail mirrored\n" +
                        "\n".join(seed) + "\n")
        try:
            simulate(place, f"other{index}_{key}", lines + [f".include {path}"] + op_control(probe, f"op_{key}.txt"))
        except SimulationError as error:
            print(f"note: {key}: Newton from the other CLK state's operating point ({limit:g} V) failed: {error}", file=sys.stderr)
            continue
        (place / f"nodeset_{key}.inc").write_text(path.read_text())
        return health.read_print(place / f"op_{key}.txt"), "other"
    if PLAIN_NEWTON:
        try:
            simulate(place, f"newton_{key}", lines + op_control(probe, f"op_{key}.txt"))
        except SimulationError as error:
            print(f"note: {key}: Newton from ngspice's own start failed: {error}", file=sys.stderr)
        else:
            values = health.read_print(place / f"op_{key}.txt")
            write_nodeset(place, key, values)
            return values, "newton"
    for index, ramp in enumerate(RAMPS, 1):
        try:
            simulate(place, f"ramp{index}_{key}", lines + op_control(probe, f"settled_{key}.txt", [ramp]),
                     allow_fallback=True)
            values = seeded(place, lines, probe, key, "ramp")
        except SimulationError as error:
            print(f"note: {key}: the ramped run '{ramp}' or Newton from its end failed: {error}", file=sys.stderr)
            continue
        print(f"note: {key}: seeded from the ramped run '{ramp}'", file=sys.stderr)
        return values, "ramp"
    return None


EDGE_SEGMENTS = 10
SETTLE_POINTS = 3


def edge(state, source_state):
    """The settling run's CLK: held at the source state, switched to the state after 1 us over
    50 ns in EDGE_SEGMENTS straight pieces (held throughout where the two are the same).
    ngspice restarts its step at a tenth of the spacing after each corner of a source, so the
    edge is crossed in steps of 0.5 ns or less: a gate transition inside one step drives a node
    of the clock logic far out, where the kit's compiled models give NaN (doc/failures.md); a
    single 50 ns ramp stopped that way in the edge."""
    level = {"high": 1, "low": 0}
    if state not in level or source_state not in level:
        raise ValueError(f"CLK has no state {state if state not in level else source_state}")
    begin, end = level[source_state], level[state]
    points = [f"0.000u {{vdd*{begin:.2f}}}"]
    for step in range(EDGE_SEGMENTS + 1):
        share = begin + (end - begin) * step / EDGE_SEGMENTS
        points.append(f"{1 + 0.05 * step / EDGE_SEGMENTS:.3f}u {{vdd*{share:.2f}}}")
    return f"pwl({' '.join(points)})"


def settle_from(place, start, circuit, probe, state, source, source_state, route, key=None):
    """A 300 us transient in the state that starts at a converged operating point (its nodeset
    as .ic, with CLK at that point's state, switched to this state by edge()), and Newton from
    its end. The settling transient is held to a 100 ns step: it is a seed, not a figure. Where
    the point is this circuit's own (the other CLK state), its nodeset makes the transient's first
    point converge; a point of another circuit (the mismatch-free one) is the transient's initial
    condition (uic). Where Newton from the run's last point fails, Newton starts from the points
    10 and 20 us before it in turn: whether Newton from a settled point converges depends on the
    point, not on how well it has settled (doc/failures.md)."""
    key = key or state
    at_source = static_sources(clocked(circuit, source_state, keep_pulse=False))
    lines = [f"Vclk {line.split()[1]} {line.split()[2]} {edge(state, source_state)}"
             if CLOCK.match(line) else line for line in at_source]
    nodeset = (place / f"nodeset_{source}.inc").read_text().split("\n")
    if route == "settle":
        start_at, analysis = [f".include {place / f'nodeset_{source}.inc'}"], SETTLE
    else:
        start_at, analysis = [line.replace(".nodeset", ".ic", 1) for line in nodeset if line.startswith(".nodeset")], SETTLE + " uic"
    simulate(place, f"{route}_{key}", start + start_at + lines +
             [".options interp", ".control", "set wr_vecnames", analysis, f"wrdata settled_{key}.wr all", ".endc"])
    for back in range(SETTLE_POINTS):
        (place / f"settled_{key}.txt").write_text(
            "".join(f"{name} = {value!r}\n" for name, value in opnodes.read_op(place / f"settled_{key}.wr", back).items()))
        try:
            return seeded(place, held(start, circuit, state), probe, key, route), route
        except SimulationError as error:
            if back == SETTLE_POINTS - 1:
                raise
            print(f"note: {key}: Newton from the {route} run's point {SETTLE_STEP_US * back} us before its end failed: {error}",
                  file=sys.stderr)


def seeded(place, lines, probe, key, route):
    """Newton from the nodeset of a settled run's end; it must converge with no fallback. That
    nodeset stays the state's nodeset_KEY.inc: Newton from the converged point's own node voltages
    can fail where Newton from the seed converged (loop0 bench, ff_hot, CLK high: the 50 ns ramp's
    end converged in 1.3 s, and Newton from the converged point's nodeset failed), so every route
    keeps the seed that it converged from."""
    nodes = opnodes.nodeset_lines(health.read_print(place / f"settled_{key}.txt"))
    (place / f"nodeset_{key}.inc").write_text(f"* The end of the {key} settling run ({route}), as a nodeset\n" + "\n".join(nodes) + "\n")
    simulate(place, f"seeded_{key}", lines + [f".include {place / f'nodeset_{key}.inc'}"] + op_control(probe, f"op_{key}.txt"))
    return health.read_print(place / f"op_{key}.txt")


MISMATCH = re.compile(r"(?im)^(\s*\.lib\s+\S+\s+\w+?)_mismatch\s*$")


def nominal_start(place, start, header):
    """The run's first lines with the sign-off's header for the same corner without mismatch (its
    model sections without _mismatch), or None where the header draws no mismatch."""
    text = Path(header).read_text()
    if not MISMATCH.search(text):
        return None
    path = place / "nominal_header.spice"
    path.write_text(MISMATCH.sub(r"\1", text))
    return [line.replace(header, str(path)) for line in start]


SHARED = "opseed"


def shared_key(header, netlist, circuit=()):
    """The key of a shared seed: the corner without its mismatch draw (the header's model sections
    without _mismatch, no seed option, no comment lines), without a row's swept conditions (its
    .param lines other than vdd, such as duty or tramp, which set no operating point), the netlist
    without its comment lines, and the bench's own circuit: a seed is shared between the samples
    and swept conditions of one bench, not between benches, whose circuits around the amplifier
    differ (a seed from another bench's circuit converged at tt in some cases and took 100 s to
    fail in others)."""
    text = MISMATCH.sub(r"\1", Path(header).read_text())
    text = re.sub(r"(?i)\bseed\s*=\s*\S+", "", text)
    kept = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*"):
            continue
        if line.strip().lower().startswith(".param"):
            supply = re.findall(r"(?i)\bvdd\s*=\s*\S+", line)
            if not supply:
                continue
            line = ".param " + " ".join(supply)
        kept.append(" ".join(line.split()))
    text = "\n".join(kept)
    cells = "\n".join(line for line in Path(netlist).read_text().split("\n") if not line.lstrip().startswith("*"))
    body = "\n".join([text, cells, *circuit])
    return hashlib.sha256(body.encode()).hexdigest()[:20]


def shared_newton(place, start, circuit, probe, state, paths):
    """Newton from a shared seed, the mismatch-free operating point of the same bench, corner and
    state: from its converged node voltages, then from the seed that it converged from (each
    fails in some cases where the other converges: Newton from a converged point's node voltages
    failed for the loop0 bench at ff_hot, CLK high, and from a mirrored seed for a psrr sample at
    ss_cold, CLK low). (values, "shared"), or None where there is none or each fails; the seed
    that converged becomes the state's nodeset."""
    lines = held(start, circuit, state)
    for index, path in enumerate(paths, 1):
        if not path.is_file():
            continue
        name = f"shared_{state}" if index == 1 else f"shared{index}_{state}"
        try:
            simulate(place, name, lines + [f".include {path}"] + op_control(probe, f"op_{state}.txt"))
        except SimulationError as error:
            print(f"note: {state}: Newton from the shared seed {path.name} failed: {error}", file=sys.stderr)
            continue
        (place / f"nodeset_{state}.inc").write_text(path.read_text())
        return health.read_print(place / f"op_{state}.txt"), "shared"
    return None


def share(place, seeds, key, points, tag):
    """This run's mismatch-free operating points as the shared seeds: KEY_STATE.inc its converged
    node voltages, KEY_STATE_seed.inc the seed that Newton converged from (nodeset_TAGSTATE.inc).
    Each is written whole, then renamed, so that no run reads half of one."""
    for state, (values, _) in points.items():
        for suffix, text in (("_seed", (place / f"nodeset_{tag}{state}.inc").read_text()),
                             ("", f"* The mismatch-free {state} operating point\n" + "\n".join(opnodes.nodeset_lines(values)) + "\n")):
            partial = seeds / f"{key}_{state}{suffix}.{os.getpid()}.tmp"
            partial.write_text(text)
            partial.rename(seeds / f"{key}_{state}{suffix}.inc")


def operating_points(place, start, circuit, probe, states, header, seeds=None, key=None):
    """{state: (values, route)} for every state the deck needs. With shared seeds (one set a bench
    and corner, named by key, which leaves out the mismatch draw and a row's swept conditions), the
    first run to take the key's lock finds the mismatch-free operating points and shares them:
    a run without mismatch finds its own (own_points) and shares those; a mismatch sample finds
    those of the same circuit without mismatch (own_points on the nominal header, files named
    nominal_STATE) and shares them before it looks at its own. That run holds the lock only
    while it finds the mismatch-free points; the runs after it wait for them, then each converges
    by its own Newton iteration from them (route shared), and a state where that fails is found by
    its own routes (own_points). Where the mismatch-free points cannot be found, KEY.failed says
    so, and the runs after it go to their own routes at once."""
    if seeds is None:
        return own_points(place, start, circuit, probe, states, header, {})
    seeds.mkdir(parents=True, exist_ok=True)
    nominal = nominal_start(place, start, header)
    paths = {state: seeds / f"{key}_{state}.inc" for state in states}
    failed = seeds / f"{key}.failed"
    with open(seeds / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not failed.is_file() and not all(path.is_file() for path in paths.values()):
            try:
                if nominal is None:
                    # this run's circuit is the mismatch-free one
                    points = own_points(place, start, circuit, probe, states, header, {})
                    share(place, seeds, key, points, "")
                    return points
                share(place, seeds, key, own_points(place, nominal, circuit, probe, states, None, {}, tag="nominal_"), "nominal_")
            except SimulationError as error:
                failed.write_text(f"{error}\n")
                if nominal is None:
                    raise
                print(f"note: no mismatch-free operating point to start from: {error}", file=sys.stderr)
    found = {}
    for state in states:
        if paths[state].is_file() and nominal is not None and not (place / f"nodeset_nominal_{state}.inc").is_file():
            # the mismatch-free point is also the start of own_points' last route (nominal, as .ic)
            (place / f"nodeset_nominal_{state}.inc").write_text(paths[state].read_text())
        point = shared_newton(place, start, circuit, probe, state, [paths[state], seeds / f"{key}_{state}_seed.inc"])
        if point is not None:
            found[state] = point
    return own_points(place, start, circuit, probe, states, header, found)


def own_points(place, start, circuit, probe, states, header, found, tag=""):
    """{state: (values, route)} for every state the deck needs, beside those already found (files
    named TAGSTATE). Each state by first_try (from the other state's point where that is found
    already); a state whose routes all stop is settled from another state's operating point
    (converged for that purpose if the deck does not need it); where every state's routes stop in
    a mismatch sample, from the same state's operating point without mismatch (the shared seed, or
    else found here). header None: no such last route (the circuit is the mismatch-free one)."""
    for state in states:
        if state not in found:
            other = [found[other][0] for other in STATES if other != state and found.get(other)]
            found[state] = first_try(place, start, circuit, probe, state, f"{tag}{state}", other[0] if other else None)
    for state in states:
        if found[state] is not None:
            continue
        others = [other for other in STATES if other != state and found.get(other)]
        if not others:
            others = [other for other in STATES if other != state and other not in found]
            for other in others:
                found[other] = first_try(place, start, circuit, probe, other, f"{tag}{other}")
            others = [other for other in others if found[other]]
        if others:
            found[state] = settle_from(place, start, circuit, probe, state, f"{tag}{others[0]}", others[0], "settle",
                                       key=f"{tag}{state}")
            continue
        nominal = None if header is None else nominal_start(place, start, header)
        if nominal is None or (not (place / f"nodeset_nominal_{state}.inc").is_file() and
                               first_try(place, nominal, circuit, probe, state, key=f"nominal_{state}") is None):
            raise SimulationError(f"CLK {state}: Newton failed and every settling run stopped")
        found[state] = settle_from(place, start, circuit, probe, state, f"nominal_{state}", state, "nominal")
    return {state: found[state] for state in states}


def final_lines(body, state, nodeset):
    """The deck with the state's nodeset (none where None), Vclk held at the state unless it is a
    pulse, and the control variable clkstate set at the head of each .control block."""
    out = []
    for line in clocked(body, state, keep_pulse=True):
        out.append(line)
        if line.strip().lower().startswith(".control"):
            out.append(f"set clkstate = {state}")
    return ([f".include {nodeset}"] if nodeset else []) + out


ANALYSIS_OR_OUTPUT = re.compile(r"(?i)\s*\.(tran|ac|noise|op|dc|meas\w*|save|print|plot|probe|nodeset|ic)\b")


def record_base(lines):
    """The deck's circuit for its records: as circuit_lines, with its .options lines kept."""
    return circuit_lines(lines, ANALYSIS_OR_OUTPUT)


def nodeset_nodes(path):
    """The node names of a nodeset file (.nodeset v(NAME)=VALUE lines)."""
    nodes = re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)\s*=", Path(path).read_text())
    if not nodes:
        raise measure.MeasureError(f"{path} names no node")
    return nodes


def post_passes(post):
    """done(place) for a record with upto: whether the bench's post script passes on the folder."""
    def done(place):
        if not post:
            raise measure.MeasureError("a record with upto= needs the bench's post script")
        return subprocess.run([sys.executable, post, str(place)], env=dict(os.environ, SIGNOFF_DIR=str(place)),
                              capture_output=True, text=True).returncode == 0
    return done


def final_records(place, start, body, state, header, zero, saves, wanted, post, split=None):
    """The deck's records (post/records.py), each from the state's operating point (or from 0 V
    where the deck starts from zero), written joined to NAME.txt; prints each record's runs.
    split = (first, every): each record is made of runs that end at `first` and every `every`
    after it, each continued from the last one's checkpoint (scripts/joins checks that joining
    moves no figure)."""
    base_lines = record_base(clocked(body, state, keep_pulse=True))
    corner = records.parameters(Path(header).read_text().split("\n"))
    nodeset = place / f"nodeset_{state}.inc"
    nodes = nodeset_nodes(nodeset)
    for name, end, cap, upto, changed in wanted:
        lines = records.with_params(base_lines, changed)
        params = records.parameters(lines, corner)
        end, upto = records.number(end, params), None if upto is None else records.number(upto, params)
        kept = {"upto": upto, "done": post_passes(post)}
        if split:
            # the whole record's end, or, where it goes on while the post fails, as far as that
            kept = {"upto": upto or end, "done": post_passes(post) if upto else (lambda place: False), "extend": split[1]}
            end = split[0]
        runs = records.run_record(place, record_run, start + lines, nodes, saves, name, end,
                                  records.number(cap, params), params, nodeset=None if zero else nodeset,
                                  zero=zero, **kept)
        print(f"{name}_runs = {runs}")


def run(place, deck, post):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError:
        raise measure.MeasureError("run under the sign-off (make sim BENCH=...): $SIGNOFF_HEADER and $SIGNOFF_NETLIST are not set") from None
    (place / "cpu.txt").touch()
    start = [f"* {Path(deck).stem}", f'.include "{header}"', f'.include "{netlist}"']
    body = without_params(deck_lines(deck), header_params(Path(header).read_text()))
    states, probe, zero = directives(body)
    circuit = circuit_lines(body)
    order = sorted(states, key=STATES.index)
    bad = []
    # Shared seeds of the sign-off run, one set a bench and corner: beside the benches' folders
    # (<out>/spec/opseed).
    seeds = place.resolve().parent.parent / SHARED
    points = operating_points(place, start, circuit, probe, order, header, seeds, shared_key(header, netlist, circuit))
    for state in order:
        values, route = points[state]
        nodeset = None if zero else place / f"nodeset_{state}.inc"
        print(f"op_{state}_route = {ROUTES.index(route)}")
        rows = health.evaluate(values, probe)
        for name, value, _, _ in rows:
            common.figure(f"op_{state}_{name}", value)
        failed = [f"operating-point health, CLK {state}: {text}" for text in health.failures(rows)]
        for text in failed:
            print(f"note: {text}", file=sys.stderr)
        bad += failed
        saves, wanted = records.directives(body)
        if wanted:
            final_records(place, start, body, state, header, zero, saves, wanted, post)
            continue
        text = simulate(place, f"run_{state}", start + final_lines(body, state, nodeset))
        for name, value in FIGURE.findall(text):
            print(f"{name} = {value}")
    sys.stdout.flush()
    if post:
        done = subprocess.run([sys.executable, post, str(place)], env=dict(os.environ, SIGNOFF_DIR=str(place)),
                              capture_output=True, text=True)
        sys.stdout.write(done.stdout)
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            bad.append(f"{post} failed (exit code {done.returncode})")
    if bad:
        raise measure.MeasureError("; ".join(bad))


def main():
    if len(sys.argv) not in (2, 3):
        print("usage: python3 post/twopass.py DECK [POST]", file=sys.stderr)
        sys.exit(2)
    deck, post = sys.argv[1], (sys.argv[2] if len(sys.argv) == 3 else None)
    common.main(lambda folder: run(folder, deck, post))


if __name__ == "__main__":
    main()
