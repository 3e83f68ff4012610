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
    # (output, pin, when) -> sense, for P = C ? B : A and Q = C ? A : B.  The control
    # pair C/C_N drives the gates of every transmission gate, so both of its rails are
    # related pins of every output; a data rail reaches only the outputs of its own
    # ring (A, B -> P, Q; A_N, B_N -> P_N, Q_N).
    ("P", "C", "!A&B"): "positive_unate", ("P", "C", "A&!B"): "negative_unate",
    ("P", "C_N", "!A&B"): "negative_unate", ("P", "C_N", "A&!B"): "positive_unate",
    ("P", "A", "!C&!B"): "positive_unate", ("P", "A", "!C&B"): "positive_unate",
    ("P_N", "A_N", "!C&!B"): "positive_unate", ("P", "B", "C&A"): "positive_unate",
    ("P_N", "B_N", "C&!A"): "positive_unate",
    ("Q", "A", "C&B"): "positive_unate", ("Q", "B", "!C&!A"): "positive_unate",
    ("Q", "C", "A&!B"): "positive_unate", ("P_N", "A_N", "!C&B"): "positive_unate",
    ("Q_N", "C", "!A&B"): "positive_unate", ("Q_N", "B_N", "!C&A"): "positive_unate",
}
# arcs of the logic from the rail that does not drive the output (no channel from A_N
# reaches P): arcs of logic.logical_arcs with these senses, not of logic.arcs
FRED_NOT_PHYSICAL = {
    ("P", "A_N", "!C&!B"): "negative_unate", ("P", "B_N", "C&!A"): "negative_unate",
    ("P_N", "A", "!C&B"): "negative_unate", ("Q", "B_N", "!C&A"): "negative_unate",
}
# under C = 1 no change of A moves P; under C = 0 none of B does; C moves nothing when A = B
FRED_NO_ARC = [("P", "A", "C&!B"), ("P", "B", "!C&A"), ("P", "C", "A&B"), ("Q", "C_N", "!A&!B")]


def test_fred_arcs_when_and_sense():
    arcs = logic.arcs("fred_1")
    got = {(a.output, a.pin, a.when_text): a.sense for a in arcs}
    # per output under each of its two codes: both control rails and the one data rail
    # of its own ring on each of the two data pairs (4 outputs x 4 rails x 2 codes = 32;
    # the logic alone, every rail of every pair, gives 48)
    assert len(arcs) == len(got) == 32
    every = {(a.output, a.pin, a.when_text): a.sense for a in logic.logical_arcs("fred_1")}
    assert len(every) == 48 and set(got) <= set(every)
    for k, sense in FRED_ARCS.items():
        assert got[k] == sense, k
    for k, sense in FRED_NOT_PHYSICAL.items():
        assert k not in got and every[k] == sense, k
    for k in FRED_NO_ARC:
        assert k not in got and k not in every, k
    a = next(a for a in arcs if (a.output, a.pin, a.when_text) == ("P", "C", "!A&B"))
    assert a.sdf_cond == "A == 1'b0 && B == 1'b1"


# the output transition of _fake_result's tables per load point (every input transition):
# it reaches max_transition (1.5 ns) halfway between the last two load points
FAKE_TRANSITION = [0.1, 0.5, 1.0, 2.0]


def _fake_result(c):
    """Measured figures of cell c in the shape the characteriser gives: tables over the
    cell's input-transition index and the load index."""
    ni = len(C.cell_index(c))
    loads = spec()["characterisation"]["output_load"]
    assert len(loads) == len(FAKE_TRANSITION)
    delay = [[0.1] * len(loads) for _ in range(ni)]
    trans = [list(FAKE_TRANSITION) for _ in range(ni)]
    timing = {a: {k: (trans if k.endswith("_transition") else delay) for k in M.KINDS} for a in logic.arcs(c)}
    cap = {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002, "capacitance": 0.002}
           for p in cell(c)["inputs"]}
    leak = {code: float(k) for k, code in enumerate(logic.codes(c))}
    return {"timing": timing, "cap": cap, "leak": leak, "settle_V": 0.0}


def _fake_max_capacitance():
    """The load (pF) where FAKE_TRANSITION reaches max_transition, read linearly between
    load points, rounded down to the limits' step."""
    from drevslice.char.limits import CAP_STEP
    loads = spec()["characterisation"]["output_load"]
    mt = spec()["liberty_limits"]["max_transition"]
    j = next(k for k, v in enumerate(FAKE_TRANSITION) if v > mt)
    x0, x1, y0, y1 = loads[j - 1], loads[j], FAKE_TRANSITION[j - 1], FAKE_TRANSITION[j]
    cap = min(x0 + (mt - y0) * (x1 - x0) / (y1 - y0), spec()["liberty_limits"]["max_capacitance"])
    return int(cap / CAP_STEP + 1e-9) * CAP_STEP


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
        # the output's own limit: where its worst transition reaches max_transition
        assert pins[o]["max_capacitance"] == pytest.approx(_fake_max_capacitance())
        assert pins[o]["max_transition"] == spec()["liberty_limits"]["max_transition"]
    # every input of a pass cell: the pass cells' input limit
    for p in cell(c)["inputs"]:
        assert pins[p]["max_transition"] == spec()["liberty_limits"]["input_max_transition"]["pass"]
    assert [w for w, _ in e["leakage"]][:3] == ["!C&!A&!B", "!C&!A&B", "!C&A&!B"]
    assert len(e["leakage"]) == 8 and e["cell_leakage_power"] == pytest.approx(3.5)
    assert C.code_when(c, (1, 0, 1)) == "C&!A&B"
    res = _fake_result(c)
    del res["timing"][arcs[5]]
    with pytest.raises(C.CharError):
        C.logic_cell(c, res, spec()["liberty_limits"], C.check_no_internal_power(c))


