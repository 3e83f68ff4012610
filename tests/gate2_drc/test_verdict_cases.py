"""Gate 2 (DRC), `python -m drevslice.signoff.drc feyn_1`: planted cases for the gate's
verdict, each run in a scratch copy with feyn_1 named (the gate then checks feyn_1
alone and its arrays abut_feyn_1 and pitch_feyn_1, which hold tap_1).

The gate fails (exit 1) when any tool reports an error on any layout.  Cases that a
verdict needing both tools, or every array, to complain would pass:

- Magic alone: drc_tap_pitch_71_sites sets the rule table's tap pitch to 71 sites
  (32.66 um, past the 30.0 um of LU.2 / LU.3), so pitch_feyn_1 stands its taps too
  far apart; Magic reports LU.2 and LU.3 there and no KLayout deck reports anything.
- KLayout alone: drc_nsdm_width_0p375 grows an nsdm tongue 0.375 um wide (nsd.1 asks
  0.38); Magic does not check implant width and reports nothing.
- One array alone: drc_li1_edge_mirror_0p16 draws an li1 tongue 0.08 um from feyn_1's
  right edge, 0.16 um from its mirror image in feyn_1 | feyn_1(MY), a pairing that
  abut_feyn_1 alone holds; the cell alone and pitch_feyn_1 stay clean.

One case per rule kind on each side of its limit (patches in tests/cases/faults):

    kind       just past the limit (fails)        exactly at the limit (passes)
    width      drc_li1_width_0p165 (li.1)         the product: its li1 is 0.17 um wide
    spacing    li1_space_0p165, m1_space_0p135    the product's li1 at 0.17 um,
               (tests/gate2_drc/test_drc_gate.py) m1_space_0p14_inside (same file)
    enclosure  drc_diff_encl_licon_0p035          drc_diff_encl_licon_0p04_inside
               (licon.5a)
    area       drc_li1_area_0p05525 (li.6)        drc_li1_area_0p0561_inside
    off-grid   drc_li1_offgrid_0p001 (x.1b)       drc_li1_ongrid_0p005_inside
    (and the mirrored-edge pair above: drc_li1_edge_mirror_0p16 / _0p17_inside)

Who reports what (seen in these runs): width li.1 and area li.6: Magic, sky130A_mr.drc
and sky130A.lydrc; enclosure: Magic (licon.5a) and sky130A.lydrc (licon.5), not
sky130A_mr.drc, which has no licon.5a; off-grid: both KLayout decks (li_OFFGRID), not
Magic, which has no off-grid check; the nsdm tongue: sky130A_mr.drc (its category
nsdm.2) and sky130A.lydrc (nsdm.1); the mirrored edge: li.3 from Magic and both
KLayout decks; the tap pitch: Magic alone (LU.2, LU.3).  The pin-over-drawing deck
and tech/drc/licon15.drc report nothing on any of these cases.

0.001 um is the GDS database unit of the generators' layouts, so it is the smallest
step off the 0.005 um grid a GDS holds (a 0.0025 um step cannot be written).

To keep the test time small, the four failing rule-kind cases run in one copy (their
rules differ, so each tool's list still names which case it flags) and the four
just-inside twins in another (that copy must be clean in every tool on every layout);
the three verdict cases each run alone.  The geometry of each twin and each failing
case is measured on the built GDS, so that "exactly at" and "one step past" are
checked, not only claimed.

The results JSON (runs/drc/drc_results.json) keeps Magic under "magic" and the kit's
sky130A_mr.drc under "klayout"; any other tool list of a layout is read as one more
KLayout deck (`decks` below).  The rules Magic and sky130A_mr.drc report are checked
exactly; the other decks may name a case's rule in their own words, so their lists
are checked against the rule names the kit's decks use for that case.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from harness import FAULTS, MARK, apply_patch, copy_project

from drevslice.rules import R, T, cell, rules

from drc_helpers import NO_TAP, TAP, layouts_for, results, start_case

X = "feyn_1"
CELLS = (X,)                          # the gate builds abut_feyn_1 and pitch_feyn_1 with the tap
LAYOUTS = layouts_for(CELLS)          # feyn_1, abut_feyn_1, pitch_feyn_1
ABUT, PITCH = f"abut_{X}", f"pitch_{X}"
# keys of a layout's entry that are not a tool's list
NOT_TOOLS = {"top", "gds", "gated", "rows", "note", "poly_licons_checked"}


# ------------------------------------------------------------------ reading the results
def _is_tool_list(v) -> bool:
    return isinstance(v, list) and all(
        isinstance(x, list) and len(x) == 3 and isinstance(x[0], str) and isinstance(x[2], int) for x in v)


def tools(res: dict, layout: str) -> dict[str, dict[str, int]]:
    """Every tool's findings on a layout: {"magic": {rule: n}, "klayout": {...}, other decks}."""
    entry = res["layouts"][layout]
    out = {k: {r: n for r, _, n in v} for k, v in entry.items() if k not in NOT_TOOLS and _is_tool_list(v)}
    assert "magic" in out and "klayout" in out, (layout, sorted(entry))
    return out


