"""Gate 6 (Liberty) judging functions on planted values: the regeneration compare's
printed-resolution limit (one unit of the last printed digit) just inside and just
past on each side for times, capacitances and leakage, in both orders, bounded by the
specification's tolerance; the 5 % / 2 ps bench tolerance just inside and just
outside in each regime and in both orders; largest/smallest on unequal inputs in
both orders; a swapped sense, a swapped edge, a halved or doubled figure, min for
max; planted faults judged entry by entry (a fault one entry's comparisons cannot see
is not caught because another entry's would); garbled Liberty, Verilog, SDC and
OpenSTA text; the timing groups against drevslice.logic's physical arcs (missing,
doubled, extra, from the rail that does not drive the output, wrong sense, sdf_cond or
function); the arc list handed to the independent bench, which imports nothing from
drevslice/; the capacitance a pass input's figure holds behind its channel, taken
from the bench's own figures; roles."""
from __future__ import annotations

import ast
import json
import re
import subprocess
import sys

import pytest

from drevslice import logic
from drevslice.char import liberty
from drevslice.char.liberty import LibertyError
from drevslice.passdepth import limit as max_pass_depth
from drevslice.rules import ROOT, cell, full_name, ports, spec
from drevslice.signoff import libcheck as L
from drevslice.signoff.libcheck import bench as LB, gate as LG
from drevslice.views import verilog as V

LIB = ROOT / "lib" / "drevslice__tt_025C_1v80.lib"
LOGIC = ["feyn_1", "fred_1", "toff_1", "drrest_1"]
POWERED = "drrest_1"
TOL = spec()["tolerances"]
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


def _step(tok: str, units: int) -> str:
    """A printed number moved by `units` units of its last printed digit."""
    from decimal import Decimal
    p = len(tok.split(".")[1])
    return f"{Decimal(tok) + units * Decimal(1).scaleb(-p):.{p}f}"


def _failing(a, b) -> list:
    return [e for e in L.regen_entries("tt_025C_1v80", a, b, TOL) if not e.ok]


def test_regeneration_identical_passes(lib, text):
    assert L.compare_groups(lib, liberty.parse(text), TOL) == []
    es = L.regen_entries("tt_025C_1v80", lib, liberty.parse(text), TOL)
    assert es and all(e.ok for e in es)
    # one entry per timing table of every timing group of every logic cell
    for c in ("feyn_1", "fred_1"):
        order = logic.pairs(c)
        names = {e.name for e in es if e.kind == "table"}
        for a in logic.arcs(c):
            for kind in L.TIME_KINDS:
                assert L.table_name(c, a.output, a.pin, L.canon(a.when_text, order), kind) in names


def test_printed_digits():
    assert L.places("0.0512133") == 7 and L.places("0.072670370") == 9 and L.places("13.1376") == 4
    assert L.places("2") == 0 and L.places("1e-3") is None and L.places("x") is None


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_resolution(corner):
    """The regeneration compare's limit, one unit of the last printed digit: 1e-07 ns for
    every timing value, 1e-07 pF for every pin capacitance, 1e-09 nW for leakage."""
    lib = liberty.read(ROOT / "lib" / f"drevslice__{corner}.lib")
    assert L.printed_digits(lib) == {"timing values (ns)": [7], "pin capacitances (pF)": [7], "leakage (nW)": [9],
                                     "internal power (pJ)": [7]}


def _first_value(text, kind):
    m = re.search(rf"{kind} \(\"drevslice_delay_4x4\"\) \{{.*?values \(\"([\d.]+),", text, re.S)
    return m.group(1)


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("units,ok", [(1, True), (-1, True), (2, False), (-2, False)])
def test_regeneration_limit_times(text, kind, units, ok):
    """One unit of the last printed digit (1e-07 ns) passes, two fail, on each side and
    in both orders; only that table's entry fails, naming the value."""
    v = _first_value(text, kind)
    assert L.places(v) == 7
    base = liberty.parse(text)
    other = liberty.parse(_tweak(text, f'values ("{v},', f'values ("{_step(v, units)},'))
    for a, b in ((base, other), (other, base)):
        bad = _failing(a, b)
        if ok:
            assert bad == []
        else:
            assert len(bad) == 1 and bad[0].kind == "table" and bad[0].name.endswith(f"/{kind}"), bad
            assert bad[0].comps[0][2].startswith("values[0][0]: committed "), bad[0].comps


@pytest.mark.parametrize("attr", ["capacitance", "rise_capacitance", "cell_leakage_power", "value"])
@pytest.mark.parametrize("units,ok", [(1, True), (-1, True), (2, False), (-2, False)])
def test_regeneration_limit_capacitance_and_leakage(text, attr, units, ok):
    m = re.search(rf"\n(\s+{attr} : )([\d.]+);", text)
    tok = m.group(2)
    assert L.places(tok) == (9 if attr in ("cell_leakage_power", "value") else 7)
    base = liberty.parse(text)
    other = liberty.parse(_tweak(text, m.group(0), f"\n{m.group(1)}{_step(tok, units)};"))
    for a, b in ((base, other), (other, base)):
        bad = _failing(a, b)
        assert (bad == []) is ok, bad
        if not ok:
            assert len(bad) == 1 and bad[0].name.endswith(f".{attr}") and bad[0].kind == "figure"


def test_regeneration_limit_never_above_the_specification():
    """The printed resolution is the limit only where the specification's tolerance is
    not smaller: a capacitance regenerated as 0 allows nothing (1 % of 0), a time
    regenerated as 0 still one unit (0.5 ps is larger)."""
    assert L.figure_diff("0.0000001", "0.0000000", L.tol(0.0, TOL["regenerate_rel"])) is not None
    assert L.figure_diff("0.0000001", "0.0000000", L.tol(0.0, TOL["regenerate_rel"], TOL["regenerate_abs_ns"])) is None
    assert L.figure_diff("0.0000002", "0.0000000", L.tol(0.0, TOL["regenerate_rel"], TOL["regenerate_abs_ns"]))
    # other digits printed, or no number, is a difference
    assert L.figure_diff("0.051213", "0.0512130", 1.0) is not None
    assert L.figure_diff("nan", "0.0512130", 1.0) is not None


def test_changes_the_earlier_tolerances_let_through(text):
    """3 ps on a delay of 0.48 ns (under 1 %) and a 0.27 ps delay doubled (under 0.5 ps):
    both within the earlier 1 % or 0.5 ps, both caught now, on their table's entry."""
    base = liberty.parse(text)
    big = "0.4826834"
    small = "0.0002678"
    assert L.within(float(big) + 0.003, float(big), 0.01, 0.0005)
    assert L.within(2 * float(small), float(small), 0.01, 0.0005)
    for old, new in ((big, f"{float(big) + 0.003:.7f}"), (small, f"{2 * float(small):.7f}")):
        bad = _failing(liberty.parse(_tweak(text, old, new)), base)
        assert len(bad) == 1 and bad[0].kind == "table" and bad[0].who == "feyn_1", bad


def test_regeneration_other_numbers_and_strings_exact(text):
    base = liberty.parse(text)
    for old, new, where in (("area : 13.1376;", "area : 13.1377;", "cell(feyn_1).area"),
                            ('nom_voltage : 1.8;', 'nom_voltage : 1.8000001;', "library.nom_voltage"),
                            ('"positive_unate"', '"negative_unate"', ".timing_sense"),
                            ('function : "A ^ B";', 'function : "B ^ A";', "cell(feyn_1)/pin(Q).function")):
        bad = _failing(liberty.parse(_tweak(text, old, new)), base)
        assert len(bad) == 1 and bad[0].name.endswith(where) and bad[0].kind == "attribute", (old, bad)
    # an index number of one table
    start = text.index("cell_rise (")
    i1 = text.index('index_1 ("0.0200000', start)
    bad = _failing(liberty.parse(text[:i1] + text[i1:].replace('index_1 ("0.0200000', 'index_1 ("0.0200001', 1)), base)
    assert len(bad) == 1 and bad[0].kind == "table" and "index_1" in bad[0].comps[0][2], bad


