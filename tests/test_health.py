"""Tests of post/health.py and of post/twopass.py's deck handling."""

import pytest

from post import health, twopass
from post.measure import MeasureError

AMP = "*> health amp=xdut.xamp out=outp,outn"
BIAS = "xdut.xamp.xbias"


def healthy(own=5e-6, sinks=None, supply=None, inject=165e-6):
    """An operating point that meets every bound: 5 uA everywhere, stages at VCM, supply on budget."""
    values = {f"@n.{BIAS}.xmn1.nsg13_hv_nmos[ids]": own}
    for k in range(1, 14):
        values[f"@n.{BIAS}.xmo{k}.nsg13_hv_nmos[ids]"] = (sinks or {}).get(k, own)
    values["xdut.xamp.vcm"] = 1.48
    for k in range(1, 5):
        values[f"xdut.xamp.y{k}p"] = 1.49 + 0.001
        values[f"xdut.xamp.y{k}n"] = 1.49 - 0.001
    values["outp"], values["outn"] = 1.48, 1.48
    budget = own * sum(health.BUDGET[b] for b in ("bias", "in", "int2", "int", "int", "sum", "out"))
    # each output sinks half of the common source's current (test_healthy_known_answer checks it)
    if own > 0:
        budget += 2 * own * (health.class_ab(-inject / 2 / own) - health.class_ab(0.0))
    values["vdd#branch"] = -(budget if supply is None else supply)
    values["vcm#branch"] = -inject
    return values


def figures(values, line=AMP):
    rows = health.evaluate(values, health.parse_directive(line))
    return {name: value for name, value, _, _ in rows}, health.failures(rows)


