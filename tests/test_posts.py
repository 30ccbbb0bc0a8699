"""Tests of the benches' post scripts."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def write_table(path, columns):
    """A wrdata-style table: {name: real or complex array}; the first column is the scale."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if values.dtype.kind == "c":
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "post" / script)], capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ---- gain ----

def gain_folder(tmp_path, gain, lag_deg=0.0):
    t = np.linspace(0, 0.6e-3, 120001)
    vin = 0.02 * np.sin(2 * np.pi * 1e3 * t)
    vout = gain * 0.02 * np.sin(2 * np.pi * 1e3 * t - np.radians(lag_deg)) + 0.002 * np.sign(np.sin(2 * np.pi * 512e3 * t))
    write_table(tmp_path / "gain.txt", {"time": t, "v(vip)": 1.65 + vin / 2, "v(vin)": 1.65 - vin / 2,
                                        "v(outp)": 1.5 + vout / 2, "v(outn)": 1.5 - vout / 2})
    return tmp_path


def test_gain_inverting_known_answer(tmp_path):
    code, figures, _ = run_post("gain.py", gain_folder(tmp_path, -31.667))
    assert code == 0
    assert figures["gain_db"] == pytest.approx(30.012, abs=0.005)
    assert abs(abs(figures["phase_deg"]) - 180) < 0.5


def test_gain_factor_two_is_seen(tmp_path):
    code, figures, _ = run_post("gain.py", gain_folder(tmp_path, -63.33))
    assert code == 0
    assert figures["gain_db"] == pytest.approx(36.03, abs=0.01)


def test_gain_phase_lag_known_answer(tmp_path):
    # Inverting with 3 degrees of lag: 177 degrees, inside 180 +- 5; with 8 degrees it fails.
    code, figures, error = run_post("gain.py", gain_folder(tmp_path, -31.667, lag_deg=3))
    assert code == 0, error
    assert figures["phase_deg"] == pytest.approx(177, abs=0.05)
    assert figures["gain_db"] == pytest.approx(30.012, abs=0.005)
    code, figures, error = run_post("gain.py", gain_folder(tmp_path, -31.667, lag_deg=8))
    assert code == 1 and "not inverting" in error


def test_gain_record_too_short_fails(tmp_path):
    t = np.linspace(0, 0.3e-3, 3001)
    write_table(tmp_path / "gain.txt", {"time": t, "v(vip)": 1.65 + 0.01 * np.sin(2e3 * np.pi * t), "v(vin)": 1.65 + 0 * t,
                                        "v(outp)": 1.5 + 0 * t, "v(outn)": 1.5 + 0 * t})
    code, _, error = run_post("gain.py", tmp_path)
    assert code == 1 and "outside the run" in error


def test_gain_non_inverting_fails(tmp_path):
    code, _, error = run_post("gain.py", gain_folder(tmp_path, 31.667))
    assert code == 1
    assert "not inverting" in error


def test_gain_missing_file_fails(tmp_path):
    code, _, error = run_post("gain.py", tmp_path)
    assert code == 1 and "no such file" in error


# ---- loop ----

def loop_table(path, beta, unity, corners, flip_path=None):
    """A loop bench's table: y_k = t_k (1 + (w_(k-1)/s) y_(k-1)/t_(k-1)); flip_path flips a bypass."""
    f = np.logspace(2, 9, 141)
    s = 2j * np.pi * f
    p = 2 * np.pi * 1.0
    w = [2 * np.pi * c for c in corners]
    ys = []
    inner = None
    for k in range(1, 5):
        through = 2 * np.pi * 1e6 / (s + p)
        if inner is None:
            inner = through
        else:
            sign = -1 if flip_path == k else 1
            inner = through * (1 + sign * w[k - 2] / (s + p) * inner / (2 * np.pi * 1e6 / (s + p)))
        ys.append(inner)
    nested = 1 + w[0] / (s + p)
    for wk in w[1:]:
        nested = 1 + wk / (s + p) * nested
    loop = beta * 2 * np.pi * unity / (s + p) * nested
    # a = zn/za at the break, rising with frequency; the open gain is loop (1 + a)
    a = 60 * 2j * np.pi * f * 2e-12
    gain = loop * (1 + a)
    tv, ti = gain + a, (1 + gain) / a
    e = np.ones_like(s)
    forward = 1 / (1 + ti)
    volts = {"frequency": f, "v(ai_p)": e / 2, "v(ai_n)": -e / 2, "v(ni_p)": -tv / 2, "v(ni_n)": tv / 2}
    for k, y in enumerate(ys, 1):
        volts[f"v(xamp.y{k}p)"] = y / 2
        volts[f"v(xamp.y{k}n)"] = -y / 2
    name = path.name.replace("loop_", "")
    write_table(path.parent / f"loop_v_{name}", volts)
    write_table(path.parent / f"loop_i_{name}", {"frequency": f, "i(vjp)": -forward / 2, "i(vjn)": forward / 2})


