"""Gate 4 (function after extraction, and the CDL before layout): the judging
function on planted values (each swing limit just inside and just outside, at each
end, per output and per corner, worst values on unequal inputs in both orders), the
Verilog model against the rule table's logic, the deck's connection by position and
by name, garbled and missing inputs, an absent tool, and the whole gate on copies
with fault patches: inputs swapped in a layout (caught after extraction), ports
exchanged on a CDL's .subckt line (caught by the CDL simulation by position).

A powered cell (a level restorer): which cells are powered, the specification's
restorer values checked, the short-input sources' levels, the bench figures read
from planted sweep files, and the whole gate with the input shortfall one sweep step
past what the cell takes at the slow corner (fails) and at that value (passes)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import FAULTS, apply_patch, copy_project, env_for

from drevslice import logic
from drevslice.rules import TableError, ports
from drevslice.signoff import func as F

SWING = {"high_min": 0.95, "low_max": 0.05}
CODES = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
VDD = 1.8


def model(codes=CODES):
    return [{"Q": a ^ b, "Q_N": 1 - (a ^ b)} for a, b in codes]


def ideal(codes=CODES, vdd=VDD):
    return [{o: v * vdd for o, v in m.items()} for m in model(codes)]


def judge(samples, vdd=VDD, corner="c"):
    return F.judge_corner(corner, vdd, samples, model(), CODES, SWING)


# ------------------------------------------------------------------ classify / limits
@pytest.mark.parametrize("frac,want", [(0.9501, 1), (0.95, 1), (0.9499, None), (0.0499, 0), (0.05, 0),
                                       (0.0501, None), (0.5, None), (1.0, 1), (0.0, 0)])
def test_classify_limits(frac, want):
    assert F.classify(frac * VDD, VDD, 0.95, 0.05) == want


def test_ideal_waveforms_pass():
    r = judge(ideal())
    assert r.ok and not r.misses


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("end", ["high", "low"])
@pytest.mark.parametrize("inside", [True, False])
def test_one_output_one_end_just_past_or_inside(output, end, inside):
    """One output misses (or just reaches) the swing at one end; every other sample is ideal."""
    s = ideal()
    want = model()
    k = next(i for i, m in enumerate(want) if m[output] == (1 if end == "high" else 0))
    frac = (0.9501 if inside else 0.9499) if end == "high" else (0.0499 if inside else 0.0501)
    s[k][output] = frac * VDD
    r = judge(s)
    assert r.ok == inside, r.misses
    if not inside:
        assert len(r.misses) == 1 and r.misses[0].startswith(output + " ")
    worst = r.worst_high if end == "high" else r.worst_low
    assert abs(worst[0] - frac) < 1e-12 and worst[1].startswith(output + " ")


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_one_corner_fails_the_other_passes(failing):
    good = judge(ideal(), corner="tt" if failing == "ss" else "ss")
    bad_s = ideal(vdd=1.6)
    bad_s[1]["Q"] = 0.94 * 1.6
    bad = judge(bad_s, vdd=1.6, corner=failing)
    assert good.ok and not bad.ok
    for order in ([good, bad], [bad, good]):
        assert F.verdict(order) is False
    assert F.verdict([good]) is True
    assert F.verdict([]) is False


def test_worst_values_unequal_inputs_both_orders():
    s = ideal()
    highs = [k for k, m in enumerate(model()) if m["Q"] == 1]          # Q high at codes 1 and 3
    lows = [k for k, m in enumerate(model()) if m["Q"] == 0]
    for a, b in ((0.97, 0.99), (0.99, 0.97)):
        s = ideal()
        s[highs[0]]["Q"], s[highs[1]]["Q"] = a * VDD, b * VDD
        r = judge(s)
        assert abs(r.worst_high[0] - min(a, b)) < 1e-12
    for a, b in ((0.01, 0.03), (0.03, 0.01)):
        s = ideal()
        s[lows[0]]["Q"], s[lows[1]]["Q"] = a * VDD, b * VDD
        r = judge(s)
        assert abs(r.worst_low[0] - max(a, b)) < 1e-12


def test_simulation_against_model_mismatch_fails():
    s = ideal()
    s[1]["Q"], s[1]["Q_N"] = 0.0, VDD        # both outputs full swing but the wrong way
    r = judge(s)
    assert not r.ok and len(r.misses) == 2 and all("Verilog model" in m for m in r.misses)


def test_model_x_fails():
    m = model()
    m[2]["Q"] = "x"
    r = F.judge_corner("c", VDD, ideal(), m, CODES, SWING)
    assert not r.ok


def test_an_end_never_exercised_fails():
    codes = [(0, 0), (0, 0)]
    m = [{"Q": 0, "Q_N": 1}] * 2
    r = F.judge_corner("c", VDD, [{"Q": 0.0, "Q_N": VDD}] * 2, m, codes, SWING)
    assert not r.ok and any("untested" in x for x in r.misses)


def test_sample_count_mismatch_fails():
    with pytest.raises(F.FuncError):
        F.judge_corner("c", VDD, ideal()[:-1], model(), CODES, SWING)
    with pytest.raises(F.FuncError):
        F.judge_corner("c", VDD, [], [], [], SWING)
    s = ideal()
    del s[0]["Q_N"]
    with pytest.raises(F.FuncError):
        judge(s)


def test_model_against_table():
    codes = [(0, 0), (0, 1)]
    table = [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}]
    assert F.model_against_table(table, table, codes) == []
    bad = [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 1}]
    m = F.model_against_table(bad, table, codes)
    assert len(m) == 1 and m[0].startswith("Q_N at code 01")
    xs = [{"Q": 0, "Q_N": 1}, {"Q": "x", "Q_N": 0}]
    assert len(F.model_against_table(xs, table, codes)) == 1
    with pytest.raises(F.FuncError):
        F.model_against_table(table[:1], table, codes)
    with pytest.raises(F.FuncError):
        F.model_against_table([{"Q": 0}, table[1]], table, codes)


# ------------------------------------------------------------------ the deck
def _x_line(text: str, k: int) -> list[str]:
    x = [ln for ln in text.splitlines() if ln.startswith(f"X{k} ")]
    assert len(x) == 1, text
    return x[0].split()[1:-1]


LOGIC_CELLS = ["feyn_1", "fred_1", "toff_1", "drrest_1"]


@pytest.mark.parametrize("c", LOGIC_CELLS)
def test_deck_by_position_ignores_the_subckt_names(tmp_path, c):
    """A netlist whose .subckt line lists the ports in another order: by position the
    rule table's order is kept (the stimulus lands on the wrong nets); by name the
    nodes follow the .subckt line."""
    order = ports(c)
    shuffled = order[2:3] + order[1:2] + order[0:1] + order[3:]        # first and third exchanged
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(shuffled)}\n.ends\n")
    codes = logic.walk_codes(c)
    text, info = F.deck(c, [F.Netlist("pos", net, True)], "tt_025C_1v80", codes)
    by_pos = dict(zip(order, _x_line(text, 0)))
    text, info = F.deck(c, [F.Netlist("name", net, False)], "tt_025C_1v80", codes)
    by_name = dict(zip(shuffled, _x_line(text, 0)))
    assert by_pos == by_name                                  # the same node for each rule-table pin ...
    assert _x_line(text, 0) != list(by_pos[p] for p in order)  # ... but in the other order on the X line
    assert by_pos[order[0]] == f"in_{order[0].lower()}"
    assert set(info["outs"]["name"]) == set(F.cell(c)["outputs"])


def test_deck_two_netlists_share_the_sources(tmp_path):
    c = "fred_1"
    order = ports(c)
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(f".subckt {F.full_name(c)} {' '.join(reversed(order))}\n.ends\n")
    b.write_text(f".subckt {F.full_name(c)}__1 {' '.join(order)}\n.ends\n")
    text, info = F.deck(c, [F.Netlist("x", a, False), F.Netlist("y", b, True)], "tt_025C_1v80", logic.walk_codes(c))
    x0, x1 = _x_line(text, 0), _x_line(text, 1)
    assert list(reversed(x0))[:len(F.cell(c)["inputs"])] == x1[:len(F.cell(c)["inputs"])]
    assert set(info["outs"]["x"].values()).isdisjoint(info["outs"]["y"].values())
    assert sum(1 for ln in text.splitlines() if ln.startswith("Vin_")) == len(F.cell(c)["inputs"])


def test_deck_stimulus_follows_the_codes(tmp_path):
    """Each input source's levels at the end of each code are the code's rail values."""
    c = "fred_1"
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(ports(c))}\n.ends\n")
    codes = logic.walk_codes(c)
    text, info = F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", codes)
    vdd = info["vdd"]
    for ln in text.splitlines():
        if not ln.startswith("Vin_"):
            continue
        pin = next(p for p in F.cell(c)["inputs"] if ln.split()[0] == f"Vin_{p.lower()}")
        nums = [float(x) for x in ln[ln.index("pwl(") + 4:ln.rindex(")")].split()]
        pts = list(zip(nums[::2], nums[1::2]))
        for k, code in enumerate(codes):
            tend = F.T0 + k * F.PERIOD
            level = [v for t, v in pts if t <= tend][-1]
            assert level == logic.pin_values(c, code)[pin] * vdd, (pin, k)


def test_deck_port_count_and_names_checked(tmp_path):
    c = "feyn_1"
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(ports(c)[:-1])}\n.ends\n")
    with pytest.raises(F.FuncError, match="ports"):
        F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", logic.walk_codes(c))
    with pytest.raises(F.FuncError, match="unconnected|not in the netlist"):
        F.deck(c, [F.Netlist("n", net, False)], "tt_025C_1v80", logic.walk_codes(c))
    net.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(F.FuncError, match="no .subckt"):
        F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", logic.walk_codes(c))
    with pytest.raises(F.FuncError, match="missing"):
        F.subckt_ports(tmp_path / "none.spice", F.full_name(c))


def test_renamed_copy(tmp_path):
    src = tmp_path / "a.spice"
    src.write_text("* x\n.subckt cellx A B\nX1 A B m\n.ends\n")
    out = F.renamed_copy(src, "cellx", "cellx__1", tmp_path / "b.spice")
    assert out.read_text() == "* x\n.subckt cellx__1 A B\nX1 A B m\n.ends\n"
    with pytest.raises(F.FuncError):
        F.renamed_copy(src, "celly", "celly__1", tmp_path / "c.spice")


# ------------------------------------------------------------------ a powered cell
POWERED = "drrest_1"


@pytest.mark.parametrize("c", LOGIC_CELLS)
def test_powered_cells_are_read_from_the_schematic(c):
    """Only a cell with a device's drain or source on a power pin gets the short-input run."""
    assert F.powered(c) == (c == POWERED)