def test_healthy_known_answer():
    found, bad = figures(healthy())
    assert bad == []
    assert found["ibias_ua"] == pytest.approx(5.0)
    assert found["ib_dev_pct"] == pytest.approx(0.0)
    assert found["cm_y1_mv"] == pytest.approx(10.0)
    assert found["y1_v"] == pytest.approx(0.002)
    # each output sinks 82.5 uA, -16.5 units: 9.79 + 0.35 (13.16 - 9.79) = 10.97 units of 18.69
    assert found["iout_p_ua"] == pytest.approx(-82.5) and found["iout_n_ua"] == pytest.approx(-82.5)
    per_side = 9.79 + 0.35 * (13.16 - 9.79) - 18.69
    assert found["idd_expected_ua"] == pytest.approx(5 * (160.33 + 2 * per_side), rel=1e-6)
    assert found["idd_dev_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bias_current_worst_in_both_orders():
    for sinks, which in (({3: 5.1e-6, 7: 4.65e-6}, 7), ({3: 4.65e-6, 7: 5.1e-6}, 3)):
        found, bad = figures(healthy(sinks=sinks))
        assert found["ib_dev_pct"] == pytest.approx(-7.0) and found["ib_worst_sink"] == which
        assert len(bad) == 1 and bad[0].startswith("ib_dev_pct")
    found, bad = figures(healthy(sinks={5: 5.2e-6}))
    assert found["ib_dev_pct"] == pytest.approx(4.0) and bad == []


def test_common_mode_and_knees():
    values = healthy()
    values["xdut.xamp.y3p"], values["xdut.xamp.y3n"] = 1.48 + 0.2, 1.48 - 0.2   # past the gm-C knee
    values["outp"], values["outn"] = 1.56, 1.56                              # 80 mV above VCM
    found, bad = figures(values)
    assert found["y3_v"] == pytest.approx(0.4)
    assert found["cm_out_mv"] == pytest.approx(80.0)
    assert sorted(item.split()[0] for item in bad) == ["cm_out_mv", "y3_v"]
    values = healthy()
    values["xdut.xamp.y1p"], values["xdut.xamp.y1n"] = 1.48 - 0.2, 1.48 + 0.2   # inside I1's 0.6 V knee
    assert figures(values)[1] == []
    values["xdut.xamp.y1p"], values["xdut.xamp.y1n"] = 1.48 - 0.3, 1.48 + 0.3
    assert [item.split()[0] for item in figures(values)[1]] == ["y1_v"]


def test_supply_current_factor_and_sign():
    expected = figures(healthy())[0]["idd_expected_ua"] * 1e-6
    found, bad = figures(healthy(supply=expected * 1.12))
    assert found["idd_dev_pct"] == pytest.approx(12.0) and bad[0].startswith("idd_dev_pct")
    found, bad = figures(healthy(supply=expected * 0.92))
    assert found["idd_dev_pct"] == pytest.approx(-8.0) and bad == []
    found, bad = figures(healthy(supply=expected * 2))
    assert bad
    found, bad = figures(healthy(supply=-expected))    # a supply that takes current in
    assert bad


DRIVE = AMP + " drive=vsp,vsn"


def driven(p, n, own=5e-6):
    """An operating point whose input sources make OUTP source p and OUTN source n (A)."""
    values = healthy(own=own, inject=0.0)     # supply on the bias budget alone
    del values["vcm#branch"]
    values["vsp#branch"], values["vsn#branch"] = p, n
    return values


def test_class_ab_table_known_answers():
    assert health.class_ab(0.0) == pytest.approx(18.69)
    assert health.class_ab(25.0) == pytest.approx((33.45 + 42.36) / 2)   # between 20 and 30
    assert health.class_ab(-25.0) == pytest.approx((9.79 + 7.62) / 2)
    assert health.class_ab(-200.0) == pytest.approx(5.09)          # a sunk current leaves the floor
    assert health.class_ab(100.0) == pytest.approx(89.33 + 20)      # a sourced one adds one for one
    for x in range(-60, 90, 3):                                      # monotonic: more sourced, more supply
        assert health.class_ab(x + 1) > health.class_ab(x)


def test_differential_forced_current_known_answer_both_signs():
    # 20 mV in at 5 uA of bias: OUTP sinks 158 uA (-31.6 units), OUTN sources 158 uA (+31.6).
    found, bad = figures(driven(-158e-6, 158e-6), DRIVE)
    up = 42.36 + 0.16 * (51.71 - 42.36)      # 43.86 units at +31.6
    down = 7.62 + 0.16 * (6.12 - 7.62)       # 7.38 units at -31.6
    assert found["iout_p_ua"] == pytest.approx(-158.0) and found["iout_n_ua"] == pytest.approx(158.0)
    assert found["idd_expected_ua"] == pytest.approx(5 * (160.33 + up + down - 2 * 18.69), rel=1e-9)
    # about 13.9 units (69 uA) over the budget, as at the overload bench's 20 mV operating point
    assert 60 < found["idd_expected_ua"] - 5 * 160.33 < 80
    assert found["idd_dev_pct"] == pytest.approx(100 * (160.33 / (160.33 + up + down - 2 * 18.69) - 1))
    # the other sign, and the two sides swapped with unequal currents: the same expectation
    assert figures(driven(158e-6, -158e-6), DRIVE)[0]["idd_expected_ua"] == pytest.approx(found["idd_expected_ua"])
    a = figures(driven(-240e-6, 77e-6), DRIVE)[0]["idd_expected_ua"]
    b = figures(driven(77e-6, -240e-6), DRIVE)[0]["idd_expected_ua"]
    assert a == pytest.approx(b) and a != pytest.approx(found["idd_expected_ua"])
    # the units follow the bias current: twice the bias and twice the currents, twice the expectation
    assert figures(driven(-316e-6, 316e-6, own=10e-6), DRIVE)[0]["idd_expected_ua"] == pytest.approx(2 * found["idd_expected_ua"])


def test_differential_forced_current_decides_the_bound():
    values = driven(-158e-6, 158e-6)
    expected = figures(values, DRIVE)[0]["idd_expected_ua"] * 1e-6
    values["vdd#branch"] = -expected * 1.08
    found, bad = figures(values, DRIVE)
    assert found["idd_dev_pct"] == pytest.approx(8.0) and bad == []
    # the same supply without the forced current counted (no drive): over the bound
    values["vcm#branch"] = 0.0
    found, bad = figures(values)
    assert found["idd_dev_pct"] > 10 and bad[0].startswith("idd_dev_pct")


def test_forced_current_missing_or_garbled_fails():
    values = driven(-158e-6, 158e-6)
    del values["vsn#branch"]
    with pytest.raises(MeasureError, match="no vsn#branch"):
        figures(values, DRIVE)
    values = driven(-158e-6, float("nan"))
    with pytest.raises(MeasureError, match="nan"):
        figures(values, DRIVE)
    with pytest.raises(MeasureError, match="no vcm#branch"):       # the default common source
        figures(driven(0.0, 0.0))
    for line in (AMP + " drive=vsp", AMP + " drive=vsp,", AMP + " drive=vsp,vsn,vx", AMP + " drive=vsp,vsn inject=vcm"):
        with pytest.raises(MeasureError):
            health.parse_directive(line)
    assert health.parse_directive(DRIVE)["inject"] is None


def test_bias_cell_that_never_started_fails():
    with pytest.raises(MeasureError, match="not started"):
        figures(healthy(own=0.0))


def test_missing_or_garbled_values_fail(tmp_path):
    values = healthy()
    del values["xdut.xamp.y2n"]
    with pytest.raises(MeasureError, match="no xdut.xamp.y2n"):
        figures(values)
    values = healthy()
    values["outp"] = float("nan")
    with pytest.raises(MeasureError, match="nan"):
        figures(values)
    with pytest.raises(MeasureError, match="no such file"):
        health.read_print(tmp_path / "absent.txt")
    path = tmp_path / "op.txt"
    path.write_text("outp = 1.48\noutn 1.48\n")
    with pytest.raises(MeasureError, match="not 'name = value'"):
        health.read_print(path)
    path.write_text("outp = 1.4x8\n")
    with pytest.raises(MeasureError, match="not a number"):
        health.read_print(path)
    path.write_text("\n")
    with pytest.raises(MeasureError, match="no values"):
        health.read_print(path)
    path.write_text("OUTP = 1.48\n@n.x.xm1.nsg13_hv_nmos[ids] = 5.0e-06\n")
    assert health.read_print(path) == {"outp": 1.48, "@n.x.xm1.nsg13_hv_nmos[ids]": 5e-6}


def test_directive_terms_and_errors():
    spec = health.parse_directive("*> health bias=xb vcm=vcm y=y1p:y1n:in,l1p:l1n:gmc out=outp,outn blocks=bias,in,int2,sum,out inject=none")
    assert spec["stages"] == [("y1", "y1p", "y1n", "in"), ("y2", "l1p", "l1n", "gmc"), ("out", "outp", "outn", "out")]
    assert spec["inject"] is None and spec["supply"] == "vdd"
    for line in ("*> health bias=xb", "*> health amp=x out=a", "*> health amp=x out=a,b blocks=bias,adc",
                 "*> health amp=x out=a,b y=a:b:clamp", "*> health amp=x out=a,b colour=red", "*> health amp", "* health amp=x"):
        with pytest.raises(MeasureError):
            health.parse_directive(line)


def test_every_sign_off_deck_declares_its_states_and_health():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    for deck in sorted((root / "benches").glob("*.sp")):
        if deck.name == "ripple.sp":
            continue
        states, probe, zero = twopass.directives(twopass.deck_lines(deck))
        assert zero == (deck.name == "startup.sp"), deck.name
        lines = twopass.deck_lines(deck)
        for state in states:
            held = twopass.clocked(lines, state, keep_pulse=False)
            clock = [line for line in held if line.lower().startswith("vclk")]
            assert clock == [f"Vclk clks 0 {'{vdd}' if state == 'high' else 0}"], deck.name


def test_clock_held_and_pulse_checked():
    lines = ["Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} 1u 2u)", "Rclk clks clk 1k"]
    assert twopass.clocked(lines, "low", keep_pulse=True) == lines
    assert twopass.clocked(lines, "low", keep_pulse=False)[0] == "Vclk clks 0 0"
    with pytest.raises(MeasureError, match="not in the state"):
        twopass.clocked(lines, "high", keep_pulse=True)
    with pytest.raises(MeasureError, match="0 Vclk"):
        twopass.clocked(["Rclk clks clk 1k"], "low", keep_pulse=False)
    frozen = ["Vclk clks 0 {vdd}", ".control", "wrdata a_{$clkstate}.txt v(a)", ".endc"]
    final = twopass.final_lines(frozen, "low", "/tmp/nodeset_low.inc")
    assert final == [".include /tmp/nodeset_low.inc", "Vclk clks 0 0", ".control", "set clkstate = low",
                     "wrdata a_{$clkstate}.txt v(a)", ".endc"]


def test_directives_missing_or_garbled_fail():
    with pytest.raises(MeasureError, match="no '\\*> clk"):
        twopass.directives([AMP])
    with pytest.raises(MeasureError, match="no '\\*> health"):
        twopass.directives(["*> clk low"])
    with pytest.raises(MeasureError, match="not high and/or low"):
        twopass.directives(["*> clk middle", AMP])
    with pytest.raises(MeasureError, match="not high and/or low"):
        twopass.directives(["*> clk low low", AMP])
    with pytest.raises(MeasureError, match="unknown directive"):
        twopass.directives(["*> clock low", AMP])
    with pytest.raises(MeasureError, match="unknown directive"):
        twopass.directives(["*> clk low", AMP, "*> start 0"])
    assert twopass.directives(["*> clk low", AMP, "*> start zero"])[2] is True
    body = ["*> start zero", "Vclk clks 0 pulse(0 {vdd} 0 1n 1n 1u 2u)", ".tran 1u 1m uic"]
    assert twopass.final_lines(body, "low", None) == body


def test_header_parameters_win():
    names = twopass.header_params("* tt\n.option seed=1 method=trap\n.param vdd=3.3\n.param tramp=1e-3 other = 2\n")
    assert names == {"vdd", "tramp", "other"}
    lines = [".param fchop=512k rs=0.1 tramp=1u", ".param vdd=3", ".param x={vdd/2} y='a*b'", "R1 a b 1k"]
    assert twopass.without_params(lines, names) == [".param fchop=512k rs=0.1", ".param x={vdd/2} y='a*b'", "R1 a b 1k"]


def test_static_sources_hold_the_operating_point_values():
    lines = ["Vsp sp cms sin(0 {vamp} {fsig})", "Vsn sn cms pwl(0 -10m 1u {-held} {tstep} {-held})",
             "Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})", "Vdd vdd 0 dc {vdd} ac 1", "Vx a b sin(0.1 1 1k) ac 1 180",
             "Vclk clks 0 pulse(0 {vdd} 0 1n 1n 1u 2u)", "Rsp cms vip {rs}", "* Vc a b sin(1 2 3)"]
    assert twopass.static_sources(lines) == [
        "Vsp sp cms dc 0", "Vsn sn cms dc -10m", "Vdd vdd 0 dc {vdd}", "Vdd vdd 0 dc {vdd} ac 1", "Vx a b dc 0.1 ac 1 180",
        "Vclk clks 0 dc 0", "Rsp cms vip {rs}", "* Vc a b sin(1 2 3)"]
    with pytest.raises(MeasureError, match="empty"):
        twopass.static_sources(["Vs a b sin()"])


def test_nominal_header_drops_only_the_mismatch_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.lib /kit/cornerMOShv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n")
    start = ["* offset", f'.include "{header}"', '.include "/x/cells.spice"']
    nominal = twopass.nominal_start(tmp_path, start, str(header))
    assert nominal[1] == f'.include "{tmp_path / "nominal_header.spice"}"' and nominal[2] == start[2]
    assert (tmp_path / "nominal_header.spice").read_text() == (
        "* tt sample 1\n.lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n")
    header.write_text("* tt\n.lib /kit/cornerMOShv.lib mos_tt\n")
    assert twopass.nominal_start(tmp_path, start, str(header)) is None


def test_record_base_keeps_options_and_params_only():
    lines = ["* deck", ".param held=10m", ".options trtol=1 method=gear", "R1 a b 1k", ".save v(a)", ".tran 1u 2u",
             ".meas tran x avg v(a)", ".control", "tran 1u 2u", "wrdata x.txt v(a)", ".endc", ".ic v(a)=1", "*> record r 2u step=1n"]
    assert twopass.record_base(lines) == ["* deck", ".param held=10m", ".options trtol=1 method=gear", "R1 a b 1k",
                                          "*> record r 2u step=1n"]


def test_nodeset_nodes_known_answer_and_empty_fails(tmp_path):
    path = tmp_path / "nodeset_low.inc"
    path.write_text("* the low operating point\n.nodeset v(outp)=1.5\n.nodeset v(xdut.xamp.y1p)=1.48\n")
    assert twopass.nodeset_nodes(path) == ["outp", "xdut.xamp.y1p"]
    path.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="names no node"):
        twopass.nodeset_nodes(path)


