"""Checkpointed chopping records: one ngspice run a record, bridged from a checkpoint after a stop."""

import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

from post import measure

CHOP = 1 / 512e3
PHASE = 0.75  # checkpoints at this share of a chop period: the middle of CLK's low phase
# bridge modes after a stop, (share of the cap, options), the next each time it stops again;
# gear ran through overload's 150 mV hold, a few per cent of the cap moves a clock edge's steps
GEAR = ".options method=gear trtol=1"
RETRY_MODES = ((1.0, GEAR), (0.97, None), (0.5, GEAR), (0.5, None), (0.2, GEAR), (0.2, None))
# doubled while the run after a bridge stops within SOON
BRIDGE, SOON, BRIDGE_MAX = 2 * CHOP, 4 * CHOP, 64 * CHOP
MAX_FRUITLESS = 2 * len(RETRY_MODES)
MAX_RUNS = 400
PRINT_CHUNK = 40  # vectors a print command
# `stop when time > $&tk` reads tk to six digits: a pause up to 0.5 ns early at 1 ms
TIME_SLACK = 5e-9
EXTEND = 10 * CHOP  # how much longer a record that is not done goes on

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
TOKEN = re.compile(r"\{[^}]*\}|[^\s,()]+")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"min": min, "max": max, "abs": abs}
FUNCTION = re.compile(r"(?i)\b(pulse|pwl|sin)\s*\(([^)]*)\)")
SOURCE = re.compile(r"(?i)^\s*[vi]\S*\s+\S+\s+\S+\s+")
STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\)? aborted")
ERROR = re.compile(r"(?im)^\s*(error\b.*|.*fatal error.*)$")
CHECK = re.compile(r"^\s*(time|v\((\S+)\))\[\d+\]\s*=\s*(\S+)\s*$")


class RecordError(measure.MeasureError):
    """A record could not be made: a bad directive or source, or runs that made no progress."""


def number(word, params):
    """A SPICE number (5n, 512k, 1e-6) or a {expression} of the parameters, in SI units."""
    word = word.strip()
    if word.startswith("{") and word.endswith("}"):
        return expression(word[1:-1], params)
    found = NUMBER.match(word)
    if not found:
        if word.lower() in params:
            return params[word.lower()]
        raise RecordError(f"'{word}' is not a number")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def expression(text, params):
    """An arithmetic expression of numbers (with SPICE suffixes), parameters, min, max and abs."""
    spaced = re.sub(r"(?i)(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])(?![\w])",
                    lambda m: repr(float(m[1]) * SUFFIX[m[2].lower()]), text)
    try:
        tree = ast.parse(spaced.strip(), mode="eval")
    except SyntaxError:
        raise RecordError(f"'{{{text}}}' is not an expression") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise RecordError(f"'{{{text}}}' names {node.id}, which no .param sets")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS \
                and node.args and not node.keywords:
            return FUNCTIONS[node.func.id.lower()](*(walk(arg) for arg in node.args))
        raise RecordError(f"'{{{text}}}' holds something other than arithmetic")

    return walk(tree)


PARAM_ITEM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def parameters(lines, params=None):
    """{name: value} of the lines' .param statements, in order, on top of the given ones."""
    params = dict(params or {})
    for line in lines:
        if line.strip().lower().startswith(".param"):
            for name, value in PARAM_ITEM.findall(line.strip()[len(".param"):]):
                value = value.strip("'")
                if value.startswith("{"):
                    params[name.lower()] = number(value, params)
                elif NUMBER.match(value):
                    params[name.lower()] = number(value, params)
                else:
                    params[name.lower()] = expression(value, params)
    return params