def _spec_with(monkeypatch, restorer):
    from drevslice.rules import Node, spec
    data = {k: v for k, v in spec().items() if k != "restorer"}
    if restorer is not None:
        data["restorer"] = restorer
    monkeypatch.setattr(F, "spec", lambda: Node(data, "tech/specification.yaml"))


@pytest.mark.parametrize("key", ["input_shortfall", "sweep_step"])
@pytest.mark.parametrize("value,ok", [(0.3, True), (0.0, False), (-0.1, False), (0.7999, True), (0.8, False),
                                      ("0.3", False), (True, False)])
def test_restorer_values_checked(monkeypatch, key, value, ok):
    """Each value above 0 and below half the lowest corner VDD (1.6 V at ss): 0.7999 V
    passes, 0.8 V fails; a missing key or section fails naming it."""
    good = {"input_shortfall": 0.3, "sweep_step": 0.01}
    _spec_with(monkeypatch, {**good, key: value})
    if ok:
        assert F.restorer()[key] == value
    else:
        with pytest.raises(F.FuncError, match=rf"^tech/specification.yaml: restorer.{key} is "):
            F.restorer()
    _spec_with(monkeypatch, {k: v for k, v in good.items() if k != key})
    with pytest.raises(TableError, match=rf"restorer.{key}"):
        F.restorer()
    _spec_with(monkeypatch, None)
    with pytest.raises(TableError, match="restorer"):
        F.restorer()