def test_shared_seed_key_drops_only_the_mismatch_draw(tmp_path):
    corner = ".lib /k/cornerMOSlv.lib mos_tt{}\n.lib /k/cornerRES.lib res_typ{}\n.option {}method=trap\n.temp 27\n.param vdd=3.3\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt a x\nR1 x 0 1k\n.ends\n")
    keys = {}
    for name, text in [("nominal", "* tt\n" + corner.format("", "", "")),
                       ("sample1", "* tt sample 1\n" + corner.format("_mismatch", "_mismatch", "seed=1 ")),
                       ("sample7", "* tt sample 7\n" + corner.format("_mismatch", "_mismatch", "seed=7 ")),
                       ("duty", "* tt duty 0.4992 sample 2\n" + corner.format("_mismatch", "_mismatch", "seed=2 ") + ".param duty=0.4992\n"),
                       ("hot", "* tt\n" + corner.format("", "", "").replace(".temp 27", ".temp 85")),
                       ("low", "* tt\n" + corner.format("", "", "").replace("vdd=3.3", "vdd=3.0"))]:
        header = tmp_path / f"{name}.spice"
        header.write_text(text)
        keys[name] = twopass.shared_key(str(header), str(netlist))
    assert keys["nominal"] == keys["sample1"] == keys["sample7"] == keys["duty"]
    assert len({keys["hot"], keys["low"], keys["nominal"]}) == 3
    renamed = tmp_path / "renamed.spice"
    renamed.write_text("* The cells of bench noise\n.subckt a x\nR1 x 0 1k\n.ends\n")
    assert twopass.shared_key(str(tmp_path / "nominal.spice"), str(renamed)) == keys["nominal"]
    assert twopass.shared_key(str(tmp_path / "nominal.spice"), str(netlist), ["Rs a b 1"]) != keys["nominal"]
    other = tmp_path / "other.spice"
    other.write_text(".subckt a x\nR1 x 0 2k\n.ends\n")
    assert twopass.shared_key(str(tmp_path / "nominal.spice"), str(other)) != keys["nominal"]
    with pytest.raises(FileNotFoundError):
        twopass.shared_key(str(tmp_path / "none.spice"), str(netlist))


