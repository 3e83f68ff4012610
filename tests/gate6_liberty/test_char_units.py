"""The characteriser's parts on planted data: the event walk, threshold crossings and
edges, the settle check, input charge, largest-of on unequal inputs in both orders,
the Liberty writer and reader, the Verilog view and the datasheet's readers."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from drevslice.char import deck as D
from drevslice.char import liberty
from drevslice.char import measure as M
from drevslice.rules import ROOT
from drevslice.views import datasheet as DS


# ------------------------------------------------------------------ stimulus
def test_event_walk_covers_every_single_input_change_once():
    ev = D.events()
    seen = {(e.pair, e.rise, e.other) for e in ev}
    assert len(ev) == 8 and len(seen) == 8
    assert D.CODES[0] == D.CODES[-1]
    with pytest.raises(D.DeckError):
        D.events([(0, 0), (1, 1)])


def test_logic_from_the_rule_table():
    assert [M.logic(c)["Q"] for c in [(0, 0), (0, 1), (1, 0), (1, 1)]] == [0, 1, 1, 0]
    assert [M.logic(c)["Q_N"] for c in [(0, 0), (0, 1), (1, 0), (1, 1)]] == [1, 0, 0, 1]
    with pytest.raises(M.MeasureError):
        M.logic((0, 1), {"Q": "__import__('os')"})


def test_arcs_of_an_event():
    e = D.Event(0, "B", True, 1, (1, 0), (1, 1))       # B rises with A = 1: Q falls, Q_N rises
    arcs = {(a["output"], a["pin"]): a for a in M.arcs_of_event(e)}
    assert arcs[("Q", "B")]["sense"] == "negative_unate" and not arcs[("Q", "B")]["out_rise"]
    assert arcs[("Q", "B_N")]["sense"] == "positive_unate" and not arcs[("Q", "B_N")]["pin_rise"]
    assert arcs[("Q_N", "B")]["sense"] == "positive_unate"
    assert all(a["when"] == ("A", 1) for a in arcs.values())


def test_pwl_ramps():
    s = D.pwl([0.0, 1.8, 1.8, 0.0], 1e-9, 4e-9, 1e-10)
    pts = [float(x) for x in s[4:-1].split()]
    t, v = pts[0::2], pts[1::2]
    assert t == sorted(t) and v[0] == 0.0 and v[-1] == 0.0
    assert np.isclose(t[2] - t[1], 1e-10) and np.isclose(t[1], 1e-9)


def test_subckt_ports(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text("* x\n.subckt cellx A B\n+ Q VPWR\nX1 a b c\n.ends\n")
    assert D.subckt_ports(p, "cellx") == ["A", "B", "Q", "VPWR"]
    with pytest.raises(D.DeckError):
        D.subckt_ports(p, "celly")


# ------------------------------------------------------------------ crossings and edges
def ramp_wave(t0, tr, vdd, rising, n=2001, span=4e-9):
    t = np.linspace(0, span, n)
    frac = np.clip((t - t0) / tr, 0, 1)
    return t, vdd * (frac if rising else 1 - frac)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_of_an_ideal_ramp(rising):
    t, v = ramp_wave(1e-9, 1e-9, 1.8, rising)
    t50, tr = M.edge(t, v, 1.8, rising, 0, 4e-9, 0.2, 0.5, 0.8, "x")
    assert t50 == pytest.approx(1.5e-9, rel=1e-6)
    assert tr == pytest.approx(0.6e-9, rel=1e-6)


def test_edge_errors():
    t, v = ramp_wave(1e-9, 1e-9, 1.8, True)
    with pytest.raises(M.MeasureError):                  # wrong direction: no falling crossing
        M.edge(t, v, 1.8, False, 0, 4e-9, 0.2, 0.5, 0.8, "x")
    with pytest.raises(M.MeasureError):                  # stops at 70 %: no 80 % crossing
        M.edge(t, np.minimum(v, 0.7 * 1.8), 1.8, True, 0, 4e-9, 0.2, 0.5, 0.8, "x")
    glitch = v.copy()
    glitch[(t > 3e-9) & (t < 3.2e-9)] = 0.0             # crosses 50 % three times
    with pytest.raises(M.MeasureError):
        M.edge(t, glitch, 1.8, True, 0, 4e-9, 0.2, 0.5, 0.8, "x")


@pytest.mark.parametrize("vals", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_is_the_largest(vals):
    assert M.worst(vals) == 2.0
    assert M.mean(vals) == 1.5
    with pytest.raises(M.MeasureError):
        M.worst([])


def test_charge_sign():
    t = np.linspace(0, 1e-9, 101)
    i = -np.ones_like(t) * 1e-6                          # 1 uA flowing out of the + node into the cell
    assert M.charge(t, i, 0, 1e-9) == pytest.approx(1e-15)


def _plan(**kw):
    return D.Plan(vdd=1.8, temp=25, models=Path("m"), section="tt", netlist=Path("n"), cell="c",
                  slews=[2e-11], loads=[1e-15], cap_slew=2e-11, **kw)


def test_settled_check_on_planted_outputs():
    plan = _plan()
    t = np.linspace(0, plan.tstop, 4001)
    codes = D.CODES
    data = {"time": t}
    q = np.zeros_like(t)
    qn = np.zeros_like(t)
    for k, code in enumerate(codes):
        m = t >= plan.t0 + (k - 1) * plan.period + 1e-10 if k else t >= 0
        q[m] = M.logic(code)["Q"] * 1.8
        qn[m] = M.logic(code)["Q_N"] * 1.8
    data["v(q)"], data["v(qn)"] = q, qn
    vmap = {"points": {(0, 0): {"Q": "v(q)", "Q_N": "v(qn)"}}}
    assert M.settled(data, plan, vmap) == pytest.approx(0.0)
    k = int(np.searchsorted(t, plan.t0 + 2 * plan.period, side="right")) - 1
    data["v(q)"] = q.copy()
    data["v(q)"][k] += 0.02 * 1.8 * (1 if q[k] == 0 else -1)       # 2 % of VDD off before a change
    with pytest.raises(M.MeasureError):
        M.settled(data, plan, vmap)


@pytest.mark.parametrize("big", [0, 1])
def test_capacitance_needs_right_signs(big):
    plan = _plan()
    t = np.linspace(0, plan.tstop, 8001)
    i = np.zeros_like(t)
    data = {"time": t}
    vmap = {"cap": {}}
    for pin in ("A", "A_N", "B", "B_N"):
        cur = np.zeros_like(t)
        for ev in D.events():
            if pin not in (ev.pair, ev.pair + "_N"):
                continue
            rise = ev.rise != pin.endswith("_N")
            w0 = plan.t0 + ev.index * plan.period
            m = (t >= w0) & (t < w0 + 1e-10)
            cur[m] = (-1 if rise else 1) * 1.8e-15 / 1e-10 * (2.0 if ev.other == big else 1.0)
        data[f"i({pin.lower()})"] = cur
        vmap["cap"][pin] = {"i": f"i({pin})", "v": "x"}
    c = M.capacitance(data, plan, vmap)
    for pin in c:
        # the larger of the two conditions (1 fF and 2 fF), whichever order they came in
        assert c[pin]["rise_capacitance"] == pytest.approx(0.002, rel=0.05)
        assert c[pin]["capacitance"] == pytest.approx(0.002, rel=0.05)
    data["i(b)"] = -data["i(b)"]
    with pytest.raises(M.MeasureError):
        M.capacitance(data, plan, vmap)
    del i


def test_leakage_is_the_power_of_all_sources():
    vmap = {"leak": {(0, 0): {"B": (1.8, "i(b)"), "VPWR": (1.8, "i(p)"), "A": (0.0, "i(a)")}}}
    data = {"i(b)": np.array([-1e-11]), "i(p)": np.array([2e-12]), "i(a)": np.array([5e-9])}
    assert M.leakage(data, vmap)[(0, 0)] == pytest.approx((1.8e-11 - 3.6e-12) * 1e9)
    data["i(b)"] = np.array([1.0, 2.0])
    with pytest.raises(M.MeasureError):
        M.leakage(data, vmap)


# ------------------------------------------------------------------ Liberty round trip
def test_liberty_round_trip(tmp_path):
    tab = [[0.1, 0.2], [0.3, 0.4]]
    lib = {"name": "x", "corner_name": "c", "header": ["h"], "attrs": [("date", "d"), ("comment", "c")],
           "corner": {"temp": 25.0, "vdd": 1.8},
           "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80},
           "limits": {"max_transition": 1.5, "max_capacitance": 0.05}, "template": "t",
           "index_1": [0.02, 0.06], "index_2": [0.001, 0.002],
           "cells": [{"name": "c1", "area": 1.0, "cell_leakage_power": 0.5, "leakage": [("!A", 0.5)],
                      "pg_pins": [("VPWR", "primary_power", [])],
                      "pins": [{"name": "A", "direction": "input", "capacitance": 0.001},
                               {"name": "Q", "direction": "output", "function": "A",
                                "timing": [{"related_pin": "A", "timing_sense": "positive_unate",
                                            "when": "!B", "sdf_cond": "B == 1'b0",
                                            "cell_rise": tab, "cell_fall": tab,
                                            "rise_transition": tab, "fall_transition": tab}]}]}]}
    p = tmp_path / "x.lib"
    liberty.write(p, lib)
    g = liberty.read(p)
    tg = g.one("cell", "c1").one("pin", "Q").one("timing")
    assert liberty.table(tg.one("cell_rise"))["values"] == tab
    assert tg.attr("when") == "!B"
    assert g.attr("date") == "d"


# ------------------------------------------------------------------ datasheet readers
def test_lef_size_and_cdl_count():
    lef = "MACRO a\n  SIZE 1.0 BY 2.0 ;\nEND a\nMACRO b\n  SIZE 3.0 BY 2.0 ;\nEND b\n"
    assert DS.lef_size(lef, "b") == (3.0, 2.0)
    with pytest.raises(DS.DatasheetError):
        DS.lef_size(lef, "c")
    cdl = ".SUBCKT x A B\nM1 a b c d n w=1\n+ l=1\nM2 a b c d n\n.ENDS\n"
    assert DS.cdl_devices(cdl, "x") == 2
    with pytest.raises(DS.DatasheetError):
        DS.cdl_devices(cdl, "y")


def test_func_report_reader():
    good = ("# run: python -m drevslice.signoff.func feyn_1; d\n# tools: t\n"
            "  tt: PASS  worst high 0.99900 VDD (x)  worst low 0.00100 VDD (y)\nRESULT: PASS\n")
    r = DS.func_swing(good)
    assert r["corners"]["tt"] == (0.999, 0.001, "PASS")
    with pytest.raises(DS.DatasheetError):
        DS.func_swing(good.replace("RESULT: PASS\n", ""))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_delay_is_the_largest(order):
    d = {("A", "cell_rise"): ((0.3, "a"), (0.5, "x")), ("B", "cell_fall"): ((0.2, "b"), (0.9, "y"))}
    if order:
        d = dict(reversed(list(d.items())))
    assert DS.worst_delay(d) == (0.3, "a")


def test_committed_views_are_current():
    from drevslice.views import verilog as V
    for c in ("feyn_1", "tap_1"):
        assert V.verilog_path(c).read_text() == V.render(c), c
    assert DS.datasheet_path("feyn_1").read_text() == DS.render("feyn_1")