def test_regeneration_structure_differences(text):
    base = liberty.parse(text)
    # a table section missing: that table's entry fails
    start = text.index("cell_fall (")
    end = text.index("}", start) + 1
    d = L.compare_groups(base, liberty.parse(text[:start] + text[end:]), TOL)
    assert len(d) == 1 and "/cell_fall: 1 times committed, 0 regenerated" in d[0], d
    # an attribute added; the run's date is ignored
    d = L.compare_groups(base, liberty.parse(_tweak(text, "area : 13.1376;", "area : 13.1376;\n dont_use : true;")), TOL)
    assert d == ["cell(feyn_1).dont_use: given 0 times committed, 1 regenerated"], d
    d = L.compare_groups(base, liberty.parse(re.sub(r'date : "[^"]*"', 'date : "another day"', text)), TOL)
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
    assert [e.corner for es in d.values() for e in es if not e.ok] == [bad_corner]
    del regen_text[bad_corner]
    d = L.regen_compare(committed, {c: liberty.parse(t) for c, t in regen_text.items()}, TOL)
    assert [e.comps[0][2] for e in d[bad_corner]] == [f"corner {bad_corner} only committed"]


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
def test_sta_every_path_per_edge_sorted(order):
    g = {("Q", "B", "!A"): _G(0.3, 0.1), ("Q", "B", "A"): _G(0.2, 0.4)}
    if order:
        g = dict(reversed(list(g.items())))
    w = L.sta_every_path(g, "Q", "B", 0.5, 0.5, 1.05)
    assert w["rise"] == pytest.approx([0.2 * 1.05, 0.3 * 1.05]) and w["fall"] == pytest.approx([0.1 * 1.05, 0.4 * 1.05])
    with pytest.raises(L.CheckError):
        L.sta_every_path(g, "Q", "A", 0.5, 0.5, 1.0)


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


def test_sta_report_parsing_names_the_output():
    rep = ("   0.000000    1.000000 v in_C (in)\n   0.051000    1.051000 ^ u1/P_N (drevslice__fred_1)\n"
           "   0.062000    1.062000 ^ u1/P (drevslice__fred_1)\n")
    assert L.sta_delay(rep, "P") == pytest.approx(0.062) and L.sta_delay(rep, "P_N") == pytest.approx(0.051)
    two = rep + "   0.033000    1.033000 v u1/P (drevslice__fred_1)\n"
    assert L.sta_delays(two, "P") == [("rise", 0.062), ("fall", 0.033)]
    with pytest.raises(L.CheckError):
        L.sta_delays(two + "   x    1.0 v u1/P (drevslice__fred_1)\n", "P")


# (related pin, output) pairs of the physical arcs: feyn_1 every rail to both outputs
# (B reaches Q under !A and Q_N under A, B_N the other way round: 4 x 2); fred_1 per
# output both control rails and the two data rails of its own ring (4 x 4); toff_1 per
# output both rails of A, B and C (6 x 2: C reaches R under three codes, R_N under
# A&B); drrest_1 X from A_N, X_N from A
@pytest.mark.parametrize("cellname,npairs", [("feyn_1", 8), ("fred_1", 16), ("toff_1", 12), ("drrest_1", 2)])
def test_sta_netlist_and_pairs_from_the_row(cellname, npairs):
    from drevslice.rules import cell
    row = cell(cellname)
    text = L.sta_netlist(cellname)
    assert f"{full_name(cellname)} u1 (" in text
    for p in row["inputs"]:
        assert f".{p}(in_{p})" in text
    for o in row["outputs"]:
        assert f".{o}(out_{o})" in text
    pairs = L.sta_pairs(cellname)
    assert len(pairs) == npairs == len(set(pairs))
    assert set(pairs) == {(a.pin, a.output) for a in logic.arcs(cellname)}


# ------------------------------------------------------------------ when texts
def test_canon_and_sdf_terms():
    assert L.canon("B&!C", ["C", "A", "B"]) == "!C&B"
    assert L.canon("", ["A"]) == "" and L.canon(None, ["A"]) == ""
    assert L.sdf_terms("C == 1'b0 && B == 1'b1") == "!C&B"
    with pytest.raises(L.CheckError):
        L.sdf_terms("C === 1'b0")
    with pytest.raises(L.CheckError):
        L.canon("!C|B", ["C", "B"])


# ------------------------------------------------------------------ timing groups = logic
def _cellgroup(lib, cellname="feyn_1"):
    return lib.one("cell", full_name(cellname))


def _tg(lib, o, pin, when, cellname="feyn_1"):
    return L.timing_groups(lib, cellname)[(o, pin, when)]


def _set(g, name, value):
    g.attrs = [(n, value if n == name else v) for n, v in g.attrs]


def test_committed_feyn_arcs_pass(lib):
    assert L.arcs_check(lib, "feyn_1") == []


@pytest.mark.parametrize("cellname", LOGIC)
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_liberty_holds_exactly_the_arcs(cellname, corner):
    lib = liberty.read(ROOT / "lib" / f"drevslice__{corner}.lib")
    assert L.arcs_check(lib, cellname) == []


def test_missing_timing_group_named_with_when_and_sense(lib):
    pin = _cellgroup(lib).one("pin", "Q")
    tg = _tg(lib, "Q", "B", "!A")
    pin.groups.remove(tg)
    p = L.arcs_check(lib, "feyn_1")
    assert p == ["no timing group for arc B->Q when '!A' (positive_unate)"], p


def test_doubled_and_extra_timing_groups(lib):
    pin = _cellgroup(lib).one("pin", "Q")
    pin.groups.append(_tg(lib, "Q", "B", "!A"))
    p = L.arcs_check(lib, "feyn_1")
    assert any("2 timing groups for arc B->Q when '!A'" in x for x in p), p
    lib2 = liberty.parse(LIB.read_text())
    tg = _tg(lib2, "Q", "B", "!A")
    _set(tg, "when", "!A&B")            # a condition no arc has
    p = L.arcs_check(lib2, "feyn_1")
    assert any("no timing group for arc B->Q when '!A'" in x for x in p), p
    assert any("timing group B->Q when '!A&B' (positive_unate) is no arc of the logic" in x for x in p), p


def test_a_group_from_the_rail_that_does_not_drive_the_output(lib):
    """Under A only B_N's channel reaches Q: B -> Q when 'A' is an arc of the logic
    (logic.logical_arcs, negative_unate) but not of the cell, and a group for it in place
    of B_N -> Q is an extra group and a missing one."""
    assert ("Q", "B", "A") in {(a.output, a.pin, a.when_text) for a in logic.logical_arcs("feyn_1")}
    assert ("Q", "B", "A") not in {(a.output, a.pin, a.when_text) for a in logic.arcs("feyn_1")}
    tg = _tg(lib, "Q", "B_N", "A")
    _set(tg, "related_pin", "B")
    _set(tg, "timing_sense", "negative_unate")
    p = L.arcs_check(lib, "feyn_1")
    assert p == ["no timing group for arc B_N->Q when 'A' (positive_unate)",
                 "timing group B->Q when 'A' (negative_unate) is no arc of the logic"], p


def test_wrong_sense_sdf_cond_and_function(lib):
    tg = _tg(lib, "Q", "A", "!B")
    _set(tg, "timing_sense", "negative_unate")
    _set(tg, "sdf_cond", "B == 1'b1")
    p = L.arcs_check(lib, "feyn_1")
    assert any("timing_sense negative_unate, the logic gives positive_unate" in x for x in p), p
    assert any("sdf_cond 'B == 1'b1', expected 'B == 1'b0'" in x for x in p), p
    lib2 = liberty.parse(LIB.read_text())
    _set(_cellgroup(lib2).one("pin", "Q_N"), "function", "(A ^ !B)")      # the same function
    assert L.arcs_check(lib2, "feyn_1") == []
    _set(_cellgroup(lib2).one("pin", "Q_N"), "function", "(A ^ B)")       # another one
    p = L.arcs_check(lib2, "feyn_1")
    assert any("output Q_N function '(A ^ B)' differs" in x for x in p), p
    _set(_cellgroup(lib2).one("pin", "Q_N"), "function", "A + B")         # unreadable
    assert any("unreadable" in x for x in L.arcs_check(lib2, "feyn_1"))