def fake_ngspice(monkeypatch, failing):
    """Stands in for twopass.simulate: runs named with a prefix in `failing` stop."""
    runs = {}

    def simulate(place, name, lines, allow_fallback=False):
        runs[name] = lines
        if name.startswith(failing):
            raise twopass.SimulationError(f"ngspice failed in {name}.sp: timestep too small")
        state = name.rsplit("_", 1)[1]
        key = name.split("_", 1)[1]
        if name.startswith(("settle_", "nominal_")) and not name.startswith("nominal_high_") and "newton" not in name:
            (place / f"settled_{state}.wr").write_text("time a time b\n0 1.0 0 2.0\n1e-4 1.5 1e-4 2.5\n")
        elif name.startswith("ramp"):
            (place / f"settled_{key}.txt").write_text("a = 1.45\nb = 2.45\n")
        else:
            (place / f"op_{key}.txt").write_text("a = 1.5\nb = 2.5\n")
        return "ngspice ran"

    monkeypatch.setattr(twopass, "simulate", simulate)
    return runs


CHOPPED = ["*> clk high low", AMP, "Vclk clks 0 pulse(0 {vdd} 0 1n 1n 1u 2u)", "R1 a b 1k"]


def test_a_state_whose_runs_stop_is_settled_from_the_other_state(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ("ramp1_high", "ramp2_high", "ramp3_high"))
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, "/nonexistent", {})
    assert {state: route for state, (_, route) in points.items()} == {"high": "settle", "low": "ramp"}
    assert points["high"][0] == {"a": 1.5, "b": 2.5}
    # no plain Newton (PLAIN_NEWTON), no other state without a point
    assert not any(name.startswith(("newton_", "other_")) for name in runs)
    assert list(runs).index("ramp1_low") > list(runs).index("ramp3_high")
    # the settling run starts in the low state and switches CLK to high; Newton then holds it high
    assert any(line.startswith("Vclk clks 0 pwl(0.000u {vdd*0.00} 1.000u {vdd*0.00} 1.005u {vdd*0.10}")
               for line in runs["settle_high"])
    assert "Vclk clks 0 {vdd}" in runs["seeded_high"]
    assert ".nodeset v(a)=1.5" in (tmp_path / "nodeset_high.inc").read_text()