def test_liberty_entry_adds_behind_to_the_pass_inputs_only():
    """`behind` goes on rise, fall and the larger capacitance of each pass input (fred_1:
    A, A_N, B, B_N); the control pair C/C_N drives gates only and keeps its own figures."""
    c = "fred_1"
    res = _fake_result(c)
    e = C.logic_cell(c, res, spec()["liberty_limits"], C.check_no_internal_power(c), behind=0.0005)
    pins = {p["name"]: p for p in e["pins"]}
    passing = cell(c)["pass_inputs"]
    assert sorted(passing) == ["A", "A_N", "B", "B_N"]
    for p in cell(c)["inputs"]:
        add = 0.0005 if p in passing else 0.0
        for k, v in res["cap"][p].items():
            assert pins[p][k] == pytest.approx(v + add), (p, k)
    assert res["cap"]["A"]["capacitance"] == 0.002                # the measured figures are left as they were


def test_with_behind():
    caps = {"A": {"rise_capacitance": 0.001, "fall_capacitance": 0.003, "capacitance": 0.003},
            "B": {"rise_capacitance": 0.002, "fall_capacitance": 0.001, "capacitance": 0.002}}
    out = C.with_behind(caps, ["B"], 0.0025)
    assert out["A"] == caps["A"]
    assert out["B"] == pytest.approx({"rise_capacitance": 0.0045, "fall_capacitance": 0.0035, "capacitance": 0.0045})
    assert caps["B"]["capacitance"] == 0.002                       # a new mapping, the given one unchanged
    assert C.with_behind(caps, [], 0.0025) == caps
    assert C.with_behind(caps, ["A", "B"], 0.0)["B"] == caps["B"]


@pytest.mark.parametrize("order", [0, 1])
def test_behind_capacitance_of_the_characteriser(order):
    """(depth - 1) x the cell's largest own pass-input capacitance + (1 + guard) x the
    restorer's largest input capacitance, whichever order the figures come in."""
    own = [("B", {"rise_capacitance": 0.003, "capacitance": 0.003}),
           ("B_N", {"rise_capacitance": 0.004, "capacitance": 0.004})]
    ends = [{"capacitance": 0.0020}, {"capacitance": 0.0025}]
    if order:
        own, ends = own[::-1], ends[::-1]
    assert C.behind_capacitance(dict(own), ends, 1) == pytest.approx(0.0025)
    assert C.behind_capacitance(dict(own), ends, 3) == pytest.approx(2 * 0.004 + 0.0025)
    assert C.behind_capacitance(dict(own), ends, 1, 1) == pytest.approx(2 * 0.0025)
    assert C.behind_capacitance(dict(own), ends, 3, 2) == pytest.approx(2 * 0.004 + 3 * 0.0025)
    with pytest.raises(C.CharError, match="no restorer input capacitance"):
        C.behind_capacitance(dict(own), [], 1)
    with pytest.raises(C.CharError, match="no pass input"):
        C.behind_capacitance({}, ends, 1)


def test_pass_input_guard_read_and_refused(monkeypatch):
    assert C.pass_input_guard() == spec()["characterisation"]["pass_input_guard"] >= 0
    for value in (0, 2):
        _spec_with(monkeypatch, pass_input_guard=value)
        assert C.pass_input_guard() == value
    for value in (None, -1, 1.5, "1", True):
        _spec_with(monkeypatch, pass_input_guard=value)
        with pytest.raises(C.CharError, match="characterisation.pass_input_guard: expected a whole number") as e:
            C.pass_input_guard()
        assert "\n" not in str(e.value)


def test_input_limit_by_the_kind_of_cell(monkeypatch):
    """A pass cell's inputs take input_max_transition.pass, the restorer's .powered; each
    a point of the cell's own index."""
    imt = spec()["liberty_limits"]["input_max_transition"]
    for c in ("feyn_1", "fred_1", "toff_1"):
        assert C.input_limit(c) == imt["pass"] and imt["pass"] in C.cell_index(c)
    assert C.input_limit("drrest_1") == imt["powered"] and imt["powered"] in C.cell_index("drrest_1")
    assert C.cell_index("drrest_1") == C.powered_index()
    sp = spec()
    for kind, value in (("pass", 0.5), ("powered", 0.9)):
        changed = dict(sp, liberty_limits=dict(sp["liberty_limits"],
                                               input_max_transition=dict(imt, **{kind: value})))
        monkeypatch.setattr(C, "spec", lambda: changed)
        c = "feyn_1" if kind == "pass" else "drrest_1"
        with pytest.raises(C.CharError, match=rf"input_max_transition\.{kind} {value:g} ns is not a point") as e:
            C.input_limit(c)
        assert "\n" not in str(e.value)
    changed = dict(sp, liberty_limits={k: v for k, v in sp["liberty_limits"].items() if k != "input_max_transition"})
    monkeypatch.setattr(C, "spec", lambda: changed)
    with pytest.raises(C.CharError, match="input_max_transition.pass is missing"):
        C.input_limit("feyn_1")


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


