"""The characteriser's parts on planted data: the stimulus walk of any logic cell,
the timing arcs and Liberty groups of a 3-pair cell (fred_1), threshold crossings and
edges, every arc measured exactly once per output edge, the settle check, input
charge, largest-of on unequal inputs in both orders, the internal-power guard, the
Liberty writer and reader, the Verilog view and the datasheet's readers."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from drevslice import logic
from drevslice.char import characterise as C
from drevslice.char import deck as D
from drevslice.char import liberty
from drevslice.char import measure as M
from drevslice.rules import ROOT, cell, cell_names, platform, spec
from drevslice.views import datasheet as DS

VDD = 1.8


def _plan(c="feyn_1", **kw):
    args = dict(vdd=VDD, temp=25, models=Path("m"), section="tt", netlist=Path("n"), cell="c",
                logic_cell=c, slews=[2e-10], loads=[1e-15], cap_slew=2e-10)
    args.update(kw)
    return D.Plan(**args)


def _pwl_wave(text: str, t: np.ndarray) -> np.ndarray:
    """Values of an ngspice pwl(...) source at times t."""
    nums = [float(x) for x in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    tp, vp = nums[0::2], nums[1::2]
    return np.interp(t, tp, vp)


# ------------------------------------------------------------------ stimulus
@pytest.mark.parametrize("c,n", [("feyn_1", 8), ("fred_1", 24)])
def test_walk_covers_every_single_pair_change_once(c, n):
    plan = _plan(c)
    ev = plan.events
    seen = {(e.pair, e.rise, e.other(c)) for e in ev}
    assert len(ev) == n and len(seen) == n
    assert plan.codes[0] == plan.codes[-1] == (0,) * len(logic.pairs(c))
    assert plan.tstop == pytest.approx(plan.t0 + n * plan.period)


def test_stimulus_drives_every_input_along_the_walk():
    plan = _plan("fred_1")
    lines, conn = D.stimulus("s0", plan, 2e-11)
    assert sorted(conn) == sorted(cell("fred_1")["inputs"]) and len(lines) == 6
    t = np.array([plan.t0 + k * plan.period - 1e-12 for k in range(len(plan.codes))])
    for pin, line in zip(cell("fred_1")["inputs"], lines):
        assert line.split()[1] == conn[pin]
        v = _pwl_wave(line, t)
        want = [logic.pin_values("fred_1", code)[pin] * VDD for code in plan.codes]
        assert np.allclose(v, want), pin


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


def test_deck_of_a_three_pair_cell(tmp_path):
    """Every input driven, every output loaded, one leakage instance per code."""
    ports = ["C", "C_N", "A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "P", "P_N", "Q", "Q_N"]
    net = tmp_path / "n.spice"
    net.write_text(".subckt x " + " ".join(ports) + "\n.ends\n")
    plan = _plan("fred_1", netlist=net, cell="x", slews=[2e-11, 6e-11], loads=[1e-15, 4e-15])
    vmap = D.write_deck(plan, tmp_path)
    text = (tmp_path / "deck.spice").read_text()
    leak = (tmp_path / "leak.spice").read_text()
    assert vmap["decks"] == ["leak.spice", "deck.spice"]
    assert len(vmap["points"]) == 4 and len(vmap["leak"]) == 8 and len(vmap["cap"]) == 6
    for names in vmap["points"].values():
        assert set(names) == {"in", "P", "P_N", "Q", "Q_N"} and len(names["in"]) == 6
    assert len(re.findall(r"^Cl", text, re.M)) == 4 * 4
    assert len(re.findall(r"^X", text, re.M)) == 4 + 1            # table points and the unloaded one
    assert len(re.findall(r"^Xlk", leak, re.M)) == len(re.findall(r"^X", leak, re.M)) == 8
    assert text.count("\ntran ") == 1 and "\nop\n" not in text
    assert leak.count("\nop\n") == 1 and "\ntran " not in leak
    for v in vmap["tran_vecs"]:                    # every vector the measurement reads is saved
        assert re.search(rf"^save .*{re.escape(v)}", text, re.M)
    net.write_text(".subckt x " + " ".join(p for p in ports if p != "Q_N") + "\n.ends\n")
    with pytest.raises(D.DeckError, match="Q_N"):
        D.write_deck(plan, tmp_path)


# ------------------------------------------------------------------ arcs of a 3-pair cell
FRED_ARCS = {
    # (output, pin, when) -> sense, for P = C ? B : A and Q = C ? A : B
    ("P", "C", "!A&B"): "positive_unate", ("P", "C", "A&!B"): "negative_unate",
    ("P", "C_N", "!A&B"): "negative_unate", ("P", "C_N", "A&!B"): "positive_unate",
    ("P", "A", "!C&!B"): "positive_unate", ("P", "A", "!C&B"): "positive_unate",
    ("P", "A_N", "!C&!B"): "negative_unate", ("P", "B", "C&A"): "positive_unate",
    ("P", "B_N", "C&!A"): "negative_unate",
    ("Q", "A", "C&B"): "positive_unate", ("Q", "B", "!C&!A"): "positive_unate",
    ("Q", "C", "A&!B"): "positive_unate", ("P_N", "A", "!C&B"): "negative_unate",
    ("Q_N", "C", "!A&B"): "positive_unate", ("Q_N", "B_N", "!C&A"): "positive_unate",
}
# under C = 1 no change of A moves P; under C = 0 none of B does; C moves nothing when A = B
FRED_NO_ARC = [("P", "A", "C&!B"), ("P", "B", "!C&A"), ("P", "C", "A&B"), ("Q", "C_N", "!A&!B")]


def test_fred_arcs_when_and_sense():
    arcs = logic.arcs("fred_1")
    got = {(a.output, a.pin, a.when_text): a.sense for a in arcs}
    assert len(arcs) == len(got) == 48            # per output: every rail under two codes
    for k, sense in FRED_ARCS.items():
        assert got[k] == sense, k
    for k in FRED_NO_ARC:
        assert k not in got, k
    a = next(a for a in arcs if (a.output, a.pin, a.when_text) == ("P", "C", "!A&B"))
    assert a.sdf_cond == "A == 1'b0 && B == 1'b1"


def _fake_result(c):
    tab = [[0.1]]
    timing = {a: {k: tab for k in M.KINDS} for a in logic.arcs(c)}
    cap = {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002, "capacitance": 0.002}
           for p in cell(c)["inputs"]}
    leak = {code: float(k) for k, code in enumerate(logic.codes(c))}
    return {"timing": timing, "cap": cap, "leak": leak, "settle_V": 0.0}


def test_liberty_entry_of_a_three_pair_cell():
    c = "fred_1"
    e = C.logic_cell(c, _fake_result(c), spec()["liberty_limits"], C.check_no_internal_power(c))
    pins = {p["name"]: p for p in e["pins"]}
    assert [p["name"] for p in e["pins"]] == cell(c)["inputs"] + cell(c)["outputs"]
    arcs = logic.arcs(c)
    for o in cell(c)["outputs"]:
        groups = pins[o]["timing"]
        want = [a for a in arcs if a.output == o]
        assert [(g["related_pin"], g["when"], g["sdf_cond"], g["timing_sense"]) for g in groups] == \
            [(a.pin, a.when_text, a.sdf_cond, a.sense) for a in want]
        assert pins[o]["function"] == cell(c)["logic"][o]
    assert [w for w, _ in e["leakage"]][:3] == ["!C&!A&!B", "!C&!A&B", "!C&A&!B"]
    assert len(e["leakage"]) == 8 and e["cell_leakage_power"] == pytest.approx(3.5)
    assert C.code_when(c, (1, 0, 1)) == "C&!A&B"
    res = _fake_result(c)
    del res["timing"][arcs[5]]
    with pytest.raises(C.CharError):
        C.logic_cell(c, res, spec()["liberty_limits"], C.check_no_internal_power(c))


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


# ------------------------------------------------------------------ timing on planted waveforms
IN_RAMP = 2e-10 / 0.6          # the plan's input ramp (slew 0.2 ns, 20-80 %)
OUT_DELAY, OUT_RAMP = 0.3e-9, 0.5e-9


def planted(c, shift=None, points=40001):
    """Ideal waveforms of one timing point of cell c along its walk: the inputs from
    the deck's own stimulus, each output a ramp of OUT_RAMP starting OUT_DELAY after
    the change that moves it (plus shift[(output, event index)])."""
    plan = _plan(c)
    t = np.linspace(0, plan.tstop, points)
    lines, conn = D.stimulus("s0", plan, plan.slews[0])
    data = {"time": t}
    names = {"in": {}}
    for pin, line in zip(cell(c)["inputs"], lines):
        data[f"v({conn[pin]})"] = _pwl_wave(line, t)
        names["in"][pin] = f"v({conn[pin]})"
    codes = plan.codes
    for o in cell(c)["outputs"]:
        lv = [logic.evaluate(c, code)[o] * VDD for code in codes]
        tp, vp = [0.0], [lv[0]]
        for k in range(1, len(lv)):
            if lv[k] != lv[k - 1]:
                ts = plan.t0 + (k - 1) * plan.period + OUT_DELAY + (shift or {}).get((o, k - 1), 0.0)
                tp += [ts, ts + OUT_RAMP]
                vp += [lv[k - 1], lv[k]]
        data[f"v({o.lower()})"] = np.interp(t, tp, vp)
        names[o] = f"v({o.lower()})"
    return plan, data, {"points": {(0, 0): names}}


@pytest.mark.parametrize("c", ["feyn_1", "fred_1"])
def test_timing_of_planted_waveforms(c):
    plan, data, vmap = planted(c)
    res = M.timing(data, plan, vmap)
    assert set(res) == set(logic.arcs(c))
    d = (OUT_DELAY + OUT_RAMP / 2 - IN_RAMP / 2) * 1e9
    for a, tabs in res.items():
        assert set(tabs) == set(M.KINDS)
        for k in ("cell_rise", "cell_fall"):
            assert tabs[k][0][0] == pytest.approx(d, abs=2e-4), (a, k)
        for k in ("rise_transition", "fall_transition"):
            assert tabs[k][0][0] == pytest.approx(0.6 * OUT_RAMP * 1e9, abs=2e-4), (a, k)


def test_timing_sees_a_late_edge_on_its_own_arc():
    c = "fred_1"
    plan = _plan(c)
    ev = next(e for e in plan.events if e.pair == "C" and logic.event_arcs(c, e))
    arc, prise, orise = next(x for x in logic.event_arcs(c, ev) if x[0].output == "Q")
    plan, data, vmap = planted(c, shift={("Q", ev.index): 0.1e-9})
    res = M.timing(data, plan, vmap)
    base = (OUT_DELAY + OUT_RAMP / 2 - IN_RAMP / 2) * 1e9
    k = "cell_rise" if orise else "cell_fall"
    other = "cell_fall" if orise else "cell_rise"
    assert res[arc][k][0][0] == pytest.approx(base + 0.1, abs=2e-4)
    assert res[arc][other][0][0] == pytest.approx(base, abs=2e-4)


@pytest.mark.parametrize("drop", ["first", "last"])
def test_an_arc_without_its_rising_or_falling_edge_is_an_error(drop):
    """Leaving out one change of the walk leaves its arcs with one output edge only."""
    c = "fred_1"
    plan, data, vmap = planted(c)
    evs = [e for e in plan.events if logic.event_arcs(c, e)]
    gone = evs[0] if drop == "first" else evs[-1]
    with pytest.raises(M.MeasureError, match="no cell_(rise|fall) and no (rise|fall)_transition"):
        M.timing(data, plan, vmap, events=[e for e in plan.events if e.index != gone.index])


def test_an_arc_measured_twice_is_an_error():
    c = "fred_1"
    plan, data, vmap = planted(c)
    ev = next(e for e in plan.events if logic.event_arcs(c, e))
    with pytest.raises(M.MeasureError, match="measured twice"):
        M.timing(data, plan, vmap, events=plan.events + [ev])


def test_complete_names_the_missing_kind():
    c = "fred_1"
    arcs = logic.arcs(c)
    res = {a: {k: [[0.1]] for k in M.KINDS} for a in arcs}
    M.complete(res, arcs)
    del res[arcs[0]]["cell_fall"]
    with pytest.raises(M.MeasureError, match="no cell_fall"):
        M.complete(res, arcs)
    res[arcs[0]]["cell_fall"] = [[None]]
    with pytest.raises(M.MeasureError, match="unmeasured"):
        M.complete(res, arcs)


# ------------------------------------------------------------------ settle, charge, capacitance
@pytest.mark.parametrize("c", ["feyn_1", "fred_1"])
def test_settled_check_on_planted_outputs(c):
    plan, data, vmap = planted(c)
    assert M.settled(data, plan, vmap) == pytest.approx(0.0, abs=1e-9)
    o = cell(c)["outputs"][-1]
    t = data["time"]
    k = int(np.searchsorted(t, plan.t0 + 3 * plan.period, side="right")) - 1
    q = data[f"v({o.lower()})"].copy()
    q[k] += 0.02 * VDD * (1 if q[k] < VDD / 2 else -1)        # 2 % of VDD off before a change
    data[f"v({o.lower()})"] = q
    with pytest.raises(M.MeasureError, match=f"output {o}"):
        M.settled(data, plan, vmap)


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


def planted_charge(c, big_first: bool):
    """Input currents of every pin: 1 fF worth of charge per change, 2 fF on the first
    (or the last) change of each direction."""
    plan = _plan(c)
    t = np.linspace(0, plan.tstop, 20001)
    data = {"time": t}
    vmap = {"cap": {}}
    rl = logic.rails(c)
    for pin, (pair, inv) in rl.items():
        cur = np.zeros_like(t)
        for rise in (True, False):
            evs = [e for e in plan.events if e.pair == pair and (e.rise != inv) == rise]
            big = evs[0] if big_first else evs[-1]
            for ev in evs:
                w0 = plan.t0 + ev.index * plan.period
                m = (t >= w0) & (t < w0 + 1e-9)
                cur[m] = (-1 if rise else 1) * VDD * 1e-15 / 1e-9 * (2.0 if ev == big else 1.0)
        data[f"i({pin.lower()})"] = cur
        vmap["cap"][pin] = {"i": f"i({pin})", "v": "x"}
    return plan, data, vmap


@pytest.mark.parametrize("c", ["feyn_1", "fred_1"])
@pytest.mark.parametrize("big_first", [True, False])
def test_capacitance_is_the_largest_over_every_change(c, big_first):
    plan, data, vmap = planted_charge(c, big_first)
    res = M.capacitance(data, plan, vmap)
    assert sorted(res) == sorted(cell(c)["inputs"])
    for pin in res:
        # the larger of 1 fF and 2 fF, whichever order they came in
        assert res[pin]["rise_capacitance"] == pytest.approx(0.002, rel=0.02)
        assert res[pin]["fall_capacitance"] == pytest.approx(0.002, rel=0.02)
        assert res[pin]["capacitance"] == pytest.approx(0.002, rel=0.02)
    pin = cell(c)["inputs"][-1]
    data[f"i({pin.lower()})"] = -data[f"i({pin.lower()})"]
    with pytest.raises(M.MeasureError, match=pin):
        M.capacitance(data, plan, vmap)


def test_capacitance_needs_every_change_of_the_pin():
    plan, data, vmap = planted_charge("fred_1", True)
    # a walk that lost its last change: the pin of that pair has one falling event too few
    class P(D.Plan):
        @property
        def events(self):
            return logic.events(self.logic_cell)[:-1]
    p = P(**{k: getattr(plan, k) for k in plan.__dataclass_fields__})
    with pytest.raises(M.MeasureError, match="expected 4 and 4"):
        M.capacitance(data, p, vmap)


def test_leakage_is_the_power_of_all_sources():
    vmap = {"leak": {(0, 0): {"B": (1.8, "i(b)"), "VPWR": (1.8, "i(p)"), "A": (0.0, "i(a)")}}}
    data = {"i(b)": np.array([-1e-11]), "i(p)": np.array([2e-12]), "i(a)": np.array([5e-9])}
    assert M.leakage(data, vmap)[(0, 0)] == pytest.approx((1.8e-11 - 3.6e-12) * 1e9)
    data["i(b)"] = np.array([1.0, 2.0])
    with pytest.raises(M.MeasureError):
        M.leakage(data, vmap)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time  v(a)\n 0.0 1.0\n 1.0 2.5\n")
    d = M.read_wrdata(p)
    assert list(d["v(a)"]) == [1.0, 2.5]
    p.write_text(" time  v(a)\n 0.0 1.0\n 1.0\n")
    with pytest.raises(M.MeasureError, match=":3: 1 fields"):
        M.read_wrdata(p)
    p.write_text(" time  v(a)\n 0.0 1.0\n 1.0 x\n")
    with pytest.raises(M.MeasureError, match=":3: unparsable"):
        M.read_wrdata(p)
    p.write_text(" time  v(a)\n")
    with pytest.raises(M.MeasureError, match="no data rows"):
        M.read_wrdata(p)
    p.write_text(" time  v(a)\n 0.0 nan\n")
    with pytest.raises(M.MeasureError, match="non-finite"):
        M.read_wrdata(p)


# ------------------------------------------------------------------ which cells, internal power
def test_cells_to_characterise():
    assert C.logic_cells() == [c for c in cell_names() if c in platform()["roles"]["logic"]]
    assert C.logic_cells(["fred_1", "feyn_1"]) == ["feyn_1", "fred_1"]   # rule-table order
    with pytest.raises(C.CharError, match="tap_1"):
        C.logic_cells(["tap_1"])
    with pytest.raises(C.CharError, match="nosuch_1"):
        C.logic_cells(["nosuch_1"])
    assert C.tap_name() == platform()["roles"]["tap"]


def test_a_device_on_a_power_pin_is_refused(monkeypatch):
    assert C.supply_devices("fred_1") == [] and C.supply_devices("feyn_1") == []
    devs = C.load_schematic("fred_1")
    devs[3] = {**devs[3], "s": "VGND"}
    monkeypatch.setattr(C, "load_schematic", lambda c: devs)
    with pytest.raises(C.CharError, match=r"cell 'fred_1'.*N3\.s=VGND.*internal power"):
        C.check_no_internal_power("fred_1")


def test_an_extracted_device_on_a_power_pin_is_found(tmp_path):
    net = tmp_path / "x.spice"
    good = (".subckt x A B Q VPWR VGND VPB VNB\n"
            "X0 Q A B VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=1.26 l=0.15\n"
            "X1 Q B\n+ A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\nC0 Q VGND 0.1f\n.ends\n")
    net.write_text(good)
    assert C.netlist_supply_devices(net, "x") == []
    net.write_text(good.replace("X1 Q B\n+ A VPB", "X1 VPWR B\n+ A VPB"))
    assert C.netlist_supply_devices(net, "x") == ["X1.d=VPWR"]
    with pytest.raises(C.CharError, match="no .subckt y"):
        C.netlist_supply_devices(net, "y")


def test_no_cell_named_in_the_characteriser():
    names = cell_names()
    for f in sorted((ROOT / "drevslice" / "char").glob("*.py")):
        text = f.read_text()
        for n in names:
            assert not re.search(rf"\b{re.escape(n)}\b", text), f"{f.name} names {n}"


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