def test_the_second_state_starts_from_the_first_in_either_order(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ())
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, "/nonexistent", {})
    assert {state: route for state, (_, route) in points.items()} == {"high": "ramp", "low": "other"}
    # each state's nodeset is the seed that converged
    assert ".nodeset v(a)=1.45" in (tmp_path / "nodeset_high.inc").read_text()
    assert (tmp_path / "nodeset_low.inc").read_text() == (tmp_path / "mirrored1_low.inc").read_text()
    assert f".include {tmp_path / 'mirrored1_low.inc'}" in runs["other1_low"]
    assert ".nodeset v(a)=1.5" in (tmp_path / "mirrored1_low.inc").read_text()
    assert "Vclk clks 0 0" in runs["other1_low"] and "ramp1_low" not in runs
    # the other order: low already found (a shared seed), high from it
    place = tmp_path / "reverse"
    place.mkdir()
    runs.clear()
    points = twopass.own_points(place, ["* start"], CHOPPED, probe, states, "/nonexistent", {"low": ({"a": 1.2, "b": 2.5}, "shared")})
    assert {state: route for state, (_, route) in points.items()} == {"high": "other", "low": "shared"}
    assert f".include {place / 'mirrored1_high.inc'}" in runs["other1_high"] and "Vclk clks 0 {vdd}" in runs["other1_high"]
    assert ".nodeset v(a)=1.2\n" in (place / "mirrored1_high.inc").read_text()