# ------------------------------------------------------------------ powered cells (issue 7)
def test_powered_cells_from_the_schematic():
    """A cell is powered when its schematic has a device terminal d, g or s on a power pin."""
    assert C.powered("drrest_1")
    assert not any(C.powered(c) for c in ("feyn_1", "fred_1", "toff_1"))
    assert C.supply_devices("drrest_1") == ["N0.s=VGND", "P0.s=VPWR", "N1.s=VGND", "P1.s=VPWR"]


def _spec_with(monkeypatch, **ch):
    sp = spec()
    changed = dict(sp, characterisation=dict(sp["characterisation"], **ch))
    monkeypatch.setattr(C, "spec", lambda: changed)


def test_powered_index_begins_with_the_common_one_and_goes_beyond():
    idx = C.powered_index()
    common = [float(x) for x in spec()["characterisation"]["input_transition"]]
    assert idx[:len(common)] == common and len(idx) > len(common)
    assert idx[-1] >= spec()["liberty_limits"]["max_transition"]


@pytest.mark.parametrize("value,words", [
    (None, "expected a list of numbers"), ("fast", "expected a list of numbers"), ([], "expected a list"),
    ([0.02, 0.06, 0.2, 0.6, 0.6], "increasing"), ([0.02, 0.06, 0.2, 0.6, -1.0], "increasing"),
    ([0.02, 0.06, 0.2, 0.6], "followed by larger points"), ([0.02, 0.2, 0.6, 1.5, 3.0], "followed by larger"),
    ([0.02, 0.06, 0.2, 0.6, True], "expected a list of numbers")])
def test_powered_index_refused_in_one_line(monkeypatch, value, words):
    _spec_with(monkeypatch, powered_input_transition=value)
    with pytest.raises(C.CharError, match="characterisation.powered_input_transition") as e:
        C.powered_index()
    assert words in str(e.value) and "\n" not in str(e.value)


_MISSING = object()


@pytest.mark.parametrize("value", [_MISSING, None, 0, -1, 2.5, "8", True, False, [1]])
def test_chain_stages_refused(monkeypatch, value):
    """The chain's length is the specification's max_pass_depth (drevslice.passdepth):
    missing, not a whole number, below 1 or a bool is refused in one line."""
    import drevslice.passdepth as PD
    sp = spec()
    changed = {k: v for k, v in sp.items() if k != "max_pass_depth"}
    if value is not _MISSING:
        changed["max_pass_depth"] = value
    monkeypatch.setattr(PD, "spec", lambda: changed)
    with pytest.raises(C.CharError, match="max_pass_depth: expected a whole number of at least 1") as e:
        C.chain_stages()
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("value", [1, 3])
def test_chain_stages_read(monkeypatch, value):
    assert C.chain_stages() == spec()["max_pass_depth"] >= 1
    import drevslice.passdepth as PD
    changed = dict(spec(), max_pass_depth=value)
    monkeypatch.setattr(PD, "spec", lambda: changed)
    assert C.chain_stages() == value


@pytest.mark.parametrize("slew,period", [(0.6e-9, 5e-9), (1.5e-9, 7e-9), (16e-9, 31e-9), (0.3e-9, 5e-9)])
def test_period_of_a_powered_cell(slew, period):
    """PERIOD plus the slowest full ramp (20-80 % slew / 0.6), rounded up to whole ns."""
    assert C.period_for(slew, 0.2, 0.8) == pytest.approx(period)


def test_powered_plan_uses_its_own_index_and_period(tmp_path, monkeypatch):
    models = tmp_path / "m.spice"
    models.write_text("* models\n")
    from drevslice import pdk
    monkeypatch.setattr(C, "kit_dir", lambda kit: tmp_path)
    sp = spec()
    corner = next(iter(sp["corners"]))
    changed = dict(sp, corners={corner: dict(sp["corners"][corner], models="m.spice")})
    monkeypatch.setattr(C, "spec", lambda: changed)
    p = C.corner_plan(corner, tmp_path / "n.spice", "drrest_1")
    assert p.powered and [x * 1e9 for x in p.slews] == pytest.approx(C.powered_index())
    assert p.period == pytest.approx(C.period_for(p.slews[-1], p.slew_lo, p.slew_hi))
    q = C.corner_plan(corner, tmp_path / "n.spice", "feyn_1")
    assert not q.powered and q.period == C.PERIOD and len(q.slews) == len(sp["characterisation"]["input_transition"])
    del pdk