def decks(res: dict, layout: str) -> dict[str, dict[str, int]]:
    """The KLayout decks' findings: every tool list other than Magic's."""
    return {k: v for k, v in tools(res, layout).items() if k != "magic"}


def other_decks(res: dict, layout: str) -> set[str]:
    """The rules that the KLayout decks other than sky130A_mr.drc report on a layout
    (none while the results hold no other deck)."""
    return set().union(*(set(v) for k, v in decks(res, layout).items() if k != "klayout"))


def has_other_decks(res: dict) -> bool:
    return any(set(decks(res, lay)) - {"klayout"} for lay in res["layouts"])


def counted_magic(res: dict, layout: str) -> set[str]:
    """Magic's rules that count for the verdict (a logic cell alone: its no-tap rules do not)."""
    found = set(tools(res, layout)["magic"])
    return found if res["layouts"][layout]["gated"] else found - NO_TAP


def failing(res: dict) -> set[str]:
    """Layouts on which some tool reports a rule that counts."""
    return {lay for lay in res["layouts"]
            if counted_magic(res, lay) or any(decks(res, lay).values())}


def check_run(copy: Path, p, rc: int) -> dict:
    assert p.returncode == rc, p.stdout + p.stderr
    res = results(copy)
    assert res["pass"] is (rc == 0)
    assert set(res["layouts"]) == LAYOUTS
    keys = {lay: set(tools(res, lay)) for lay in res["layouts"]}
    assert len({frozenset(k) for k in keys.values()}) == 1, keys      # the same tools on every layout
    # the verdict agrees with the lists: it fails exactly when some tool's error counts
    assert res["pass"] is (not failing(res)), {lay: tools(res, lay) for lay in res["layouts"]}
    text = (copy / "runs" / "reports" / "drc.txt").read_text()
    assert ("RESULT: PASS" if rc == 0 else "RESULT: FAIL") in text
    return res


def lone_magic(res: dict) -> set[str]:
    """Magic on the logic cell alone shows its no-tap rules: proof that the full style ran."""
    return set(tools(res, X)["magic"])


# ------------------------------------------------------------------ copies
def start_copy(tmp_path_factory, name: str):
    """Start the run of one of the copies (COPIES): its patches, the gate on feyn_1."""
    return start_case(("verdict", name), tmp_path_factory, COPIES[name], CELLS)


def gate_copy(tmp_path_factory, name: str):
    """(copy, the gate's process) of one of the copies, waited for."""
    return start_copy(tmp_path_factory, name).result()


def start_runs(items, tmp_path_factory) -> None:
    """Start the runs the given tests of this module read, in their order (conftest.py)."""
    for it in items:
        for name in COPIES:
            if name in it.fixturenames:
                start_copy(tmp_path_factory, name)


MAGIC_ONLY = "drc_tap_pitch_71_sites"
KLAYOUT_ONLY = "drc_nsdm_width_0p375"
ONE_ARRAY = "drc_li1_edge_mirror_0p16"