PLAN = [15e3, 22e3, 45e3, 75e3]


def test_loop_known_answer_and_worse_state_in_both_orders(tmp_path):
    beta = 63.16 / 2063.16
    loop_table(tmp_path / "loop_high.txt", beta, 6e6, PLAN)
    loop_table(tmp_path / "loop_low.txt", beta, 3e6, PLAN)
    code, first, error = run_post("loop.py", tmp_path)
    assert code == 0, error
    assert first["pm_deg"] == pytest.approx(min(first["pm_deg_high"], first["pm_deg_low"]))
    assert first["pm_deg_high"] != pytest.approx(first["pm_deg_low"], abs=0.5)
    assert first["lg_1k_db"] == pytest.approx(min(first["lg_1k_db_high"], first["lg_1k_db_low"]))
    assert first["lg_1k_db_high"] - first["lg_1k_db_low"] == pytest.approx(20 * math.log10(2), abs=0.01)
    # The same two states the other way round give the same worse figures.
    loop_table(tmp_path / "loop_high.txt", beta, 3e6, PLAN)
    loop_table(tmp_path / "loop_low.txt", beta, 6e6, PLAN)
    code, second, _ = run_post("loop.py", tmp_path)
    assert code == 0
    for key in ("pm_deg", "lg_1k_db", "gm_low_db"):
        assert second[key] == pytest.approx(first[key])
    assert 45 < first["pm_deg_high"] < 90
    assert first["pm_deg"] < first["pm_deg_high"] - 10
    assert first["lg_1k_db_high"] > 110


def test_loop_positive_feedback_fails(tmp_path):
    loop_table(tmp_path / "loop_high.txt", 63.16 / 2063.16, 6e6, PLAN)
    loop_table(tmp_path / "loop_low.txt", -63.16 / 2063.16, 6e6, PLAN)
    code, _, error = run_post("loop.py", tmp_path)
    assert code == 1 and "not negative feedback" in error


def test_loop_wrong_path_sign_fails(tmp_path):
    beta = 63.16 / 2063.16
    loop_table(tmp_path / "loop_high.txt", beta, 6e6, PLAN)
    loop_table(tmp_path / "loop_low.txt", beta, 6e6, PLAN, flip_path=3)
    code, _, error = run_post("loop.py", tmp_path)
    assert code == 1
    assert "CLK low" in error and "y3/e" in error


def test_loop_missing_state_fails(tmp_path):
    loop_table(tmp_path / "loop_high.txt", 0.03, 6e6, PLAN)
    code, _, error = run_post("loop.py", tmp_path)
    assert code == 1 and "loop_v_low.txt" in error


# ---- psrr ----

def psrr_folder(tmp_path, supply_out, name="psrr"):
    for clk, out in supply_out.items():
        write_table(tmp_path / f"{name}_supply_{clk}.txt", {"frequency": np.array([1e3]),
                                                        "v(outp)": np.array([out / 2 + 0j]), "v(outn)": np.array([-out / 2 + 0j])})
        write_table(tmp_path / f"{name}_gain_{clk}.txt", {"frequency": np.array([1e3]),
                                                      "v(outp)": np.array([-31.62 / 2 + 0j]), "v(outn)": np.array([31.62 / 2 + 0j]),
                                                      "v(vip)": np.array([0.5 + 0j]), "v(vin)": np.array([-0.5 + 0j])})
    return tmp_path


