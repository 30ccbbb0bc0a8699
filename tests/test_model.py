"""The model's measurement code (model/fit.py) on signals with known answers, and the self-checking
Icarus bench of the model (tests/model_tb.sv)."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit
from post.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def wrdata(path, columns):
    """A file as ngspice's wrdata writes it (wr_singlescale, wr_vecnames): a complex vector in two
    columns of one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{v:.12e}" for v in row) for row in np.column_stack(data)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def held_sweep(path, x, i_out, common=2e-6):
    """A held sweep: the input x split about a common mode, the output current +-i_out per side."""
    return wrdata(path, {"v-sweep": x, "v(inp)": 1.65 + x / 2, "v(inn)": 1.65 - x / 2,
                         "i(vhp)": common + i_out, "i(ehn)": common - i_out})


def test_slope_and_tail_of_a_pair(tmp_path):
    g, limit = 1.0e-3, 17e-6
    # the slope from a fine sweep about zero, as the block runs make it
    fine = np.linspace(-2e-4, 2e-4, 21)
    held_sweep(tmp_path / "e0.txt", fine, limit * np.tanh(g * fine / limit))
    slope, zero = fit.slope(*fit.held(tmp_path / "e0.txt", "v(inp)", "v(inn)", "i(vhp)", "i(ehn)"))
    assert slope == pytest.approx(g, rel=1e-3)
    assert abs(zero) < 1e-12
    x = np.linspace(-0.2, 0.2, 101)
    held_sweep(tmp_path / "e.txt", x, limit * np.tanh(g * x / limit))
    xs, i = fit.held(tmp_path / "e.txt", "v(inp)", "v(inn)", "i(vhp)", "i(ehn)")
    assert fit.tail(xs, i, slope) == pytest.approx(limit, rel=0.03)


def test_tail_of_a_pair_that_hardly_bends(tmp_path):
    g, limit = 0.6e-6, 1.1e-6
    x = np.linspace(-0.6, 0.6, 121)
    i = limit * np.tanh(g * x / limit)
    assert fit.tail(x, i, g) == pytest.approx(limit, rel=0.05)


def test_tail_fails_on_a_straight_line():
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError):
        fit.tail(x, 1e-3 * x, 1e-3)


def test_joined_sweeps_in_either_order():
    up = (np.array([0.0, 0.1, 0.2]), np.array([0.0, 1.0, 2.0]))
    down = (np.array([0.0, -0.1, -0.2]), np.array([0.0, -1.0, -2.0]))
    for first, second in ((up, down), (down, up)):
        x, i = fit.joined(first, second)
        assert list(x) == [-0.2, -0.1, 0.0, 0.1, 0.2]
        assert list(i) == [-2.0, -1.0, 0.0, 1.0, 2.0]


def test_resistance_and_clamp(tmp_path):
    r, knee, gk = 6.0e8, 0.195, 1.1e-4
    vd = np.linspace(-0.3, 0.3, 201)
    clamp = np.where(vd > knee, gk * (vd - knee), np.where(vd < -knee, gk * (vd + knee), 0.0))
    i = -vd / r - clamp
    got_r, got_knee, got_gk = fit.resistance_and_clamp(vd, i)
    assert got_r == pytest.approx(r, rel=0.01)
    assert got_knee == pytest.approx(knee, abs=0.004)
    assert got_gk == pytest.approx(gk, rel=0.1)
    # a sweep that stops short of the knee
    short = np.abs(vd) < 0.15
    with pytest.raises(MeasureError):
        fit.resistance_and_clamp(vd[short], i[short])
    # a growing output (the held output's current with the wrong sign)
    with pytest.raises(MeasureError):
        fit.resistance_and_clamp(vd, -i)


def test_capacitance_of_an_integrator(tmp_path):
    g, r, c = 1e-3, 1e10, 110e-12
    f = np.logspace(0, 5, 51)
    h = g * r / (1 + 2j * np.pi * f * r * c)
    wrdata(tmp_path / "free.txt", {"frequency": f, "v(inp)": 0.5 + 0j * f, "v(inn)": -0.5 + 0j * f,
                                   "v(y1p)": h / 2, "v(y1n)": -h / 2})
    got_c, got_r = fit.capacitance(tmp_path / "free.txt", "v(inp)", "v(inn)", "v(y1p)", "v(y1n)", g, 1e3)
    assert got_c == pytest.approx(c, rel=1e-3)
    assert got_r == pytest.approx(r, rel=1e-3)
    # an inverting stage leads
    wrdata(tmp_path / "inv.txt", {"frequency": f, "v(inp)": 0.5 + 0j * f, "v(inn)": -0.5 + 0j * f,
                                  "v(y1p)": -h / 2, "v(y1n)": h / 2})
    with pytest.raises(MeasureError):
        fit.capacitance(tmp_path / "inv.txt", "v(inp)", "v(inn)", "v(y1p)", "v(y1n)", g, 1e3)


