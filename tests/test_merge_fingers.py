import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def run(src, dst):
    return subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)


def devices(lines):
    """Each MOS by (model, l, g, b, {d, s}): w, ng and the area and perimeter on each diffusion net."""
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] != "X" or len(words) < 6 or words[5] not in mf.MODELS:
            continue
        keys = {key: value for key, _, value in (word.partition("=") for word in words[6:])}
        d, g, s, b = words[1:5]
        key = (words[5], mf.number(keys["l"], ""), g, b, frozenset((d, s)))
        assert key not in found, f"{key} twice"
        found[key] = {"w": mf.number(keys["w"], ""), "ng": int(keys.get("ng", 1)),
                      d: (mf.number(keys["ad"], ""), mf.number(keys["pd"], "")),
                      s: (mf.number(keys["as"], ""), mf.number(keys["ps"], ""))}
    return found


def test_three_fingers_one_reversed(tmp_path):
    out = tmp_path / "out.spice"
    done = run(CASES / "fingers.spice", out)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "merge_fingers: 7 MOS lines into 5 devices"
    lines = out.read_text().splitlines()
    merged = [line for line in lines if line.startswith("X1 ")]
    assert len(merged) == 1 and not any(line.startswith(("X2 ", "X3 ", "+ w=10u")) for line in lines)
    words = merged[0].split()
    assert words[:6] == ["X1", "fa", "g1", "tail", "tail", "sg13_hv_pmos"]
    keys = dict(word.split("=") for word in words[6:])
    # w 20 + 20 + 10 um; ng 1 + 1 + 2; X2's ad/as and pd/ps swapped onto X1's drain fa and source tail
    assert mf.number(keys["w"], "") == pytest.approx(50e-6, rel=1e-9)
    assert keys["ng"] == "4"
    assert mf.number(keys["ad"], "") == pytest.approx((3.8 + 2.5 + 1.1) * 1e-12, rel=1e-9)
    assert mf.number(keys["as"], "") == pytest.approx((6.8 + 1.5 + 1.2) * 1e-12, rel=1e-9)
    assert mf.number(keys["pd"], "") == pytest.approx((20.38 + 11 + 7.123456) * 1e-6, rel=1e-9)
    assert mf.number(keys["ps"], "") == pytest.approx((40.68 + 9 + 8) * 1e-6, rel=1e-9)
    assert keys["l"] == "0.5u" and keys["pre_layout"] == "0"


def test_gate_l_and_bulk_keep_devices_apart(tmp_path):
    out = tmp_path / "out.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    found = devices(out.read_text().splitlines())
    assert len(found) == 5
    for key in [("sg13_hv_pmos", 0.5e-6, "g2", "tail", frozenset(("fa", "tail"))),
                ("sg13_hv_pmos", 1e-6, "g1", "tail", frozenset(("fa", "tail"))),
                ("sg13_hv_pmos", 0.5e-6, "g1", "VDD", frozenset(("fa", "tail")))]:
        alone = found[next(k for k in found if k[0] == key[0] and k[1] == pytest.approx(key[1]) and k[2:] == key[2:])]
        assert alone["w"] == pytest.approx(20e-6) and alone["ng"] == 1
        assert alone["fa"][0] == pytest.approx(3.8e-12) and alone["tail"][0] == pytest.approx(6.8e-12)


def test_other_lines_kept_in_order(tmp_path):
    out = tmp_path / "out.spice"
    assert run(CASES / "fingers.spice", out).returncode == 0
    mos = ("X1 ", "X2 ", "X3 ", "X4 ", "X5 ", "X6 ", "X7 ", "+ w=10u")
    kept = [line for line in (CASES / "fingers.spice").read_text().splitlines() if not line.startswith(mos)]
    assert [line for line in out.read_text().splitlines() if not line.startswith(mos)] == kept


def test_same_result_in_either_order(tmp_path):
    text = (CASES / "fingers.spice").read_text().splitlines(keepends=True)
    head, body, tail = text[:3], text[3:-1], text[-1:]
    statements = []
    for line in body:
        if line.startswith("+"):
            statements[-1] += line
        else:
            statements.append(line)
    forward, backward = tmp_path / "forward.spice", tmp_path / "backward.spice"
    forward.write_text("".join(head + statements + tail))
    backward.write_text("".join(head + statements[::-1] + tail))
    results = []
    for src in (forward, backward):
        out = src.with_suffix(".out")
        assert run(src, out).returncode == 0
        results.append(devices(out.read_text().splitlines()))
    assert results[0].keys() == results[1].keys()
    for key in results[0]:
        for name, value in results[0][key].items():
            assert results[1][key][name] == pytest.approx(value, rel=1e-9), (key, name)
    merged = results[1][next(k for k in results[1] if k[2] == "g1" and k[3] == "tail" and k[1] == pytest.approx(0.5e-6))]
    assert merged["fa"] == pytest.approx((7.4e-12, 38.503456e-6), rel=1e-9)
    assert merged["tail"] == pytest.approx((9.5e-12, 57.68e-6), rel=1e-9)


def test_values_written_to_full_precision():
    assert mf.spice(20.38e-6) == "20.38u"
    assert mf.spice(800e-6) == "800u"
    assert mf.spice(1e-6 - 1e-22) == "1u"
    assert mf.spice(3.8e-12) == "3.8p"
    assert mf.number(mf.spice(1.23456789e-11), "") == pytest.approx(1.23456789e-11, rel=1e-9)
    assert mf.number("2Meg", "") == 2e6 and mf.number("5", "") == 5.0
    with pytest.raises(mf.MergeError):
        mf.number("1.9x", "line 3")
    with pytest.raises(mf.MergeError):
        mf.number("10um", "line 3")


def test_garbled_value_fails(tmp_path):
    done = run(CASES / "fingers_garbled.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "line 4 (X2)" in done.stderr and "1.9x" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_ends_fails(tmp_path):
    done = run(CASES / "fingers_no_ends.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and ".ends" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(CASES / "absent.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "absent.spice" in done.stderr


@pytest.mark.parametrize("bad, message", [("X2", "odd token: fast"), ("X3", "no ps"), ("X4", "m=2"),
                                          ("X6", r"X5\) and")])
def test_odd_lines_fail(bad, message):
    lines = (CASES / "fingers_odd.spice").read_text().splitlines(keepends=True)
    body = [line for line in lines if line.startswith(("X1 ", "X5 ", f"{bad} "))]
    with pytest.raises(mf.MergeError, match=message):
        mf.merge_text([lines[2], *body, lines[-1]])
    with pytest.raises(mf.MergeError, match="no .subckt"):
        mf.merge_text(body)