RESTORER = """* an extracted two-inverter restorer
.subckt r A A_N VGND VNB VPB VPWR X X_N
X0 VPWR A_N X VPB sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
X1 X_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 VGND A_N X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 VPWR X 0.07f
C1 X_N VPWR 0.08f
C2 VPWR A 0.02f
C3 VPWR VGND 0.03f
C4 X X_N 0.01f
.ends
"""


def test_split_supply_gives_each_output_stage_its_port(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(RESTORER)
    out = tmp_path / "s.spice"
    assert D.split_supply(net, "r", ["X", "X_N"], out) == {"X": "VPWR_X", "X_N": "VPWR_X_N"}
    text = out.read_text()
    assert ".subckt r__split A A_N VGND VNB VPB VPWR X X_N VPWR_X VPWR_X_N" in text
    assert "X0 VPWR_X A_N X VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15" in text          # continuation joined
    assert "X1 X_N A VPWR_X_N VPB" in text and "X2 VGND A_N X VNB" in text
    assert "C0 VPWR_X X 0.07f" in text and "C1 X_N VPWR_X_N 0.08f" in text
    # capacitance to an input, to ground and between the stages stays where it was
    assert "C2 VPWR A 0.02f" in text and "C3 VPWR VGND 0.03f" in text and "C4 X X_N 0.01f" in text


@pytest.mark.parametrize("edit,words", [
    (lambda t: t.replace("C0 VPWR", "X9 X A X_N VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 VPWR"),
     "expected exactly one"),                                                    # a stage with two outputs
    (lambda t: t.replace("X1 X_N A VPWR VPB", "X1 n1 A VPWR VPB").replace("X3 X_N A VGND", "X3 n1 A VGND"),
     "expected exactly one"),                                                    # an internal stage
    (lambda t: t.replace("VPWR A_N X VPB", "VDDX A_N X VPB").replace("X_N A VPWR VPB", "X_N A VDDX VPB"),
     "no transistor"),                                                           # nothing on the supply
    (lambda t: t.replace(".subckt r ", ".subckt q "), "0 subcircuits r")])
def test_split_supply_refuses(tmp_path, edit, words):
    net = tmp_path / "n.spice"
    net.write_text(edit(RESTORER))
    with pytest.raises(D.DeckError, match=words):
        D.split_supply(net, "r", ["X", "X_N"], tmp_path / "s.spice")


def test_deck_of_a_powered_cell(tmp_path):
    """Every timing instance is the split copy with its own sources on the supply and
    on each stage's port; the unloaded and leakage instances are the cell itself."""
    net = tmp_path / "n.spice"
    net.write_text(RESTORER.replace(".subckt r ", ".subckt x "))
    plan = _plan("drrest_1", netlist=net, cell="x", slews=[2e-11, 6e-11], loads=[1e-15, 4e-15], powered=True)
    vmap = D.write_deck(plan, tmp_path)
    text = (tmp_path / "deck.spice").read_text()
    assert f".include {plan.split}" in text and plan.split.is_file()
    assert len(re.findall(r"^Xp\S+ .* x__split$", text, re.M)) == 4
    assert len(re.findall(r"^Xcap .* x$", text, re.M)) == 1
    for (i, j), names in vmap["points"].items():
        assert set(names["supply"]) == {"main", "X", "X_N"} and names["load"] == plan.loads[j]
        for v in names["supply"].values():
            assert v in vmap["tran_vecs"] and re.search(rf"^V{v[3:-1]} \S+ 0 {VDD}$", text, re.M), v
    assert len(set(v for n in vmap["points"].values() for v in n["supply"].values())) == 4 * 3


def _energy_data(plan, vmap, stage, main, leak=0.0):
    """Supply currents of a powered plan's points: per event, each stage port delivers
    stage[(output, output rises)] joules, the supply itself `main` J, spread over the
    first nanosecond of the event window."""
    t = np.linspace(0, plan.tstop, 40001)
    data = {"time": t}
    outs = cell(plan.logic_cell)["outputs"]
    for names in vmap["points"].values():
        cur = {k: np.full_like(t, -leak) for k in names["supply"]}
        for ev in plan.events:
            w0 = plan.t0 + ev.index * plan.period
            m = (t >= w0) & (t < w0 + 1e-9)
            b, a = logic.evaluate(plan.logic_cell, ev.before), logic.evaluate(plan.logic_cell, ev.after)
            for o in outs:
                cur[o][m] -= stage[(o, a[o] > b[o])] / VDD / 1e-9
            cur["main"][m] -= main / VDD / 1e-9
        for k, name in names["supply"].items():
            data[name] = cur[k]
    return data


def test_internal_energy_per_output_and_edge():
    """Rise: the stage's energy less C_load VDD^2; fall: the stage's; plus half of the
    supply's own each (two outputs switch); every arc gets one rise and one fall table."""
    c = "drrest_1"
    plan = _plan(c, slews=[2e-11, 6e-11], loads=[1e-15, 4e-15], period=8e-9, powered=True)
    points = {(i, j): {"supply": {"main": f"i(m{i}{j})", "X": f"i(x{i}{j})", "X_N": f"i(xn{i}{j})"},
                       "load": plan.loads[j]} for i in range(2) for j in range(2)}
    vmap = {"points": points}
    stage = {("X", True): 10e-15, ("X", False): 2e-15, ("X_N", True): 12e-15, ("X_N", False): 3e-15}
    data = _energy_data(plan, vmap, stage, main=1e-15)
    res, notes = M.internal_energy(data, plan, vmap)
    assert set(res) == set(logic.arcs(c))
    # the restorer's physical arcs: each output from the rail on its inverter's gate
    assert {(a.output, a.pin) for a in res} == {("X", "A_N"), ("X_N", "A")}
    for a, tabs in res.items():
        assert set(tabs) == set(M.POWER_KINDS)
        for i in range(2):
            for j in range(2):
                cl = plan.loads[j] * VDD ** 2
                # within 0.01 fJ (the planted currents' sampling)
                assert tabs["rise_power"][i][j] == pytest.approx((stage[(a.output, True)] - cl + 0.5e-15) * 1e12,
                                                                 abs=1e-5), (a, i, j)
                assert tabs["fall_power"][i][j] == pytest.approx((stage[(a.output, False)] + 0.5e-15) * 1e12,
                                                                 abs=1e-5), (a, i, j)
    assert notes["shared_pj"] == pytest.approx(0.5e-3, rel=1e-3) and notes["idle_stage_pj"] == 0.0
    # a deck without supply currents (a pass cell's) is refused
    with pytest.raises(M.MeasureError, match="no supply currents"):
        M.internal_energy(data, plan, {"points": {(0, 0): {"load": 1e-15}}})


def test_internal_energy_needs_both_edges_of_every_arc():
    c = "drrest_1"
    plan = _plan(c, slews=[2e-11], loads=[1e-15], period=8e-9, powered=True)
    vmap = {"points": {(0, 0): {"supply": {"main": "i(m)", "X": "i(x)", "X_N": "i(xn)"}, "load": 1e-15}}}
    data = _energy_data(plan, vmap, {(o, r): 1e-15 for o in ("X", "X_N") for r in (True, False)}, 0.0)

    class P(D.Plan):
        @property
        def events(self):
            return logic.events(self.logic_cell)[:1]
    p = P(**{k: getattr(plan, k) for k in plan.__dataclass_fields__})
    with pytest.raises(M.MeasureError, match="no fall_power|no rise_power"):
        M.internal_energy(data, p, vmap)


# ------------------------------------------------------------------ the pass chain
from drevslice.char import chain as CH  # noqa: E402


def test_chain_candidates_are_the_pass_arcs_per_pair():
    got = CH.candidates(["feyn_1", "fred_1", "toff_1"])
    per = {c: [k for k in got if k.cell == c] for c in ("feyn_1", "fred_1", "toff_1")}
    assert len(per["feyn_1"]) == 2 and len(per["toff_1"]) == 4 and len(per["fred_1"]) == 8
    assert {(k.pin, k.output) for k in per["fred_1"]} == {("A", "P"), ("B", "P"), ("A", "Q"), ("B", "Q")}
    assert {k.when for k in per["toff_1"]} == {(("A", a), ("B", b)) for a in (0, 1) for b in (0, 1)}
    assert per["toff_1"][-1].text == "toff_1 C/C_N -> R/R_N when A&B"
    assert CH.pass_cells() == [c for c in cell_names() if c in ("feyn_1", "fred_1", "toff_1")]
    with pytest.raises(CH.ChainError):
        CH.candidates(["drrest_1"])


def test_chain_deck_connects_each_stage_to_the_next(tmp_path):
    ports = {"feyn_1": "A A_N B B_N VGND VNB VPB VPWR Q Q_N", "drrest_1": "A A_N VGND VNB VPB VPWR X X_N"}
    nets = {}
    for c, p in ports.items():
        nets[c] = tmp_path / f"{c}.spice"
        nets[c].write_text(f".subckt drevslice__{c} {p}\n.ends\n")
    plan = CH.ChainPlan(vdd=VDD, temp=25, models=Path("m"), section="tt", stages=3, slew=1.5e-9, netlists=nets,
                        powered=["drrest_1"], pass_cells=["feyn_1"])
    cands = CH.candidates(["feyn_1"])
    vm = CH.write_deck(plan, tmp_path, cands[:1], 3, "chain")
    text = (tmp_path / "chain.spice").read_text()
    inst = re.findall(r"^Xc0_s(\d) (.*) drevslice__feyn_1$", text, re.M)
    assert [k for k, _ in inst] == ["0", "1", "2"]
    for k, conn in inst:
        n = dict(zip(ports["feyn_1"].split(), conn.split()))
        assert (n["B"], n["B_N"], n["Q"], n["Q_N"]) == (f"c0_n{k}_t", f"c0_n{k}_c", f"c0_n{int(k) + 1}_t",
                                                       f"c0_n{int(k) + 1}_c")
        assert n["A"] == "c0_h_a" and n["VPWR"] == "vdd" and n["VGND"] == "0"
    end = re.findall(r"^Xc0_end (.*) drevslice__drrest_1$", text, re.M)
    e = dict(zip(ports["drrest_1"].split(), end[0].split()))
    assert (e["A"], e["A_N"]) == ("c0_n3_t", "c0_n3_c")
    assert re.search(r"^Vc0_h_a c0_h_a 0 0(\.0)?$", text, re.M)       # the arc's condition: A = 0
    assert vm["chains"][0]["true"] == "v(c0_n3_t)" and text.count("\ntran ") == 1
    assert vm["period"] == pytest.approx(plan.ramp + 3 * CH.STAGE_TIME)


def _chain_waves(plan, vm, tr_true, tr_comp, invert=False, stop=1.0):
    t = np.linspace(0, vm["tstop"], 40001)
    T = vm["period"]
    data = {"time": t}
    ch = vm["chains"][0]
    d0, d1 = CH.T0, CH.T0 + T
    data[ch["drive"]] = np.interp(t, [0, d0, d0 + plan.ramp, d1, d1 + plan.ramp], [0, 0, VDD, VDD, 0])
    for rail, tr in (("true", tr_true), ("complement", tr_comp)):
        up = (rail == "true") != invert
        r = tr / 0.6
        a, b = (0.0, VDD * stop) if up else (VDD, VDD * (1 - stop))
        data[ch[rail]] = np.interp(t, [0, d0 + 1e-9, d0 + 1e-9 + r, d1 + 1e-9, d1 + 1e-9 + r], [a, a, b, b, a])
    return data


@pytest.mark.parametrize("invert", [False, True])
def test_chain_measure_and_slowest_both_orders(tmp_path, invert):
    nets = {c: tmp_path / f"{c}.spice" for c in ("feyn_1", "drrest_1")}
    nets["feyn_1"].write_text(".subckt drevslice__feyn_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N\n.ends\n")
    nets["drrest_1"].write_text(".subckt drevslice__drrest_1 A A_N VGND VNB VPB VPWR X X_N\n.ends\n")
    plan = CH.ChainPlan(vdd=VDD, temp=25, models=Path("m"), section="tt", stages=2, slew=1.5e-9, netlists=nets,
                        powered=["drrest_1"], pass_cells=["feyn_1"])
    vm = CH.write_deck(plan, tmp_path, CH.candidates(["feyn_1"])[:1], 2, "chain")
    for slow_rail in ("true", "complement"):
        trs = {"true": 3e-9, "complement": 2e-9} if slow_rail == "true" else {"true": 2e-9, "complement": 3e-9}
        edges = CH.measure(_chain_waves(plan, vm, trs["true"], trs["complement"], invert), plan, vm)
        assert len(edges) == 4
        s = CH.slowest(edges)
        assert s["rail"] == slow_rail and s["transition"] == pytest.approx(3e-9 * 0.6 / 0.6, rel=1e-3)
        assert {e["edge"] for e in edges if e["rail"] == "true"} == {"rise", "fall"}
    # an end that does not settle before the next edge is refused
    with pytest.raises(M.MeasureError, match="period is too short"):
        CH.measure(_chain_waves(plan, vm, 3e-9, 2e-9, invert, stop=0.95), plan, vm)


@pytest.mark.parametrize("vals", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (2.0, 1.0, 3.0)])
def test_chain_slowest_is_the_largest(vals):
    edges = [{"transition": v, "k": k} for k, v in enumerate(vals)]
    assert CH.slowest(edges)["transition"] == 3.0
    with pytest.raises(CH.ChainError):
        CH.slowest([])