def test_output_stage(tmp_path):
    w, a, b, ro, rf, rl, cl = 82e6, 1.1e-5, 0.107, 870.0, 2000.0, 500.0, 20e-9
    f = np.logspace(0, 7, 71)
    omega = 2 * np.pi * f
    zd = 2 / (1 / rf + 1 / (rl + 1 / (1j * omega * cl)))
    h = 1 / ((1j * omega / w + a) * (1 + ro / zd) + b / zd)
    wrdata(tmp_path / "out.txt", {"frequency": f, "v(inp)": 0.5 + 0j * f, "v(inn)": -0.5 + 0j * f,
                                  "v(outp)": h / 2, "v(outn)": -h / 2})
    got_w, got_a, got_b, got_ro = fit.output_stage(tmp_path / "out.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)", rf, rl, cl)
    # w and Ro trade against each other above the load's corner: the fitted transfer is what counts
    fitted = 1 / ((1j * omega / got_w + got_a) * (1 + got_ro / zd) + got_b / zd)
    band = f <= 1e6
    assert np.max(np.abs(fitted[band] / h[band] - 1)) < 0.01
    assert abs(fitted[0]) == pytest.approx(abs(h[0]), rel=0.01)
    # an inverting stage fits no Miller stage with positive terms
    wrdata(tmp_path / "inv.txt", {"frequency": f, "v(inp)": 0.5 + 0j * f, "v(inn)": -0.5 + 0j * f,
                                  "v(outp)": -h / 2, "v(outn)": h / 2})
    with pytest.raises(MeasureError):
        fit.output_stage(tmp_path / "inv.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)", rf, rl, cl)


def test_swing(tmp_path):
    x = np.linspace(0, 0.02, 51)
    y = 3.0 * np.tanh(x / 1e-4)
    wrdata(tmp_path / "sw.txt", {"v-sweep": x, "v(inp)": 1.65 + x / 2, "v(inn)": 1.65 - x / 2,
                                 "v(outp)": 1.5 + y / 2, "v(outn)": 1.5 - y / 2})
    assert fit.swing(tmp_path / "sw.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)") == pytest.approx(3.0, rel=1e-3)
    # not yet at the rail at the sweep's end
    y = 1e3 * x
    wrdata(tmp_path / "lin.txt", {"v-sweep": x, "v(inp)": 1.65 + x / 2, "v(inn)": 1.65 - x / 2,
                                  "v(outp)": 1.5 + y / 2, "v(outn)": 1.5 - y / 2})
    with pytest.raises(MeasureError):
        fit.swing(tmp_path / "lin.txt", "v(inp)", "v(inn)", "v(outp)", "v(outn)")


def test_supply_gain_sign(tmp_path):
    for sign in (1, -1):
        wrdata(tmp_path / "s.txt", {"frequency": np.array([1e3]), "v(vdd)": np.array([1 + 0j]),
                                    "i(vhp)": np.array([sign * 2e-9 + 0j]), "i(ehn)": np.array([-sign * 2e-9 + 0j])})
        assert fit.supply_gain(tmp_path / "s.txt", "v(vdd)", "i(vhp)", "i(ehn)") == pytest.approx(sign * 2e-9)


def test_thd_of_known_harmonics():
    f = 50.0
    t = np.linspace(0, 2 / f, 40001)
    v = np.sin(2 * np.pi * f * t) + 1e-3 * np.sin(2 * np.pi * 2 * f * t) + 1e-4 * np.sin(2 * np.pi * 3 * f * t)
    assert fit.thd_db(t, v, f, 0, 2 / f) == pytest.approx(20 * math.log10(math.hypot(1e-3, 1e-4)), abs=0.05)
    # a larger third harmonic alone
    v = 0.5 * np.sin(2 * np.pi * f * t) + 5e-3 * np.cos(2 * np.pi * 3 * f * t)
    assert fit.thd_db(t, v, f, 0, 2 / f) == pytest.approx(-40.0, abs=0.05)
    with pytest.raises(MeasureError):
        fit.thd_db(t, v, f, 0, 1.5 / f)


def test_read_samples_fails_on_garbled_or_missing(tmp_path):
    with pytest.raises(MeasureError):
        fit.read_samples(tmp_path / "none.txt", ["t"])
    (tmp_path / "g.txt").write_text("t vout\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(MeasureError):
        fit.read_samples(tmp_path / "g.txt", ["t", "vout"])
    (tmp_path / "c.txt").write_text("t vout\n0 1\n1e-6 2\n2e-6 3\n")
    with pytest.raises(MeasureError):
        fit.read_samples(tmp_path / "c.txt", ["t", "e"])
    (tmp_path / "n.txt").write_text("t vout\n0 1\n1e-6 nan\n2e-6 3\n")
    with pytest.raises(MeasureError):
        fit.read_samples(tmp_path / "n.txt", ["t", "vout"])


def test_held_fails_on_a_missing_vector(tmp_path):
    held_sweep(tmp_path / "e.txt", np.linspace(-0.1, 0.1, 11), np.zeros(11))
    with pytest.raises(MeasureError):
        fit.held(tmp_path / "e.txt", "v(inp)", "v(inn)", "i(vh2)", "i(eh2)")


@pytest.fixture(scope="module")
def model_bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's bench")
    place = tmp_path_factory.mktemp("model_tb")
    binary = place / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "cases" / "model"), "-o", str(binary),
                           str(ROOT / "model" / "sisfeed.sv"), str(ROOT / "tests" / "model_tb.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


@pytest.mark.parametrize("args", [["+test=gain"], ["+test=loop"], ["+test=offset_high"], ["+test=offset_chop"],
                                  ["+test=offset_chop", "+duty=0.52"], ["+test=offset_chop", "+duty=0.48"],
                                  ["+test=psrr"], ["+test=overload"]])
def test_model_bench(model_bench, args):
    done = subprocess.run(["vvp", "-n", str(model_bench), *args], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"BENCH PASS {args[0].split('=')[1]}" in done.stdout, done.stdout


def test_model_bench_fails_on_an_unknown_test(model_bench):
    done = subprocess.run(["vvp", "-n", str(model_bench), "+test=nothing"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