SHORT = {"input_shortfall": 0.3, "sweep_step": 0.01}


def _short_deck(tmp_path, nets_by_position=(True,)):
    c = POWERED
    nets = []
    for k, pos in enumerate(nets_by_position):
        n = tmp_path / f"n{k}.spice"
        n.write_text(f".subckt {F.full_name(c)}{'' if k == 0 else f'__{k}'} {' '.join(ports(c))}\n.ends\n")
        nets.append(F.Netlist(f"net{k}", n, pos))
    codes = logic.walk_codes(c)
    return c, codes, *F.deck(c, nets, "ss_100C_1v60", codes, SHORT)


def _levels(line: str, codes) -> list[float]:
    nums = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    return [[v for t, v in pts if t <= F.T0 + k * F.PERIOD][-1] for k in range(len(codes))]


def test_deck_short_input_levels(tmp_path):
    """The short-input sources sit at VDD - d and d at the end of every code; the
    full-swing sources are unchanged; every netlist has a short-input instance."""
    c, codes, text, info = _short_deck(tmp_path, (True, False))
    vdd, d = info["vdd"], SHORT["input_shortfall"]
    lines = text.splitlines()
    for pin in F.cell(c)["inputs"]:
        sh = next(ln for ln in lines if ln.startswith(f"Vsh_{pin.lower()} "))
        full = next(ln for ln in lines if ln.startswith(f"Vin_{pin.lower()} "))
        want = [logic.pin_values(c, code)[pin] for code in codes]
        assert _levels(sh, codes) == pytest.approx([d + v * (vdd - 2 * d) for v in want])
        assert _levels(full, codes) == pytest.approx([v * vdd for v in want])
    assert set(info["short_outs"]) == {"net0", "net1"}
    for k in (0, 1):
        assert sum(1 for ln in lines if ln.startswith(f"XS{k} ")) == 1
    assert any(ln.startswith("op") for ln in lines) and sum(1 for ln in lines if ln.startswith("dc ")) == 2
    assert f"tran {F.TSTEP:.3e}" in text and f"0 {F.TMAX:.3e}" in text