def test_psrr_known_answer_worse_in_both_orders(tmp_path):
    # 31.62 / 1e-3 is 90 dB; 31.62 / 1e-4 is 110 dB.
    code, figures, _ = run_post("psrr.py", psrr_folder(tmp_path, {"high": 1e-3, "low": 1e-4}))
    assert code == 0
    assert figures["psrr_1k_db"] == pytest.approx(90.0, abs=0.01)
    code, figures, _ = run_post("psrr.py", psrr_folder(tmp_path, {"high": 1e-4, "low": 1e-3}))
    assert figures["psrr_1k_db"] == pytest.approx(90.0, abs=0.01)
    assert figures["psrr_1k_db_high"] == pytest.approx(110.0, abs=0.01)


def test_cmrr_known_answer_worse_in_both_orders(tmp_path):
    # 31.62 / 1e-5 is 130 dB; 31.62 / 1e-6 is 150 dB.
    for high, low in ((1e-5, 1e-6), (1e-6, 1e-5)):
        code, figures, _ = run_post("cmrr.py", psrr_folder(tmp_path, {"high": high, "low": low}, "cmrr"))
        assert code == 0
        assert figures["cmrr_1k_db"] == pytest.approx(130.0, abs=0.01)


def test_cmrr_missing_fails(tmp_path):
    psrr_folder(tmp_path, {"high": 1e-5, "low": 1e-5}, "cmrr")
    (tmp_path / "cmrr_gain_high.txt").unlink()
    code, _, error = run_post("cmrr.py", tmp_path)
    assert code == 1 and "no such file" in error


def test_psrr_garbled_fails(tmp_path):
    psrr_folder(tmp_path, {"high": 1e-3, "low": 1e-3})
    (tmp_path / "psrr_gain_low.txt").write_text("frequency v(outp) v(outp)\n1e3 x y\n")
    code, _, error = run_post("psrr.py", tmp_path)
    assert code == 1 and "not a number" in error


# ---- overload ----

def overload_folder(tmp_path, tau=10e-6, oscillation=0.0, frequency=3e6, ref_tau=0.0):
    t = np.linspace(0, 700e-6, 140001)
    final = -0.6334
    load = np.where(t < 100e-6, -2.0, final + (-2.0 - final) * np.exp(-(t - 100e-6) / tau))
    chop = 0.001 * np.sign(np.sin(2 * np.pi * 512e3 * t))
    out = load + chop + oscillation * np.sin(2 * np.pi * frequency * t)
    ys = {}
    for k, level in enumerate((0.7, -0.2, 0.2, -0.2), 1):
        y = np.where(t < 100e-6, level, 0.0)
        ys[f"v(xdut.xamp.y{k}p)"], ys[f"v(xdut.xamp.y{k}n)"] = 1.48 + y / 2, 1.48 - y / 2
    write_table(tmp_path / "overload.txt", {"time": t, "v(lp)": 1.5 + load / 2, "v(ln)": 1.5 - load / 2,
                                            "v(outp)": 1.5 + out / 2, "v(outn)": 1.5 - out / 2, **ys})
    t_ref = np.linspace(0, 150e-6, 30001)
    ref = final + 0.001 * np.sign(np.sin(2 * np.pi * 512e3 * t_ref))
    if ref_tau:   # the reference's own settling after its 10 us ramp, 2 mV at 50 us
        ref = ref + 0.002 * np.exp(-(t_ref - 50e-6) / ref_tau)
    write_table(tmp_path / "overload_ref.txt", {"time": t_ref, "v(outp)": 1.5 + ref / 2, "v(outn)": 1.5 - ref / 2})
    return tmp_path


def test_overload_settling_known_answer(tmp_path):
    code, figures, error = run_post("overload.py", overload_folder(tmp_path))
    assert code == 0, error
    # From 1.37 V off to 63 uV: tau ln(1.3666 / 6.334e-5) = 99.8 us, within one chop period.
    expected = 10 * math.log(1.3666 / 6.334e-5)
    assert figures["settle_us"] == pytest.approx(expected, abs=2.5)