def directives(lines):
    """(saves, records) from '*> save VECTORS' and '*> record NAME END step=CAP [upto=LIMIT] [PARAM=VALUE]'."""
    saves, records = [], []
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0] != "*>":
            continue
        if words[1] == "save":
            saves += words[2:]
        elif words[1] == "record":
            if len(words) < 4:
                raise RecordError(f"'{line.strip()}': a record needs a name and an end")
            options, params = {"step": None, "upto": None}, {}
            for word in words[4:]:
                key, equals, value = word.partition("=")
                if not equals or not value:
                    raise RecordError(f"'{line.strip()}': {word!r} is not key=value")
                if key.lower() in options:
                    options[key.lower()] = value
                else:
                    params[key.lower()] = value
            if options["step"] is None:
                raise RecordError(f"'{line.strip()}': a record names its step cap (step=...)")
            records.append((words[2], words[3], options["step"], options["upto"], params))
    if records and not saves:
        raise RecordError("the deck declares records but no '*> save' vectors")
    if saves and not records:
        raise RecordError("the deck names '*> save' vectors but no record")
    if len({name for name, *_ in records}) != len(records):
        raise RecordError("two records of the deck share a name")
    return saves, records


def pulse_at(words, start, params):
    """PULSE(v1 v2 td tr tf pw per) continued from `start`, where it is at v1."""
    if len(words) != 7:
        raise RecordError(f"pulse({' '.join(words)}): a record shifts only a pulse with all seven values")
    v1, v2, td, tr, tf, pw, per = (number(word, params) for word in words)
    if start < td:
        delay = td - start
    else:
        phase = (start - td) % per
        if phase < tr + pw + tf:
            raise RecordError(f"pulse({' '.join(words)}) is not at its first level at {start:.9g} s: no restart there")
        delay = per - phase
    return f"pulse({v1:.15g} {v2:.15g} {delay:.15g} {tr:.15g} {tf:.15g} {pw:.15g} {per:.15g})"


def pwl_at(words, start, params):
    """PWL(t1 v1 t2 v2 ...) from the time `start`: its value there, then the later corners."""
    if len(words) < 2 or len(words) % 2:
        raise RecordError(f"pwl({' '.join(words)}): not pairs of time and value")
    values = [number(word, params) for word in words]
    times, levels = values[0::2], values[1::2]
    if any(b < a for a, b in zip(times, times[1:])):
        raise RecordError(f"pwl({' '.join(words)}): its times go back")
    points = [(0.0, float(np.interp(start, times, levels)))]
    points += [(t - start, v) for t, v in zip(times, levels) if t > start]
    return "pwl(" + " ".join(f"{t:.15g} {v:.15g}" for t, v in points) + ")"


def sin_at(words, start, params):
    """SIN(vo va freq [td [theta [phase]]]) from the time `start`, by its phase (degrees)."""
    if not 3 <= len(words) <= 6:
        raise RecordError(f"sin({' '.join(words)}): not three to six values")
    vo, va, freq, td, theta, phase = ([number(word, params) for word in words] + [0.0, 0.0, 0.0])[:6]
    if td != 0 or theta != 0:
        raise RecordError(f"sin({' '.join(words)}): a record shifts only a sine with no delay or damping")
    return f"sin({vo:.15g} {va:.15g} {freq:.15g} 0 0 {(phase + 360.0 * freq * start) % 360.0:.15g})"


SHIFT = {"pulse": pulse_at, "pwl": pwl_at, "sin": sin_at}


def shifted(lines, start, params):
    """The lines with every independent source's pulse, pwl and sin continued from `start`."""
    out = []
    for line in lines:
        if not SOURCE.match(line) or line.lstrip().startswith(("*", ".")):
            out.append(line)
            continue
        out.append(FUNCTION.sub(lambda m: SHIFT[m[1].lower()](TOKEN.findall(m[2]), start, params), line))
    return out


def with_params(lines, changed):
    """The lines with the named parameters' values replaced (each must be set by a .param)."""
    out, found = [], set()
    for line in lines:
        if line.strip().lower().startswith(".param"):
            def swap(item):
                name = item[1].lower()
                if name in changed:
                    found.add(name)
                    return f"{item[1]}={changed[name]}"
                return item[0]
            line = PARAM_ITEM.sub(swap, line)
        out.append(line)
    missing = set(changed) - found
    if missing:
        raise RecordError(f"the record sets {sorted(missing)}, which no .param of the deck sets")
    return out


