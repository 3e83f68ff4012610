"""Gate 6 (Liberty) judging functions on planted values: the 1 % / 0.5 ps regeneration
tolerance and the 5 % / 2 ps bench tolerance just inside and just outside in each
regime and in both orders, largest/smallest on unequal inputs in both orders, a
swapped sense, a swapped edge, a halved or doubled figure, min for max, and garbled
Liberty, Verilog, SDC and OpenSTA text."""
from __future__ import annotations

import copy
import re

import pytest

from drevslice.char import liberty
from drevslice.char.liberty import LibertyError
from drevslice.rules import ROOT, spec
from drevslice.signoff import libcheck as L
from drevslice.views import verilog as V

LIB = ROOT / "lib" / "drevslice__tt_025C_1v80.lib"
TOL = spec()["tolerances"]
RR, RA = TOL["regenerate_rel"], TOL["regenerate_abs_ns"]
IR, IA = TOL["independent_rel"], TOL["independent_abs_ns"]


@pytest.fixture(scope="module")
def text() -> str:
    return LIB.read_text()


@pytest.fixture()
def lib(text):
    return liberty.parse(text)


# ------------------------------------------------------------------ tolerances
@pytest.mark.parametrize("x,ref,rel,abs_,ok", [
    (1.0099, 1.0, 0.01, 0.0, True), (1.0101, 1.0, 0.01, 0.0, False),       # relative regime
    (0.9901, 1.0, 0.01, 0.0, True), (0.9899, 1.0, 0.01, 0.0, False),
    (0.01049, 0.01, 0.01, 0.0005, True), (0.01051, 0.01, 0.01, 0.0005, False),   # absolute regime
    (0.00951, 0.01, 0.01, 0.0005, True), (0.00949, 0.01, 0.01, 0.0005, False),
    (0.1049, 0.100, 0.05, 0.002, True), (0.1051, 0.100, 0.05, 0.002, False),
    (0.0119, 0.010, 0.05, 0.002, True), (0.0121, 0.010, 0.05, 0.002, False),
    (0.0009, -0.001, 0.05, 0.002, True), (0.0011, -0.001, 0.05, 0.002, False),
])
def test_within_limits(x, ref, rel, abs_, ok):
    assert L.within(x, ref, rel, abs_) is ok


def test_within_reference_order():
    """The tolerance is a fraction of the reference (regenerated figure, or table):
    the same two numbers pass one way round and fail the other."""
    assert L.within(1.0, 1.0101, 0.01) and not L.within(1.0101, 1.0, 0.01)
    assert L.within(0.0951, 0.1001, 0.05, 0.002) and not L.within(0.1001, 0.0951, 0.05, 0.002)


def test_tolerance_takes_the_larger_allowance():
    assert L.tol(0.1, 0.05, 0.002) == pytest.approx(0.005)      # 5 % larger than 2 ps
    assert L.tol(0.01, 0.05, 0.002) == pytest.approx(0.002)     # 2 ps larger than 5 %
    assert L.tol(-0.1, 0.05, 0.002) == pytest.approx(0.005)


@pytest.mark.parametrize("vals", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]])
def test_largest_smallest(vals):
    assert L.largest(vals) == 3.0 and L.smallest(vals) == 1.0
    with pytest.raises(L.CheckError):
        L.largest([])


# ------------------------------------------------------------------ regeneration compare
def _tweak(text: str, old: str, new: str) -> str:
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


def test_regeneration_identical_passes(lib, text):
    assert L.compare_groups(lib, liberty.parse(text), RR, RA) == []


def _first_value(text, kind):
    m = re.search(rf"{kind} \(\"drevslice_delay_4x4\"\) \{{.*?values \(\"([\d.]+),", text, re.S)
    return m.group(1)


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
def test_regeneration_time_tolerance(text, kind):
    v = _first_value(text, kind)
    x = float(v)
    base = liberty.parse(text)
    allow = max(RR * x, RA)
    for delta, ok in ((0.98 * allow, True), (1.02 * allow, False), (-0.98 * allow, True), (-1.02 * allow, False)):
        other = liberty.parse(_tweak(text, f'values ("{v},', f'values ("{x + delta:.9f},'))
        d1 = L.compare_groups(base, other, RR, RA)
        d2 = L.compare_groups(other, base, RR, RA)
        assert (d1 == []) is ok and (d2 == []) is ok, (delta, d1)


