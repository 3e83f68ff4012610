"""The KLayout report reader (drevslice.klayout_drc.parse_lyrdb) on reports recorded
from the kit's deck (tests/cases/gate2_drc/lyrdb/), and on damaged copies of them;
drevslice.klayout_drc.drc with a stand-in klayout that writes no report or a
garbled one."""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice import klayout_drc
from drevslice.tools import ToolError

from drc_helpers import fake_tool

CASES = Path(__file__).resolve().parent.parent / "cases" / "gate2_drc" / "lyrdb"


def test_clean_report_gives_no_rules():
    assert klayout_drc.parse_lyrdb(CASES / "feyn_1_clean.lyrdb", "drevslice__feyn_1") == []


def test_li_spacing_report_counts_li3():
    # recorded from feyn_1 with fault li1_space_0p165 (three straps 0.165 um from the lane)
    assert klayout_drc.parse_lyrdb(CASES / "feyn_1_li3.lyrdb", "drevslice__feyn_1") == [("li.3", 3)]


def test_met1_spacing_report_counts_m1_2():
    # recorded from tap|feyn_1|tap with fault m1_space_0p135 (two rail gaps)
    got = klayout_drc.parse_lyrdb(CASES / "tap_feyn_tap_m1_2.lyrdb", "drevslice_tap_feyn_tap")
    assert got == [("m1.2", 2)]


def test_multiplicity_adds_up(tmp_path):
    t = (CASES / "feyn_1_li3.lyrdb").read_text()
    t = t.replace("<multiplicity>1</multiplicity>", "<multiplicity>4</multiplicity>", 1)
    p = tmp_path / "m.lyrdb"
    p.write_text(t)
    assert klayout_drc.parse_lyrdb(p, "drevslice__feyn_1") == [("li.3", 6)]


def test_report_of_a_run_without_rule_groups_fails():
    # recorded: the deck run without -rd feol/beol/offgrid declares no categories
    with pytest.raises(ToolError, match="did not run"):
        klayout_drc.parse_lyrdb(CASES / "no_groups.lyrdb")


def test_report_without_front_end_fails_even_with_violations():
    # recorded: -rd beol=1 only; it lists violations, but the front end did not run
    with pytest.raises(ToolError, match="'feol' did not run"):
        klayout_drc.parse_lyrdb(CASES / "beol_only.lyrdb")


def test_wrong_top_cell_fails():
    with pytest.raises(ToolError, match="top cell"):
        klayout_drc.parse_lyrdb(CASES / "feyn_1_clean.lyrdb", "drevslice__tap_1")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        klayout_drc.parse_lyrdb(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("damage", ["truncated", "no_items", "no_categories", "undeclared", "no_category",
                                    "bad_multiplicity", "not_a_report", "empty"])
def test_damaged_report_fails(tmp_path, damage):
    t = (CASES / "feyn_1_li3.lyrdb").read_text()
    if damage == "truncated":
        t = t[: len(t) // 2]
    elif damage == "no_items":
        t = t[: t.index("<items>")] + "</report-database>\n"
    elif damage == "no_categories":
        a, b = t.index("<categories>"), t.index("<cells>")
        t = t[:a] + t[b:]
    elif damage == "undeclared":
        t = t.replace("<category>'li.3'</category>", "<category>'li.99'</category>", 1)
    elif damage == "no_category":
        t = t.replace("<category>'li.3'</category>", "", 1)
    elif damage == "bad_multiplicity":
        t = t.replace("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>", 1)
    elif damage == "not_a_report":
        t = t.replace("report-database>", "something-else>")
    elif damage == "empty":
        t = ""
    p = tmp_path / "d.lyrdb"
    p.write_text(t)
    with pytest.raises(ToolError):
        klayout_drc.parse_lyrdb(p, "drevslice__feyn_1")


def _gds(tmp_path) -> Path:
    g = tmp_path / "x.gds"
    g.write_bytes(b"\0")  # the stand-in tools do not read it
    return g


def test_drc_fails_when_klayout_writes_no_report(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="missing"):
        klayout_drc.drc(_gds(tmp_path), "drevslice__feyn_1", tmp_path / "run")


def test_drc_fails_on_a_stale_report(tmp_path, monkeypatch):
    # a report left from an earlier run is removed first, not read again
    run = tmp_path / "run"
    run.mkdir()
    (run / "drevslice__feyn_1.lyrdb").write_text((CASES / "feyn_1_clean.lyrdb").read_text())
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="missing"):
        klayout_drc.drc(_gds(tmp_path), "drevslice__feyn_1", run)


def test_drc_fails_on_a_garbled_report(tmp_path, monkeypatch):
    script = ('for a in "$@"; do case "$a" in report=*) printf \'<report-database><categories>\' '
              '> "${a#report=}";; esac; done\nexit 0\n')
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", script))
    with pytest.raises(ToolError, match="not readable"):
        klayout_drc.drc(_gds(tmp_path), "drevslice__feyn_1", tmp_path / "run")


def test_drc_fails_when_klayout_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 1\n"))
    with pytest.raises(ToolError, match="exited 1"):
        klayout_drc.drc(_gds(tmp_path), "drevslice__feyn_1", tmp_path / "run")


def test_drc_fails_without_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="not on PATH"):
        klayout_drc.drc(_gds(tmp_path), "drevslice__feyn_1", tmp_path / "run")


def test_drc_fails_on_missing_gds(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        klayout_drc.drc(tmp_path / "none.gds", "drevslice__feyn_1", tmp_path / "run")


def test_real_deck_on_a_made_up_violation(tmp_path):
    """The whole path on a small layout of our own: li1 bars 0.165 apart (li.3) and
    0.17 apart (no error), read through the real deck and report."""
    import gdstk

    from drevslice.pdk import layers

    li = layers()["li1"]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("DREVSLICE_T")
    c.add(gdstk.rectangle((0, 0), (2, 0.17), layer=li[0], datatype=li[1]))
    c.add(gdstk.rectangle((0, 0.335), (2, 0.505), layer=li[0], datatype=li[1]))   # 0.165 above
    c.add(gdstk.rectangle((3, 0), (5, 0.17), layer=li[0], datatype=li[1]))
    c.add(gdstk.rectangle((3, 0.34), (5, 0.51), layer=li[0], datatype=li[1]))     # 0.17 above
    g = tmp_path / "t.gds"
    lib.write_gds(str(g))
    assert klayout_drc.drc(g, "DREVSLICE_T", tmp_path / "run") == [("li.3", 1)]