def test_the_other_state_mirrors_the_clock_logic_alone():
    values = {"vdd": 3.3, "clks": 3.3, "clk": 3.3, "xi1.ck1": 3.3 - 3e-10, "xi1.ck0b": 9e-10, "y1p": 1.49,
              "px1": 3.3 - 8.7e-8, "f1": 1.3e-7, "xr1.dt": 0.0, "vdd#branch": -7e-4, "@n.xm1[ids]": 1e-10}
    lines = twopass.mirrored(values, 1e-8, {"vdd", "clks"})
    got = {line.split("=")[0][len(".nodeset v("):-1]: float(line.split("=")[1]) for line in lines}
    assert got == pytest.approx({"vdd": 3.3, "clks": 3.3, "clk": 0.0, "xi1.ck1": 3e-10, "xi1.ck0b": 3.3 - 9e-10,
                                 "y1p": 1.49, "px1": 3.3 - 8.7e-8, "f1": 1.3e-7, "xr1.dt": 0.0}, abs=1e-15)
    # a tighter bound leaves 9e-10 V alone; the supply is the highest node in either order
    tight = twopass.mirrored(dict(reversed(list(values.items()))), 5e-10, {"vdd", "clks"})[::-1]
    assert [line for line in tight if line not in lines] == [".nodeset v(xi1.ck0b)=9e-10"]
    with pytest.raises(MeasureError):
        twopass.mirrored({"a": float("nan"), "vdd": 3.3}, 1e-8)
    assert twopass.source_nodes(["Vdd vdd 0 dc {vdd} ac 1", "Vclk clks 0 {vdd}", "* V1 x y 1", "R1 a b 1k",
                                 "Iin 0 IN1 1u"]) == {"vdd", "0", "clks", "in1"}


def test_where_newton_from_the_other_state_fails_the_ramps_follow(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ("other", "ramp1_low"))
    monkeypatch.setattr(twopass, "MIRROR_V", (1e-8, 5e-10, 1e-12))
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, "/nonexistent", {})
    assert {state: route for state, (_, route) in points.items()} == {"high": "ramp", "low": "ramp"}
    # every bound mirrors the same nodes of the fake's point (its supply alone): one seed, tried once
    assert list(runs)[-4:] == ["other1_low", "ramp1_low", "ramp2_low", "seeded_low"]


def test_plain_newton_where_asked_first_then_the_ramps(tmp_path, monkeypatch):
    monkeypatch.setattr(twopass, "PLAIN_NEWTON", True)
    runs = fake_ngspice(monkeypatch, ("newton_high",))
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, ["high"], "/nonexistent", {})
    assert points["high"][1] == "ramp" and list(runs) == ["newton_high", "ramp1_high", "seeded_high"]
    assert twopass.NEWTON_ALONE in runs["newton_high"]
    runs = fake_ngspice(monkeypatch, ())
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, ["high"], "/nonexistent", {})
    assert points["high"][1] == "newton" and list(runs) == ["newton_high"]


def test_the_settling_edge_known_answer():
    rising, falling = twopass.edge("high", "low"), twopass.edge("low", "high")
    assert rising.startswith("pwl(0.000u {vdd*0.00} 1.000u {vdd*0.00} 1.005u {vdd*0.10} ")
    assert "1.025u {vdd*0.50}" in rising and rising.endswith("1.050u {vdd*1.00})")
    assert falling.startswith("pwl(0.000u {vdd*1.00} 1.000u {vdd*1.00} 1.005u {vdd*0.90} ")
    assert falling.endswith("1.045u {vdd*0.10} 1.050u {vdd*0.00})")
    assert len(rising.split()) == 2 * (twopass.EDGE_SEGMENTS + 2)
    assert twopass.edge("low", "low").endswith("1.045u {vdd*0.00} 1.050u {vdd*0.00})")
    assert twopass.edge("high", "high").endswith("1.045u {vdd*1.00} 1.050u {vdd*1.00})")
    with pytest.raises(ValueError):
        twopass.edge("high", "mid")


