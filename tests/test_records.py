import math
import re
from pathlib import Path

import numpy as np
import pytest

from post import measure, records, twopass

CASE = Path(__file__).parent / "cases" / "record_rc.sp"
NODES = ["clks", "clk", "edge1", "c1", "s", "s1", "p", "p1", "f"]
SAVES = ["v(c1)", "v(s1)", "v(p1)", "v(clk)"]
PARAMS = {"vdd": 3.3, "fchop": 512e3, "tclk": 5e-9, "vamp": 10e-3, "held": 10e-3}


def test_numbers_and_expressions():
    assert records.number("512k", {}) == pytest.approx(512e3)
    assert records.number("5n", {}) == pytest.approx(5e-9)
    assert records.number("2meg", {}) == pytest.approx(2e6)
    assert records.number("139.0625u", {}) == pytest.approx(139.0625e-6)
    assert records.number("{0.5/fchop-tclk}", PARAMS) == pytest.approx(0.5 / 512e3 - 5e-9)
    assert records.number("{-held}", PARAMS) == pytest.approx(-10e-3)
    assert records.number("{tramp+250u}", {"tramp": 1e-3}) == pytest.approx(1.25e-3)
    assert records.number("{min(100n, max(20n, tramp/10))}", {"tramp": 1e-6}) == pytest.approx(100e-9)
    assert records.number("{min(100n, max(20n, tramp/100))}", {"tramp": 1e-6}) == pytest.approx(20e-9)
    with pytest.raises(records.RecordError):
        records.number("{sqrt(4)}", {})
    with pytest.raises(records.RecordError):
        records.number("{tramp+250u}", {})
    with pytest.raises(records.RecordError):
        records.number("{__import__('os')}", {})
    with pytest.raises(records.RecordError):
        records.number("fast", {})


def test_parameters_in_order():
    found = records.parameters([".param fchop=512k tclk=5n", ".param half={0.5/fchop}", ".param duty=0.5"], {"vdd": 3.0})
    assert found["half"] == pytest.approx(0.5 / 512e3)
    assert found["vdd"] == 3.0 and found["duty"] == 0.5


def test_pulse_continued_in_its_low_part():
    # 1 us period, high from 0 to 0.5 us (1 ns edges); at 2.75 us it is low, the next rise 0.25 us on
    line = records.pulse_at(["0", "1", "0", "1n", "1n", "0.498u", "1u"], 2.75e-6, {})
    values = [float(word) for word in re.findall(r"\((.*)\)", line)[0].split()]
    assert values[2] == pytest.approx(0.25e-6)
    assert values[5] == pytest.approx(0.498e-6) and values[6] == pytest.approx(1e-6)
    # a pulse whose first rise is still ahead keeps its delay, less the start
    later = records.pulse_at(["0", "1", "3u", "1n", "1n", "0.5u", "1u"], 1e-6, {})
    assert float(re.findall(r"\((.*)\)", later)[0].split()[2]) == pytest.approx(2e-6)
    with pytest.raises(records.RecordError):
        records.pulse_at(["0", "1", "0", "1n", "1n", "0.498u", "1u"], 2.25e-6, {})  # high there
    with pytest.raises(records.RecordError):
        records.pulse_at(["0", "1", "0", "1n"], 2.75e-6, {})


def test_pwl_continued():
    line = records.pwl_at(["0", "0", "10u", "1", "20u", "1", "20.1u", "0.1"], 5e-6, {})
    values = [float(word) for word in re.findall(r"\((.*)\)", line)[0].split()]
    assert values[:2] == pytest.approx([0.0, 0.5])
    assert values[2:4] == pytest.approx([5e-6, 1.0])
    assert values[-2:] == pytest.approx([15.1e-6, 0.1])
    after = records.pwl_at(["0", "0", "10u", "1"], 30e-6, {})
    assert [float(word) for word in re.findall(r"\((.*)\)", after)[0].split()] == pytest.approx([0.0, 1.0])
    with pytest.raises(records.RecordError):
        records.pwl_at(["0", "0", "10u"], 1e-6, {})
    with pytest.raises(records.RecordError):
        records.pwl_at(["0", "0", "10u", "1", "5u", "2"], 1e-6, {})