# rule kind: (failing patch, just-inside patch (None: the product is at the limit),
#             Magic's rules, sky130A_mr.drc's rules, the names other kit decks use for it)
KINDS = {
    "width": ("drc_li1_width_0p165", None, {"li.1"}, {"li.1"}, {"li.1"}),
    "enclosure": ("drc_diff_encl_licon_0p035", "drc_diff_encl_licon_0p04_inside",
                  {"licon.5a"}, set(), {"licon.5", "licon.5a"}),
    "area": ("drc_li1_area_0p05525", "drc_li1_area_0p0561_inside", {"li.6"}, {"li.6"}, {"li.6"}),
    "offgrid": ("drc_li1_offgrid_0p001", "drc_li1_ongrid_0p005_inside", set(), {"li_OFFGRID"},
                {"li_OFFGRID"}),
}
# the spacing pair lives in tests/gate2_drc/test_drc_gate.py (FAULT_CASES)
SPACING = ("li1_space_0p165", "m1_space_0p135", "m1_space_0p14_inside")
TWINS = [t for _, t, *_ in KINDS.values() if t] + ["drc_li1_edge_mirror_0p17_inside"]
FAILS = [f for f, *_ in KINDS.values()]
ALL_PATCHES = [MAGIC_ONLY, KLAYOUT_ONLY, ONE_ARRAY, *FAILS, *TWINS]
# the copies, by the name of the fixture that gives each: their patches
COPIES = {"magic_only": [MAGIC_ONLY], "klayout_only": [KLAYOUT_ONLY], "one_array": [ONE_ARRAY],
          "kinds_fail": FAILS, "twins": TWINS}


@pytest.fixture(scope="module")
def magic_only(tmp_path_factory):
    return gate_copy(tmp_path_factory, "magic_only")


@pytest.fixture(scope="module")
def klayout_only(tmp_path_factory):
    return gate_copy(tmp_path_factory, "klayout_only")


@pytest.fixture(scope="module")
def one_array(tmp_path_factory):
    return gate_copy(tmp_path_factory, "one_array")


@pytest.fixture(scope="module")
def kinds_fail(tmp_path_factory):
    return gate_copy(tmp_path_factory, "kinds_fail")


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    return gate_copy(tmp_path_factory, "twins")


# ------------------------------------------------------------------ the patches themselves
@pytest.mark.parametrize("patch", ALL_PATCHES)
def test_patch_is_marked_and_applies_alone(tmp_path, patch):
    p = FAULTS / f"{patch}.patch"
    first = p.read_text().splitlines()[0]
    assert first.startswith(MARK), first
    apply_patch(copy_project(tmp_path / "c"), p)


def test_spacing_pair_is_the_one_of_test_drc_gate():
    """Spacing is not planted again here: test_drc_gate.py runs met1 0.135 (fails)
    and met1 0.14 (passes) and measures the product's li1 at exactly 0.17;
    test_blind_spots.py runs li1 0.165 (fails) with feyn_1's other patches there."""
    here = Path(__file__).parent
    text = (here / "test_drc_gate.py").read_text() + (here / "test_blind_spots.py").read_text()
    for name in SPACING:
        assert (FAULTS / f"{name}.patch").is_file()
        assert f'"{name}"' in text, name
    assert "test_li1_spacing_in_the_product_is_exactly_the_rule" in text


# ------------------------------------------------------------------ one tool alone
def test_magic_alone_fails_the_gate(magic_only):
    """Latch-up: Magic alone checks it, so no KLayout deck reports anything; the
    gate fails on Magic's word alone, on pitch_feyn_1 alone."""
    copy, p = magic_only
    res = check_run(copy, p, 1)
    # the fault does what it says: the pitch row's taps stand past latchup.max_pitch
    site = T()["site"]["width"]
    row = res["layouts"][PITCH]["rows"][0]
    span = sum(cell(e.split("(")[0])["sites"] for e in row) - cell(TAP)["sites"]
    assert span * site > rules()["latchup"]["max_pitch"], (span, row)
    assert counted_magic(res, PITCH) == {"LU.2", "LU.3"}
    for lay in LAYOUTS:
        assert not any(decks(res, lay).values()), (lay, decks(res, lay))
    assert failing(res) == {PITCH}
    assert lone_magic(res) == NO_TAP
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("DRC error:")]
    assert errors and all(PITCH in ln and "Magic" in ln for ln in errors), errors


