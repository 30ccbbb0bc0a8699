"""Tests of post/measure.py on signals with known answers, and on missing or garbled input."""

import math
from pathlib import Path

import numpy as np
import pytest

from post import measure
from post.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def uneven_time(t_end, steps, seed=3):
    """A time axis with uneven steps, as ngspice writes."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.3, 1.7, steps)
    return np.concatenate([[0.0], np.cumsum(dt) / np.sum(dt) * t_end])


# ---- read_table ----

def test_read_table_real_and_complex():
    table = measure.read_table(CASES / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(b)", "v(a)"]
    assert table["v(b)"][0] == pytest.approx(0.996067682 - 0.0625847783j)
    assert table["v(a)"].dtype.kind == "c"


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_garbled_line_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_table(CASES / "wrdata_garbled.txt")


def test_read_table_short_row_fails():
    with pytest.raises(MeasureError, match="columns"):
        measure.read_table(CASES / "wrdata_short_row.txt")


def test_read_table_without_names_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasureError, match="names no vectors"):
        measure.read_table(path)


def test_read_table_empty_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_table(path)


# ---- fundamental, gain and phase ----

def test_gain_phase_inverting_30db():
    t = uneven_time(2e-3, 20000)
    vin = 0.02 * np.sin(2 * np.pi * 1e3 * t)
    vout = -31.62 * vin + 0.01 * np.sin(2 * np.pi * 3e3 * t) + 0.3
    gain, phase = measure.gain_phase(t, vin, vout, 1e3, 0.0, 2e-3)
    assert gain == pytest.approx(20 * math.log10(31.62), abs=0.005)
    assert abs(abs(phase) - 180) < 0.2


def test_gain_phase_catches_factor_two_and_sign():
    t = uneven_time(1e-3, 10000)
    vin = 0.02 * np.sin(2 * np.pi * 1e3 * t)
    gain, phase = measure.gain_phase(t, vin, 2 * vin, 1e3, 0.0, 1e-3)
    assert gain == pytest.approx(6.0206, abs=0.005)
    assert abs(phase) < 0.2


def test_gain_phase_lagging_output():
    t = uneven_time(1e-3, 10000)
    vin = np.sin(2 * np.pi * 1e3 * t)
    vout = np.sin(2 * np.pi * 1e3 * t - math.radians(30))
    _, phase = measure.gain_phase(t, vin, vout, 1e3, 0.0, 1e-3)
    assert phase == pytest.approx(-30, abs=0.2)


def test_fundamental_needs_whole_periods():
    t = uneven_time(1e-3, 1000)
    with pytest.raises(MeasureError, match="whole number"):
        measure.fundamental(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 0.0, 0.75e-3)


def test_fundamental_window_outside_run_fails():
    t = uneven_time(1e-3, 1000)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.fundamental(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 0.5e-3, 1.5e-3)


# ---- means, settling ----

def test_period_means_remove_chopping_ripple():
    t = uneven_time(40e-6, 40000)
    period = 1 / 512e3
    v = 1e-3 + 0.05 * np.sign(np.sin(2 * np.pi * 512e3 * t))
    ends, means = measure.period_means(t, v, period, 0.0, 20 * period)
    assert len(ends) == 20
    assert np.allclose(means, 1e-3, atol=2e-4)


def test_mean_of_a_ramp():
    t = uneven_time(1.0, 1000)
    assert measure.mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0, rel=1e-6)


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 600e-6, 60001)
    tau, step = 10e-6, 100e-6
    v = np.where(t < step, 2.0, 1.0 + np.exp(-(t - step) / tau))
    # From 1 V off to within 0.1 mV: tau ln(1e4) = 92.1 us.
    assert measure.settle_time(t, v, step, 1.0, 1e-4) == pytest.approx(tau * math.log(1e4), rel=1e-3)


def test_settle_time_of_a_falling_step_is_the_same():
    t = np.linspace(0, 600e-6, 60001)
    tau, step = 10e-6, 100e-6
    v = np.where(t < step, 0.0, 1.0 - np.exp(-(t - step) / tau))
    assert measure.settle_time(t, v, step, 1.0, 1e-4) == pytest.approx(tau * math.log(1e4), rel=1e-3)


def test_settle_time_never_settled_fails():
    t = np.linspace(0, 1e-3, 1001)
    v = 1 + 0.01 * np.cos(2 * np.pi * 5e3 * t)
    with pytest.raises(MeasureError, match="never settled"):
        measure.settle_time(t, v, 0.0, 1.0, 1e-4)


# ---- loop gain ----

def integrators(freq, corners, unity, own_pole=1.0):
    """The nested-feedforward loop gain of sisfeed's plan, each integrator with an own pole."""
    s = 2j * np.pi * freq
    p = 2 * np.pi * own_pole
    w = [2 * np.pi * f for f in corners]
    inner = 1 + w[0] / (s + p)
    for wk in w[1:]:
        inner = 1 + wk / (s + p) * inner
    return 2 * np.pi * unity / (s + p) * inner