def test_overload_prints_the_held_integrators(tmp_path):
    code, figures, error = run_post("overload.py", overload_folder(tmp_path))
    assert code == 0, error
    assert [figures[f"y{k}_hold_v"] for k in range(1, 5)] == pytest.approx([0.7, -0.2, 0.2, -0.2], abs=1e-6)
    assert figures["out_hold_v"] == pytest.approx(-2.0, abs=0.002)


def test_overload_slower_settling_is_seen(tmp_path):
    code, figures, _ = run_post("overload.py", overload_folder(tmp_path, tau=20e-6))
    assert code == 0
    assert figures["settle_us"] == pytest.approx(20 * math.log(1.3666 / 6.334e-5), abs=2.5)


def test_overload_sustained_oscillation_fails(tmp_path):
    code, _, error = run_post("overload.py", overload_folder(tmp_path, oscillation=0.2))
    assert code == 1 and "oscillation" in error


def test_overload_small_oscillation_fails_against_a_settling_reference(tmp_path):
    # 0.5 mV at 40 kHz, sustained; the reference settles within its last 20 us only
    code, _, error = run_post("overload.py", overload_folder(tmp_path, oscillation=0.5e-3, frequency=40e3, ref_tau=8e-6))
    assert code == 1 and "oscillation" in error
    code, figures, error = run_post("overload.py", overload_folder(tmp_path, ref_tau=8e-6))
    assert code == 0, error
    assert figures["ref_pp_differential_uv"] == pytest.approx(2000, rel=0.01)


def test_overload_unsettled_reference_fails(tmp_path):
    code, _, error = run_post("overload.py", overload_folder(tmp_path, ref_tau=40e-6))
    assert code == 1 and "not settled" in error


def test_overload_never_settled_fails(tmp_path):
    code, _, error = run_post("overload.py", overload_folder(tmp_path, tau=200e-6))
    assert code == 1 and "never settled" in error


# ---- offset and power ----

def offset_folder(tmp_path, vout, late=0.0):
    t = np.linspace(0, 139.0625e-6, 40001)
    chop = 0.004 * np.sign(np.sin(2 * np.pi * 512e3 * t))
    # before 100 us a settling error that the window must leave out
    out = vout + chop + np.where(t < 100e-6, 0.05, late)
    write_table(tmp_path / "offset.txt", {"time": t, "v(outp)": 1.5 + out / 2, "v(outn)": 1.5 - out / 2})
    return tmp_path


def test_offset_known_answer_and_sign(tmp_path):
    gain = 1 + 2000 / 63.26
    for vos in (10e-6, -3e-6):
        code, figures, error = run_post("offset.py", offset_folder(tmp_path, vos * gain))
        assert code == 0, error
        assert figures["vos_uv"] == pytest.approx(vos * 1e6, abs=0.02)


def test_offset_missing_and_garbled_fail(tmp_path):
    code, _, error = run_post("offset.py", tmp_path)
    assert code == 1 and "no such file" in error
    (tmp_path / "offset.txt").write_text("time v(outp) v(outn)\n0 1.5\n")
    code, _, error = run_post("offset.py", tmp_path)
    assert code == 1


def test_offset_record_too_short_fails(tmp_path):
    offset_folder(tmp_path, 0.0)
    table = (tmp_path / "offset.txt").read_text().split("\n")
    (tmp_path / "offset.txt").write_text("\n".join(table[:30000]) + "\n")
    code, _, _ = run_post("offset.py", tmp_path)
    assert code == 1