@pytest.mark.parametrize("last,slow,ok", [(8.0, 8.0, True), (8.0, 7.9999, True), (8.0, 8.0001, False),
                                          (1.5, 1.0, True), (1.4999, 1.0, False)])
def test_powered_index_against_the_chain_and_max_transition(last, slow, ok):
    """The index's last point at the slowest chain edge passes, just below it fails; at
    max_transition (1.5 ns) passes, just below fails."""
    probs = CH.index_problems([0.02, 0.06, 0.2, 0.6, last], 1.5, slow)
    assert (probs == []) is ok, probs
    if not ok:
        assert "last point" in probs[0]


# ------------------------------------------------------------------ Liberty of a powered cell
def _fake_powered_result(c):
    res = _fake_result(c)
    n = len(C.powered_index())
    nj = len(spec()["characterisation"]["output_load"])
    tab = [[0.1] * nj for _ in range(n)]
    res["timing"] = {a: {k: tab for k in M.KINDS} for a in logic.arcs(c)}
    res["power"] = {a: {"rise_power": [[0.004] * nj for _ in range(n)], "fall_power": [[-0.001] * nj for _ in range(n)]}
                    for a in logic.arcs(c)}
    res["energy_notes"] = {"shared_pj": 0.0, "idle_stage_pj": 0.0}
    return res