def test_sine_continued_by_its_phase():
    line = records.sin_at(["0", "10m", "1k"], 0.25e-3, {})
    values = [float(word) for word in re.findall(r"\((.*)\)", line)[0].split()]
    assert values[5] == pytest.approx(90.0)
    # the continued sine's value at its own t = 0 is the original's at the start
    start = 0.3e-3
    vo, va, f, _, _, phase = values = [float(w) for w in re.findall(r"\((.*)\)", records.sin_at(["0", "10m", "1k"], start, {}))[0].split()]
    assert va * math.sin(math.radians(phase)) == pytest.approx(10e-3 * math.sin(2 * math.pi * 1e3 * start))
    with pytest.raises(records.RecordError):
        records.sin_at(["0", "10m", "1k", "1u"], 1e-6, {})


def test_shifted_leaves_other_lines():
    lines = ["* title", "R1 a b 1k", "Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})", "Vclk c 0 pulse(0 1 0 1n 1n 0.5u 1u)"]
    out = records.shifted(lines, 2.75e-6, {"vdd": 3.3, "tramp": 1e-6})
    assert out[:2] == lines[:2]
    assert out[2].startswith("Vdd vdd 0 dc {vdd} pwl(0 3.3)")
    assert "pulse(0 1 2.5e-07" in out[3]


def test_with_params_and_missing():
    out = records.with_params([".param fchop=512k held=10m", "R1 a b 1k"], {"held": "75m"})
    assert out[0] == ".param fchop=512k held=75m"
    with pytest.raises(records.RecordError):
        records.with_params([".param fchop=512k"], {"held": "75m"})


def test_directives():
    saves, wanted = records.directives(["*> save v(a) v(b)", "*> record ref 150u step=100n held=10m",
                                        "*> record ol 700u step=100n upto=900u held=75m"])
    assert saves == ["v(a)", "v(b)"]
    assert wanted == [("ref", "150u", "100n", None, {"held": "10m"}), ("ol", "700u", "100n", "900u", {"held": "75m"})]
    assert records.directives(["* nothing"]) == ([], [])
    for bad in (["*> record ref 150u"], ["*> save v(a)"], ["*> save v(a)", "*> record ref"],
                ["*> save v(a)", "*> record r 1u step", "*> record r 2u"], ["*> save v(a)", "*> record r 1u step=1n x=1", "*> record r 2u step=1n"],
                ["*> save v(a)", "*> record r 1u held=1"]):
        with pytest.raises(records.RecordError):
            records.directives(bad)


def test_checkpoints_keep_only_designated_times(tmp_path):
    path = tmp_path / "checkpoints.txt"
    path.write_text("time[10] = 1.5e-06\nv(a)[10] = 1.0\ntime[20] = 3.0e-06\nv(a)[20] = 2.0\n"
                    "time[30] = 3.2e-06\nv(a)[30] = 3.0\ntime[30] = 3.2e-06\nv(a)[30] = 3.0\n")
    # designated local times 1.4648 us and one chop period later (3.4180 us), cap 100 ns
    found = records.checkpoints(path, 0.75 / 512e3, 100e-9, 10e-6)
    assert list(found) == [pytest.approx(11.5e-6)]
    assert found[list(found)[0]] == {"a": 1.0}
    # a pause on the designated time as ngspice's stop reads it, to six digits, 0.47 ns before it
    designated = 0.75 / 512e3 + 365 / 512e3
    path.write_text(f"time[10] = {float(f'{designated:.6g}'):.15e}\nv(a)[10] = 4.0\n")
    assert list(records.checkpoints(path, 0.75 / 512e3, 100e-9, 0.0)) == [pytest.approx(designated)]
    path.write_text("time[10] = 1.5e-06\nv(a)[10] = oops\n")
    with pytest.raises(ValueError):
        records.checkpoints(path, 0.75 / 512e3, 100e-9, 0.0)
    path.write_text("garbled line\n")
    with pytest.raises(records.RecordError):
        records.checkpoints(path, 0.75 / 512e3, 100e-9, 0.0)