def test_power_known_answer(tmp_path):
    t = np.linspace(0, 59.0625e-6, 20001)
    # 0.77 mA with a chopping ripple, and an inrush before 20 us that the window leaves out
    current = -0.77e-3 - 0.1e-3 * np.sign(np.sin(2 * np.pi * 512e3 * t)) - np.where(t < 20e-6, 1e-3, 0.0)
    write_table(tmp_path / "power.txt", {"time": t, "v(vdd)": np.full(len(t), 3.3), "i(vdd)": current})
    code, figures, error = run_post("power.py", tmp_path)
    assert code == 0, error
    assert figures["p_mw"] == pytest.approx(3.3 * 0.77, rel=2e-3)
    (tmp_path / "power.txt").write_text("time v(vdd)\n0 3.3\n1e-6 3.3\n")
    code, _, error = run_post("power.py", tmp_path)
    assert code == 1 and "i(vdd)" in error


def test_twopass_needs_the_sign_off_netlist(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "post" / "twopass.py"), str(ROOT / "benches" / "offset.sp")],
                          capture_output=True, text=True, env=env)
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr


def test_twopass_sees_the_transient_fallback():
    from post import twopass
    assert twopass.fallback("Warning: source stepping failed\nNote: Transient op started\n")
    assert twopass.fallback("Transient operation point converge with 12 iterations")
    assert not twopass.fallback("Initial Transient Solution\nvos_uv = 3.0\n")


def test_twopass_deck_includes_are_absolute():
    from post import twopass
    lines = twopass.deck_lines(ROOT / "benches" / "offset.sp")
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes and all(Path(line.split()[1]).is_absolute() and Path(line.split()[1]).is_file() for line in includes)
    assert not any(line.strip().lower() == ".end" for line in lines)


def test_twopass_circuit_leaves_out_analyses_and_control():
    from post import twopass
    lines = ["Vdd vdd 0 {vdd}", ".save outp", ".tran 20n 1u 0 50n", ".meas tran x avg v(a) from=0 to=1u",
             ".control", "ac dec 10 1 1g", "wrdata a.txt v(a)", ".endc", "Rl outp lp 500", ".param rs=0.1"]
    assert twopass.circuit_lines(lines) == ["Vdd vdd 0 {vdd}", "Rl outp lp 500", ".param rs=0.1"]


def test_twopass_figures_are_the_plain_ones():
    from post import twopass
    text = "idd = -7.69e-04 from= 2.0e-05 to= 5.9e-05\np_mw                =  2.54070e+00\nv(outp) = 1.48\n"
    assert twopass.FIGURE.findall(text) == [("p_mw", "2.54070e+00")]


def test_opnodes_known_answer(tmp_path):
    from post import opnodes
    path = tmp_path / "op.txt"
    path.write_text(" time  time  time  clk  time  xdut.xamp.y1p  time  n.xdut.xm1.nsg13_hv_nmos#DI  time  vdd#branch\n"
                    " 0  0  0  0  0  0.2  0  0.1  0  0\n"
                    " 3e-4  3e-4  3e-4  3.2999  3e-4  1.5123456789012  3e-4  0.7  3e-4  -7.3e-4\n")
    voltages = opnodes.read_op(path)
    assert voltages["xdut.xamp.y1p"] == pytest.approx(1.5123456789012)
    lines = opnodes.nodeset_lines(voltages)
    assert lines == [".nodeset v(clk)=3.2999", ".nodeset v(xdut.xamp.y1p)=1.5123456789"]
    assert opnodes.read_op(path, 1)["xdut.xamp.y1p"] == pytest.approx(0.2)
    with pytest.raises(opnodes.MeasureError, match="no point 2 before the last"):
        opnodes.read_op(path, 2)


def test_opnodes_garbled_and_missing_fail(tmp_path):
    from post import opnodes
    from post.measure import MeasureError
    with pytest.raises(MeasureError, match="no such file"):
        opnodes.read_op(tmp_path / "absent.txt")
    path = tmp_path / "op.txt"
    path.write_text(" time  clk  time  out\n 0  3.3  0  nan\n")
    with pytest.raises(MeasureError, match="out is nan"):
        opnodes.read_op(path)
    path.write_text(" time  clk  time\n 0  3.3  0\n")
    with pytest.raises(MeasureError, match="names and"):
        opnodes.read_op(path)
    with pytest.raises(MeasureError, match="names no node"):
        opnodes.nodeset_lines({"vdd#branch": 1.0})