def test_regeneration_capacitance_and_leakage_are_relative(text):
    base = liberty.parse(text)
    m = re.search(r"\n\s+capacitance : ([\d.]+);", text)
    c = float(m.group(1))
    for f, ok in ((1.009, True), (1.011, False)):
        other = liberty.parse(_tweak(text, m.group(0), f"\n capacitance : {c * f:.9f};"))
        assert (L.compare_groups(base, other, RR, RA) == []) is ok
    m = re.search(r"\n\s+cell_leakage_power : ([\d.]+);", text)
    v = float(m.group(1))
    for f, ok in ((0.991, True), (0.989, False)):
        other = liberty.parse(_tweak(text, m.group(0), f"cell_leakage_power : {v * f:.12f};"))
        assert (L.compare_groups(base, other, RR, RA) == []) is ok


def test_regeneration_structure_differences(text):
    base = liberty.parse(text)
    # a table section missing
    start = text.index("cell_fall (")
    end = text.index("}", start) + 1
    d = L.compare_groups(base, liberty.parse(text[:start] + text[end:]), RR, RA)
    assert d and any("cell_fall" in x for x in d)
    # a string differs (sense), an attribute is added, the run's date is ignored
    d = L.compare_groups(base, liberty.parse(_tweak(text, '"positive_unate"', '"negative_unate"')), RR, RA)
    assert d
    d = L.compare_groups(base, liberty.parse(_tweak(text, "area : 13.1376;", "area : 13.1376;\n dont_use : true;")), RR, RA)
    assert d
    d = L.compare_groups(base, liberty.parse(re.sub(r'date : "[^"]*"', 'date : "another day"', text)), RR, RA)
    assert d == []


@pytest.mark.parametrize("bad_corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_regeneration_one_corner_fails_the_other_passes(text, bad_corner):
    ss_text = (ROOT / "lib" / "drevslice__ss_100C_1v60.lib").read_text()
    good = {"tt_025C_1v80": text, "ss_100C_1v60": ss_text}
    committed = {c: liberty.parse(t) for c, t in good.items()}
    v = _first_value(good[bad_corner], "cell_fall")
    regen_text = dict(good)
    regen_text[bad_corner] = _tweak(good[bad_corner], f'values ("{v},', f'values ("{float(v) * 1.2:.7f},')
    d = L.regen_compare(committed, {c: liberty.parse(t) for c, t in regen_text.items()}, TOL)
    assert d[bad_corner] and all(not x for c, x in d.items() if c != bad_corner)
    del regen_text[bad_corner]
    d = L.regen_compare(committed, {c: liberty.parse(t) for c, t in regen_text.items()}, TOL)
    assert d[bad_corner] == [f"corner {bad_corner} only committed"]


# ------------------------------------------------------------------ garbled Liberty
def test_liberty_missing_and_garbled(tmp_path, text):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "none.lib")
    for bad in (text.replace("area : 13.1376;", "area 13.1376;", 1),          # unparsable line
                text.replace("area : 13.1376;", "area : ;", 1),
                text[: text.rindex("}")],                                        # unclosed
                text.replace('values ("', 'values (@"', 1),
                "cell (x) { }"):
        with pytest.raises(LibertyError):
            liberty.parse(bad)


def test_table_shape_checked(text):
    start = text.index("cell_rise (")
    row = text.index('values ("', start)
    end = text.index(",", row)
    g = liberty.parse(text[:row] + 'values ("' + text[end + 2:])     # first row one number short
    with pytest.raises(LibertyError):
        for tg in L.timing_groups(g, "feyn_1").values():
            for k in L.TIME_KINDS:
                liberty.table(tg.one(k))