def test_deck_bench_instances_connected_like_the_cell(tmp_path):
    """Every bench instance of the first netlist takes its ports in the same order as
    the cell's own instance (by position here), each on its own supply source."""
    c, codes, text, info = _short_deck(tmp_path)
    order = ports(c)
    own = dict(zip(order, _x_line(text, 0)))
    bench = [ln.split() for ln in text.splitlines()
             if ln.startswith("X") and not ln.startswith(("X0 ", "XS0 "))]
    assert len(bench) == 1 + 2 * 2 + 1 + 2          # energy, rest (2 codes x 2 levels), equal, shortfall (2 codes)
    for f in bench:
        conn = dict(zip(order, f[1:-1]))
        assert f[-1] == F.full_name(c)
        assert conn["VGND"] == own["VGND"] == "0"
        if conn["VPWR"] != "vdd":                    # the shortfall instances share the main supply
            assert conn["VPWR"].startswith("sup_") and conn["VPB"] == conn["VPWR"]
    assert len(info["bench"]["rest"]) == 4 and set(info["bench"]["shortfall"]) == {"0", "1"}


def _write(path, names, rows):
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))


def _planted_bench(tmp_path, miss_at=None, sweep_to=None):
    """Sweep files for the bench of a stub netlist: outputs ideal, except the first
    output of code 0 leaving the swing from miss_at on."""
    import numpy as np
    c, codes, text, info = _short_deck(tmp_path)
    b, vdd = info["bench"], info["vdd"]
    run = tmp_path / "run"
    run.mkdir()
    names = [r["supply"] for r in b["rest"].values()] + [v for r in b["rest"].values() for v in r["inputs"].values()]
    _write(run / "rest.txt", ["vdd"] + names, [[vdd] + [-1e-9] * len(b["rest"]) + [0.0] * (len(names) - len(b["rest"]))])
    dd = np.round(np.arange(0, (sweep_to or vdd / 2) + 1e-9, 0.01), 6)
    cols, heads = [dd], ["v-sweep"]
    for bits, outs in b["shortfall"].items():
        want = logic.evaluate(c, (int(bits),))
        for k, (o, v) in enumerate(outs.items()):
            col = np.full(len(dd), vdd * want[o])
            if miss_at is not None and bits == "0" and k == 0:
                col = np.where(dd >= miss_at - 1e-9, (0.06 if not want[o] else 0.94) * vdd, col)
            cols.append(col)
            heads.append(v)
    _write(run / "shortfall.txt", heads, np.array(cols).T)
    lv = np.round(np.arange(0, vdd + 1e-9, 0.01), 6)
    eq = [lv] + [np.where(lv < vdd / 2, vdd, 0.0) for _ in b["equal"]["outs"]] + [-1e-5 * np.exp(-((lv - 0.85) / 0.1) ** 2)]
    _write(run / "equal.txt", ["v-sweep"] + list(b["equal"]["outs"].values()) + [b["equal"]["i"]], np.array(eq).T)
    t = np.linspace(0, F.T0 + (len(codes) - 1) * F.PERIOD, 2001)
    tran = {"time": t, b["energy"]["i"]: np.full(len(t), -1e-6)}
    return c, codes, info, tran, run


