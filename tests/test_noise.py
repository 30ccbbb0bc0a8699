"""Tests of post/noise.py."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_posts import run_post, write_table

CASES = Path(__file__).parent / "cases"

SCHEMATIC = {"pair": "xm1", "cascode": "xmc1"}
EXTRACTED = {"pair": "x2", "cascode": "x0"}


def write_raw(path, freqs, vectors):
    """An ngspice ASCII rawfile with one spectral noise plot."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for n, f in enumerate(freqs):
        values = [f] + [vectors[name][n] for name in vectors]
        lines.append(f" {n}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def noise_folder(tmp_path, chopped_low=3e-9, netlist="sisfeed_in_schematic.spice", names=SCHEMATIC):
    shutil.copy(CASES / netlist, tmp_path / "cells.spice")
    pair_path = f"onoise_n.xdut.xamp.xi1.{names['pair']}.nsg13_hv_pmos"
    cascode_path = f"onoise_n.xdut.xamp.xi1.{names['cascode']}.nsg13_hv_nmos"
    band_f, chop_f = np.array([1.0, 10.0, 100.0, 1e3]), np.array([496e3, 512e3, 528e3])
    gain = 31.62
    for clk, pair in (("high", 3e-9), ("low", chopped_low)):
        # input-referred: sink 4 nV at 1 Hz, 6 at 1 kHz; resistor 2, cascode 3; the chopped pair's 50 not in band
        sink = np.array([4e-9, 4.5e-9, 5e-9, 6e-9]) * gain
        resistor = np.full(4, 2e-9) * gain
        cascode = np.full(4, 3e-9) * gain
        pair_band = np.full(4, 50e-9) * gain
        total = np.sqrt(sink ** 2 + resistor ** 2 + cascode ** 2 + pair_band ** 2)
        write_raw(tmp_path / f"noise_{clk}_band.raw", band_f, {
            "inoise_spectrum": total / gain, "onoise_spectrum": total,
            pair_path: pair_band, pair_path + "_flicker": pair_band,
            cascode_path: cascode,
            "onoise_n.xdut.xamp.xi2.xg.xmn1.nsg13_hv_nmos": sink,
            "onoise_r1": resistor, "onoise_r1_thermal": resistor})
        # at y1, 512 kHz: I1's gain 3; the unchopped cascode's 40 nV must not count as chopped
        i1_gain = 3.0
        referred = i1_gain / (1 + 63.16 / 2000)
        chop_total = np.full(3, pair * referred)
        write_raw(tmp_path / f"noise_{clk}_chop.raw", chop_f, {
            "inoise_spectrum": chop_total / 10, "onoise_spectrum": chop_total,
            pair_path: np.full(3, pair * referred),
            cascode_path: np.full(3, 40e-9 * referred),
            "onoise_r1": np.full(3, 1e-12)})
        e = np.full(3, 1.0 + 0j)
        write_table(tmp_path / f"noise_{clk}_i1.txt", {"frequency": chop_f, "v(xdut.xamp.y1p)": i1_gain * e / 2,
                                                       "v(xdut.xamp.y1n)": -i1_gain * e / 2,
                                                       "v(xdut.inp)": e / 2, "v(xdut.inn)": -e / 2})
    return tmp_path


UNCHOPPED = math.sqrt(6 ** 2 + 2 ** 2 + 3 ** 2)  # at 1 kHz, the worse of 1 Hz and 1 kHz


def test_noise_known_answer_and_worse_state_in_both_orders(tmp_path):
    code, figures, error = run_post("noise.py", noise_folder(tmp_path, chopped_low=6e-9))
    assert code == 0, error
    assert figures["en_unchopped_nv_high"] == pytest.approx(UNCHOPPED, rel=1e-6)
    assert figures["en_chopped_nv_high"] == pytest.approx(3.0, rel=1e-6)
    assert figures["en_chopped_nv_low"] == pytest.approx(6.0, rel=1e-6)
    assert figures["en_nv"] == pytest.approx(math.hypot(6.0, UNCHOPPED), rel=1e-6)
    code, figures, _ = run_post("noise.py", noise_folder(tmp_path, chopped_low=1.5e-9))
    assert figures["en_nv"] == pytest.approx(math.hypot(3.0, UNCHOPPED), rel=1e-6)


def test_noise_extracted_naming_gives_the_same_figures(tmp_path):
    code, figures, error = run_post("noise.py", noise_folder(tmp_path, chopped_low=6e-9,
                                                             netlist="sisfeed_in_extracted.spice", names=EXTRACTED))
    assert code == 0, error
    assert figures["en_chopped_nv_low"] == pytest.approx(6.0, rel=1e-6)
    assert figures["en_unchopped_nv_low"] == pytest.approx(UNCHOPPED, rel=1e-6)
    assert figures["en_nv"] == pytest.approx(math.hypot(6.0, UNCHOPPED), rel=1e-6)


def test_noise_unlabelled_nets_fail(tmp_path):
    code, _, error = run_post("noise.py", noise_folder(tmp_path, netlist="sisfeed_in_unlabelled.spice", names=EXTRACTED))
    assert code == 1 and "inside the choppers" in error


def test_noise_device_missing_from_netlist_fails(tmp_path):
    code, _, error = run_post("noise.py", noise_folder(tmp_path, names={"pair": "xm99", "cascode": "xmc1"}))
    assert code == 1 and "xm99" in error


def test_noise_missing_netlist_fails(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, _, error = run_post("noise.py", tmp_path)
    assert code == 1 and "no netlist" in error


def test_noise_missing_state_fails(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "noise_low_chop.raw").unlink()
    code, _, error = run_post("noise.py", tmp_path)
    assert code == 1 and "noise_low_chop.raw" in error