def test_liberty_entry_of_a_powered_cell(tmp_path):
    c = "drrest_1"
    e = C.logic_cell(c, _fake_powered_result(c), spec()["liberty_limits"], C.load_schematic(c))
    assert e["index_1"] == C.powered_index()
    assert e["template"] == f"drevslice_delay_{len(C.powered_index())}x4" and e["power_template"].startswith(
        "drevslice_power_")
    assert e["comment"][0].endswith("4 with a drain, gate or source on VGND or VPWR.")
    pins = {p["name"]: p for p in e["pins"]}
    # the restorer's physical groups: X from A_N (its inverter's gate), X_N from A
    assert {o: [(g["related_pin"], g["when"]) for g in pins[o]["internal_power"]] for o in cell(c)["outputs"]} == \
        {"X": [("A_N", "")], "X_N": [("A", "")]}
    assert {o: [g["related_pin"] for g in pins[o]["timing"]] for o in cell(c)["outputs"]} == \
        {"X": ["A_N"], "X_N": ["A"]}
    # its inputs take the powered input limit, a point of its own index
    for p in cell(c)["inputs"]:
        assert pins[p]["max_transition"] == spec()["liberty_limits"]["input_max_transition"]["powered"]
    for o in cell(c)["outputs"]:
        pw = pins[o]["internal_power"]
        want = [a for a in logic.arcs(c) if a.output == o]
        assert [(g["related_pin"], g["when"], g["related_pg_pin"]) for g in pw] == [(a.pin, a.when_text, "VPWR")
                                                                                   for a in want]
    assert "internal_power" not in pins["A"]
    res = _fake_powered_result(c)
    del res["power"][logic.arcs(c)[1]]
    with pytest.raises(C.CharError, match="no internal energy"):
        C.logic_cell(c, res, spec()["liberty_limits"], C.load_schematic(c))
    # a pass cell's entry has no internal power and the library's template
    f = C.logic_cell("feyn_1", _fake_result("feyn_1"), spec()["liberty_limits"], C.check_no_internal_power("feyn_1"))
    assert "index_1" not in f and not any("internal_power" in p for p in f["pins"])