def control(nodes, saves, first_check, count, stop, cap, name, zero):
    """The .control block of one run: `count` pauses a chop period apart, each writing a checkpoint."""
    prints = []
    for index in range(0, len(nodes), PRINT_CHUNK):
        chunk = " ".join(f"v({node})[$&n]" for node in nodes[index:index + PRINT_CHUNK])
        prints.append(f"print {'time[$&n] ' if index == 0 else ''}{chunk} >> checkpoints_{name}.txt")
    lines = [".control", "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saves) + " " + " ".join(f"v({node})" for node in nodes),
             f"let tk = {first_check:.15g}", f"let dt = {CHOP:.15g}"]
    tran = f"tran {min(1e-6, stop / 50):.6g} {stop:.15g} 0 {cap:.6g}" + (" uic" if zero else "")
    # a run that stopped leaves the loop: each resume after a stop sets the analysis up again
    reached = ["let n = length(time)-1", "let tlast = time[$&n]"]
    if count:
        lines += ["stop when time > $&tk", tran]
        if count > 1:
            lines += [f"repeat {count - 1}", *reached, f"if tlast < tk - {TIME_SLACK:g}", "break", "end", *prints, "delete all",
                      "let tk = tk + dt", "stop when time > $&tk", "resume", "end"]
        lines += [*reached, f"if tlast >= tk - {TIME_SLACK:g}", *prints, "delete all", "resume", "end"]
    else:
        lines += [tran]
    lines += [f"wrdata {name}.txt " + " ".join(saves), ".endc"]
    return lines


def checkpoints(path, first_check, cap, start):
    """{global time: {node: volts}} of a run's checkpoints that lie within two caps after their time."""
    # a pause after a stop repeats the last accepted point, elsewhere: left out
    found = {}
    if not Path(path).is_file():
        return found
    current = None
    for line in Path(path).read_text(errors="replace").split("\n"):
        if not line.strip():
            continue
        match = CHECK.match(line)
        if not match:
            raise RecordError(f"{path}: not a checkpoint line: {line.strip()[:60]}")
        value = float(match[3])
        if not math.isfinite(value):
            current = None
            continue
        if match[1] == "time":
            current = {}
            offset = (value - first_check + TIME_SLACK) % CHOP
            if value >= first_check - TIME_SLACK and offset <= 2 * cap + TIME_SLACK:
                found[start + value] = current
            continue
        if current is not None:
            current[match[2]] = value
    return found