def test_klayout_alone_fails_the_gate(klayout_only):
    """Implant width: Magic reports nothing that counts on any layout; the kit's
    sky130A_mr.drc reports nsdm width (its category nsdm.2) on every layout."""
    copy, p = klayout_only
    res = check_run(copy, p, 1)
    for lay in LAYOUTS:
        assert counted_magic(res, lay) == set(), lay
        d = decks(res, lay)
        assert set(d["klayout"]) == {"nsdm.2"}, (lay, d)
        for deck, found in d.items():
            # sky130A.lydrc names nsdm width nsdm.1
            assert set(found) <= {"nsdm.1", "nsdm.2"}, (lay, deck, found)
        if has_other_decks(res):
            assert other_decks(res, lay), lay
    assert failing(res) == LAYOUTS
    assert lone_magic(res) == NO_TAP
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("DRC error:")]
    assert errors and not any(": Magic " in ln for ln in errors), errors


def test_klayout_alone_fault_is_an_nsdm_tongue_one_step_narrow(klayout_only):
    reg = _region(_cell_gds(klayout_only[0]), "nsdm")
    rule = _nm(R("implant_width"))
    assert reg.width_check(rule).count() > 0            # narrower than 0.38 um
    assert reg.width_check(rule - 5).count() == 0       # but not narrower than 0.375 um


# ------------------------------------------------------------------ one array alone
def test_one_array_alone_fails_the_gate(one_array):
    """li1 tongues 0.16 um apart in feyn_1 | feyn_1(MY): abut_feyn_1 alone fails;
    the cell alone and pitch_feyn_1 (no mirrored neighbour) are clean."""
    copy, p = one_array
    res = check_run(copy, p, 1)
    assert failing(res) == {ABUT}
    assert counted_magic(res, ABUT) == {"li.3"}
    d = decks(res, ABUT)
    assert set(d["klayout"]) == {"li.3"}
    for deck, found in d.items():
        assert set(found) <= {"li.3"}, (deck, found)
    if has_other_decks(res):
        assert other_decks(res, ABUT) == {"li.3"}
    assert lone_magic(res) == NO_TAP
    # the pairing is in abut_feyn_1 only
    pairs = {lay: {(a, b) for r in res["layouts"][lay]["rows"] for a, b in zip(r, r[1:])} for lay in LAYOUTS}
    assert (X, f"{X}(MY)") in pairs[ABUT]
    assert (X, f"{X}(MY)") not in pairs[PITCH]
    errors = [ln for ln in p.stderr.splitlines() if ln.startswith("DRC error:")]
    assert errors and all(ABUT in ln for ln in errors), errors


# ------------------------------------------------------------------ rule kinds
@pytest.mark.parametrize("kind", sorted(KINDS))
def test_just_past_the_limit_fails(kinds_fail, kind):
    """Each failing case's rule is reported by the tools that check it, on the cell
    alone and on both arrays; the gate fails."""
    copy, p = kinds_fail
    res = check_run(copy, p, 1)
    _, _, magic, mr, other = KINDS[kind]
    for lay in LAYOUTS:
        t = tools(res, lay)
        assert magic <= set(t["magic"]), (lay, t["magic"])
        assert mr <= set(t["klayout"]), (lay, t["klayout"])
        if has_other_decks(res):
            # the kit's full deck (sky130A.lydrc) checks each of these kinds
            assert other_decks(res, lay) & other, (lay, decks(res, lay))


def test_past_the_limit_cases_report_nothing_else(kinds_fail):
    """The four failing cases together: each tool's list holds their rules and no other
    (Magic on the cell alone also its no-tap rules)."""
    copy, p = kinds_fail
    res = check_run(copy, p, 1)
    magic = set().union(*(k[2] for k in KINDS.values()))
    mr = set().union(*(k[3] for k in KINDS.values()))
    other = set().union(*(k[4] for k in KINDS.values()))
    for lay in LAYOUTS:
        assert counted_magic(res, lay) == magic, lay
        d = decks(res, lay)
        assert set(d["klayout"]) == mr, (lay, d["klayout"])
        for deck, found in d.items():
            assert set(found) <= other | mr, (lay, deck, found)
    assert lone_magic(res) == NO_TAP | magic


def test_just_inside_twins_pass(twins):
    """The four twins together: every tool is clean on every layout (Magic on the cell
    alone shows its no-tap rules only), and the gate passes."""
    copy, p = twins
    res = check_run(copy, p, 0)
    assert failing(res) == set()
    for lay in LAYOUTS:
        assert not any(decks(res, lay).values()), (lay, decks(res, lay))
    assert lone_magic(res) == NO_TAP