def test_pins_against_the_row(lib):
    g = _cellgroup(lib)
    g.groups = [x for x in g.groups if not (x.kind == "pin" and x.args[0] == "B_N")]
    p = L.arcs_check(lib, "feyn_1")
    assert any(x.startswith("pins ") for x in p), p


def test_cell_missing_from_the_liberty(lib):
    with pytest.raises(LibertyError):
        L.arcs_check(liberty.parse('library (x) { cell ("drevslice__other") { area : 1; } }'), "feyn_1")


# ------------------------------------------------------------------ roles
def test_roles_from_the_platform(monkeypatch):
    assert L.roles_of(["feyn_1", "fred_1", "tap_1"]) == {"feyn_1": "logic", "fred_1": "logic", "tap_1": "tap"}
    plat = {"roles": {"logic": ["feyn_1"], "tap": "tap_1", "fill": ["fred_1"]}}
    monkeypatch.setattr(LG, "platform", lambda: plat)
    assert L.roles_of(["tap_1"]) == {"tap_1": "tap"}
    with pytest.raises(L.CheckError, match="no check for role 'fill'"):
        L.roles_of(["fred_1"])
    plat["roles"] = {"logic": ["feyn_1"]}
    with pytest.raises(L.CheckError, match="in 0 roles"):
        L.roles_of(["tap_1"])


def test_tap_entry_by_role(lib, text):
    tap = L.roles_of(["tap_1"])
    assert list(tap.values()) == ["tap"]
    assert L.tap_check(lib, "tap_1") == []
    assert L.tap_check(liberty.parse(text.replace("dont_use : true;", "", 1)), "tap_1")
    assert L.tap_check(liberty.parse(text.replace("area : 1.8768;", "area : 1.88;")), "tap_1")


# ------------------------------------------------------------------ regeneration per cell
def test_regeneration_entries_are_named_by_cell(text):
    base = liberty.parse(text)
    es = L.regen_entries("tt_025C_1v80", base, liberty.parse(text), TOL)
    who = {e.name: e.who for e in es}
    assert who["library.nom_voltage"] == L.LIBRARY
    assert who["cell(feyn_1).area"] == "feyn_1" and who["cell(tap_1).area"] == "tap_1"
    assert who[L.table_name("fred_1", "P", "C", "!A&B", "cell_rise")] == "fred_1"
    # a cell in one file only is one failing entry of that cell
    other = liberty.parse(text.replace('cell ("drevslice__tap_1")', 'cell ("drevslice__tap_9")'))
    bad = _failing(base, other)
    assert sorted((e.who, e.name) for e in bad) == [("drevslice__tap_9", "cell(drevslice__tap_9)"),
                                                     ("tap_1", "cell(tap_1)")], bad
    # a cell left out is left out on both sides, and nothing else
    assert _failing(L.without_cells(base, {"drevslice__tap_1"}), L.without_cells(other, {"drevslice__tap_1"}))
    assert _failing(L.without_cells(base, {"drevslice__tap_1", "drevslice__tap_9"}),
                    L.without_cells(other, {"drevslice__tap_1", "drevslice__tap_9"})) == []


# ------------------------------------------------------------------ the bench's arc list
# The physical arcs only (logic.arcs): an output is timed from the rail whose channel
# reaches it or whose gate drives its stage.  feyn_1: 12 of the logic's 16 (every rail
# of the gate pair A/A_N to both outputs under both codes; under !A the channels pass B
# to Q and B_N to Q_N, under A B_N to Q and B to Q_N, and the other rail's arcs under
# each code are not arcs of the cell); fred_1: 32 of
# 48 (a data rail reaches only its own ring's outputs); toff_1: 24 of 32 (C and C_N each
# reach R or R_N, by the condition, not both); drrest_1: 2 of 4 (X from A_N, X_N from A).
@pytest.mark.parametrize("cellname,narcs,nlogical,ncodes", [("feyn_1", 12, 16, 4), ("fred_1", 32, 48, 8),
                                                             ("toff_1", 24, 32, 8), ("drrest_1", 2, 4, 2)])
def test_bench_arc_list_from_the_logic(cellname, narcs, nlogical, ncodes):
    from drevslice.rules import cell
    row = cell(cellname)
    c = L.bench_cell(cellname, ROOT / "x.spice")
    assert c["name"] == full_name(cellname)
    assert sorted(c["ports"]) == sorted(ports(cellname))
    assert len(c["arcs"]) == narcs == len(logic.arcs(cellname)) and len(c["codes"]) == ncodes
    # the logic's other arcs (the other rail's view of an event) are not handed to the bench
    assert len(logic.logical_arcs(cellname)) == nlogical
    listed = {(a["output"], a["pin"], a["when"]) for a in c["arcs"]}
    assert not listed & {(a.output, a.pin, a.when_text) for a in logic.logical_arcs(cellname)
                         if a not in logic.arcs(cellname)}
    assert "sense" not in json.dumps(c) and "rise" not in json.dumps(c) and "unate" not in json.dumps(c)
    for a, arc in zip(c["arcs"], logic.arcs(cellname)):
        assert (a["output"], a["pin"], a["when"]) == (arc.output, arc.pin, arc.when_text)
        assert a["switch"] == [logic.rails(cellname)[arc.pin][0], row["dual_rail"][logic.rails(cellname)[arc.pin][0]]]
        assert set(a["hold"]) | set(a["switch"]) == set(row["inputs"])
        # the held rails give the arc's condition, each pair complementary
        for q, v in arc.when:
            assert a["hold"][q] == v and a["hold"][row["dual_rail"][q]] == 1 - v
    assert c["supplies"] == {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}


BENCH_SRC = ROOT / "tests" / "gate6_liberty" / "independent" / "bench.py"


def test_bench_imports_nothing_from_drevslice():
    tree = ast.parse(BENCH_SRC.read_text())
    mods = []
    for n in ast.walk(tree):
        if isinstance(n, ast.Import):
            mods += [a.name for a in n.names]
        elif isinstance(n, ast.ImportFrom):
            mods.append(n.module or "")
            assert n.level == 0, "relative import in the bench"
        elif isinstance(n, ast.Call) and getattr(n.func, "id", "") in ("__import__", "exec", "eval"):
            pytest.fail(f"the bench calls {n.func.id}")
    assert not [m for m in mods if m.split(".")[0] == "drevslice"], mods
    assert set(m.split(".")[0] for m in mods) <= {"__future__", "argparse", "json", "os", "re", "signal", "subprocess",
                                                   "sys", "time", "concurrent", "pathlib", "yaml"}, mods
    assert "drevslice" not in BENCH_SRC.read_text().replace("drevslice/", "")


def _bench(tmp_path, arcs_text):
    f = tmp_path / "arcs.json"
    f.write_text(arcs_text)
    return subprocess.run([sys.executable, str(BENCH_SRC), "--arcs", str(f), "--corner", "tt_025C_1v80",
                           "--spec", str(ROOT / "tech" / "specification.yaml"), "--kit", str(tmp_path),
                           "--point", "0,3", "--rundir", str(tmp_path / "run"), "--out", str(tmp_path / "o.json")],
                          capture_output=True, text=True, timeout=120)


def _good_list(tmp_path):
    n = tmp_path / "n.spice"
    n.write_text(".subckt drevslice__feyn_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N\n.ends\n")
    return {"cells": [L.bench_cell("feyn_1", n)]}


@pytest.mark.parametrize("garble", ["not json", "no cells", "hold short", "hold alike", "switch not a pair",
                                    "code short", "ports", "netlist missing"])
def test_bench_refuses_a_garbled_arc_list(tmp_path, garble):
    d = _good_list(tmp_path)
    c = d["cells"][0]
    if garble == "not json":
        text = "{cells: ["
    else:
        if garble == "no cells":
            d = {"cells": []}
        elif garble == "hold short":
            del c["arcs"][3]["hold"][next(iter(c["arcs"][3]["hold"]))]
        elif garble == "hold alike":
            h = c["arcs"][0]["hold"]
            for k in h:
                h[k] = 1
        elif garble == "switch not a pair":
            c["arcs"][0]["switch"] = ["A", "B_N"]
        elif garble == "code short":
            del c["codes"][1]["pins"]["B_N"]
        elif garble == "ports":
            c["ports"] = c["ports"][:-1]
        elif garble == "netlist missing":
            c["netlist"] = str(tmp_path / "none.spice")
        text = json.dumps(d)
    p = _bench(tmp_path, text)
    assert p.returncode == 1 and p.stderr.startswith("bench: "), p.stderr
    assert not (tmp_path / "o.json").exists()
    assert not (tmp_path / "run").exists()          # refused before any ngspice run


