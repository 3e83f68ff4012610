"""The Verilog and datasheet writers on planted input: one specify path per arc of
drevslice.logic.arcs, in that order, with the delays of the Liberty group that
matches the arc (related_pin, when); a missing, doubled or extra group or a wrong
timing_sense is an error; the datasheet reads the kit cells to compare with from the
row's kit_twin and its swing from the cell's own section of gate 4's report.  The tap
cell's datasheet reads its taps from a GDS built here (the contacts followed to their
rail), its pins and size from the committed LEF, the tap pitch from the rule table
(each step recomputed: a changed value stops it) and the lines of gates 2 and 3's
committed reports that name it.  Every cell's committed datasheet equals the one
written again from source."""
from __future__ import annotations

import copy as _copy
from pathlib import Path

import gdstk
import pytest

from drevslice import logic
from drevslice.char import liberty
from drevslice.pdk import layers
from drevslice.rules import ROOT, cell, cell_names, full_name, rules, tap_cell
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
                  if o == arc.output and tg.attr("related_pin") == arc.pin and tg.attr("when", "") == (arc.when_text or ""))
        assert float(r) == liberty.table(tg.one("cell_rise"))["values"][i][j]
        assert float(f) == liberty.table(tg.one("cell_fall"))["values"][i][j]
    text = V.render(c, lib)
    lines = [ln.strip() for ln in text.splitlines() if "=>" in ln]
    # an arc under no condition (a one-pair cell) is a plain path
    assert lines == [(f"if ({a.sdf_cond}) " if a.sdf_cond else "") + f"({a.pin} => {a.output}) = ({r}, {f});"
                     for a, r, f in paths]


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
    # a `when` that no arc has (a one-pair cell's groups hold no `when`: one is added)
    g.attrs = [(n, v) for n, v in g.attrs if n != "when"] + [("when", "NOPE")]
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


TAP = tap_cell()


@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory) -> Path:
    """The tap cell's GDS, built from its generator into a scratch folder."""
    from drevslice.build import build_cell

    return build_cell(TAP, tmp_path_factory.mktemp("tap_gds"))


@pytest.mark.parametrize("c", cell_names())
def test_committed_datasheet_equals_regenerated(c, tap_gds):
    p = DS.datasheet_path(c)
    assert p.is_file(), f"{p} is missing (python -m drevslice.views.datasheet)"
    again = DS.render(c, tap_gds if c == TAP else None)
    assert p.read_text() == again, f"{p.relative_to(ROOT)} differs from the regenerated datasheet"


# ------------------------------------------------------------------ the tap cell's datasheet
def _edit_gds(src: Path, dest: Path, edit) -> Path:
    lib = gdstk.read_gds(str(src))
    edit(lib.top_level()[0])
    lib.write_gds(str(dest))
    return dest


def _on(top, key):
    n = layers()[key]
    return [x for x in top.polygons if (x.layer, x.datatype) == n]


def test_tap_geometry_follows_each_contact_to_its_rail(tap_gds, tmp_path):
    g = DS.tap_geometry(tap_gds, TAP)
    taps = g["taps"]
    assert [(t["in_nwell"], t["implant"], t["pin"]) for t in taps] == [(False, "psdm", "VGND"), (True, "nsdm", "VPWR")]
    assert all(len(t["contacts"]) == 1 and t["area"] >= rules()["rules"]["tap_area"] for t in taps)
    assert len(g["nwell"]) == 1

    def swap_labels(top):                    # the rail labels exchanged: the ties follow them
        n = layers()["met1_label"]
        lab = [x for x in top.labels if (x.layer, x.texttype) == n]
        assert sorted(x.text for x in lab) == ["VGND", "VPWR"]
        lab[0].text, lab[1].text = lab[1].text, lab[0].text
    g = DS.tap_geometry(_edit_gds(tap_gds, tmp_path / "swapped.gds", swap_labels), TAP)
    assert [t["pin"] for t in g["taps"]] == ["VPWR", "VGND"]


def _straddle(top):
    n = layers()["tap"]
    y = rules()["template"]["nwell_edge_y"]
    top.add(gdstk.rectangle((0.145, y - 0.2), (0.315, y + 0.2), layer=n[0], datatype=n[1]))


@pytest.mark.parametrize("name, edit, words", [
    ("no_contacts", lambda top: top.remove(*_on(top, "licon")), "has no contact"),
    ("no_mcon", lambda top: top.remove(*_on(top, "mcon")), "expected one"),
    ("straddles_the_well", _straddle, "partly in the n-well"),
    ("no_taps", lambda top: top.remove(*_on(top, "tap")), "holds no"),
    ("no_implant", lambda top: top.remove(*_on(top, "psdm")), "expected one"),
])
def test_tap_geometry_damage_is_an_error(tap_gds, tmp_path, name, edit, words):
    with pytest.raises(DS.DatasheetError, match=words):
        DS.tap_geometry(_edit_gds(tap_gds, tmp_path / f"{name}.gds", edit), TAP)
    with pytest.raises(DS.DatasheetError, match="missing"):
        DS.tap_geometry(tmp_path / "none.gds", TAP)