def test_newton_from_the_settling_run_goes_back_a_point_where_it_fails(tmp_path, monkeypatch):
    runs = fake_ngspice(monkeypatch, ("newton_high", "ramp1_high", "ramp2_high", "ramp3_high"))
    original, tries = twopass.simulate, []

    def simulate(place, name, lines, allow_fallback=False):
        if name == "settle_high":
            runs[name] = lines
            (place / "settled_high.wr").write_text("time a time b\n0 1.0 0 2.0\n1e-5 1.2 1e-5 2.2\n2e-5 1.5 2e-5 2.5\n")
            return "ngspice ran"
        if name == "seeded_high":
            tries.append((place / "nodeset_high.inc").read_text())
            if len(tries) == 1:
                raise twopass.SimulationError("seeded_high.sp: the operating point came from the transient fallback")
        return original(place, name, lines, allow_fallback)

    monkeypatch.setattr(twopass, "simulate", simulate)
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, "/nonexistent", {})
    assert points["high"][1] == "settle"
    assert ".nodeset v(a)=1.5" in tries[0] and ".nodeset v(a)=1.2" in tries[1]


def test_newton_that_fails_from_every_settled_point_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, ("newton_high", "ramp1_high", "ramp2_high", "ramp3_high"))
    original = twopass.simulate

    def simulate(place, name, lines, allow_fallback=False):
        if name == "settle_high":
            (place / "settled_high.wr").write_text("time a\n0 1.0\n1e-5 1.2\n2e-5 1.5\n3e-5 1.6\n")
            return "ngspice ran"
        if name == "seeded_high":
            raise twopass.SimulationError("seeded_high.sp: the operating point came from the transient fallback")
        return original(place, name, lines, allow_fallback)

    monkeypatch.setattr(twopass, "simulate", simulate)
    states, probe, _ = twopass.directives(CHOPPED)
    with pytest.raises(twopass.SimulationError, match="transient fallback"):
        twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, "/nonexistent", {})