def test_liberty_round_trip_with_internal_power(tmp_path):
    tab = [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]]
    pw = [[0.004, 0.005], [0.006, 0.007], [-0.001, 0.008]]
    lib = {"name": "x", "corner_name": "c", "header": ["h"], "attrs": [],
           "corner": {"temp": 25.0, "vdd": 1.8},
           "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80},
           "limits": {"max_transition": 1.5, "max_capacitance": 0.05}, "template": "t",
           "index_1": [0.02, 0.06], "index_2": [0.001, 0.002],
           "extra_templates": [{"group": "lu_table_template", "name": "t3", "variable_1": "input_net_transition",
                                "variable_2": "total_output_net_capacitance", "index_1": [0.02, 0.06, 1.5],
                                "index_2": [0.001, 0.002]},
                               {"group": "power_lut_template", "name": "p3", "variable_1": "input_transition_time",
                                "variable_2": "total_output_net_capacitance", "index_1": [0.02, 0.06, 1.5],
                                "index_2": [0.001, 0.002]}],
           "cells": [{"name": "c1", "area": 1.0, "template": "t3", "power_template": "p3",
                      "index_1": [0.02, 0.06, 1.5], "pg_pins": [("VPWR", "primary_power", [])],
                      "pins": [{"name": "A", "direction": "input", "capacitance": 0.001},
                               {"name": "X", "direction": "output", "function": "A",
                                "timing": [{"related_pin": "A", "timing_sense": "positive_unate", "when": "",
                                            "sdf_cond": "", "cell_rise": tab, "cell_fall": tab,
                                            "rise_transition": tab, "fall_transition": tab}],
                                "internal_power": [{"related_pin": "A", "related_pg_pin": "VPWR", "when": "",
                                                    "rise_power": pw, "fall_power": pw}]}]}]}
    p = tmp_path / "x.lib"
    liberty.write(p, lib)
    g = liberty.read(p)
    assert g.one("power_lut_template", "p3").attr("variable_1") == "input_transition_time"
    x = g.one("cell", "c1").one("pin", "X")
    ig = x.one("internal_power")
    assert ig.attr("related_pg_pin") == "VPWR" and ig.attr("when", None) is None
    assert liberty.table(ig.one("rise_power"))["values"] == pw and ig.one("rise_power").args == ["p3"]
    tg = x.one("timing")
    assert tg.one("cell_rise").args == ["t3"] and liberty.table(tg.one("cell_rise"))["index_1"] == [0.02, 0.06, 1.5]


# ------------------------------------------------------------------ a pass cell's period
def test_series_depth_from_the_schematics():
    """Transmission gates in series on the longest pass path: one in feyn_1 and fred_1,
    two in toff_1's arms that conduct when A and B (inner node between them)."""
    assert {c: C.series_depth(c) for c in ("feyn_1", "fred_1", "toff_1", "drrest_1")} == \
        {"feyn_1": 1, "fred_1": 1, "toff_1": 2, "drrest_1": 1}


def _dev(name, d, s_, g="G"):
    return {"name": name, "model": "sky130_fd_pr__nfet_01v8", "d": d, "g": g, "s": s_, "b": "VNB"}


@pytest.mark.parametrize("devs,depth", [
    # B - n1 - n2 - Q: three in series
    ([_dev("N0", "Q", "n2"), _dev("N1", "n2", "n1"), _dev("N2", "n1", "B")], 3),
    # the same with a direct gate beside it: the fewest hops count (one)
    ([_dev("N0", "Q", "n2"), _dev("N1", "n2", "n1"), _dev("N2", "n1", "B"), _dev("N3", "Q", "B")], 1),
    # two in parallel between the same nets: one hop
    ([_dev("N0", "Q", "B"), _dev("N1", "B", "Q", g="H")], 1),
    # a path through a supply pin is not a pass path
    ([_dev("N0", "Q", "VGND"), _dev("N1", "VGND", "B")], 1),
    # and not through another pass input: Q reaches B only through B_N
    ([_dev("N0", "Q", "B_N"), _dev("N1", "B_N", "n1"), _dev("N2", "n1", "B")], 1)])