DRC = """Gate 2 (DRC): x
Command: python -m drevslice.signoff.drc a t
Run: 2026-01-01 00:00; Magic m; KLayout k
layout      Magic           KLayout
a           0 errors        0 errors
            (alone)
t           0 errors        0 errors
            (alone)
arr_a       0 errors        0 errors
            (rows t | a | t)
arr_b       0 errors        0 errors
            (rows u | a | u; not the tap)

Rows: t mentioned after the table is not read
RESULT: PASS
"""

LVS = """Gate 3 (LVS): x
Command: python -m drevslice.signoff.lvs
Run: 2026-01-01 00:00; Magic m; Netgen n

[a] pass
  a alone
[t] pass
  no devices
[row_t_a_t] pass
  row t | a | t
[row_u_a_u] pass
  row u | a | u

RESULT: PASS
"""


def test_tap_report_readers_take_the_lines_that_name_the_cell(monkeypatch):
    monkeypatch.setattr(DS, "full_name", lambda c: "lib__" + c)
    assert DS.drc_lines(DRC, "t") == ["layout      Magic           KLayout", "t           0 errors        0 errors",
                                      "            (alone)", "arr_a       0 errors        0 errors",
                                      "            (rows t | a | t)"]
    assert DS.lvs_lines(LVS, "t") == ["[t] pass", "  no devices", "[row_t_a_t] pass", "  row t | a | t"]
    with pytest.raises(DS.DatasheetError, match="0 lines for layout v"):
        DS.drc_lines(DRC, "v")
    two = DS.drc_lines(DRC + DRC, "t")                 # two tables: each one's lines
    assert two == DS.drc_lines(DRC, "t") + [""] + DS.drc_lines(DRC, "t")
    with pytest.raises(DS.DatasheetError, match="2 lines for layout t"):
        DS.drc_lines(DRC.replace("arr_a ", "t     "), "t")
    with pytest.raises(DS.DatasheetError, match="no layout table"):
        DS.drc_lines(DRC.replace("layout  ", "cell    "), "t")
    with pytest.raises(DS.DatasheetError, match=r"0 sections \[v\]"):
        DS.lvs_lines(LVS, "v")
    assert DS.report_head(DRC, Path("d"))["result"] == "PASS"
    for gone in ("Command: ", "Run: ", "RESULT: "):
        bad = "\n".join(ln for ln in DRC.splitlines() if not ln.startswith(gone))
        with pytest.raises(DS.DatasheetError, match="expected one"):
            DS.report_head(bad, Path("d"))


@pytest.mark.parametrize("key, value, ok", [
    ("max_pitch", 30.0, True), ("max_pitch", 30.005, False), ("max_pitch", 29.995, False),
    ("tap_pitch_sites", 65, False), ("tap_pitch_sites", 63, False),
    ("tap_pitch", 29.9, False), ("tapcell_distance", 14.73, False), ("deck_reach", 15.0, False),
])
def test_tap_pitch_derivation_is_recomputed(monkeypatch, key, value, ok):
    real = rules()
    lu = {**real["latchup"], key: value}
    monkeypatch.setattr(DS, "rules", lambda: {**real, "latchup": lu})
    site = real["template"]["site"]["width"]
    if ok:
        lines = DS.pitch_derivation(site)
        assert any(f"= {real['latchup']['tap_pitch_sites']} sites" in ln for ln in lines)
    else:
        with pytest.raises(DS.DatasheetError, match=f"latchup.{key}"):
            DS.pitch_derivation(site)


def test_tap_datasheet_kit_twin_size_and_role(monkeypatch, tap_gds):
    real = DS.cell
    text = DS.render(TAP, tap_gds)
    assert "The row names no `kit_twin`" in text or "kit_twin" in real(TAP)
    monkeypatch.setattr(DS, "cell", lambda c: {**real(c), "kit_twin": ["tapvpwrvgnd_1"]} if c == TAP else real(c))
    text = DS.render(TAP, tap_gds)
    assert "| sky130_fd_sc_hd__tapvpwrvgnd_1 (tech/rules.yaml `kit_twin`) | 1 x 0.46 um (unithd) | 0.46 | 2.72 |" in text
    monkeypatch.setattr(DS, "cell", lambda c: {**real(c), "kit_twin": ["no_such_cell_1"]} if c == TAP else real(c))
    with pytest.raises(DS.DatasheetError, match="no MACRO"):
        DS.render(TAP, tap_gds)
    monkeypatch.setattr(DS, "cell", lambda c: {**real(c), "sites": real(c)["sites"] + 1} if c == TAP else real(c))
    with pytest.raises(DS.DatasheetError, match="SIZE"):
        DS.render(TAP, tap_gds)
    other = LOGIC[0]
    monkeypatch.setattr(DS, "cell", lambda c: {**real(c), "role": "fill"} if c == other else real(c))
    with pytest.raises(DS.DatasheetError, match="no datasheet layout"):
        DS.render(other)


def test_tap_datasheet_says_what_it_read(tap_gds):
    text = DS.datasheet_path(TAP).read_text()
    lu = rules()["latchup"]
    for words in (f"at most {lu['tap_pitch_sites']} sites ({lu['tap_pitch']} um) apart",
                  "the substrate to VGND through a p-tap and the n-well to VPWR through an n-tap",
                  "Pins: VGND, VPWR", "reports/drc.txt: `python -m drevslice.signoff.drc",
                  "reports/lvs.txt: `python -m drevslice.signoff.lvs", f"[{TAP}] pass",
                  f"`tapcell -distance {lu['tapcell_distance']}`"):
        assert words in text, words