@pytest.mark.parametrize("miss_at,take", [(None, 0.8), (0.5, 0.49), (0.01, 0.0), (0.0, None)])
def test_bench_shortfall_read(tmp_path, miss_at, take):
    c, codes, info, tran, run = _planted_bench(tmp_path, miss_at)
    b = F.read_bench(c, "ss_100C_1v60", info, tran, run)
    assert (b.take is None) if take is None else b.take == pytest.approx(take)
    assert (b.first_miss is None) == (miss_at is None)
    if miss_at is not None:
        assert b.first_miss[0] == pytest.approx(miss_at) and "at code 0" in b.first_miss[1]
    assert all(v == pytest.approx(1e-9) for v in b.rest.values()) and b.input_current == 0.0
    assert [lv for lv, _, _ in b.equal] == pytest.approx([0.0, 0.8, 1.6])
    assert b.peak == pytest.approx((1e-5, 0.85))
    # a constant 1 uA over each 10 ns change: 1.6 V x 1 uA x 10 ns; one output rises per change
    assert [e for _, e, _ in b.energy] == pytest.approx([1.6 * 1e-6 * F.PERIOD] * 2, rel=1e-6)
    assert [ld for _, _, ld in b.energy] == pytest.approx([float(F.spec()["sdc"]["output_load"]) * 1e-12 * 1.6 ** 2] * 2)
    lines = F.bench_lines(c, b)
    assert [ln.split()[0] for ln in lines] == ["rest", "shortfall", "equal", "energy"]


def test_bench_sweep_short_or_missing_fails(tmp_path):
    c, codes, info, tran, run = _planted_bench(tmp_path, sweep_to=0.5)
    with pytest.raises(F.FuncError, match="does not run from 0 to VDD/2"):
        F.read_bench(c, "ss_100C_1v60", info, tran, run)
    (run / "rest.txt").unlink()
    with pytest.raises(F.FuncError, match="missing"):
        F.read_bench(c, "ss_100C_1v60", info, tran, run)