def test_series_depth_of_planted_schematics(monkeypatch, devs, depth):
    monkeypatch.setattr(C, "load_schematic", lambda c: devs)
    assert C.series_depth("feyn_1") == depth


def test_pass_cell_period_per_series_gate(tmp_path, monkeypatch):
    monkeypatch.setattr(C, "kit_dir", lambda kit: tmp_path)
    (tmp_path / "m.spice").write_text("* models\n")
    sp = spec()
    corner = next(iter(sp["corners"]))
    changed = dict(sp, corners={corner: dict(sp["corners"][corner], models="m.spice")})
    monkeypatch.setattr(C, "spec", lambda: changed)
    assert C.corner_plan(corner, tmp_path / "n", "feyn_1").period == pytest.approx(C.PERIOD)
    assert C.corner_plan(corner, tmp_path / "n", "toff_1").period == pytest.approx(2 * C.PERIOD)


# ------------------------------------------------------------------ pin charge from rest (inner nets)
def test_cells_with_inner_nets():
    assert {c: C.inner_nets(c) for c in ("feyn_1", "fred_1", "toff_1", "drrest_1")} == \
        {"feyn_1": [], "fred_1": [], "toff_1": ["I1", "I2"], "drrest_1": []}


def _toff_deck(tmp_path, cold):
    ports = ["A", "A_N", "B", "B_N", "C", "C_N", "VGND", "VNB", "VPB", "VPWR", "R", "R_N"]
    net = tmp_path / "n.spice"
    net.write_text(".subckt x " + " ".join(ports) + "\n.ends\n")
    plan = _plan("toff_1", netlist=net, cell="x", slews=[2e-11], loads=[1e-15], cold_caps=cold, period=8e-9)
    return plan, D.write_deck(plan, tmp_path)


def test_cold_deck_of_a_cell_with_inner_nets(tmp_path):
    """One unloaded instance per pair and per code with the pair at 0 (3 x 4), each
    starting at rest; each rail's charge over each of its two edges."""
    plan, vmap = _toff_deck(tmp_path, True)
    text = (tmp_path / "cap.spice").read_text()
    assert vmap["decks"] == ["leak.spice", "deck.spice", "cap.spice"]
    assert len(re.findall(r"^Xck", text, re.M)) == 12 and text.count("\ntran ") == 1 and "uic" not in text
    assert sorted(vmap["cold"]) == sorted(cell("toff_1")["inputs"])
    for pin, edges in vmap["cold"].items():
        assert len(edges) == 8 and sum(1 for r, _, _ in edges if r) == 4, pin
    (tmp_path / "x").mkdir()
    _, vmap = _toff_deck(tmp_path / "x", False)
    assert "cold" not in vmap and not (tmp_path / "x" / "cap.spice").exists()


@pytest.mark.parametrize("walk,rest", [(1.0, 2.0), (2.0, 1.0)])
def test_capacitance_is_the_largest_of_the_walk_and_the_rest_starts(tmp_path, walk, rest):
    plan, vmap = _toff_deck(tmp_path, True)
    # the walk: `walk` fF on every change of every pin
    t = np.linspace(0, plan.tstop, 40001)
    data = {"time": t}
    rl = logic.rails("toff_1")
    for pin, names in vmap["cap"].items():
        pair, inv = rl[pin]
        cur = np.zeros_like(t)
        for ev in plan.events:
            if ev.pair == pair:
                w0 = plan.t0 + ev.index * plan.period
                m = (t >= w0) & (t < w0 + 1e-9)
                cur[m] = (-1 if ev.rise != inv else 1) * VDD * walk * 1e-15 / 1e-9
        data[names["i"]] = cur
    # from rest: `rest` fF on every edge
    tc = np.linspace(0, plan.t0 + 2 * plan.period, 20001)
    cold = {"time": tc}
    for pin, edges in vmap["cold"].items():
        for r, (w0, w1), name in edges:
            cur = cold.setdefault(name, np.zeros_like(tc))
            m = (tc >= w0) & (tc < w0 + 1e-9)
            cur[m] = (-1 if r else 1) * VDD * rest * 1e-15 / 1e-9
    res = M.capacitance(data, plan, vmap, cold)
    for pin, c in res.items():
        assert c["rise_capacitance"] == pytest.approx(max(walk, rest) * 1e-3, rel=0.02), pin
        assert c["fall_capacitance"] == pytest.approx(max(walk, rest) * 1e-3, rel=0.02), pin
    # an edge from rest whose charge runs against it is refused
    name = vmap["cold"]["B"][0][2]
    cold[name] = -cold[name]
    with pytest.raises(M.MeasureError, match="against the edge from rest"):
        M.capacitance(data, plan, vmap, cold)
