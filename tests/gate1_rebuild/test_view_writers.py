"""The Verilog and datasheet writers on planted input: one specify path per arc of
drevslice.logic.arcs, in that order, with the delays of the Liberty group that
matches the arc (related_pin, when); a missing, doubled or extra group or a wrong
timing_sense is an error; the datasheet reads the kit cells to compare with from the
row's kit_twin and its swing from the cell's own section of gate 4's report."""
from __future__ import annotations

import copy as _copy

import pytest

from drevslice import logic
from drevslice.char import liberty
from drevslice.rules import ROOT, cell, full_name
from drevslice.views import datasheet as DS
from drevslice.views import verilog as V

LOGIC = logic.logic_cells()


def _lib_with(c: str):
    """The committed Liberty of the first corner and the stated table point; a Liberty
    without the cell fails the test (it must hold every logic cell)."""
    corner, i, j = V.stated_point()
    lib = liberty.read(V.liberty_path(corner))
    lib.one("cell", full_name(c))
    return lib, i, j


def _timing(lib, c):
    g = lib.one("cell", full_name(c))
    return [(o, tg) for o in cell(c)["outputs"] for tg in g.one("pin", o).sub("timing")]


@pytest.mark.parametrize("c", LOGIC)
def test_one_path_per_arc_in_arc_order_with_the_matching_delays(c):
    lib, i, j = _lib_with(c)
    paths = V.specify_paths(c, lib, i, j)
    arcs = logic.arcs(c)
    assert [a for a, _, _ in paths] == arcs
    for arc, r, f in paths:
        tg = next(tg for o, tg in _timing(lib, c)
                  if o == arc.output and tg.attr("related_pin") == arc.pin and tg.attr("when") == arc.when_text)
        assert float(r) == liberty.table(tg.one("cell_rise"))["values"][i][j]
        assert float(f) == liberty.table(tg.one("cell_fall"))["values"][i][j]
    text = V.render(c, lib)
    lines = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("if (")]
    assert lines == [f"if ({a.sdf_cond}) ({a.pin} => {a.output}) = ({r}, {f});" for a, r, f in paths]


def _drop(lib, c, k):
    lib = _copy.deepcopy(lib)
    o, tg = _timing(lib, c)[k]
    pin = lib.one("cell", full_name(c)).one("pin", o)
    pin.groups.remove(next(g for g in pin.groups if g is tg))
    return lib


def _set(lib, c, k, name, value):
    lib = _copy.deepcopy(lib)
    o, tg = _timing(lib, c)[k]
    tg.attrs = [(n, value if n == name else v) for n, v in tg.attrs]
    return lib


@pytest.mark.parametrize("c", LOGIC)
def test_a_missing_group_is_an_error(c):
    lib, i, j = _lib_with(c)
    for k in (0, len(_timing(lib, c)) - 1):
        with pytest.raises(V.VerilogError, match="0 in the Liberty"):
            V.specify_paths(c, _drop(lib, c, k), i, j)


@pytest.mark.parametrize("c", LOGIC)
def test_a_doubled_extra_or_wrong_group_is_an_error(c):
    lib, i, j = _lib_with(c)
    o, tg = _timing(lib, c)[0]
    twice = _copy.deepcopy(lib)
    twice.one("cell", full_name(c)).one("pin", o).groups.append(_copy.deepcopy(tg))
    with pytest.raises(V.VerilogError, match="2 in the Liberty"):
        V.specify_paths(c, twice, i, j)
    extra = _copy.deepcopy(lib)
    g = _copy.deepcopy(tg)
    g.attrs = [(n, "NOPE" if n == "when" else v) for n, v in g.attrs]
    extra.one("cell", full_name(c)).one("pin", o).groups.append(g)
    with pytest.raises(V.VerilogError, match="no arc"):
        V.specify_paths(c, extra, i, j)
    flip = "negative_unate" if tg.attr("timing_sense") == "positive_unate" else "positive_unate"
    with pytest.raises(V.VerilogError, match="timing_sense"):
        V.specify_paths(c, _set(lib, c, 0, "timing_sense", flip), i, j)
    with pytest.raises(V.VerilogError):          # a related pin of another pair: one missing, one extra
        V.specify_paths(c, _set(lib, c, 0, "related_pin", logic.pairs(c)[-1] + "_X"), i, j)