def test_bench_failure_is_a_check_error(tmp_path, monkeypatch):
    fake = tmp_path / "bench.py"
    fake.write_text("import sys\nprint('bench: broken', file=sys.stderr)\nsys.exit(1)\n")
    monkeypatch.setattr(LB, "BENCH", fake)
    with pytest.raises(L.CheckError, match="independent bench failed: bench: broken"):
        L.run_bench({"feyn_1": tmp_path / "n.spice"}, ["tt_025C_1v80"], tmp_path)
    fake.write_text("import sys\nopen(sys.argv[sys.argv.index('--out') + 1], 'w').write('{garbled')\n")
    with pytest.raises(L.CheckError, match="unreadable"):
        L.run_bench({"feyn_1": tmp_path / "n.spice"}, ["tt_025C_1v80"], tmp_path)


# ------------------------------------------------------------------ independent comparison
def _flip(e):
    return "fall" if e == "rise" else "rise"


def liberty_behind(lib, cellname):
    """What the Liberty's pass-input figures of `cellname` hold behind the channel (pF),
    by the convention its header states, taken back out of its own figures: with d =
    max_pass_depth and g = characterisation.pass_input_guard, a pass input's figure is
    its own + (d - 1) x the cell's largest own + (1 + g) x the largest input
    capacitance of the powered cells (the restorer), so the cell's largest own is (its
    largest pass-input figure - (1 + g) x the restorer's) / d.  0 for a cell without
    pass inputs."""
    from drevslice.char.characterise import pass_input_guard
    passing = cell(cellname).get("pass_inputs", [])
    if not passing:
        return 0.0
    d, g = max_pass_depth(), pass_input_guard()
    end = (1 + g) * max(float(p.attr("capacitance")) for n in LOGIC if L.is_powered(n)
                        for p in lib.one("cell", full_name(n)).sub("pin") if p.attr("direction") == "input")
    top = max(float(lib.one("cell", full_name(cellname)).one("pin", pin).attr("capacitance")) for pin in passing)
    return (d - 1) * (top - end) / d + end


def _smaller(own, behind):
    """A figure of a pass input's own charge 10 % of the whole figure (own + behind)
    below `own`: past the bench's 5 % once behind is added."""
    return own - 0.1 * (own + behind)


def bench_from(lib, cellname="feyn_1", points=None):
    """A bench result (the bench's JSON for one cell and corner) that agrees exactly
    with the Liberty: a pass input's charge its own figure, the Liberty's less what it
    holds behind the channel (liberty_behind); a powered cell's energy figures the sum
    of its outputs' internal power plus the rising outputs' C_load x VDD^2."""
    points = points or L.bench_points(cellname)
    groups = L.timing_groups(lib, cellname)
    timing = []
    for (o, pin, when), tg in groups.items():
        pos = tg.attr("timing_sense") == "positive_unate"
        first = "fall" if logic.rails(cellname)[pin][1] else "rise"
        for i, j in points:
            for pe in (first, _flip(first)):
                oe = pe if pos else _flip(pe)
                timing.append({"output": o, "pin": pin, "when": when, "i": i, "j": j, "pin_edge": pe,
                               "out_edge": oe,
                               "delay_ns": liberty.table(tg.one(f"cell_{oe}"))["values"][i][j],
                               "transition_ns": liberty.table(tg.one(f"{oe}_transition"))["values"][i][j],
                               "transition_sign": 1 if oe == "rise" else -1,
                               "v_before": 0.0 if oe == "rise" else 1.8, "v_after": 1.8 if oe == "rise" else 0.0})
    g = lib.one("cell", full_name(cellname))
    cap = []
    ps = logic.pairs(cellname)
    behind = liberty_behind(lib, cellname)
    passing = cell(cellname).get("pass_inputs", [])
    for pin, (pair, inv) in logic.rails(cellname).items():
        p = g.one("pin", pin)
        for code in logic.codes(cellname):
            if code[ps.index(pair)]:
                continue
            for edge in ("rise", "fall"):
                cap.append({"pin": pin, "edge": edge, "from_code": L.code_label(cellname, code),
                            "cap_pf": float(p.attr(f"{edge}_capacitance")) - (behind if pin in passing else 0.0),
                            "charge_sign": 1 if edge == "rise" else -1})
    leak = [{"code": x.attr("when"), "power_nw": float(x.attr("value"))} for x in g.sub("leakage_power")]
    energy = []
    pg = L.power_groups(lib, cellname)
    if pg:
        vdd = float(lib.attr("nom_voltage"))
        loads = liberty.table(next(iter(pg.values())).one("rise_power"))["index_2"]
        dr = cell(cellname)["dual_rail"]
        rl = logic.rails(cellname)
        # one event per input pair and condition; each output's group is the one of the
        # rail that drives it (drrest_1: X from A_N, X_N from A), whichever rail that is
        events = {(rl[pin][0], when) for (o, pin, when) in pg}
        for pair, when in sorted(events):
            for i, j in points:
                for te in ("rise", "fall"):
                    moving, key = {}, {}
                    for (o2, p2, w2), tg in groups.items():
                        if rl[p2][0] == pair and w2 == when:
                            pe = _flip(te) if rl[p2][1] else te          # the related rail's own edge
                            moving[o2] = pe if tg.attr("timing_sense") == "positive_unate" else _flip(pe)
                            key[o2] = (o2, p2, w2)
                    base = {"supply": "VPWR", "i": i, "j": j, "switch": [pair, dr[pair]], "when": when,
                            "true_edge": te, "load_pf": loads[j], "outputs": moving, "vdd": vdd}
                    energy.append(dict(base, stage=None, energy_fj=0.0))
                    for o, e in moving.items():
                        v = liberty.table(pg[key[o]].one(f"{e}_power"))["values"][i][j]
                        energy.append(dict(base, stage=o, energy_fj=(v + (loads[j] * vdd ** 2 if e == "rise" else 0))
                                           * 1e3))
    return {"timing": timing, "cap": cap, "leak": leak, "energy": energy, "failed": [],
            "points": [list(p) for p in points]}


def _timing(lib, b, cellname="feyn_1"):
    """compare_timing's measurement problems plus its misses (figures outside their
    tolerance, senses the bench does not see)."""
    p, recs, senses = L.compare_timing(lib, cellname, b, IR, IA)
    return p + L.timing_misses(recs, senses), recs


def _corner_cells(lib, cellname, b):
    """One corner's bench results as gate 6 hands them to behind_capacitance: the cell's
    own and a powered cell's (the restorer's input capacitance is part of every pass
    input's figure), each agreeing with the Liberty but for the cell's `b`."""
    cells = {full_name(n): bench_from(lib, n) for n in LOGIC if L.is_powered(n)}
    cells[full_name(cellname)] = b
    return cells


def _static(lib, b, cellname="feyn_1", cells=None):
    """compare_static's problems plus its misses, with the figure behind the pass
    inputs' channels taken from the bench's own results as gate 6 takes it."""
    behind = LB.behind_capacitance(cells or _corner_cells(lib, cellname, b), cellname, max_pass_depth())
    p, recs = L.compare_static(lib, cellname, b, IR, behind)
    return p + L.static_misses(recs), recs


def test_bench_agreeing_passes(lib):
    b = bench_from(lib)
    p1, recs = _timing(lib, b)
    p2, srecs = _static(lib, b)
    assert p1 == [] and p2 == []
    groups = L.timing_groups(lib, "feyn_1")
    assert len(recs) == len(groups) * 4 * len(L.BENCH_POINTS)       # every table at both points
    assert len(srecs) == 4 * 3 + 4 + 1                              # 4 pins x 3, 4 states, the mean