# ------------------------------------------------------------------ interpolation and OpenSTA
def test_interp():
    tab = {"index_1": [0.0, 1.0], "index_2": [0.0, 2.0], "values": [[1.0, 3.0], [5.0, 7.0]]}
    assert L.interp(tab, 0.0, 0.0) == 1.0 and L.interp(tab, 1.0, 2.0) == 7.0
    assert L.interp(tab, 0.5, 1.0) == pytest.approx(4.0)
    assert L.interp(tab, 0.25, 0.0) == pytest.approx(2.0)


class _G:
    """A stand-in timing group with given tables."""
    def __init__(self, rise, fall):
        self.t = {"cell_rise": rise, "cell_fall": fall}

    def one(self, kind):
        v = self.t[kind]
        return liberty.parse(f'library (x) {{ t ("tpl") {{ index_1 ("0, 1"); index_2 ("0, 1"); '
                             f'values ("{v}, {v}", "{v}, {v}"); }} }}').groups[0]


@pytest.mark.parametrize("order", [0, 1])
def test_sta_expected_takes_largest_and_smallest(order):
    g = {("Q", "B", "!A"): _G(0.3, 0.1), ("Q", "B", "A"): _G(0.2, 0.4)}
    if order:
        g = dict(reversed(list(g.items())))
    mx, mn = L.sta_expected(g, "Q", "B", 0.5, 0.5, 1.05, 0.95)
    assert mx == pytest.approx(0.4 * 1.05) and mn == pytest.approx(0.1 * 0.95)
    with pytest.raises(L.CheckError):
        L.sta_expected(g, "Q", "A", 0.5, 0.5, 1.0, 1.0)


def test_sta_report_parsing():
    rep = ("   0.000000    1.000000 v b (in)\n   0.041244    1.041244 ^ u1/Q (drevslice__feyn_1)\n"
           "   0.000000    1.041244 ^ q (out)\n")
    assert L.sta_delay(rep) == pytest.approx(0.041244)
    with pytest.raises(L.CheckError):
        L.sta_delay(rep.replace("u1/Q", "u1/X"))
    with pytest.raises(L.CheckError):
        L.sta_delay(rep + rep)
    with pytest.raises(L.CheckError):
        L.sta_delay(rep.replace("0.041244    1.041244 ^ u1/Q", "abc ^ u1/Q"))


def test_sdc_parsing():
    sdc = (ROOT / "platform" / "drevslice.sdc").read_text()
    v = L.sdc_values(sdc)
    s = spec()
    assert v["input_transition"] == s["sdc"]["input_transition"] and v["load"] == s["sdc"]["output_load"]
    assert v["late"] == s["derates"]["late"] and v["early"] == s["derates"]["early"]
    with pytest.raises(L.CheckError):
        L.sdc_values(re.sub(r"^set_load.*$", "", sdc, flags=re.M))
    with pytest.raises(L.CheckError):
        L.sdc_values(sdc + "set_load 0.1 [all_outputs]\n")


# ------------------------------------------------------------------ Verilog
def test_verilog_specify_equals_liberty(lib):
    corner, i, j = V.stated_point()
    vtext = (ROOT / "cells" / "feyn_1" / "drevslice__feyn_1.v").read_text()
    assert L.verilog_check(vtext, lib, "feyn_1", i, j) == []
    line = next(ln for ln in vtext.splitlines() if "(A => Q)" in ln)
    m = re.search(r"= \(([\d.]+), ([\d.]+)\);", line)
    # one delay changed by its last digit
    last = m.group(1)[:-1] + str((int(m.group(1)[-1]) + 1) % 10)
    bad = vtext.replace(line, line.replace(m.group(1), last))
    assert L.verilog_check(bad, lib, "feyn_1", i, j)
    # rise and fall swapped
    bad = vtext.replace(line, line.replace(f"({m.group(1)}, {m.group(2)})", f"({m.group(2)}, {m.group(1)})"))
    assert L.verilog_check(bad, lib, "feyn_1", i, j)
    # a path missing
    assert L.verilog_check(vtext.replace(line + "\n", ""), lib, "feyn_1", i, j)
    # read at another table point
    assert L.verilog_check(vtext, lib, "feyn_1", i + 1, j)