def run_record(place, simulate, base, nodes, saves, name, end, cap, params, nodeset=None, zero=False,
               upto=None, done=None, extend=EXTEND):
    """Make the record NAME from t = 0 to `end` into NAME.txt; return the number of runs."""
    states = {}  # global time of a checkpoint: node voltages
    pieces = []  # (start, table) of the runs the record is joined from
    start, runs, fruitless, furthest, stop_at, bridge, after_bridge = 0.0, 0, 0, -1.0, None, BRIDGE, None
    while True:
        runs += 1
        if runs > MAX_RUNS:
            raise RecordError(f"record {name}: {MAX_RUNS} runs and not finished")
        # after a stop, a bridge past it with another step cap, then the record's own cap again
        factor, options = RETRY_MODES[(fruitless - 1) % len(RETRY_MODES)] if stop_at is not None else (1.0, None)
        run_cap = cap * factor
        run_end = end if stop_at is None else min(end, stop_at + bridge)
        label = f"{name}_{runs - 1:03d}"
        first_check = (math.floor((start - PHASE * CHOP) / CHOP) + 1) * CHOP + PHASE * CHOP - start
        while first_check < 2 * cap:
            first_check += CHOP
        # pauses only where one is sure to come before the run's end
        count = max(0, math.floor((run_end - start - 2 * cap - first_check) / CHOP) + 1)
        if start == 0.0:
            head = [f".include {nodeset}"] if nodeset and not zero else []
        else:
            head = [f".ic v({node})={value:.15g}" for node, value in states[start].items()]
        circuit = shifted(base[1:], start, params) if start else base[1:]
        lines = base[:1] + head + circuit + ([options] if options else []) + control(nodes, saves, first_check, count, run_end - start, run_cap,
                                                    label, zero and start == 0.0)
        text = simulate(place, label, lines)
        if ERROR.search(text) and not STOPPED.search(text):
            raise RecordError(f"record {name}, run {label}: {ERROR.search(text)[1].strip()[:160]}")
        if start != 0.0 and ("transient op" in text.lower()):
            raise RecordError(f"record {name}, run {label}: the restart's operating point came from the transient fallback")
        table = measure.read_table(place / f"{label}.txt")
        found = checkpoints(place / f"checkpoints_{label}.txt", first_check, run_cap, start)
        stopped = bool(STOPPED.search(text))
        last = start + measure.vector(table, "time")[-1]
        if not stopped and last < run_end * (1 - 1e-9):
            raise RecordError(f"record {name}, run {label} ended at {last:.6g} s without a stop, before {run_end:.6g} s")
        pieces = [(s, t) for s, t in pieces if s < start] + [(start, table)]
        found = {time: values for time, values in found.items() if time < last}
        states.update(found)
        if not stopped:
            if stop_at is not None:
                after_bridge = last  # a bridge got through: the record's own run goes on
            stop_at, fruitless = None, 0
            if run_end < end:
                start = max(states)
                continue
            write_table(place / f"{name}.txt", join(pieces))
            if upto is None or end >= upto * (1 - 1e-9) or done(place):
                return runs
            end = min(end + extend, upto)
            start = max(states) if states else 0.0
            continue
        with open(place / "retries.txt", "a") as record:
            record.write(f"{label}: stopped at {last * 1e6:.4f} us (started at {start * 1e6:.4f} us, "
                         f"step cap {run_cap:.4g} s{', ' + options if options else ''})\n")
        if stop_at is None and after_bridge is not None:
            bridge = min(2 * bridge, BRIDGE_MAX) if last - after_bridge < SOON else BRIDGE
            after_bridge = None
        if found and max(found) > furthest + CHOP / 2:
            furthest, fruitless = max(found), 1
        else:
            fruitless += 1
        if fruitless >= MAX_FRUITLESS:
            raise RecordError(f"record {name}: {fruitless} runs in a row stopped before a new checkpoint "
                              f"(last stop at {last * 1e6:.4f} us; retries.txt)")
        # from the last checkpoint before the stop, or every second time the one before it
        stop_at = last
        earlier = sorted(time for time in states if time < last)
        back = min(len(earlier), 1 + (fruitless - 1) % 2)
        start = earlier[-back] if earlier else 0.0


def join(pieces):
    """One table from (start, table) pieces, each shifted by its start, up to the next's."""
    pieces = sorted(pieces, key=lambda piece: piece[0])
    names = list(pieces[0][1])
    parts = []
    for index, (start, table) in enumerate(pieces):
        if list(table) != names:
            raise RecordError("the runs of a record wrote different vectors")
        time = table["time"] + start
        keep = time < pieces[index + 1][0] if index + 1 < len(pieces) else np.full(len(time), True)
        parts.append({key: (time if key == "time" else value)[keep] for key, value in table.items()})
    return {key: np.concatenate([part[key] for part in parts]) for key in names}


def write_table(path, table):
    """A table in wrdata's format (wr_singlescale, wr_vecnames), real vectors only."""
    names = list(table)
    rows = np.column_stack([np.real(table[key]) for key in names])
    with open(path, "w") as out:
        out.write(" ".join(f"{key:<22}" for key in names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value: .15e}" for value in row) + "\n")
