"""Runs a bench deck from Newton-converged operating points: `python3 post/twopass.py DECK [POST]`."""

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
# Newton alone, no stepping or pseudo-transient: a failure ends in 1 to 3 s, not 15 to 60 s
NEWTON_ALONE = "optran 1 0 0 0 1n 0"
# plain Newton converged for no bench, corner or state (doc/failures.md)
PLAIN_NEWTON = False
# clock-logic nodes lie within a leakage voltage of a rail, which moves with the corner:
# each bound in turn, between the clock logic's and the nearest analog node's (doc/failures.md)
MIRROR_V = (1e-8, 1e-7, 5e-10)
# pseudo-transients with the supplies ramped over 20 us, each in a fresh run: a stop depends on
# the step sequence (doc/failures.md)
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
    """The names that the sign-off's header sets by .param."""
    names = set()
    for line in text.split("\n"):
        if line.strip().lower().startswith(".param"):
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", line)}
    return names


def without_params(lines, names):
    """The deck's lines without its own .param values for the given names."""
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
    """(states, probe, zero) from the deck's '*> clk high low', '*> health ...' and '*> start zero' lines."""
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
    """The deck's lines outside .control blocks that `leave_out` does not match."""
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
    """The lines with Vclk held at the state; a pulse kept where asked must start in the state."""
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
    """The lines with every independent source at its dc value, else its value at t = 0."""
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
    """Run NAME.sp in the folder: (log, exit code); its CPU time to cpu.txt."""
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
    """One run of a checkpointed record: its log, stopped or not; any other failure raises."""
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
    """The other CLK state's nodeset with nodes within limit of a rail mirrored (v -> supply - v)."""
    # not a node at 0 exactly: a resistor's thermal node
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
    """The circuit at its operating point: Vclk held, every source at t = 0."""
    return start + static_sources(clocked(circuit, state, keep_pulse=False))


def write_nodeset(place, key, values):
    (place / f"nodeset_{key}.inc").write_text(f"* The {key} operating point, as a nodeset\n" +
                                              "\n".join(opnodes.nodeset_lines(values)) + "\n")


def first_try(place, start, circuit, probe, state, key=None, other=None):
    """(values, route) by the routes other, newton and ramp in turn, or None."""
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
    """The settling run's CLK: the source state, then the state after 1 us, a 50 ns edge."""
    # pieces, so that steps stay short in the edge: a single ramp gave NaN there (doc/failures.md)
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
    """A 300 us transient from a converged operating point into the state, and Newton from its end."""
    # from an earlier point where Newton fails: it depends on the point, not on settling (doc/failures.md)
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
    """Newton from the nodeset of a settled run's end, kept as the state's nodeset."""
    # the seed, not the converged point: Newton from that failed for loop0 at ff_hot
    nodes = opnodes.nodeset_lines(health.read_print(place / f"settled_{key}.txt"))
    (place / f"nodeset_{key}.inc").write_text(f"* The end of the {key} settling run ({route}), as a nodeset\n" + "\n".join(nodes) + "\n")
    simulate(place, f"seeded_{key}", lines + [f".include {place / f'nodeset_{key}.inc'}"] + op_control(probe, f"op_{key}.txt"))
    return health.read_print(place / f"op_{key}.txt")


MISMATCH = re.compile(r"(?im)^(\s*\.lib\s+\S+\s+\w+?)_mismatch\s*$")


def nominal_start(place, start, header):
    """The run's first lines with the header's corner without mismatch, or None where it has none."""
    text = Path(header).read_text()
    if not MISMATCH.search(text):
        return None
    path = place / "nominal_header.spice"
    path.write_text(MISMATCH.sub(r"\1", text))
    return [line.replace(header, str(path)) for line in start]


SHARED = "opseed"


def shared_key(header, netlist, circuit=()):
    """The key of a shared seed: corner without mismatch or swept conditions, netlist, bench circuit."""
    # one bench's own: another bench's seed took 100 s to fail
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
    """Newton from a shared seed's converged point, then from its seed: (values, "shared") or None."""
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
    """This run's mismatch-free operating points as the shared seeds, each written then renamed."""
    for state, (values, _) in points.items():
        for suffix, text in (("_seed", (place / f"nodeset_{tag}{state}.inc").read_text()),
                             ("", f"* The mismatch-free {state} operating point\n" + "\n".join(opnodes.nodeset_lines(values)) + "\n")):
            partial = seeds / f"{key}_{state}{suffix}.{os.getpid()}.tmp"
            partial.write_text(text)
            partial.rename(seeds / f"{key}_{state}{suffix}.inc")


def operating_points(place, start, circuit, probe, states, header, seeds=None, key=None):
    """{state: (values, route)}; the first run under the key's lock finds and shares the mismatch-free points."""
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
    """{state: (values, route)} beside those found: first_try, else settled from another point."""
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
    """The deck with the state's nodeset, Vclk held unless a pulse, and clkstate set in each .control."""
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
    nodes = re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)\s*=", Path(path).read_text())
    if not nodes:
        raise measure.MeasureError(f"{path} names no node")
    return nodes


def post_passes(post):
    """done(place): whether the bench's post script passes on the folder."""
    def done(place):
        if not post:
            raise measure.MeasureError("a record with upto= needs the bench's post script")
        return subprocess.run([sys.executable, post, str(place)], env=dict(os.environ, SIGNOFF_DIR=str(place)),
                              capture_output=True, text=True).returncode == 0
    return done


def final_records(place, start, body, state, header, zero, saves, wanted, post, split=None):
    """The deck's records from the state's operating point; split = (first, every) for scripts/joins."""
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
    # <out>/spec/opseed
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