def test_a_sample_whose_every_run_stops_is_settled_from_its_nominal_point(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt_mismatch\n")
    runs = fake_ngspice(monkeypatch, ("ramp",))
    runs_ok = {}
    start = [f".include {header}"]
    # the nominal header's own ramp converges: only runs of the mismatch sample stop
    original = twopass.simulate

    def simulate(place, name, lines, allow_fallback=False):
        if name.startswith("ramp1_nominal_"):
            runs_ok[name] = lines
            (place / f"settled_{name.split('_', 1)[1]}.txt").write_text("a = 1.3\nb = 2.3\n")
            return "ngspice ran"
        if name.startswith("seeded_nominal_"):
            (place / f"op_{name.split('_', 1)[1]}.txt").write_text("a = 1.4\nb = 2.4\n")
            return "ngspice ran"
        return original(place, name, lines, allow_fallback)

    monkeypatch.setattr(twopass, "simulate", simulate)
    states, probe, _ = twopass.directives(CHOPPED)
    points = twopass.own_points(tmp_path, start, CHOPPED, probe, ["high"], str(header), {})
    assert points["high"][1] == "nominal"
    assert str(tmp_path / "nominal_header.spice") in runs_ok["ramp1_nominal_high"][0]
    assert any(line.startswith(".ic v(a)=1.3") for line in runs["nominal_high"])


def test_samples_start_from_the_shared_mismatch_free_point(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1\n")
    seeds = tmp_path / "opseed"
    runs = fake_ngspice(monkeypatch, ())
    states, probe, _ = twopass.directives(CHOPPED)
    first, second = tmp_path / "sample1", tmp_path / "sample2"
    first.mkdir(), second.mkdir()
    points = twopass.operating_points(first, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    # the first run finds and shares the mismatch-free points, then converges its sample from them
    assert list(runs) == ["ramp1_nominal_high", "seeded_nominal_high", "other1_nominal_low", "shared_high", "shared_low"]
    assert str(first / "nominal_header.spice") in runs["ramp1_nominal_high"][0]
    assert {state: route for state, (_, route) in points.items()} == {"high": "shared", "low": "shared"}
    # shared: the converged mismatch-free point, and the seed that it converged from
    assert ".nodeset v(a)=1.5" in (seeds / "k_high.inc").read_text()
    assert (seeds / "k_high_seed.inc").read_text() == (first / "nodeset_nominal_high.inc").read_text()
    assert ".nodeset v(a)=1.45" in (seeds / "k_high_seed.inc").read_text()
    assert f".include {seeds / 'k_low.inc'}" in runs["shared_low"] and str(header) in runs["shared_low"][0]
    assert (first / "nodeset_low.inc").read_text() == (seeds / "k_low.inc").read_text()
    runs.clear()
    points = twopass.operating_points(second, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert list(runs) == ["shared_high", "shared_low"]
    assert (second / "nodeset_nominal_low.inc").read_text() == (seeds / "k_low.inc").read_text()


def test_a_sample_where_newton_from_the_shared_point_fails_takes_its_own_routes(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt_mismatch\n")
    seeds = tmp_path / "opseed"
    states, probe, _ = twopass.directives(CHOPPED)
    for failing, routes in ((("shared_low", "shared2_low"), {"high": "shared", "low": "other"}),
                            (("shared_high", "shared2_high"), {"high": "other", "low": "shared"}),
                            (("shared", "other"), {"high": "ramp", "low": "ramp"})):
        runs = fake_ngspice(monkeypatch, failing)
        place = tmp_path / "_".join(failing)
        place.mkdir()
        points = twopass.operating_points(place, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
        assert {state: route for state, (_, route) in points.items()} == routes
        assert not any("nominal" in name for name in runs) or failing == ("shared_low", "shared2_low")
    # Newton from the converged point fails, from its seed it converges: the seed is the nodeset
    runs = fake_ngspice(monkeypatch, ("shared_low",))
    place = tmp_path / "second_seed"
    place.mkdir()
    points = twopass.operating_points(place, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert {state: route for state, (_, route) in points.items()} == {"high": "shared", "low": "shared"}
    assert list(runs) == ["shared_high", "shared_low", "shared2_low"]
    assert (place / "nodeset_low.inc").read_text() == (seeds / "k_low_seed.inc").read_text()
    assert (place / "nodeset_high.inc").read_text() == (seeds / "k_high.inc").read_text()


def test_where_the_mismatch_free_point_fails_later_runs_do_not_retry_it(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt_mismatch\n")
    seeds = tmp_path / "opseed"
    states, probe, _ = twopass.directives(CHOPPED)
    runs = fake_ngspice(monkeypatch, ("ramp1_nominal", "ramp2_nominal", "ramp3_nominal", "other1_nominal"))
    first, second = tmp_path / "sample1", tmp_path / "sample2"
    first.mkdir(), second.mkdir()
    points = twopass.operating_points(first, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert {state: route for state, (_, route) in points.items()} == {"high": "ramp", "low": "other"}
    assert "every settling run stopped" in (seeds / "k.failed").read_text()
    assert not (seeds / "k_high.inc").exists()
    runs.clear()
    points = twopass.operating_points(second, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert list(runs) == ["ramp1_high", "seeded_high", "other1_low"]


def test_a_run_without_mismatch_shares_its_own_point(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt\n")
    seeds = tmp_path / "opseed"
    states, probe, _ = twopass.directives(CHOPPED)
    runs = fake_ngspice(monkeypatch, ())
    first, second = tmp_path / "duty1", tmp_path / "duty2"
    first.mkdir(), second.mkdir()
    points = twopass.operating_points(first, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert list(runs) == ["ramp1_high", "seeded_high", "other1_low"]
    assert {state: route for state, (_, route) in points.items()} == {"high": "ramp", "low": "other"}
    assert (seeds / "k_low_seed.inc").read_text() == (first / "nodeset_low.inc").read_text()
    runs.clear()
    points = twopass.operating_points(second, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k")
    assert list(runs) == ["shared_high", "shared_low"]
    # a run without mismatch whose every route stops fails, and says so to the runs after it
    runs = fake_ngspice(monkeypatch, ("ramp", "other"))
    with pytest.raises(twopass.SimulationError, match="every settling run stopped"):
        twopass.operating_points(first, [f".include {header}"], CHOPPED, probe, states, str(header), seeds, "k2")
    assert (seeds / "k2.failed").is_file()


def test_a_circuit_whose_every_route_stops_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, ("newton", "ramp"))
    header = tmp_path / "header.spice"
    header.write_text(".lib /pdk/cornerMOSlv.lib mos_tt\n")  # no mismatch: no nominal point to start from
    states, probe, _ = twopass.directives(CHOPPED)
    with pytest.raises(twopass.SimulationError, match="every settling run stopped"):
        twopass.own_points(tmp_path, ["* start"], CHOPPED, probe, states, str(header), {})