def test_planted_faults_are_judged_per_figure(lib):
    """The bench's verdict on a planted fault is its figure's own: x2 of a 0.27 ps delay
    lies within the bench's 2 ps, so that figure cannot tell it, while a 0.2 ns figure
    of the same table can; nothing is pooled over figures."""
    b = bench_from(lib)
    _, recs = _timing(lib, b)
    small = min(recs, key=lambda r: r["bench"])
    assert small["bench"] < IA / 2
    assert small["faults"]["x2"] is False and small["faults"]["x0.5"] is False
    same_table = [r for r in recs if (r["output"], r["pin"], r["when"], r["kind"]) ==
                  (small["output"], small["pin"], small["when"], small["kind"]) and r is not small]
    assert len(same_table) == 1 and same_table[0]["faults"]["x2"] is True


def _arc(b, **kw):
    for a in b["timing"]:
        if all(a.get(k) == v for k, v in kw.items()):
            yield a


def _entry(faults):
    e = L.Entry("tt_025C_1v80", "feyn_1", L.table_name("feyn_1", "Q", "A", "!B", "cell_fall"), "table")
    e.add("regeneration", True)
    e.faults = faults
    return e


def test_an_entry_is_judged_on_its_own_comparisons():
    """A required fault that neither the bench nor the regeneration compare of this
    entry catches fails the entry, whatever other entries catch."""
    req = [f for f in L.REQUIRED_CAUGHT["delay"] if f != "swapped sense (by condition)"]
    full = {(f, p): {"bench": True, "regeneration": True} for f in req for p in L.BENCH_POINTS}
    assert L.uncaught(_entry(full)) == []
    blind = dict(full)
    blind[("x2", (3, 0))] = {"bench": False, "regeneration": True}       # the regeneration alone
    assert L.uncaught(_entry(blind)) == [] and "x2 BR/R" in L.entry_line(_entry(blind))
    blind[("x2", (3, 0))] = {"bench": False, "regeneration": False}      # neither: fails here ...
    e = _entry(blind)
    assert L.uncaught(e) == ["a planted 'x2' at (3, 0) would be caught by no comparison of this entry"]
    assert L.entry_line(e).startswith("    FAIL ") and "x2 BR/-" in L.entry_line(e)
    other = _entry(full)                                                 # ... and another entry catching
    assert L.uncaught(other) == [] and L.uncaught(e)                     # it does not change that
    # a sense group: swapped sense by condition
    s = L.Entry("tt_025C_1v80", "feyn_1", L.timing_name("feyn_1", "Q", "A", "!B") + ".timing_sense", "attribute")
    s.faults = {("swapped sense (by condition)", None): {"bench": False, "regeneration": False}}
    assert L.uncaught(s)


def test_regeneration_catches_the_faults_the_bench_cannot_tell_at_small_figures(lib):
    rt = L.regen_timing_faults(lib, "feyn_1", TOL)
    groups = L.timing_groups(lib, "feyn_1")
    k, v = min(((key, liberty.table(groups[key[:3]].one(key[3]))["values"][key[4]][key[5]]) for key in rt),
               key=lambda x: x[1])
    assert v < 0.001 and rt[k]["x2"] is True and rt[k]["x0.5"] is True


def test_regeneration_static_faults(lib):
    b = bench_from(lib)
    _, srecs = _static(lib, b)
    rs = L.regen_static_faults(lib, "feyn_1", TOL, srecs)
    assert set(rs) == {r["name"] for r in srecs}
    for name, f in rs.items():
        assert f["x2"] and f["x0.5"], name


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                       (2.0, False), (0.5, False)])
def test_bench_relative_regime(lib, factor, ok):
    b = bench_from(lib)
    a = next(_arc(b, pin="B", output="Q", when="!A", pin_edge="rise", i=0, j=3))
    assert a["delay_ns"] > 0.1                      # 5 % of it is more than 2 ps
    a["delay_ns"] *= factor                         # the bench `factor` times the table
    probs, recs = _timing(lib, b)
    assert (probs == []) is ok, probs
    # the one figure is outside, every other within
    assert [(r["pin"], r["output"], r["kind"], r["i"], r["j"]) for r in recs if not r["ok"]] == \
        ([] if ok else [("B", "Q", a["out_edge"] and f"cell_{a['out_edge']}", 0, 3)])