# ------------------------------------------------------------------ datasheet
REPORT = """# Gate 4: function after extraction and the CDL before layout (drevslice.signoff.func)
# run: python -m drevslice.signoff.func; d
# tools: t
drevslice__a: every code;
  swing limits: x
  after extraction (Magic, with parasitics; ports by name):
  tt: PASS  worst high 0.99000 VDD (x)  worst low 0.01000 VDD (y)
  ss: PASS  worst high 0.98000 VDD (x)  worst low 0.02000 VDD (y)
  CDL before layout (...):
  CDL tt: PASS  worst high 0.99500 VDD (x)  worst low 0.00500 VDD (y)
  CDL ss: PASS  worst high 0.98500 VDD (x)  worst low 0.01500 VDD (y)
drevslice__b: every code;
  after extraction (Magic, with parasitics; ports by name):
  tt: FAIL  worst high 0.90000 VDD (x)  worst low 0.01000 VDD (y)
    MISS something
  ss: PASS  worst high 0.97000 VDD (x)  worst low 0.03000 VDD (y)
drevslice__c: no signal outputs - nothing to simulate (gate 4 applies to logic cells)

RESULT: FAIL
"""


def test_func_report_reader_takes_the_cells_own_section_after_extraction():
    a = DS.func_swing(REPORT, "drevslice__a")
    assert a["corners"] == {"tt": (0.99, 0.01, "PASS"), "ss": (0.98, 0.02, "PASS")}
    b = DS.func_swing(REPORT, "drevslice__b")
    assert b["corners"] == {"tt": (0.9, 0.01, "FAIL"), "ss": (0.97, 0.03, "PASS")}
    assert DS.func_swing(REPORT, "drevslice__c")["corners"] == {}
    with pytest.raises(DS.DatasheetError, match="no section"):
        DS.func_swing(REPORT, "drevslice__d")
    with pytest.raises(DS.DatasheetError, match="twice"):
        DS.func_swing(REPORT)                          # two cells' corners without a name


@pytest.mark.parametrize("c", LOGIC)
def test_kit_twin_is_read_from_the_row(c):
    row = dict(cell(c))
    lef, cdl = DS.kit_lef().read_text(), DS.kit_cdl().read_text()
    tw = DS._twins(row, lef, cdl)
    assert sum(n for _, n, *_ in tw) == len(row["kit_twin"]) and row["kit_twin"]
    for bad in ("xor2_1", [""], ["no_such_cell_1"]):
        with pytest.raises(DS.DatasheetError):
            DS._twins({**row, "kit_twin": bad}, lef, cdl)
    assert DS._twins({k: v for k, v in row.items() if k != "kit_twin"}, lef, cdl) == []


def test_fred_1_size_against_four_mux2i_1():
    """The issue's goal: at most 12 sites, 0.56 of four sky130_fd_sc_hd mux2i_1 (40.04 um2)."""
    row = cell("fred_1")
    assert row["kit_twin"] == ["mux2i_1"] * 4
    lef, cdl = DS.kit_lef().read_text(), DS.kit_cdl().read_text()
    (k, n, kw, kh, kn, site, sw), = DS._twins(row, lef, cdl)
    assert (k, n) == ("mux2i_1", 4) and round(4 * kw * kh, 2) == 40.04
    text = DS.datasheet_path("fred_1").read_text()
    assert f"drevslice__fred_1 is {row['sites']} sites wide" in text
    ratio = row["sites"] * 0.46 * 4.08 / (4 * kw * kh)
    assert f"Its area is {ratio:.3f} of 4 x mux2i_1's" in text


@pytest.mark.parametrize("c", LOGIC)
def test_committed_datasheet_equals_regenerated(c):
    p = DS.datasheet_path(c)
    assert p.is_file(), f"{p} is missing (python -m drevslice.views.datasheet)"
    assert p.read_text() == DS.render(c), f"{p.relative_to(ROOT)} differs from the regenerated datasheet"