def test_loop_margins_single_pole():
    freq = np.logspace(0, 8, 801)
    loop = 1e5 / (1 + 1j * freq / 10)
    gain, crossover, margin, lowest = measure.loop_margins(freq, loop)
    assert gain == pytest.approx(20 * math.log10(1e5 / math.hypot(1, 100)), abs=0.01)
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    assert lowest == math.inf


def test_loop_margins_two_poles_margin():
    freq = np.logspace(0, 8, 1601)
    loop = 1e4 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 1e6))
    _, crossover, margin, _ = measure.loop_margins(freq, loop)
    # |T| = 1 where f1 f = 1e4 * 100 * 1e6 / sqrt(...): solve numerically for the check.
    f = crossover
    expected = 180 - math.degrees(math.atan(f / 100) + math.atan(f / 1e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 30 < margin < 60


def test_loop_margins_conditionally_stable_five_stage():
    freq = np.logspace(-3, 8, 3301)
    beta = 63.16 / 2063.16
    loop = beta * integrators(freq, [15e3, 22e3, 45e3, 75e3], 6e6)
    gain, crossover, margin, lowest = measure.loop_margins(freq, loop)
    assert gain > 110
    assert 1e5 < crossover < 3e5
    assert 45 < margin < 90
    assert 0 < lowest < 40


def test_loop_margins_positive_feedback_has_no_margin():
    freq = np.logspace(0, 8, 801)
    _, _, margin, _ = measure.loop_margins(freq, -1e5 / (1 + 1j * freq / 10))
    assert margin == pytest.approx(-90, abs=0.5)


def test_loop_margins_unaffected_by_whole_turns():
    freq = np.logspace(-3, 8, 3301)
    beta = 63.16 / 2063.16
    loop = beta * integrators(freq, [15e3, 22e3, 45e3, 75e3], 6e6)
    reference = measure.loop_margins(freq, loop)
    # The same loop swept from 100 Hz only: its phase starts near -450, read as -90.
    upper = freq >= 100
    assert measure.loop_margins(freq[upper], loop[upper]) == pytest.approx(reference, rel=1e-6)


def test_middlebrook_recovers_a_loaded_loop():
    # tv = a + zn/za, ti = (1 + a) za/zn; loaded loop gain a za/(za + zn)
    a, za, zn = 1e3 * np.exp(-1j * 1.2), 50e3 - 2e3j, 1e3 + 10j
    tv, ti = a + zn / za, (1 + a) * za / zn
    assert measure.middlebrook(tv, ti) == pytest.approx(a * za / (za + zn))


def test_loop_margins_garbled_loop_fails():
    freq = np.logspace(0, 8, 801)
    loop = 1e5 / (1 + 1j * freq / 10)
    loop[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_margins(freq, loop)


def test_loop_margins_no_crossover_fails():
    freq = np.logspace(0, 3, 301)
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        measure.loop_margins(freq, 1e5 / (1 + 1j * freq / 10))


def test_phase_at_and_angle_within():
    freq = np.logspace(0, 6, 601)
    lag = 1 / (1j * 2 * np.pi * freq)
    assert measure.phase_at(freq, lag, 1e3) == pytest.approx(-90, abs=0.1)
    assert measure.phase_at(freq, -lag, 1e3) == pytest.approx(90, abs=0.1)
    assert measure.angle_within(-450, -90, 1)
    assert not measure.angle_within(90, -90, 60)


def test_noise_sum():
    densities = {"a": 3e-9, "b": 4e-9, "c": 12e-9}
    assert measure.noise_sum(densities, lambda name: name in "ab") == pytest.approx(5e-9)


def test_loop_margins_too_coarse_sweep_fails():
    freq = np.logspace(-3, 8, 23)
    beta = 63.16 / 2063.16
    with pytest.raises(MeasureError, match="too coarse"):
        measure.loop_margins(freq, beta * integrators(freq, [15e3, 22e3, 45e3, 75e3], 6e6))


# ---- ngspice ASCII rawfiles and noise contributions ----

def test_read_raw_and_device_noise_known_answer():
    plots = measure.read_raw(CASES / "noise_small.raw")
    assert [plot["name"] for plot in plots] == ["Noise Spectral Density Curves"]
    vectors = plots[0]["vectors"]
    assert np.allclose(vectors["frequency"], [1.0, 10.0, 100.0, 1000.0], rtol=1e-12)
    devices = measure.device_noise(vectors)
    # R2 is 10 kOhm: its thermal noise, 12.9 nV/rtHz at 27 C, reaches the output nearly whole.
    assert set(devices) == {"x1.xm1", "x1.xr1", "r2"}
    assert devices["r2"][0] == pytest.approx(1.273616499180796e-08)
    assert devices["x1.xm1"][0] == pytest.approx(1.738779801280597e-05)


def test_read_raw_garbled_and_missing_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_raw(tmp_path / "absent.raw")
    text = (CASES / "noise_small.raw").read_text()
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("1.000000000000000e+01", "1.0e+0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_raw(bad)
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="numbers where"):
        measure.read_raw(cut)


def test_device_noise_needs_contributions():
    with pytest.raises(MeasureError, match="no device contributions"):
        measure.device_noise({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1e-9])})