def test_overload_missing_reference_fails(tmp_path):
    overload_folder(tmp_path)
    (tmp_path / "overload_ref.txt").unlink()
    code, _, error = run_post("overload.py", tmp_path)
    assert code == 1 and "overload_ref.txt" in error


# ---- startup ----

IDS = [f"@n.xdut.xamp.xbias.xmo{k}.nsg13_hv_nmos[ids]" for k in range(1, 14)]


def startup_folder(tmp_path, t_bias, t_load, end=300e-6, tramp=1e-6):
    """VDD ramps in tramp; bias currents at 5 uA from t_bias, load voltage at zero from t_load."""
    t = np.linspace(0, end, int(end / 10e-9) + 1)
    vdd = np.minimum(t / tramp, 1) * 3.3
    ids = np.where(t < t_bias, 3e-6, 5e-6)
    load = np.where(t < t_load, 0.05, 0.0)
    columns = {"time": t, "v(vdd)": vdd, "v(outp)": 1.48 + load / 2, "v(outn)": 1.48 - load / 2,
               "v(lp)": 1.48 + load / 2, "v(ln)": 1.48 - load / 2, "v(xdut.xamp.vcm)": 1.48 + 0 * t}
    columns.update({name: ids for name in IDS})
    write_table(tmp_path / "startup.txt", columns)
    op = {"vdd": 3.3, "outp": 1.48, "outn": 1.48, "xdut.xamp.vcm": 1.48, "lp": 1.48}
    op.update({name: 5e-6 for name in IDS})
    (tmp_path / "op_low.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in op.items()))
    return tmp_path


def test_startup_known_answer_latest_criterion_in_both_orders(tmp_path):
    # 90% at 0.9 us; started at the end of the first chop period after the one that holds 80 us
    for t_bias, t_load in ((40e-6, 80e-6), (80e-6, 40e-6)):
        code, figures, error = run_post("startup.py", startup_folder(tmp_path, t_bias, t_load))
        assert code == 0, error
        period = 1 / 512e3
        started = (math.floor(80e-6 / period) + 2) * period
        assert figures["t_us"] == pytest.approx((started - 0.9e-6) * 1e6, abs=0.01)


def test_startup_not_held_for_20_periods_fails(tmp_path):
    code, _, error = run_post("startup.py", startup_folder(tmp_path, 40e-6, 280e-6))
    assert code == 1 and "20" in error


def test_startup_never_started_fails(tmp_path):
    code, _, error = run_post("startup.py", startup_folder(tmp_path, 400e-6, 40e-6))
    assert code == 1 and "never started" in error


def test_startup_missing_file_fails(tmp_path):
    code, _, error = run_post("startup.py", tmp_path)
    assert code == 1 and "no such file" in error
    startup_folder(tmp_path, 40e-6, 80e-6)
    (tmp_path / "op_low.txt").write_text("vdd = 3.3\n")
    code, _, error = run_post("startup.py", tmp_path)
    assert code == 1 and "has no @n.xdut.xamp.xbias.xmo1" in error


def test_startup_below_full_supply_fails(tmp_path):
    startup_folder(tmp_path, 40e-6, 80e-6)
    text = (tmp_path / "op_low.txt").read_text().replace("vdd = 3.3", "vdd = 1.2")
    (tmp_path / "op_low.txt").write_text(text)
    code, _, error = run_post("startup.py", tmp_path)
    assert code == 1 and "not at the full supply" in error


def test_startup_periods_count_from_the_ramp_end(tmp_path):
    # held periods before the ramp's end do not count: 10 after it fail, 20 pass
    period = 1 / 512e3
    code, _, error = run_post("startup.py", startup_folder(tmp_path, 10e-6, 10e-6, end=1e-3 + 10.5 * period, tramp=1e-3))
    assert code == 1 and "20" in error
    code, figures, error = run_post("startup.py", startup_folder(tmp_path, 10e-6, 10e-6, end=1e-3 + 21 * period, tramp=1e-3))
    assert code == 0, error
    assert figures["t_us"] == 0.0