def test_report_lines_read_back_by_the_datasheet():
    """The powered cell's report lines, as gate 4 writes them, are what the datasheet
    writer reads (drevslice.views.datasheet.func_powered): every figure comes back."""
    from drevslice.views import datasheet as DS
    c = POWERED
    outs = F.cell(c)["outputs"]
    codes = logic.walk_codes(c)
    ok = F.CornerResult("x", True, (0.999, "X"), (0.001, "X"), [])

    def corner(k, name, vdd, take):
        r = F.CornerResult(name, True, (0.99 - k / 100, "X at code 1 (step 1)"), (0.01 + k / 100, "X"), [])
        b = F.Bench(name, vdd, "extracted", 0.3, 0.01,
                    {("0", "full"): 2.8e-10 * (k + 1), ("1", "full"): 2.9e-10 * (k + 1),
                     ("0", "short"): 2.6e-8 * (k + 1), ("1", "short"): 2.7e-8 * (k + 1)},
                    0.0, take, (take + 0.01, "X at code 0 0.0537 VDD"),
                    [(0.0, {o: vdd for o in outs}, 4e-12), (vdd / 2, {o: 0.4 * vdd for o in outs}, 3.1e-5),
                     (vdd, {o: 0.0 for o in outs}, 5e-10)],
                    (3.2e-5, 0.92), [("A rises", 2.2e-14, 1.6e-14), ("A falls", 2.3e-14, 1.6e-14)])
        return r, b
    (r1, b1), (r2, b2) = corner(0, "tt_025C_1v80", 1.8, 0.75), corner(1, "ss_100C_1v60", 1.6, 0.7)
    res = F.CellResult(codes, [], [ok, ok], [ok, ok], F.restorer(), [r1, r2], [ok, ok], [b1, b2])
    text = "\n".join(["# run: r", "# tools: t"] + F.report_lines(c, res) + ["", "RESULT: PASS", ""])
    got = DS.func_powered(text, F.full_name(c), ["tt_025C_1v80", "ss_100C_1v60"], outs)
    assert got["d"] == 0.3 and got["label"] == "extracted"
    for (r, b) in ((r1, b1), (r2, b2)):
        g = got["corners"][b.corner]
        assert g["short"] == (round(r.worst_high[0], 5), round(r.worst_low[0], 5), "PASS")
        assert g["rest"]["full"] == [(bits, pytest.approx(b.rest[(bits, "full")], rel=1e-3)) for bits in "01"]
        assert g["rest"]["short"] == [(bits, pytest.approx(b.rest[(bits, "short")], rel=1e-3)) for bits in "01"]
        assert g["take"] == b.take and g["step"] == 0.01 and g["miss"].startswith(f"first miss at {b.take + 0.01:.3g} V")
        assert [lv for lv, _, _ in g["equal"]] == pytest.approx([lv for lv, _, _ in b.equal], rel=1e-3)
        assert g["equal"][1][1] == {o: pytest.approx(0.4) for o in outs}
        assert g["equal"][1][2] == pytest.approx(3.1e-5, rel=1e-3) and g["peak"] == pytest.approx(b.peak, rel=1e-3)
        assert g["energy"]["changes"] == [(w, pytest.approx(e, rel=1e-4), pytest.approx(ld, rel=1e-4))
                                          for w, e, ld in b.energy]
    with pytest.raises(DS.DatasheetError, match="powered-cell lines"):
        DS.func_powered(text.replace("restorer.input_shortfall", "x"), F.full_name(c),
                        ["tt_025C_1v80", "ss_100C_1v60"], outs)
    with pytest.raises(DS.DatasheetError, match="'energy ss_100C_1v60'"):
        DS.func_powered("\n".join(ln for ln in text.splitlines() if not ln.startswith("  energy ss")),
                        F.full_name(c), ["tt_025C_1v80", "ss_100C_1v60"], outs)


@pytest.mark.parametrize("c", LOGIC_CELLS)
def test_datasheet_topology_read_from_the_schematic(c):
    """The powered cell's page names each output's driver from the schematic: a static
    inverter where one pfet from the supply and one nfet from ground share output and
    gate; a pass cell's outputs are not inverters."""
    from drevslice.views import datasheet as DS
    lines = DS.topology(c)
    assert len(lines) == len(F.cell(c)["outputs"])
    inv = [ln for ln in lines if "a static inverter of" in ln]
    if c == POWERED:
        assert lines == ["X = not A_N: a static inverter of A_N (pfet P0 from VPWR, nfet N0 from VGND, both gates on A_N)",
                         "X_N = not A: a static inverter of A (pfet P1 from VPWR, nfet N1 from VGND, both gates on A)"]
    else:
        assert not inv