def test_join_takes_each_piece_up_to_the_next():
    a = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(x)": np.array([0.0, 1.0, 2.0, 3.0])}
    b = {"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([20.0, 30.0, 40.0])}
    for pieces in ([(0.0, a), (2.0, b)], [(2.0, b), (0.0, a)]):
        joined = records.join(pieces)
        assert list(joined["time"]) == [0.0, 1.0, 2.0, 3.0, 4.0]
        assert list(joined["v(x)"]) == [0.0, 1.0, 20.0, 30.0, 40.0]
    with pytest.raises(records.RecordError):
        records.join([(0.0, a), (2.0, {"time": b["time"], "v(y)": b["v(x)"]})])


def record(place, fault, end=20e-6, fault_at="3.1u"):
    lines = ["* record_rc", ".param vdd=3.3"] + [line.replace("3.1u", fault_at) for line in CASE.read_text().split("\n")[1:]
                                                 if fault or not line.lower().startswith(("bfault", "rf "))]
    nodes = [node for node in NODES if fault or node != "f"]
    runs = records.run_record(place, twopass.record_run, lines, nodes, SAVES, "rc", end, 100e-9,
                              records.parameters(lines, {}))
    return runs, measure.read_table(place / "rc.txt")


def test_a_stopping_record_joins_to_the_uninterrupted_one(tmp_path):
    (tmp_path / "whole").mkdir()
    (tmp_path / "joined").mkdir()
    runs_whole, whole = record(tmp_path / "whole", fault=False)
    runs_joined, joined = record(tmp_path / "joined", fault=True)
    assert runs_whole == 1
    assert runs_joined >= 8  # a stop 3.1 us into every run of a 20 us record
    retries = (tmp_path / "joined" / "retries.txt").read_text()
    assert retries.count("stopped at") == runs_joined - 1
    assert joined["time"][-1] == pytest.approx(20e-6)
    assert np.all(np.diff(joined["time"]) > 0)
    chop = 1 / 512e3
    # the clock's mean within 0.2 mV: 1 ns late would move it 1.7 mV; gear bridges move it up to 75 uV
    for name, within in (("v(s1)", 2e-6), ("v(p1)", 2e-6), ("v(c1)", 200e-6)):
        _, ref = measure.period_means(whole["time"], whole[name], chop, 0.0, 20e-6)
        _, got = measure.period_means(joined["time"], joined[name], chop, 0.0, 20e-6)
        assert np.max(np.abs(got - ref)) < within, name
    # the ramp, the sine and the clock's low pass are each where they should be at the end
    assert joined["v(p1)"][-1] == pytest.approx(whole["v(p1)"][-1], abs=1e-6)


def test_a_record_goes_on_until_done_and_no_further_than_upto(tmp_path):
    lines = ["* record_rc", ".param vdd=3.3"] + [line for line in CASE.read_text().split("\n")[1:]
                                                 if not line.lower().startswith(("bfault", "rf "))]
    nodes = [node for node in NODES if node != "f"]
    asked = []

    def done(place):
        end = measure.read_table(place / "rc.txt")["time"][-1]
        asked.append(end)
        return end >= 9.9e-6

    (tmp_path / "short").mkdir()
    runs = records.run_record(tmp_path / "short", twopass.record_run, lines, nodes, SAVES, "rc", 6e-6, 100e-9,
                              records.parameters(lines, {}), upto=14e-6, done=done)
    assert runs == 2 and asked == [pytest.approx(6e-6)]
    joined = measure.read_table(tmp_path / "short" / "rc.txt")
    assert joined["time"][-1] == pytest.approx(14e-6)
    (tmp_path / "whole").mkdir()
    _, whole = record(tmp_path / "whole", fault=False, end=14e-6)
    _, ref = measure.period_means(whole["time"], whole["v(s1)"], 1 / 512e3, 0.0, 14e-6)
    _, got = measure.period_means(joined["time"], joined["v(s1)"], 1 / 512e3, 0.0, 14e-6)
    assert np.max(np.abs(got - ref)) < 2e-6
    # never done: it stops at upto, and the bench's post script then judges the record
    (tmp_path / "never").mkdir()
    runs = records.run_record(tmp_path / "never", twopass.record_run, lines, nodes, SAVES, "rc", 6e-6, 100e-9,
                              records.parameters(lines, {}), upto=14e-6, done=lambda place: False)
    assert runs == 2
    assert measure.read_table(tmp_path / "never" / "rc.txt")["time"][-1] == pytest.approx(14e-6)


def test_a_record_ending_just_after_a_checkpoint_time_finishes(tmp_path):
    # the next designated time falls inside the two step caps before the end: no pause there
    end = 0.75 / 512e3 + 9 / 512e3 + 0.1e-6
    runs, table = record(tmp_path, fault=False, end=end)
    assert runs == 1 and table["time"][-1] == pytest.approx(end)


def test_runs_that_stop_before_their_first_checkpoint_fail(tmp_path):
    # the fault 1 us into every run, before the first pause (1.46 us): no run gets further
    with pytest.raises(records.RecordError, match="in a row stopped before a new checkpoint"):
        record(tmp_path, fault=True, fault_at="1u")
    assert (tmp_path / "retries.txt").read_text().count("stopped at") == records.MAX_FRUITLESS
