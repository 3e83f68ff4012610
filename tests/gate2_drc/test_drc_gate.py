"""Gate 2 (DRC), `python -m drevslice.signoff.drc`, run in scratch copies of the project.

- the product passes with every cell of the rule table: zero errors from Magic and
  from each KLayout deck on the tap and on every array (abut_<cell>: each logic cell between
  taps and beside every cell on both sides, mirrored too, in rows of which every
  second is flipped; pitch_<cell>: rows at the tap pitch); a logic cell alone shows
  Magic's no-tap rules (nwell.4, LU.2, LU.3), which proves that the full Magic style
  ran, and nothing else;
- the arrays hold what the issue asks for, read from the rows the gate recorded;
- the li1 spacing in feyn_1 sits exactly at li.3 (0.17 um) and passes;
- fault patches (tests/cases/faults), each run with the faulted cell (its arrays
  hold the tap), every tool's and deck's list checked on its own: feyn_1's met1
  rail gap 0.135 caught by Magic, sky130A_mr.drc and sky130A.lydrc, each on its own;
  its rail gap 0.14 and a gate 0.005 um longer (caught by LVS, gate 3), run in one
  copy, leave DRC clean; the specification's planted patch (C and A exchanged on
  the .subckt line of fred_1's CDL) leaves every layout as it was.  The li1 spacing
  cuts (fault_list.yaml class spacing_cut: feyn_1's B lane 0.165 um from the straps
  below it, fred_1's C lane grown to 0.165 um from the n-strip straps, and its
  0.17 um twin) and fred_1's gate 0.005 um longer run with the patches of
  tests/gate2_drc/test_blind_spots.py, in the copies of their cell there (their
  rules differ from the others' there), as do issue 7's cells' cases;
- a missing GDS, a tool absent from PATH, a Magic that prints nothing and a KLayout
  that writes no report each make the gate fail (exit 2), never pass.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice.rules import R

from drc_helpers import (CELLS, LOGIC, NO_TAP, TAP, bin_without, built_copy, fake_tool, holds, layouts_for,
                         product_run, results, rules_of, run_gate, start_case, start_product)
from drc_helpers import TOOLS


@pytest.fixture(scope="module")
def product(tmp_path_factory) -> Path:
    copy, p = product_run(tmp_path_factory)
    assert p.returncode == 0, p.stdout + p.stderr
    return copy


def test_product_passes(product):
    res = results(product)
    assert res["pass"] is True
    assert set(res["layouts"]) == layouts_for(CELLS)
    for name in res["layouts"]:
        if name not in LOGIC:
            assert res["layouts"][name]["magic"] == [], name
        assert res["layouts"][name]["klayout"] == [], name


@pytest.mark.parametrize("x", LOGIC)
def test_lone_logic_cell_shows_the_no_tap_rules_and_they_are_reported(product, x):
    res = results(product)
    assert set(rules_of(res, x, "magic")) == NO_TAP
    text = (product / "runs" / "reports" / "drc.txt").read_text()
    assert "RESULT: PASS" in text
    assert "not counted as a pass or a fail" in text
    line = next(ln for ln in text.splitlines() if ln.startswith(f"{x} "))
    for r in NO_TAP:
        assert r in line


@pytest.mark.parametrize("x", LOGIC)
def test_abutment_array_holds_every_pairing(product, x):
    """abut_<x>: x between taps; every cell y beside x with each pairing of their
    edges (y.right-x.left, x.right-y.left, and with y mirrored: x.right-y.right,
    y.left-x.left); x beside a copy of itself, plain and mirrored; at least two rows,
    so that a flipped row stands on an unflipped one."""
    rows = results(product)["layouts"][f"abut_{x}"]["rows"]
    assert len(rows) >= 2
    for r in rows:
        assert r[0].split("(")[0] == TAP and r[-1].split("(")[0] == TAP, r
    pairs = {(a, b) for r in rows for a, b in zip(r, r[1:])}

    def edge_pairs(y):
        m = f"{y}(MY)"
        return {(y, x), (x, y), (x, m), (m, x)}

    for y in CELLS:
        assert edge_pairs(y) <= pairs, (y, sorted(pairs))


@pytest.mark.parametrize("x", LOGIC)
def test_pitch_array_stands_at_the_tap_pitch(product, x):
    """pitch_<x>: two equal rows between taps, no farther apart than the table's pitch,
    with no room left for one more logic cell; x stands over the middle of the row."""
    from drevslice.rules import cell, rules

    rows = results(product)["layouts"][f"pitch_{x}"]["rows"]
    assert len(rows) == 2 and rows[0] == rows[1]
    r = rows[0]
    assert r[0] == TAP and r[-1] == TAP and x in r
    inner = r[1:-1]
    assert set(inner) <= set(LOGIC)
    span = cell(TAP)["sites"] + sum(cell(e)["sites"] for e in inner)   # tap centre to tap centre
    want = rules()["latchup"]["tap_pitch_sites"]
    assert span <= want < span + min(cell(c)["sites"] for c in LOGIC)
    mid, at, over = (span + cell(TAP)["sites"]) / 2, 0, []
    for e in r:
        if at <= mid <= at + cell(e)["sites"]:
            over.append(e)
        at += cell(e)["sites"]
    assert x in over, (mid, r)


def test_report_gives_the_wall_time(product):
    text = (product / "runs" / "reports" / "drc.txt").read_text()
    assert "s wall for" in text
    assert results(product)["wall_s"] > 0


def test_li1_spacing_in_the_product_is_exactly_the_rule(product):
    """The just-inside case of li.3: feyn_1 holds li1 shapes exactly 0.17 um apart
    (the B lane above the straps), and the product passes both tools (above)."""
    import klayout.db as kdb

    from drevslice.pdk import layers

    ly = kdb.Layout()
    ly.read(str(product / "build" / "gds" / "drevslice__feyn_1.gds"))
    top = ly.top_cell()
    li = ly.layer(*layers()["li1"])
    reg = kdb.Region(top.begin_shapes_rec(li)).merged()
    rule = round(R("li_space") / ly.dbu)
    assert reg.space_check(rule).count() == 0          # nothing closer than 0.17
    assert reg.space_check(rule + 1).count() > 0       # but some at exactly 0.17


# ------------------------------------------------------------------ faults
M12 = {"magic": {"met1.2"}, "klayout": {"m1.2"}, "klayout_full": {"m1.2"}}
CLEAN: dict = {}
FAULT_CASES = {
    # case: (patches applied in one copy, faulted cell, exit code, rules listed on the
    # cell alone (besides Magic's no-tap rules), rules listed on every array holding
    # the cell); the gate runs with the faulted cell (its arrays hold the tap); every
    # tool and deck not named lists nothing
    "m1_space_0p135": (("m1_space_0p135",), "feyn_1", 1, CLEAN, M12),
    # two cases that must pass, in one copy: the rail gap at exactly m1.2, and a gate
    # 0.005 um longer, which LVS alone catches (tests/gate3_lvs)
    "m1_space_0p14_inside+nfet_l_0p155": (("m1_space_0p14_inside", "nfet_l_0p155"), "feyn_1", 0, CLEAN, CLEAN),
}


def test_planted_cdl_patch_leaves_every_layout_as_the_product(product, tmp_path):
    """The specification's planted patch (C and A exchanged on the .subckt line of
    fred_1's CDL): LVS and the CDL simulation fail on it (gates 3 and 4).  It changes
    no source of any layout: every GDS rebuilt from the patched copy equals the
    product's byte for byte, so gate 2's run on the product (clean, above) is its run."""
    copy = built_copy(tmp_path / "c", "fred_1_cdl_c_a_swapped")
    gds = sorted((copy / "build" / "gds").glob("*.gds"))
    assert [g.name for g in gds] == sorted(g.name for g in (product / "build" / "gds").glob("*.gds"))
    for g in gds:
        assert g.read_bytes() == (product / "build" / "gds" / g.name).read_bytes(), g.name


def start_fault(case: str, tmp_path_factory):
    """Start the run of a fault case: a copy of its own with its patches, the gate on its cell."""
    patches, x, *_ = FAULT_CASES[case]
    return start_case(("fault", case), tmp_path_factory, list(patches), (x,))


def start_runs(items, tmp_path_factory) -> None:
    """Start the runs the given tests of this module read, in their order (conftest.py)."""
    for it in items:
        if "product" in it.fixturenames:
            start_product(tmp_path_factory)
        if it.originalname == "test_fault":
            start_fault(it.callspec.params["case"], tmp_path_factory)


@pytest.mark.parametrize("case", sorted(FAULT_CASES))
def test_fault(tmp_path_factory, case):
    """Each tool's own list is checked: a fault both tools must catch fails this
    test if either tool alone misses it."""
    patches, x, rc, alone, arrays = FAULT_CASES[case]
    cells = (x,)
    copy, p = start_fault(case, tmp_path_factory).result()
    assert p.returncode == rc, p.stdout + p.stderr
    res = results(copy)
    assert res["pass"] is (rc == 0)
    assert set(res["layouts"]) == layouts_for(cells)
    for layout in res["layouts"]:
        for tool in TOOLS:
            expect = set(NO_TAP) if (layout in LOGIC and tool == "magic") else set()
            if layout == x:
                expect |= alone.get(tool, set())
            elif layout != TAP and holds(res, layout, x):
                expect |= arrays.get(tool, set())
            assert set(rules_of(res, layout, tool)) == expect, (layout, tool)
    text = (copy / "runs" / "reports" / "drc.txt").read_text()
    assert ("RESULT: PASS" if rc == 0 else "RESULT: FAIL") in text


# ------------------------------------------------------------------ inputs removed or garbled
@pytest.fixture(scope="module")
def plain_copy(tmp_path_factory) -> Path:
    return built_copy(tmp_path_factory.mktemp("drc_inputs") / "p")


def test_missing_gds_fails(tmp_path):
    from harness import copy_project

    copy = copy_project(tmp_path / "c")      # never built
    p = run_gate(copy)
    assert p.returncode == 2
    assert "missing" in p.stderr


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_tool_absent_fails(plain_copy, tmp_path, tool):
    path = bin_without(tmp_path / "bin", tool)
    p = run_gate(plain_copy, {"PATH": path})
    assert p.returncode == 2
    assert f"'{tool}' is not on PATH" in p.stderr


def test_magic_that_prints_nothing_fails(plain_copy, tmp_path):
    p = run_gate(plain_copy, {"PATH": fake_tool(tmp_path / "bin", "magic", "exit 0\n")})
    assert p.returncode == 2
    assert "magic" in p.stderr


def test_klayout_that_writes_no_report_fails(plain_copy, tmp_path):
    p = run_gate(plain_copy, {"PATH": fake_tool(tmp_path / "bin", "klayout", "exit 0\n")})
    assert p.returncode == 2
    assert "report" in p.stderr