# ------------------------------------------------------------------ garbled input
def test_icarus_output_parsing():
    good = "CODE 0 Q=0 Q_N=1\nCODE 1 Q=1 Q_N=0\nTB_DONE\n"
    assert F.parse_icarus(good, ["Q", "Q_N"], 2) == [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}]
    for bad in (good.replace("TB_DONE", ""),                       # did not finish
                good.replace("CODE 1 Q=1 Q_N=0\n", ""),             # a code missing
                good.replace("Q=1 Q_N=0", "Q=1 Q_N=?"),             # unparsable field
                good.replace("Q=1 Q_N=0", "Q=1")):                  # an output missing
        with pytest.raises(F.FuncError):
            F.parse_icarus(bad, ["Q", "Q_N"], 2)


def test_waveform_file_missing_or_garbled(tmp_path):
    with pytest.raises(F.FuncError):
        F.read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "w.txt"
    for bad in (" time v(out_q)\n 0 1.8\n 1e-9 abc\n", " time v(out_q)\n 0 1.8\n 1e-9\n",
                " time v(out_q)\n", "", " time v(out_q)\n 0 nan\n"):
        p.write_text(bad)
        with pytest.raises(F.FuncError):
            F.read_wrdata(p)
    p.write_text(" time v(out_q)\n 0 1.8\n 1e-9 1.8\n")
    assert list(F.read_wrdata(p)["v(out_q)"]) == [1.8, 1.8]
    with pytest.raises(F.FuncError):        # a vector the gate asks for is not there
        F.sample(F.read_wrdata(p), {"Q_N": "v(out_qn)"}, 1)


def _path_without(tool: str, tmp: Path) -> str:
    """A PATH of one folder linking every program of the current PATH but `tool`."""
    d = tmp / "bin"
    d.mkdir()
    for folder in os.environ["PATH"].split(os.pathsep):
        if not folder or not Path(folder).is_dir():
            continue
        for src in Path(folder).iterdir():
            if src.name != tool and not (d / src.name).exists() and os.access(src, os.X_OK):
                (d / src.name).symlink_to(src)
    path = str(d)
    assert shutil.which(tool, path=path) is None
    return path


@pytest.mark.parametrize("tool", ["ngspice", "iverilog"])
def test_tool_absent_fails(tmp_path, tool):
    c = copy_project(tmp_path / "proj")
    env = env_for(c)
    env["PATH"] = _path_without(tool, tmp_path)
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    rep = (c / "runs" / "reports" / "func.txt").read_text()
    assert f"tool '{tool}' is not on PATH" in rep and "RESULT: FAIL" in rep


def test_verilog_model_missing_fails(tmp_path):
    c = copy_project(tmp_path / "proj")
    (c / "cells" / "feyn_1" / "drevslice__feyn_1.v").unlink()
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    assert p.returncode != 0 and "is missing" in (c / "runs" / "reports" / "func.txt").read_text()


# ------------------------------------------------------------------ whole gate
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def _gate(copy: Path, *args: str) -> tuple[subprocess.CompletedProcess, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", *args], cwd=copy,
                       env=env_for(copy), capture_output=True, text=True)
    rep = copy / "runs" / "reports" / "func.txt"
    assert rep.is_file(), p.stdout + p.stderr
    return p, rep.read_text()


def _section(rep: str, c: str) -> str:
    lines = rep.splitlines()
    start = next(k for k, ln in enumerate(lines) if ln.startswith(f"drevslice__{c}: "))
    end = next((k for k in range(start + 1, len(lines)) if lines[k] and not lines[k].startswith(" ")), len(lines))
    return "\n".join(lines[start:end])


# (patch, cell): two inputs swapped where the cell is asymmetric, in the layout's pin labels
# (toff_1: a control against the target; the powered cell has one pair: its two rails swapped)
LAYOUT_FAULTS = [("func_inputs_a_b_swapped", "feyn_1"), ("fred_1_func_inputs_c_a_swapped", "fred_1"),
                 ("toff_1_func_inputs_a_c_swapped", "toff_1"), ("drrest_1_func_inputs_a_a_n_swapped", "drrest_1")]


