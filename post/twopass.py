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
  0. shared_STATE: where another run of the same bench has found the operating point of the
     same corner (any mismatch sample or swept condition), netlist and state, Newton from its
     nodeset (SHARED, in <out>/spec/opseed/). The first run to need one finds its own by the
     steps below, by whichever route, and shares it; the runs after it wait for it;
  1. newton_STATE: the deck's circuit with Vclk held at the state, and its operating point by
     ngspice's plain Newton iteration (optran 1 0 0: no gmin or source stepping);
  2. where Newton fails, a settled transient of the same corner, sample and state seeds it: in
     the same run, ngspice's pseudo-transient with the supplies ramped over 20 us and 300 us
     long (optran ... 100n 300u 20u); where that stops, fresh ramped runs with other steps
     (rampN_STATE, RAMPS), since the ramp after a failed Newton starts from its NaN node
     voltages; or, where those stop too, settle_STATE, a 300 us transient that
     starts at the other state's converged operating point and switches CLK to this state in a
     50 ns edge of ten pieces (the other state is converged for this where the deck does not
     need it), with Newton from its last point or, where that fails, from the points 10 and
     20 us before it; or, in a mismatch sample
     where every state's settling run stops, nominal_STATE, a 300 us transient from the same
     state's operating point without mismatch (.ic, uic). Its node voltages become
     nodeset_STATE.inc, and seeded_STATE must then converge by Newton at once;
  3. the converged operating point's health (post/health.py) is printed as op_STATE_*, and fails
     outside its bounds;
  4. run_STATE: the deck itself with that nodeset (a frozen deck's Vclk held at the state; a
     chopping deck's clock as it is, so its transient starts from the converged operating point
     of CLK's state at t = 0). The control variable clkstate names the state for the deck's
     output files (wrdata loop_v_{$clkstate}.txt). Where it stops with 'timestep too small', it
     runs again with its transients' step cap lowered (run_STATE_capN, STEP_CAPS), and prints
     the cap it finished with as run_STATE_cap; each stopped attempt's message is in retries.txt.
Any ngspice error, 'timestep too small', or a final log that shows the transient fallback fails
the run. Then the figures that the deck printed are passed on, and POST (the bench's own post
script) runs on the folder; its figures are printed even where the health has failed the run. Each ngspice run's CPU time is written to cpu.txt.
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
ROUTES = ("newton", "ramp", "settle", "nominal", "shared")  # printed as op_STATE_route, by index
RAMP_AFTER_NEWTON = "optran 1 0 0 100n 300u 20u"
# Fresh ramped runs (no Newton before them), tried in turn where Newton and the ramp after it
# stopped: a failed Newton run leaves NaN node voltages, which the ramp after it in the same run
# starts from, and a ramp's stop depends on its step sequence (doc/failures.md).
RAMPS = ("optran 0 0 0 80n 300u 20u", "optran 0 0 0 50n 300u 20u", "optran 0 0 0 125n 300u 20u")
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


def op_control(probe, file, before=()):
    return [".control", "save all " + " ".join(health.vectors(probe)), *before, "op", f"print all > {file}", ".endc"]


def held(start, circuit, state):
    """The run's first lines and the circuit at its operating point: Vclk held at the state and every
    source at its value at t = 0."""
    return start + static_sources(clocked(circuit, state, keep_pulse=False))


def write_nodeset(place, key, values):
    """A converged operating point as nodeset_KEY.inc, which later runs start from."""
    (place / f"nodeset_{key}.inc").write_text(f"* The {key} operating point, as a nodeset\n" +
                                              "\n".join(opnodes.nodeset_lines(values)) + "\n")


def first_try(place, start, circuit, probe, state, key=None):
    """Newton, else a ramped settling run and Newton from its nodeset: (values, route), or None
    where every ramped run stopped or gave no converging seed. Files are named by key (the state
    unless given)."""
    key = key or state
    lines = held(start, circuit, state)
    try:
        # Newton from ngspice's own start; where it fails, the same run goes on with the ramped
        # pseudo-transient (no gmin or source stepping: they fail here and cost more than the ramp).
        text = simulate(place, f"newton_{key}", lines + op_control(probe, f"op_{key}.txt", [RAMP_AFTER_NEWTON]),
                        allow_fallback=True)
    except SimulationError as error:
        print(f"note: {key}: Newton failed and the ramped settling run stopped: {error}", file=sys.stderr)
        text = None
    if text is not None and not fallback(text):
        values = health.read_print(place / f"op_{key}.txt")
        write_nodeset(place, key, values)
        return values, "newton"
    if text is not None:
        print(f"note: {key}: Newton failed; seeding from the ramped settling run", file=sys.stderr)
        (place / f"op_{key}.txt").rename(place / f"settled_{key}.txt")
        try:
            return seeded(place, lines, probe, key, "ramp"), "ramp"
        except SimulationError as error:
            print(f"note: {key}: Newton from the ramped run's end failed: {error}", file=sys.stderr)
    for index, ramp in enumerate(RAMPS, 1):
        try:
            simulate(place, f"ramp{index}_{key}", lines + op_control(probe, f"settled_{key}.txt", [ramp]),
                     allow_fallback=True)
            values = seeded(place, lines, probe, key, "ramp")
        except SimulationError as error:
            print(f"note: {key}: the fresh ramped run '{ramp}' or Newton from its end failed: {error}", file=sys.stderr)
            continue
        print(f"note: {key}: seeded from the fresh ramped run '{ramp}'", file=sys.stderr)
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


def settle_from(place, start, circuit, probe, state, source, source_state, route):
    """A 300 us transient in the state that starts at a converged operating point (its nodeset
    as .ic, with CLK at that point's state, switched to this state by edge()), and Newton from
    its end. The settling transient is held to a 100 ns step: it is a seed, not a figure. Where
    the point is this circuit's own (the other CLK state), its nodeset makes the transient's first
    point converge; a point of another circuit (the mismatch-free one) is the transient's initial
    condition (uic). Where Newton from the run's last point fails, Newton starts from the points
    10 and 20 us before it in turn: whether Newton from a settled point converges depends on the
    point, not on how well it has settled (doc/failures.md)."""
    at_source = static_sources(clocked(circuit, source_state, keep_pulse=False))
    lines = [f"Vclk {line.split()[1]} {line.split()[2]} {edge(state, source_state)}"
             if CLOCK.match(line) else line for line in at_source]
    nodeset = (place / f"nodeset_{source}.inc").read_text().split("\n")
    if route == "settle":
        start_at, analysis = [f".include {place / f'nodeset_{source}.inc'}"], SETTLE
    else:
        start_at, analysis = [line.replace(".nodeset", ".ic", 1) for line in nodeset if line.startswith(".nodeset")], SETTLE + " uic"
    simulate(place, f"{route}_{state}", start + start_at + lines +
             [".options interp", ".control", "set wr_vecnames", analysis, f"wrdata settled_{state}.wr all", ".endc"])
    for back in range(SETTLE_POINTS):
        (place / f"settled_{state}.txt").write_text(
            "".join(f"{name} = {value!r}\n" for name, value in opnodes.read_op(place / f"settled_{state}.wr", back).items()))
        try:
            return seeded(place, held(start, circuit, state), probe, state, route), route
        except SimulationError as error:
            if back == SETTLE_POINTS - 1:
                raise
            print(f"note: {state}: Newton from the {route} run's point {SETTLE_STEP_US * back} us before its end failed: {error}",
                  file=sys.stderr)


def seeded(place, lines, probe, key, route):
    """Newton from the nodeset of a settled run's end; it must converge with no fallback."""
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


def shared_newton(place, start, circuit, probe, state, path):
    """Newton from a shared seed: (values, "shared"), or None where there is none or it fails."""
    if not path.is_file():
        return None
    lines = held(start, circuit, state)
    try:
        simulate(place, f"shared_{state}", lines + [f".include {path}"] + op_control(probe, f"op_{state}.txt"))
    except SimulationError as error:
        print(f"note: {state}: Newton from the shared seed {path.name} failed: {error}", file=sys.stderr)
        return None
    values = health.read_print(place / f"op_{state}.txt")
    write_nodeset(place, state, values)
    return values, "shared"


def operating_points(place, start, circuit, probe, states, header, seeds=None, key=None):
    """{state: (values, route)} for every state the deck needs. With shared seeds, Newton from the
    seed of each state first, under the key's lock; the states left are found by their own routes
    (own_points), and their nodesets become the shared seeds. One bench run at a time holds the
    lock, so that the runs of one corner wait for the first one's seeds rather than each settle
    its own; every run still converges by its own Newton iteration."""
    if seeds is None:
        return own_points(place, start, circuit, probe, states, header, {})
    seeds.mkdir(parents=True, exist_ok=True)
    with open(seeds / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = {state: shared_newton(place, start, circuit, probe, state, seeds / f"{key}_{state}.inc") for state in states}
        found = {state: point for state, point in found.items() if point is not None}
        if len(found) == len(states):
            return found
        if all((seeds / f"{key}_{state}.inc").is_file() for state in states):
            # every seed exists but one did not converge here: this run finds its own without
            # holding up the others
            fcntl.flock(lock, fcntl.LOCK_UN)
            return own_points(place, start, circuit, probe, states, header, found)
        points = own_points(place, start, circuit, probe, states, header, found)
        for state, (_, route) in points.items():
            path = seeds / f"{key}_{state}.inc"
            if route != "shared" and not path.is_file():
                partial = seeds / f"{key}_{state}.{os.getpid()}.tmp"
                partial.write_text((place / f"nodeset_{state}.inc").read_text())
                partial.rename(path)
        return points


def own_points(place, start, circuit, probe, states, header, found):
    """{state: (values, route)} for every state the deck needs, beside those already found. A state
    whose settling run stops is settled from another state's operating point (converged for that
    purpose if the deck does not need it); where every state's settling run stops in a mismatch
    sample, from the same state's operating point without mismatch."""
    for state in states:
        if state not in found:
            found[state] = first_try(place, start, circuit, probe, state)
    for state in states:
        if found[state] is not None:
            continue
        others = [other for other in STATES if other != state and found.get(other)]
        if not others:
            others = [other for other in STATES if other != state and other not in found]
            for other in others:
                found[other] = first_try(place, start, circuit, probe, other)
            others = [other for other in others if found[other]]
        if others:
            found[state] = settle_from(place, start, circuit, probe, state, others[0], others[0], "settle")
            continue
        nominal = nominal_start(place, start, header)
        if nominal is None or first_try(place, nominal, circuit, probe, state, key=f"nominal_{state}") is None:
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
    """The deck's circuit for its records: every line outside .control blocks that is not an
    analysis or an output (its .options and .param lines kept)."""
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and not ANALYSIS_OR_OUTPUT.match(line):
            kept.append(line)
    return kept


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
            kept = {"upto": end, "done": lambda place: False, "extend": split[1]}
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
    (place / "cpu.txt").write_text("")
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
