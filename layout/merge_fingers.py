"""Merges each MOS's parallel fingers into one device. Usage: python3 layout/merge_fingers.py IN.spice OUT.spice"""
import re
import sys

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$")
ENGINEERING = ((1e12, "t"), (1e9, "g"), (1e6, "meg"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
               (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


class MergeError(Exception):
    pass


def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{where}: not a number: {text}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1)


def spice(value):
    """A value in engineering form with 10 significant digits, e.g. 20.38u."""
    for scale, suffix in ENGINEERING:
        if abs(value) >= scale * (1 - 1e-12):
            return f"{value / scale:.10g}{suffix}"
    return f"{value:.10g}"


def statements(lines):
    """Logical lines as (number of the first line, text joined, raw lines); + lines join the one before."""
    out = []
    for n, line in enumerate(lines, 1):
        if line.startswith("+"):
            last = next((s for s in reversed(out) if not s[1].lstrip().startswith("*") and s[1].strip()), None)
            if last is None:
                raise MergeError(f"line {n}: continuation with nothing before it")
            last[1] += " " + line[1:].strip()
            last[2].append(line)
        else:
            out.append([n, line.strip(), [line]])
    return out


def device(n, text):
    """A MOS line as a dict, or None for any other line."""
    words = text.split()
    if not words[0].lower().startswith("x"):
        return None
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first < 2 or words[first - 1].lower() not in MODELS:
        return None
    where = f"line {n} ({words[0]})"
    if first != 6:
        raise MergeError(f"{where}: a MOS with {first - 2} nets, not 4")
    keys = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value or key.lower() in keys:
            raise MergeError(f"{where}: odd token: {word}")
        keys[key.lower()] = (value, number(value, where))
    for key in NEEDED:
        if key not in keys:
            raise MergeError(f"{where}: no {key}")
    if "m" in keys and keys["m"][1] != 1:
        raise MergeError(f"{where}: m={keys['m'][0]}, not 1")
    ng = keys["ng"][1] if "ng" in keys else 1
    if ng < 1 or ng != int(ng):
        raise MergeError(f"{where}: ng={keys['ng'][0]}")
    return {"n": n, "name": words[0], "nets": words[1:5], "model": words[5], "keys": keys, "ng": int(ng)}


def group_key(mos):
    d, g, s, b = (net.lower() for net in mos["nets"])
    return mos["model"].lower(), float(f"{mos['keys']['l'][1]:.9e}"), g, b, frozenset((d, s))


def merge(group):
    first = group[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for mos in group:
        values = {key: mos["keys"][key][1] for key in SUMMED}
        if mos["nets"][0].lower() != first["nets"][0].lower():
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        for key in SUMMED:
            totals[key] += values[key]
        others = {key: value for key, (_, value) in mos["keys"].items() if key not in SUMMED and key != "ng"}
        theirs = {key: value for key, (_, value) in first["keys"].items() if key not in SUMMED and key != "ng"}
        if others != theirs:
            raise MergeError(f"lines {first['n']} ({first['name']}) and {mos['n']} ({mos['name']}): "
                             f"parameters differ: {theirs} against {others}")
    words = [first["name"], *first["nets"], first["model"]]
    for key, (text, _) in first["keys"].items():
        if key in SUMMED:
            text = spice(totals[key])
        elif key == "ng":
            text = str(sum(mos["ng"] for mos in group))
        words.append(f"{key}={text}")
    if "ng" not in first["keys"]:
        words.append(f"ng={sum(mos['ng'] for mos in group)}")
    return " ".join(words) + "\n"


def merge_text(lines):
    """The merged lines and the counts (MOS lines, devices)."""
    items = statements(lines)
    heads = [i for i, item in enumerate(items) if item[1].lower().startswith(".subckt")]
    ends = [i for i, item in enumerate(items) if item[1].lower().startswith(".ends")]
    if not heads:
        raise MergeError("no .subckt")
    if not ends or ends[0] < heads[0]:
        raise MergeError("no .ends after .subckt")
    if len(heads) > 1 or len(ends) > 1:
        raise MergeError(f"line {items[heads[-1]][0]}: not one flat .subckt")
    groups, order = {}, []
    for item in items[heads[0] + 1:ends[0]]:
        if not item[1] or item[1].startswith("*"):
            continue
        mos = device(item[0], item[1])
        if mos is None:
            continue
        key = group_key(mos)
        if key not in groups:
            groups[key] = []
            order.append((item[0], key))
        groups[key].append(mos)
    firsts = dict(order)
    merged = {n: merge(groups[key]) for n, key in firsts.items()}
    skipped = {mos["n"] for group in groups.values() for mos in group[1:]}
    out = []
    for n, _, raw in items:
        if n in merged:
            out.append(merged[n])
        elif n not in skipped:
            out.extend(raw)
    return out, sum(len(group) for group in groups.values()), len(groups)


def main(src, dst):
    try:
        with open(src) as f:
            lines = f.readlines()
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    try:
        out, count, devices = merge_text(lines)
    except MergeError as error:
        sys.exit(f"merge_fingers: {src}: {error}")
    with open(dst, "w") as f:
        f.writelines(out)
    print(f"merge_fingers: {count} MOS lines into {devices} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