@pytest.mark.parametrize("patch,c", LAYOUT_FAULTS)
def test_inputs_swapped_in_layout_is_caught_after_extraction(tmp_path, patch, c):
    copy = copy_project(tmp_path / "proj")
    apply_patch(copy, FAULTS / f"{patch}.patch")
    p, rep = _gate(copy, c)
    assert p.returncode != 0, rep
    assert "RESULT: FAIL" in rep and "ERROR" not in rep     # caught by the simulation, not by a crash
    sec = _section(rep, c)
    for corner in CORNERS:
        assert f"\n  {corner}: FAIL" in sec, sec           # after extraction, at both corners
        assert f"\n  CDL {corner}: PASS" in sec, sec       # the CDL is untouched
    assert "MISS" in sec


# (patch, cell): ports exchanged on the CDL's .subckt line; the devices and the layout unchanged.
# fred_1_cdl_c_a_swapped is the specification's planted patch (control C and data A).
CDL_FAULTS = [("fred_1_cdl_c_a_swapped", "fred_1"), ("cdl_ports_swapped", "feyn_1")]


@pytest.mark.parametrize("patch,c", CDL_FAULTS)
def test_cdl_ports_exchanged_fail_the_cdl_simulation(tmp_path, patch, c):
    copy = copy_project(tmp_path / "proj")
    apply_patch(copy, FAULTS / f"{patch}.patch")
    p, rep = _gate(copy, "--cdl-only", c)
    assert p.returncode != 0, rep
    assert "RESULT: FAIL" in rep and "ERROR" not in rep
    sec = _section(rep, c)
    for corner in CORNERS:
        assert f"\n  CDL {corner}: FAIL" in sec, sec
    assert "MISS" in sec and "after extraction: not run (--cdl-only)" in sec


# (patch, passes): the powered cell's input shortfall one sweep step past what it takes
# at the slow corner (0.71 V), and at that value (0.70 V); the patches change only
# tech/specification.yaml restorer.input_shortfall
CASES = Path(__file__).resolve().parent / "cases"
SHORTFALL_CASES = [("drrest_1_shortfall_0p71", False), ("drrest_1_shortfall_0p70_inside", True)]


@pytest.mark.parametrize("patch,passes", SHORTFALL_CASES)
def test_input_shortfall_just_past_fails_and_just_inside_passes(tmp_path, patch, passes):
    copy = copy_project(tmp_path / "proj")
    apply_patch(copy, CASES / f"{patch}.patch")
    p, rep = _gate(copy, "--cdl-only", POWERED)
    assert (p.returncode == 0) == passes, rep
    assert "ERROR" not in rep and rep.rstrip().endswith("RESULT: " + ("PASS" if passes else "FAIL"))
    sec = _section(rep, POWERED)
    for corner in CORNERS:
        assert f"\n  CDL {corner}: PASS" in sec, sec                # the full-swing run is untouched
    assert "\n  CDL short tt_025C_1v80: PASS" in sec, sec
    assert f"\n  CDL short ss_100C_1v60: {'PASS' if passes else 'FAIL'}" in sec, sec
    assert ("MISS" in sec) != passes


def test_project_passes(tmp_path):
    """Every cell of the rule table (no cell named), both netlists, both corners; a
    powered cell also with its inputs short of the rails, and its bench figures."""
    from drevslice.rules import cell_names, cell
    copy = copy_project(tmp_path / "proj")
    p, rep = _gate(copy)
    assert p.returncode == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    logic_cells = [c for c in cell_names() if cell(c)["outputs"]]
    assert set(LOGIC_CELLS) <= set(logic_cells)
    for c in logic_cells:
        sec = _section(rep, c)
        assert "Verilog model (Icarus) against the rule table's logic at every code: PASS" in sec
        n = 2 ** len(logic.pairs(c))
        assert f"over all {n} dual-rail input codes" in sec
        for corner in CORNERS:
            assert f"\n  {corner}: PASS" in sec and f"\n  CDL {corner}: PASS" in sec, sec
            shorts = [f"\n  short {corner}: PASS", f"\n  CDL short {corner}: PASS"]
            bench = [f"\n  {k} {corner}: " for k in ("rest", "shortfall", "equal", "energy")]
            for line in shorts + bench:
                assert (line in sec) == F.powered(c), (line, sec)