# ------------------------------------------------------------------ the geometry of each case
def _region(gds: Path, layer: str):
    import klayout.db as kdb

    from drevslice.pdk import layers

    ly = kdb.Layout()
    ly.read(str(gds))
    assert math.isclose(ly.dbu, 0.001)
    top = ly.top_cell()
    return kdb.Region(top.begin_shapes_rec(ly.layer(*layers()[layer]))).merged()


def _cell_gds(copy: Path) -> Path:
    return copy / "build" / "gds" / f"drevslice__{X}.gds"


def _nm(v: float) -> int:
    return round(v / 0.001)


def measure(copy: Path, kind: str) -> dict:
    """What each case changes, measured on feyn_1's GDS (in nm)."""
    g = _cell_gds(copy)
    li = _region(g, "li1")
    if kind == "width":
        return {"below_0p17": li.width_check(_nm(R("li_width"))).count(),
                "at_0p17": li.width_check(_nm(R("li_width")) + 1).count()}
    if kind == "area":
        return {"smallest": min(p.area() for p in li.each())}
    if kind == "enclosure":
        diff, licon = _region(g, "diff"), _region(g, "licon")
        return {"below_0p04": diff.enclosing_check(licon, _nm(0.04)).count(),
                "at_0p04": diff.enclosing_check(licon, _nm(0.04) + 1).count()}
    if kind == "offgrid":
        import klayout.db as kdb

        pts = [(pt.x, pt.y) for p in li.each() for pt in p.each_point_hull()]
        # the B lane: the li1 above the p-strip's contacts (y from 3.5 um to the top)
        lane = li & kdb.Region(kdb.Box(0, _nm(3.5), _nm(10.0), _nm(T()["site"]["height"])))
        return {"off": sum(1 for x, y in pts if x % 5 or y % 5), "right": lane.bbox().right}
    if kind == "mirror":
        import klayout.db as kdb

        W = _nm(cell(X)["sites"] * T()["site"]["width"])
        mid = li & kdb.Region(kdb.Box(_nm(2.0), _nm(2.4), W, _nm(2.7)))
        return {"edge_gap": W - mid.bbox().right}
    raise ValueError(kind)


def test_width_case_geometry(kinds_fail, twins):
    """li1 0.165 um wide in the failing copy; in the twins' copy (the B lane as the
    product draws it) nothing narrower than 0.17 um and some exactly 0.17 um."""
    assert measure(kinds_fail[0], "width")["below_0p17"] > 0
    m = measure(twins[0], "width")
    assert m == {"below_0p17": 0, "at_0p17": m["at_0p17"]} and m["at_0p17"] > 0


def test_area_case_geometry(kinds_fail, twins):
    assert measure(kinds_fail[0], "area")["smallest"] == 170 * 325          # 0.05525 um2
    assert measure(twins[0], "area")["smallest"] == round(R("li_area") * 1e6) == 170 * 330   # 0.0561 um2


def test_enclosure_case_geometry(kinds_fail, twins):
    assert measure(kinds_fail[0], "enclosure")["below_0p04"] > 0
    m = measure(twins[0], "enclosure")
    assert m["below_0p04"] == 0 and m["at_0p04"] > 0


def test_offgrid_case_geometry(kinds_fail, twins):
    v = T()["v_tracks"]
    strap_right = _nm(v["offset"] + 5 * v["pitch"] + R("licon_size") / 2)   # the c4 strap's right edge
    m = measure(kinds_fail[0], "offgrid")
    assert m["off"] > 0 and m["right"] == strap_right + 1
    m = measure(twins[0], "offgrid")
    assert m["off"] == 0 and m["right"] == strap_right + 5


def test_mirror_case_geometry(one_array, twins):
    """The tongue ends 0.08 um (fails: 0.16 um to its mirror image) and 0.085 um
    (passes: exactly 0.17 um) from the right edge."""
    assert measure(one_array[0], "mirror")["edge_gap"] == 80
    assert measure(twins[0], "mirror")["edge_gap"] == 85
    assert 2 * 85 == _nm(R("li_space"))