def test_verilog_garbled():
    vtext = (ROOT / "cells" / "feyn_1" / "drevslice__feyn_1.v").read_text()
    with pytest.raises(L.CheckError):
        L.verilog_paths(vtext.replace("    specify\n", ""))
    with pytest.raises(L.CheckError):
        L.verilog_paths(vtext.replace("=> Q) = (", "=> Q) = ((", 1))
    with pytest.raises(L.CheckError):
        L.verilog_paths(vtext.replace("B == 1'b0", "B === 1'b0", 1))


@pytest.mark.parametrize("index,value,want", [([0.02, 0.06, 0.2], 0.1, 1), ([0.2, 0.06, 0.02], 0.1, 1),
                                              ([0.002, 0.008], 0.005, 1), ([0.008, 0.002], 0.005, 0)])
def test_nearest_index_tie_takes_the_larger(index, value, want):
    assert V.nearest(index, value) == want


# ------------------------------------------------------------------ independent comparison
def bench_from(lib, points=L.BENCH_POINTS, caps=None, leaks=None):
    """A bench result that agrees exactly with the Liberty (Q = A xor B)."""
    groups = L.timing_groups(lib, "feyn_1")
    pts = []
    for i, j in points:
        arcs = []
        for sw, held in (("B", "A"), ("A", "B")):
            for hv in (0, 1):
                for out, follows in (("Q", hv == 0), ("Q_N", hv == 1)):
                    for pe in ("rise", "fall"):
                        oe = pe if follows else ("fall" if pe == "rise" else "rise")
                        tg = groups[(out, sw, held if hv else "!" + held)]
                        arcs.append({"pin": sw, "output": out, "cond": {held: hv}, "pin_edge": pe,
                                     "out_edge": oe,
                                     "delay_ns": liberty.table(tg.one(f"cell_{oe}"))["values"][i][j],
                                     "transition_ns": liberty.table(tg.one(f"{oe}_transition"))["values"][i][j]})
        pts.append({"i": i, "j": j, "arcs": arcs})
    g = lib.one("cell", "drevslice__feyn_1")
    cap = caps if caps is not None else []
    if caps is None:
        for pin in ("A", "A_N", "B", "B_N"):
            p = g.one("pin", pin)
            other = "B" if pin.startswith("A") else "A"
            for edge in ("rise", "fall"):
                for hv in (0, 1):
                    cap.append({"pin": pin, "edge": edge, "cond": {other: hv},
                                "cap_pf": float(p.attr(f"{edge}_capacitance")),
                                "charge_sign": 1 if edge == "rise" else -1})
    lk = leaks if leaks is not None else []
    if leaks is None:
        for x in g.sub("leakage_power"):
            w = x.attr("when")
            lk.append({"code": {"A": 0 if w.startswith("!A") else 1, "B": 0 if w.endswith("!B") else 1},
                       "power_nw": float(x.attr("value"))})
    return {"points": pts, "cap": cap, "leak": lk}


def test_bench_agreeing_passes_and_catches(lib):
    b = bench_from(lib)
    p1, _, c1 = L.compare_timing(lib, b, IR, IA)
    p2, _, c2 = L.compare_static(lib, b, IR)
    assert p1 == [] and p2 == []
    for typ in ("delay", "transition"):
        for f in ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                  "swapped sense (by condition)"):
            assert c1[typ][f], (typ, f)
    for typ in ("pin capacitance", "leakage"):
        assert c2[typ]["x2"] and c2[typ]["x0.5"]


def _arc(b, **kw):
    for pt in b["points"]:
        for a in pt["arcs"]:
            if all((pt.get(k) if k in ("i", "j") else a.get(k)) == v for k, v in kw.items()):
                yield a


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                       (2.0, False), (0.5, False)])
def test_bench_relative_regime(lib, factor, ok):
    b = bench_from(lib)
    a = next(_arc(b, pin="B", output="Q", cond={"A": 0}, pin_edge="rise", i=0, j=3))
    assert a["delay_ns"] > 0.1                      # 5 % of it is more than 2 ps
    a["delay_ns"] *= factor                         # the bench `factor` times the table
    probs, _, _ = L.compare_timing(lib, b, IR, IA)
    assert (probs == []) is ok, probs