@pytest.mark.parametrize("delta,ok", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_bench_absolute_regime(lib, delta, ok):
    b = bench_from(lib)
    a = next(_arc(b, pin="A", output="Q", when="!B", pin_edge="fall", i=3, j=0))
    assert abs(a["delay_ns"]) < 0.01                # 5 % of it is less than 2 ps
    a["delay_ns"] += delta
    probs, _ = _timing(lib, b)
    assert (probs == []) is ok, probs


def test_bench_swapped_edge_and_sense_caught(lib, text):
    b = bench_from(lib)
    # rise and fall swapped in one group's table
    tg = L.timing_groups(lib, "feyn_1")[("Q", "B", "!A")]
    r, f = tg.one("cell_rise"), tg.one("cell_fall")
    r.kind, f.kind = "cell_fall", "cell_rise"
    probs, _ = _timing(lib, b)
    assert probs and all("B->Q when !A cell_" in x for x in probs), probs
    # sense attribute swapped on one group
    lib2 = liberty.parse(text)
    tg = L.timing_groups(lib2, "feyn_1")[("Q", "A", "!B")]
    _set(tg, "timing_sense", "negative_unate")
    probs, _ = _timing(lib2, b)
    assert probs == ["A->Q when '!B': Liberty says negative_unate, the bench sees positive_unate"], probs


def test_bench_result_problems_are_named(lib):
    # an arc the bench did not run (B_N reaches Q_N under !A: a physical arc)
    b = bench_from(lib)
    b["timing"] = [a for a in b["timing"] if not (a["pin"] == "B_N" and a["output"] == "Q_N" and a["when"] == "!A")]
    probs, _ = _timing(lib, b)
    assert any("B_N->Q_N when '!A'" in x and "not in the bench's result" in x for x in probs), probs
    # an output that does not move, a figure not measured, a transition against the levels
    b = bench_from(lib)
    a = next(_arc(b, pin="A", output="Q", when="!B", pin_edge="rise", i=0, j=3))
    a["out_edge"], a["v_after"] = None, a["v_before"]
    a2 = next(_arc(b, pin="B", output="Q", when="!A", pin_edge="rise", i=0, j=3))
    a2["delay_ns"] = None
    a3 = next(_arc(b, pin="B", output="Q_N", when="A", pin_edge="rise", i=3, j=0))      # B reaches Q_N under A
    a3["transition_sign"] = -a3["transition_sign"]
    probs, _ = _timing(lib, b)
    assert any("A->Q when '!B' pin rise at (0,3): the output does not move" in x for x in probs), probs
    assert any("B->Q when '!A' pin rise at (0,3): the bench measured no delay" in x for x in probs), probs
    assert any("B->Q_N when 'A' pin rise at (3,0): the output crosses" in x for x in probs), probs
    # the bench sees the output move the other way: the sense differs
    b = bench_from(lib)
    for a in _arc(b, pin="A", output="Q", when="!B"):
        a["out_edge"] = _flip(a["out_edge"])
        a["transition_sign"] = -a["transition_sign"]
    probs, _ = _timing(lib, b)
    assert any("Liberty says positive_unate, the bench sees negative_unate" in x for x in probs), probs


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_is_the_largest_min_for_max_caught(lib, order):
    """On the pass input B: the bench's figures are its own, the comparison adds what
    sits behind the channel (the restorer's input capacitance) to each."""
    g = lib.one("cell", "drevslice__feyn_1")
    base = bench_from(lib)
    assert "B" in cell("feyn_1")["pass_inputs"]
    behind = liberty_behind(lib, "feyn_1")
    t = float(g.one("pin", "B").attr("rise_capacitance")) - behind
    small = _smaller(t, behind)
    vals = [t, small] if order == 0 else [small, t]
    caps = []
    for c in base["cap"]:
        c = dict(c)
        if c["pin"] == "B" and c["edge"] == "rise":
            c["cap_pf"] = vals[0 if c["from_code"].startswith("!A") else 1]
        caps.append(c)
    b = dict(base, cap=caps)
    probs, recs = _static(lib, b)
    assert probs == [], probs                                   # the table holds the largest: passes
    rec = next(r for r in recs if r["name"] == "cell(feyn_1)/pin(B).rise_capacitance")
    assert rec["faults"]["min for max (over conditions)"]       # caught on this entry
    # a table holding the smaller of the two fails, on that entry
    caps2 = [dict(c, cap_pf=c["cap_pf"] + t - small) if c["pin"] == "B" and c["edge"] == "rise" else c
             for c in caps]
    probs, recs = _static(lib, dict(base, cap=caps2))
    assert [r["name"] for r in recs if not r["ok"]] == ["cell(feyn_1)/pin(B).rise_capacitance",
                                                        "cell(feyn_1)/pin(B).capacitance"], probs


def test_bench_behind_capacitance(lib):
    """From the bench's own figures of one corner: (depth - 1) x the largest it measured
    on the cell's pass inputs + (1 + guard) x the largest on any input of a powered
    cell, the characteriser's convention (characterise.behind_capacitance) on the same
    figures; the guard by default the specification's pass_input_guard."""
    from drevslice.char.characterise import behind_capacitance as char_behind
    from drevslice.char.characterise import pass_input_guard
    cells = _corner_cells(lib, "feyn_1", bench_from(lib))
    mine = cells[full_name("feyn_1")]["cap"]
    ends = cells[full_name(POWERED)]["cap"]
    own = max(c["cap_pf"] for c in mine if c["pin"] in ("B", "B_N"))
    end = max(c["cap_pf"] for c in ends)
    per_pin = {p: {"capacitance": max(c["cap_pf"] for c in mine if c["pin"] == p)} for p in ("B", "B_N")}
    for depth in (1, 2, 4):
        for guard in (0, 1, 2):
            got = LB.behind_capacitance(cells, "feyn_1", depth, guard)
            assert got == pytest.approx((depth - 1) * own + (1 + guard) * end), (depth, guard)
            assert got == pytest.approx(char_behind(per_pin, [{"capacitance": c["cap_pf"]} for c in ends],
                                                    depth, guard))
        assert LB.behind_capacitance(cells, "feyn_1", depth) == \
            pytest.approx((depth - 1) * own + (1 + pass_input_guard()) * end)
    # at the specification's depth it is what the Liberty holds behind the channel
    assert LB.behind_capacitance(cells, "feyn_1", max_pass_depth()) == pytest.approx(liberty_behind(lib, "feyn_1"))
    # a gate input's figure counts for nothing, however large
    big = {**cells, full_name("feyn_1"): dict(cells[full_name("feyn_1")],
                                              cap=[dict(c, cap_pf=1.0) if c["pin"] == "A" else c for c in mine])}
    assert LB.behind_capacitance(big, "feyn_1", 1, 0) == pytest.approx(end)
    # a cell without pass inputs holds nothing behind a channel
    assert LB.behind_capacitance({}, POWERED, 1) == 0.0


@pytest.mark.parametrize("gone", ["no powered cell", "powered cell unmeasured", "own figures unmeasured"])
def test_bench_behind_capacitance_refuses_missing_figures(lib, gone):
    cells = _corner_cells(lib, "feyn_1", bench_from(lib))
    if gone == "no powered cell":
        del cells[full_name(POWERED)]
        words = "no powered cell's input capacitance"
    elif gone == "powered cell unmeasured":
        cells[full_name(POWERED)] = dict(cells[full_name(POWERED)],
                                         cap=[dict(c, cap_pf=None) for c in cells[full_name(POWERED)]["cap"]])
        words = "no powered cell's input capacitance"
    else:
        mine = cells[full_name("feyn_1")]
        cells[full_name("feyn_1")] = dict(mine, cap=[c for c in mine["cap"] if c["pin"] not in ("B", "B_N")])
        words = "no pass-input capacitance"
    with pytest.raises(L.CheckError, match=words):
        LB.behind_capacitance(cells, "feyn_1", max_pass_depth())


def test_pass_input_capacitance_needs_behind(lib):
    """The bench's own figure of a pass input lies outside the Liberty's (which holds the
    restorer behind the channel) by more than the tolerance: without behind the pass
    inputs fail, with it every figure passes; the gate inputs pass either way."""
    b = bench_from(lib)
    assert liberty_behind(lib, "feyn_1") > IR * float(lib.one("cell", full_name("feyn_1")).one("pin", "B")
                                                       .attr("capacitance"))
    p, recs = L.compare_static(lib, "feyn_1", b, IR, 0.0)
    assert sorted(r["name"] for r in recs if not r["ok"]) == \
        sorted(f"cell(feyn_1)/pin({pin}).{k}" for pin in ("B", "B_N")
               for k in ("rise_capacitance", "fall_capacitance", "capacitance"))
    assert _static(lib, b)[0] == []


@pytest.mark.parametrize("attr", ["rise_capacitance", "capacitance"])
@pytest.mark.parametrize("fault", ["x2", "x0.5", "min for max"])
def test_pass_input_capacitance_faults_caught_with_behind(lib, fault, attr):
    """A planted fault in a pass input's capacitance (B of feyn_1: the bench's own figure
    plus the restorer's input capacitance behind it) fails that entry's bench
    comparison and no other; the entry's record says the bench catches the fault."""
    b = bench_from(lib)
    # B's rising figures differ by the condition: smaller from A = 1
    behind = liberty_behind(lib, "feyn_1")
    own = float(lib.one("cell", full_name("feyn_1")).one("pin", "B").attr("rise_capacitance")) - behind
    for c in b["cap"]:
        if c["pin"] == "B" and c["edge"] == "rise" and not c["from_code"].startswith("!A"):
            c["cap_pf"] = _smaller(own, behind)
    probs, recs = _static(lib, b)
    assert probs == [], probs
    name = f"cell(feyn_1)/pin(B).{attr}"
    rec = next(r for r in recs if r["name"] == name)
    assert rec["faults"]["x2"] and rec["faults"]["x0.5"] and rec["faults"]["min for max (over conditions)"]
    pin = lib.one("cell", full_name("feyn_1")).one("pin", "B")
    t = float(pin.attr(attr))
    if fault == "min for max":
        # the smallest figure over the conditions (of the rising edge, or of either edge)
        # with the restorer behind it
        planted = behind + min(c["cap_pf"] for c in b["cap"] if c["pin"] == "B" and
                               (attr == "capacitance" or c["edge"] == "rise"))
        assert not L.within(planted, t, IR)
    else:
        planted = t * (2.0 if fault == "x2" else 0.5)
    _set(pin, attr, f"{planted:.7f}")
    probs, recs = _static(lib, b)
    assert [r["name"] for r in recs if not r["ok"]] == [name], probs


def test_static_sign_and_leakage_checks(lib):
    b = bench_from(lib)
    b["cap"][0]["charge_sign"] *= -1
    probs, _ = _static(lib, b)
    assert any("wrong sign" in x for x in probs)
    b = bench_from(lib)
    b["cap"][0]["cap_pf"] = None
    probs, _ = _static(lib, b)
    assert any("measured no charge" in x for x in probs)
    b = bench_from(lib)
    b["leak"][1]["power_nw"] *= 2
    probs, recs = _static(lib, b)
    w = L.canon(b["leak"][1]["code"], logic.pairs("feyn_1"))
    assert [r["name"] for r in recs if not r["ok"]] == [f"{L.leakage_name('feyn_1', w)}.value",
                                                        "cell(feyn_1).cell_leakage_power"], probs
    b = bench_from(lib)
    b["leak"] = b["leak"][:3]
    probs, _ = _static(lib, b)
    assert any("leakage states" in x for x in probs)
    b = bench_from(lib)
    b["leak"][2]["power_nw"] = None
    probs, _ = _static(lib, b)
    assert any("measured no current" in x for x in probs)


@pytest.mark.parametrize("vals", [(0.2, 0.1), (0.1, 0.2)])
def test_min_for_max_alternative_both_orders(vals):
    es = [{"output": "Q", "pin": "B", "when": "!A", "kind": "cell_rise", "out_edge": "rise",
           "sense": "positive_unate", "i": k, "j": 0, "value": v} for k, v in enumerate(vals)]
    for e in es:
        alt = L.faults_for(e, es)["min for max (opposite table corner)"]
        assert alt == [x["value"] for x in es if x is not e][0]


def test_swapped_sense_alternative_is_the_nearest():
    base = {"output": "P", "pin": "C", "kind": "cell_rise", "out_edge": "rise", "i": 0, "j": 3}
    es = [dict(base, when="!A&B", sense="positive_unate", value=0.10),
          dict(base, when="A&!B", sense="negative_unate", value=0.13),
          dict(base, when="A&!B", sense="negative_unate", value=0.104)]
    assert L.faults_for(es[0], es)["swapped sense (by value)"] == 0.104


def test_missing_netlist_is_a_check_error(tmp_path, monkeypatch):
    import drevslice.tools as tools
    monkeypatch.setattr(tools, "RUNS", tmp_path)
    with pytest.raises(L.CheckError, match="extracted netlist .* is missing"):
        L.netlist_of("fred_1")


# ------------------------------------------------------------------ the whole check, without the simulators
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture()
def quick(tmp_path, monkeypatch):
    """check() on copies of the committed Liberty files, with those files standing in
    for the regenerated ones and a bench result that agrees exactly with them (every
    cell of one corner, the restorer among them, as the gate hands them to
    behind_capacitance); OpenSTA and the Verilog check run as in the gate, the
    pass-chain check (SPICE on extracted cells, tests/gate6_liberty/test_chains.py) is
    replaced by one that passes and keeps the Liberty files it was given.  Returns a
    function that runs it on the copies as they are then."""
    import drevslice.tools as tools
    from drevslice.signoff.libcheck import chains as LC
    given = []

    def chain_check(libs, *args, **kw):
        given.append(dict(libs))
        return True, ["9. pass chains: (not simulated here)"], []
    monkeypatch.setattr(LC, "check", chain_check)
    monkeypatch.setattr(tools, "RUNS", tmp_path / "runs")
    orig = {c: ROOT / "lib" / f"drevslice__{c}.lib" for c in CORNERS}
    copies = {}
    for c, p in orig.items():
        copies[c] = tmp_path / p.name
        copies[c].write_text(p.read_text())
    libs = {c: liberty.read(p) for c, p in orig.items()}
    bench = {"corners": {c: {"cells": {full_name(n): bench_from(libs[c], n) for n in LOGIC}}
                         for c in CORNERS}}
    monkeypatch.setattr(LG, "committed", lambda c: copies[c])
    monkeypatch.setattr(LG, "regenerate", lambda named: dict(orig))
    monkeypatch.setattr(LG, "netlist_of", lambda n: tmp_path / f"{n}.spice")
    monkeypatch.setattr(LG, "run_bench", lambda nets, corners, rd: bench)

    def run(cells=tuple(LOGIC) + ("tap_1",)):
        ok, lines = L.check(list(cells))
        return ok, lines, [ln for ln in lines if ln.startswith("PROBLEM")]
    run.chain_libs = given
    return run, copies


def test_check_passes_every_entry(quick):
    run, copies = quick
    ok, lines, probs = run()
    assert ok and probs == [], probs
    assert not [ln for ln in lines if ln.startswith("    FAIL")]
    # the chain check is run once, on the committed Liberty of every corner
    assert "9. pass chains: (not simulated here)" in lines and run.chain_libs == [copies]


def test_check_fails_the_planted_entry_only(quick):
    """The smallest delay at a bench point doubled in the committed tt Liberty: its
    table's entry fails by the regeneration compare (the bench's 2 ps let it pass);
    no other entry fails."""
    run, copies = quick
    p = copies["tt_025C_1v80"]
    p.write_text(_tweak(p.read_text(), "0.0002678", "0.0005356"))
    ok, lines, probs = run()
    fails = [ln for ln in lines if ln.startswith("    FAIL")]
    assert not ok and len(fails) == 1, fails
    assert "regeneration MISS (values[3][0]: committed 0.0005356, regenerated 0.0002678" in fails[0]
    assert "bench (3,0) ok" in fails[0] and "x2 BR/R" in fails[0], fails[0]
    assert len(probs) == 1 and probs[0].startswith("PROBLEM feyn_1: tt_025C_1v80 cell(feyn_1)/pin(Q_N)/"), probs


def test_check_fails_a_bench_too_loose_for_an_entry_type(quick, monkeypatch):
    """Every entry still caught by its regeneration compare, but a bench allowing 300 %
    catches x2 nowhere: the specification's floor on the bench fails, per cell."""
    run, _ = quick
    sp = spec()
    loose = dict(sp, tolerances=dict(sp["tolerances"], independent_rel=3.0))
    monkeypatch.setattr(LG, "spec", lambda: loose)
    ok, lines, probs = run()
    assert not ok
    assert not [ln for ln in lines if ln.startswith("    FAIL")]          # each entry: caught by regeneration
    for c in LOGIC:
        assert f"PROBLEM {c}: the bench comparison catches 'x2' for delay at none of" in "\n".join(probs)
    assert "PROBLEM drrest_1: the bench comparison catches 'x2' for internal power at none of" in "\n".join(probs)


# ------------------------------------------------------------------ powered cells: internal power (issue 7)
def test_bench_points_are_each_tables_opposite_corners():
    assert L.bench_points("feyn_1") == L.bench_points("toff_1") == L.BENCH_POINTS == ((0, 3), (3, 0))
    from drevslice.char.characterise import powered_index
    assert L.bench_points(POWERED) == ((0, 3), (len(powered_index()) - 1, 0))


def test_committed_powered_tables_run_over_the_powered_index(lib):
    from drevslice.char.characterise import powered_index
    g = lib.one("cell", full_name(POWERED))
    for pin in g.sub("pin"):
        for grp in pin.sub("timing") + pin.sub("internal_power"):
            for t in grp.groups:
                assert liberty.table(t)["index_1"] == powered_index(), (pin.args, t.kind)
    # the pass cells keep the common index and have no internal power
    for c in ("feyn_1", "fred_1", "toff_1"):
        g = lib.one("cell", full_name(c))
        assert not [p for p in g.sub("pin") if p.sub("internal_power")]


def test_internal_power_groups_against_the_arcs(lib, text):
    """The restorer's groups are its physical arcs: X from A_N (the gate of X's
    inverter), X_N from A."""
    assert L.arcs_check(lib, POWERED) == []
    assert sorted(L.power_groups(lib, POWERED)) == [("X", "A_N", ""), ("X_N", "A", "")]
    pin = _cellgroup(lib, POWERED).one("pin", "X")
    ig = L.power_groups(lib, POWERED)[("X", "A_N", "")]
    pin.groups.remove(ig)
    assert L.arcs_check(lib, POWERED) == ["0 internal_power groups for arc A_N->X when '' (negative_unate), "
                                          "expected one"]
    pin.groups += [ig, ig]
    assert L.arcs_check(lib, POWERED) == ["2 internal_power groups for arc A_N->X when '' (negative_unate), "
                                          "expected one"]
    lib2 = liberty.parse(text)
    ig = L.power_groups(lib2, POWERED)[("X", "A_N", "")]
    _set(ig, "related_pg_pin", "VPB")
    ig.attrs.append(("when", "A"))               # a condition no arc of a one-pair cell has
    p = L.arcs_check(lib2, POWERED)
    assert "0 internal_power groups for arc A_N->X when '' (negative_unate), expected one" in p, p
    assert "internal_power group A_N->X when 'A' is no arc of the logic" in p, p
    lib3 = liberty.parse(text)
    ig = L.power_groups(lib3, POWERED)[("X_N", "A", "")]
    _set(ig, "related_pg_pin", "VPB")
    assert L.arcs_check(lib3, POWERED) == ["internal_power group A->X_N when '': related_pg_pin VPB, expected VPWR"]
    ig.groups = [t for t in ig.groups if t.kind != "fall_power"]
    assert any("0 groups fall_power" in x for x in L.arcs_check(lib3, POWERED))
    # the other rail's view of the event (A does not reach X): no arc of the cell
    lib5 = liberty.parse(text)
    ig = L.power_groups(lib5, POWERED)[("X", "A_N", "")]
    _set(ig, "related_pin", "A")
    p = L.arcs_check(lib5, POWERED)
    assert "0 internal_power groups for arc A_N->X when '' (negative_unate), expected one" in p, p
    assert "internal_power group A->X when '' is no arc of the logic" in p, p
    # a pass cell with an internal_power group
    lib4 = liberty.parse(text)
    _cellgroup(lib4, "feyn_1").one("pin", "Q").groups.append(L.power_groups(lib4, POWERED)[("X_N", "A", "")])
    assert L.arcs_check(lib4, "feyn_1") == ["internal_power group A->Q when '': no device of the cell has a drain, "
                                            "gate or source on a power pin (a pass cell has no internal power)"]


def _power(lib, b, cellname=POWERED):
    p, recs = L.compare_power(lib, cellname, b, IR)
    return p + L.power_misses(recs), recs


def test_bench_energy_agreeing_passes(lib):
    b = bench_from(lib, POWERED)
    probs, recs = _power(lib, b)
    assert probs == []
    # every table of every internal_power group at both points, each its own figure
    assert len(recs) == len(L.power_groups(lib, POWERED)) * 2 * 2
    assert len({(r["output"], r["pin"], r["kind"], r["i"], r["j"]) for r in recs}) == len(recs)
    # the bench sees each required fault at every figure
    for f in L.REQUIRED_CAUGHT["internal power"]:
        assert all(r["faults"][f] for r in recs), f
    # a pass cell has no internal power to compare
    assert L.compare_power(lib, "feyn_1", bench_from(lib, "feyn_1"), IR) == ([], [])


def _stage_fig(b, stage, i, te):
    return next(x for x in b["energy"] if x["stage"] == stage and x["i"] == i and x["true_edge"] == te)


@pytest.mark.parametrize("factor,ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_bench_energy_relative_limit(lib, factor, ok):
    """The bench's figure within 5 % of the table: just inside on each side passes, just
    outside fails, on that output's entry at that point only (X's one related pin, A_N)."""
    b = bench_from(lib, POWERED)
    f = _stage_fig(b, "X", 0, "rise")
    load = f["load_pf"] * f["vdd"] ** 2 if f["outputs"]["X"] == "rise" else 0.0
    f["energy_fj"] = ((f["energy_fj"] * 1e-3 - load) * factor + load) * 1e3
    probs, recs = _power(lib, b)
    assert (probs == []) is ok, probs
    bad = {(r["output"], r["pin"], r["kind"], r["i"], r["j"]) for r in recs if not r["ok"]}
    kind = f"{f['outputs']['X']}_power"
    assert bad == (set() if ok else {("X", "A_N", kind, 0, f["j"])})


def test_bench_energy_shares_the_supply_among_the_outputs_that_switch(lib):
    """What the supply port itself delivers is split equally among the outputs that switch."""
    b = bench_from(lib, POWERED)
    main = _stage_fig(b, None, 0, "rise")
    main["energy_fj"] = 0.2
    for o in main["outputs"]:
        _stage_fig(b, o, 0, "rise")["energy_fj"] -= 0.1
    assert _power(lib, b)[0] == []
    main["energy_fj"] = 0.4                     # the outputs' figures now 0.1 fJ above the table
    figs, _ = L.bench_power(POWERED, b)
    t = L.power_groups(lib, POWERED)
    # each output's group (X from A_N, X_N from A) at the edge that output makes
    assert set(main["outputs"]) == {o for o, _, _ in t} == {"X", "X_N"}
    for (o, pin, when), g in t.items():
        kind = f"{main['outputs'][o]}_power"
        x = next(x for x in figs if (x["output"], x["pin"], x["when"], x["kind"], x["i"], x["j"]) ==
                 (o, pin, when, kind, 0, main["j"]))
        want = liberty.table(g.one(kind))["values"][0][main["j"]]
        assert x["value"] == pytest.approx(want + 1e-4), x


def test_bench_energy_catches_swapped_tables(lib):
    tabs = L.power_groups(lib, POWERED)
    b = bench_from(lib, POWERED)
    ig = tabs[("X", "A_N", "")]
    r, f = ig.one("rise_power"), ig.one("fall_power")
    r.kind, f.kind = "fall_power", "rise_power"
    probs, recs = _power(lib, b)
    assert probs and all("A_N->X when " in x for x in probs), probs
    assert {(x["output"], x["pin"]) for x in recs if not x["ok"]} == {("X", "A_N")}


def test_bench_energy_figure_problems_are_named(lib):
    b = bench_from(lib, POWERED)
    _stage_fig(b, None, 0, "rise")["energy_fj"] = None
    probs, _ = _power(lib, b)
    assert any("the bench measured no energy of VPWR" in x for x in probs), probs
    assert any("not in the bench's result" in x for x in probs), probs
    b = bench_from(lib, POWERED)
    b["energy"] = [x for x in b["energy"] if not (x["stage"] == "X_N" and x["i"] == 0)]
    probs, _ = _power(lib, b)
    assert any("no energy of the stage of X_N" in x for x in probs), probs
    b = bench_from(lib, POWERED)
    for x in b["energy"]:
        if x["i"] == 0 and x["true_edge"] == "rise":
            x["outputs"] = {"X": None, "X_N": None}
    probs, _ = _power(lib, b)
    assert any("no output moves" in x for x in probs), probs


@pytest.mark.parametrize("order", [0, 1])
def test_power_fault_alternatives_take_the_other_point_and_edge(lib, order):
    """min for max: the same table's figure at the other bench point, whichever point is
    the larger; swapped edge: the other table's figure at the same point."""
    figs, _ = L.bench_power(POWERED, bench_from(lib, POWERED))
    mine = [x for x in figs if (x["output"], x["pin"], x["kind"]) == ("X", "A_N", "rise_power")]
    assert len(mine) == 2 and mine[0]["value"] != mine[1]["value"]
    e = mine[order]
    alts = L.power_faults(e, figs)
    assert alts["min for max (opposite table corner)"] == mine[1 - order]["value"]
    fall = next(x for x in figs if (x["output"], x["pin"], x["kind"], x["i"], x["j"]) ==
                ("X", "A_N", "fall_power", e["i"], e["j"]))
    assert alts["swapped edge"] == fall["value"] and alts["x2"] == 2 * e["value"]


def test_regeneration_catches_every_power_fault(lib):
    rp = L.regen_power_faults(lib, POWERED, TOL)
    assert len(rp) == len(L.power_groups(lib, POWERED)) * 2 * 2
    for k, f in rp.items():
        assert f["x2"] and f["x0.5"] and f["swapped edge"] and f["min for max (opposite table corner)"], k


def test_power_entries_are_of_their_own_type():
    e = L.Entry("tt_025C_1v80", POWERED, L.power_name(POWERED, "X", "A_N", "", "rise_power"), "table")
    assert L.entry_type(e) == "internal power"
    assert L.required_faults(e) == list(L.REQUIRED_CAUGHT["internal power"])


def test_bench_finds_a_powered_cell_in_its_netlist(tmp_path):
    import importlib.util
    spec_ = importlib.util.spec_from_file_location("bench", BENCH_SRC)
    B = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(B)
    n = tmp_path / "n.spice"
    c = {"name": "x", "supplies": {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}}
    n.write_text(".subckt x A X VGND VNB VPB VPWR\nX0 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    assert B.powered_of(n, c)
    n.write_text(".subckt x A X VGND VNB VPB VPWR\nX0 X A\n+ VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert B.powered_of(n, c)                  # a source on VGND
    n.write_text(".subckt x A X VGND VNB VPB VPWR\nX0 X A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    assert not B.powered_of(n, c)              # a pass device: only its body on a supply
    n.write_text(".subckt x A X VGND VNB VPB VPWR\nX0 X A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
                 "C0 VPWR X 1f\n.ends\n")
    assert not B.powered_of(n, c)              # the body and a capacitance do not count
    assert B.edge_gap([1e-9]) == pytest.approx(4e-9) and B.edge_gap([26e-9]) == pytest.approx(29e-9)