@pytest.mark.parametrize("delta,ok", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_bench_absolute_regime(lib, delta, ok):
    b = bench_from(lib)
    a = next(_arc(b, pin="A", output="Q", cond={"B": 0}, pin_edge="fall", i=3, j=0))
    assert abs(a["delay_ns"]) < 0.01                # 5 % of it is less than 2 ps
    a["delay_ns"] += delta
    probs, _, _ = L.compare_timing(lib, b, IR, IA)
    assert (probs == []) is ok, probs


def test_bench_swapped_edge_and_sense_caught(lib, text):
    b = bench_from(lib)
    # rise and fall swapped in one group's table
    tg = L.timing_groups(lib, "feyn_1")[("Q", "B", "!A")]
    r, f = tg.one("cell_rise"), tg.one("cell_fall")
    r.kind, f.kind = "cell_fall", "cell_rise"
    probs, _, _ = L.compare_timing(lib, b, IR, IA)
    assert probs
    # sense attribute swapped on one group
    lib2 = liberty.parse(text)
    tg = L.timing_groups(lib2, "feyn_1")[("Q", "A", "!B")]
    tg.attrs = [(n, ("negative_unate" if v == "positive_unate" else v) if n == "timing_sense" else v)
                for n, v in tg.attrs]
    probs, _, _ = L.compare_timing(lib2, b, IR, IA)
    assert any("the bench sees positive_unate" in x for x in probs)


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_is_the_largest_min_for_max_caught(lib, order):
    g = lib.one("cell", "drevslice__feyn_1")
    base = bench_from(lib)
    t = float(g.one("pin", "B").attr("rise_capacitance"))
    vals = [t, t * 0.9] if order == 0 else [t * 0.9, t]
    caps = []
    for c in base["cap"]:
        c = dict(c)
        if c["pin"] == "B" and c["edge"] == "rise":
            c["cap_pf"] = vals[c["cond"]["A"]]
        caps.append(c)
    b = dict(base, cap=caps)
    probs, _, caught = L.compare_static(lib, b, IR)
    assert probs == [], probs                                   # the table holds the largest: passes
    assert caught["pin capacitance"]["min for max (over conditions)"]
    # a table holding the smaller of the two fails
    caps2 = [dict(c, cap_pf=c["cap_pf"] / 0.9) if c["pin"] == "B" and c["edge"] == "rise" else c for c in caps]
    probs, _, _ = L.compare_static(lib, dict(base, cap=caps2), IR)
    assert any("B rise_capacitance" in x for x in probs)


def test_static_sign_and_leakage_checks(lib):
    b = bench_from(lib)
    b["cap"][0]["charge_sign"] *= -1
    probs, _, _ = L.compare_static(lib, b, IR)
    assert any("wrong sign" in x for x in probs)
    b = bench_from(lib)
    b["leak"][1]["power_nw"] *= 2
    probs, _, _ = L.compare_static(lib, b, IR)
    assert any("leakage" in x for x in probs)
    b = bench_from(lib)
    b["leak"] = b["leak"][:3]
    probs, _, _ = L.compare_static(lib, b, IR)
    assert any("leakage states" in x for x in probs)


@pytest.mark.parametrize("vals", [(0.2, 0.1), (0.1, 0.2)])
def test_min_for_max_alternative_both_orders(vals):
    es = [{"output": "Q", "pin": "B", "when": "!A", "kind": "cell_rise", "out_edge": "rise",
           "i": k, "j": 0, "value": v} for k, v in enumerate(vals)]
    for e in es:
        alt = L.faults_for(e, es)["min for max (opposite table corner)"]
        assert alt == [x["value"] for x in es if x is not e][0]


def test_tap_entry(lib, text):
    assert L.tap_check(lib) == []
    assert L.tap_check(liberty.parse(text.replace("dont_use : true;", "", 1)))
    assert L.tap_check(liberty.parse(text.replace("area : 1.8768;", "area : 1.88;")))
