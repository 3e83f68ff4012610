"""Gate 2 (DRC) against issue 6's mutations, planted on every cell that has the
feature (tests/cases/faults/, classes licon_oversized, licon_oversized_one_step,
npc_removed, npc_short, rail_removed_under_pin, rail_narrowed_under_pin of
fault_list.yaml), each beside its just-inside twin:

1. a second licon over a contact: 0.115 um further out (one contact 0.285 x 0.17 um,
   the issue's case), one grid step further out (0.175 x 0.17 um); twin: exactly on
   the first (0.17 x 0.17 um, must pass);
2. the npc over a poly contact deleted; moved 0.005 um so that it encloses the
   contact by 0.095 um; twin: 0.005 um wider instead, 0.100 um on that side (must
   pass).  tap_1 has no poly contact (no poly at all; checked below), so these do
   not apply to it;
3. the VPWR rail's drawn met1 deleted with its met1.pin shape left; the drawn met1
   cut back one grid step (0.005 um) under its pin shape; twin: drawn met1 and pin
   shape cut back together (0.475 um wide, above m1.1's 0.14; must pass).

The gate runs on the faulted cell only (its arrays included).  To keep the test
time small the patches of one cell are applied together, one of each kind, in three
copies per cell: A (0.285 contact, npc deleted, rail deleted), B (0.175 contact, npc
at 0.095, pin shape out by 0.005) and the twins.  The li1 spacing cut of
fault_list.yaml's class spacing_cut (li.3 from Magic, sky130A_mr.drc and
sky130A.lydrc, on the cell alone and on its arrays) runs in A on feyn_1 and fred_1,
fred_1's 0.17 um twin and its gate 0.005 um longer (which LVS alone catches; every
tool here lists nothing for it) with the twins.  The kinds sit apart in the
cell and each flags rules of its own (below), so each fault's rules are told apart
in each tool's and deck's list, layout by layout; every listed rule on these
layouts counts in the verdict, so each fault alone fails the gate.  Each test
checks every tool's and deck's list on every layout against the union of its
patches' rules and the product's own findings (Magic's no-tap rules on a logic cell
alone; on tap_1 alone, sky130A.lydrc's n/psdm.10a and n/psdm.10b, see below).

What was run (2026-12-18, Magic 8.3.629, KLayout 0.30.8, kit sky130A; each patch
also alone, python -m drevslice.signoff.drc <cell> in a copy, with the same lists as
below), and which tool or deck flags each mutation ("-": none; rules listed on the
cell alone and on its arrays unless marked):

  mutation (patch, per cell)     Magic          mr.drc              sky130A.lydrc FEOL on         pins       licon15.drc
  contact 0.285 x 0.17  feyn_1   -              -                   licon.1, licon.4              -          -
                        fred_1   licon.5a       licon.2 (abut only) licon.1, licon.4 (+licon.2    -          -
                                                                    abut only)
                        tap_1    -              -                   licon.1, licon.4              -          -
  contact 0.175 x 0.17  feyn_1   -              -                   licon.1                       -          -
                        fred_1   licon.5a       -                   licon.1, licon.5              -          -
                        tap_1    -              -                   licon.1                       -          -
  npc deleted      feyn_1, fred_1 -             -                   -                             -          licon.15
  npc at 0.095     feyn_1, fred_1 -             -                   licon.15                      -          licon.15
  VPWR met1 deleted, pin left
                   feyn_1, fred_1 -             -                   -                             met1 pin   -
                        tap_1    -              m1.4 (its mcon)     -                             met1 pin   -
  VPWR met1 0.005 under its pin
                   every cell    -              -                   -                             met1 pin   -
                                                                                           (cell alone only: in
                                                                                           an array the flipped
                                                                                           row's rail covers it)
  twins (0.17 contact twice, npc at 0.100, rail and pin 0.475): nothing from any tool.

So, by deck: Magic catches none of the four (fred_1's oversized contact only
because its diffusion enclosure there stands at licon.5a's limit); sky130A_mr.drc
none (tap_1's deleted rail only through its mcon, m1.4); sky130A.lydrc with its
front end on catches the oversized contact (1) and the short npc (2, moved), not a
missing npc and no pin shape (it reads pin shapes as metal); the pin deck catches
the deleted rail and the narrowed rail (3); drevslice's licon.15 deck catches the
missing and the short npc (2).

issue 7's cells (toff_1, drrest_1) run each of their failing cases in one copy per
cell ("fail": both oversized contacts, on two contacts, the npc deleted over one poly
contact and moved over another, VPWR's drawn met1 deleted and VGND's cut back under
its pin shape, and the class spacing_cut of fault_list.yaml, an li1 spacing cut to
0.165 um) and the twins in another ("inside": the contact doubled in place, npc at
0.100, VGND's met1 and pin cut back together, li1 exactly 0.17 um apart, and the
layout L fault of class l_past_lvs_tolerance, which LVS alone must catch, so that
it is shown clean in every tool here).  These patches change the cell's generator
only (the shapes are erased and redrawn there), so that they apply together.  Some
of their faults share a rule (licon.1 from both contacts, licon.15 from both npc
cases, the pin deck's met1 category from both rails), so their lists are checked
by count as well: each tool's count of each rule on each layout is the sum of the
counts each patch gives alone (COUNTS, measured with each patch alone through the
gate, python -m drevslice.signoff.drc <cell>, 2026-12-18; the merged runs gave the
sums).  drrest_1:

  patch (drrest_1_...)       Magic       mr.drc         sky130A.lydrc              pins (met1)   licon15
  licon_oversized_0p285      -           -              licon.1 x2, licon.4 x1     -             -
  licon_oversized_0p175      -           -              licon.1 x2                 -             -
  npc_removed                -           -              -                          -             licon.15 x1
  npc_encl_0p095             -           -              licon.15 x1                -             licon.15 x1
  li1_space_0p165            li.3 x8     li.3 x1        li.3 x1                    -             -
  rail_removed_pin_left      -           m1.4 x4        -                          x1            -
                                         (its 4 mcons)
  rail_pin_out_0p005 (VGND)  -           -              -                          x1 (abut: x11) -
  (each on the cell alone and on both arrays; Magic's li.3 x64 on abut_drrest_1 and
  x240 on pitch_drrest_1; the twins: nothing from any tool)

toff_1 (the oversized contacts on the lowest n contacts of its end columns c0, R,
and c9, R_N; the npc of A_N's contact deleted, B_N's moved; A_N's li1 pad grown
towards B_N's):

  patch (toff_1_...)         Magic          mr.drc         sky130A.lydrc              pins (met1)   licon15
  licon_oversized_0p285      licon.5a x1    licon.2 x1     licon.1 x2, licon.4 x1     -             -
                             (abut x8,      (abut only)    (+licon.2 x1 abut only)
                             pitch x10)
  licon_oversized_0p175      licon.5a x1    -              licon.1 x2, licon.5 x1     -             -
                             (abut x8, pitch x10)
  npc_removed                -              -              -                          -             licon.15 x1
  npc_encl_0p095             -              -              licon.15 x1                -             licon.15 x1
  li1_space_0p165            li.3 x6        li.3 x1        li.3 x2                    -             -
                             (abut x48, pitch x60)
  rail_removed_pin_left      -              -              -                          x1            -
  rail_pin_out_0p005 (VGND)  -              -              -                          x1 (abut: x11) -
  (the twins, with the A_N gate 0.005 um longer over the n-strip: nothing from any
  tool)

tap_1 alone: the implant bands that tap_1 continues under its rails are drawn tall
enough to meet nsd.10a / psd.10a (minimum nsdm / psdm area, 0.265 um2, the rule
table's implant_area) on their own, so a tap standing alone is clean in every deck.
Drawn at the rails' height only (0.46 x 0.38 um = 0.1748 um2), as the kit's own tap
cell sky130_fd_sc_hd__tapvpwrvgnd_1 is, sky130A.lydrc reports n/psdm.10a and
n/psdm.10b on the lone tap (shown on the kit's cell below).
"""
from __future__ import annotations

import re
import pytest

from drc_helpers import (CELLS, LOGIC, NO_TAP, TAP, TOOLS, holds, layouts_for, pin_rule, product_run, results,
                         rules_of, start_case, start_product)

MET1_PIN = pin_rule("met1")
# sky130A.lydrc on the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 alone (see above)
KIT_TAP_ALONE = {"n/psdm.10a", "n/psdm.10b"}

# patch -> {layout kind: {tool: rules}}; kinds: "alone" (the cell by itself), "abut",
# "pitch" (its arrays); "all" stands for the three
ALL = ("alone", "abut", "pitch")


def _on(kinds, **tools) -> dict:
    return {k: {t: set(r) for t, r in tools.items()} for k in kinds}


def _merge(*ds) -> dict:
    out: dict = {}
    for d in ds:
        for k, tools in d.items():
            for t, r in tools.items():
                out.setdefault(k, {}).setdefault(t, set()).update(r)
    return out


EXPECT = {
    # feyn_1
    "licon_oversized_0p285": _on(ALL, klayout_full={"licon.1", "licon.4"}),
    "licon_oversized_0p175": _on(ALL, klayout_full={"licon.1"}),
    "licon_duplicate_inside": {},
    "npc_removed": _on(ALL, drevslice_licon15={"licon.15"}),
    "npc_encl_0p095": _on(ALL, klayout_full={"licon.15"}, drevslice_licon15={"licon.15"}),
    "npc_encl_0p100_inside": {},
    "rail_removed_pin_left": _on(ALL, klayout_pins={MET1_PIN}),
    "rail_pin_out_0p005": _on(("alone",), klayout_pins={MET1_PIN}),
    "rail_narrowed_with_pin_inside": {},
    # class spacing_cut of fault_list.yaml (the B lane 0.165 um from the straps below it)
    "li1_space_0p165": _on(ALL, magic={"li.3"}, klayout={"li.3"}, klayout_full={"li.3"}),
    # fred_1
    "fred_1_licon_oversized_0p285": _merge(_on(ALL, magic={"licon.5a"}, klayout_full={"licon.1", "licon.4"}),
                                           _on(("abut",), klayout={"licon.2"}, klayout_full={"licon.2"})),
    "fred_1_licon_oversized_0p175": _on(ALL, magic={"licon.5a"}, klayout_full={"licon.1", "licon.5"}),
    "fred_1_licon_duplicate_inside": {},
    "fred_1_npc_removed": _on(ALL, drevslice_licon15={"licon.15"}),
    "fred_1_npc_encl_0p095": _on(ALL, klayout_full={"licon.15"}, drevslice_licon15={"licon.15"}),
    "fred_1_npc_encl_0p100_inside": {},
    "fred_1_rail_removed_pin_left": _on(ALL, klayout_pins={MET1_PIN}),
    "fred_1_rail_pin_out_0p005": _on(("alone",), klayout_pins={MET1_PIN}),
    "fred_1_rail_narrowed_with_pin_inside": {},
    # class spacing_cut (the C lane grown to 0.165 um from the n-strip straps; twin: 0.17
    # um), and one gate 0.005 um longer, which LVS alone catches (tests/gate3_lvs)
    "fred_1_li1_space_0p165": _on(ALL, magic={"li.3"}, klayout={"li.3"}, klayout_full={"li.3"}),
    "fred_1_li1_space_0p17_inside": {},
    "fred_1_nfet_l_0p155": {},
    # tap_1 (no arrays of its own: it is not a logic cell)
    "tap_1_licon_oversized_0p285": _on(("alone",), klayout_full={"licon.1", "licon.4"}),
    "tap_1_licon_oversized_0p175": _on(("alone",), klayout_full={"licon.1"}),
    "tap_1_licon_duplicate_inside": {},
    "tap_1_rail_removed_pin_left": _on(("alone",), klayout={"m1.4"}, klayout_pins={MET1_PIN}),
    "tap_1_rail_pin_out_0p005": _on(("alone",), klayout_pins={MET1_PIN}),
    "tap_1_rail_narrowed_with_pin_inside": {},
}

# issue 7's cells: patch -> {layout kind: {tool: {rule: count}}}, measured with each
# patch alone; each merged run must give the sums (test_merged_runs_count_every_patch)
COUNTS: dict = {
    "drrest_1_licon_oversized_0p285": {k: {"klayout_full": {"licon.1": 2, "licon.4": 1}} for k in ALL},
    "drrest_1_licon_oversized_0p175": {k: {"klayout_full": {"licon.1": 2}} for k in ALL},
    "drrest_1_npc_removed": {k: {"drevslice_licon15": {"licon.15": 1}} for k in ALL},
    "drrest_1_npc_encl_0p095": {k: {"klayout_full": {"licon.15": 1}, "drevslice_licon15": {"licon.15": 1}}
                                for k in ALL},
    "drrest_1_li1_space_0p165": {k: {"magic": {"li.3": n}, "klayout": {"li.3": 1}, "klayout_full": {"li.3": 1}}
                                 for k, n in (("alone", 8), ("abut", 64), ("pitch", 240))},
    "drrest_1_rail_removed_pin_left": {k: {"klayout": {"m1.4": 4}, "klayout_pins": {MET1_PIN: 1}} for k in ALL},
    "drrest_1_rail_pin_out_0p005": {k: {"klayout_pins": {MET1_PIN: n}}
                                    for k, n in (("alone", 1), ("abut", 11), ("pitch", 1))},
    "drrest_1_licon_duplicate_inside": {},
    "drrest_1_npc_encl_0p100_inside": {},
    "drrest_1_li1_space_0p17_inside": {},
    "drrest_1_rail_narrowed_with_pin_inside": {},
    "drrest_1_nfet_l_0p155": {},          # LVS alone catches it (tests/gate3_lvs)
    "toff_1_licon_oversized_0p285": {
        "alone": {"magic": {"licon.5a": 1}, "klayout_full": {"licon.1": 2, "licon.4": 1}},
        "abut": {"magic": {"licon.5a": 8}, "klayout": {"licon.2": 1},
                 "klayout_full": {"licon.1": 2, "licon.2": 1, "licon.4": 1}},
        "pitch": {"magic": {"licon.5a": 10}, "klayout_full": {"licon.1": 2, "licon.4": 1}}},
    "toff_1_licon_oversized_0p175": {k: {"magic": {"licon.5a": n}, "klayout_full": {"licon.1": 2, "licon.5": 1}}
                                     for k, n in (("alone", 1), ("abut", 8), ("pitch", 10))},
    "toff_1_npc_removed": {k: {"drevslice_licon15": {"licon.15": 1}} for k in ALL},
    "toff_1_npc_encl_0p095": {k: {"klayout_full": {"licon.15": 1}, "drevslice_licon15": {"licon.15": 1}}
                              for k in ALL},
    "toff_1_li1_space_0p165": {k: {"magic": {"li.3": n}, "klayout": {"li.3": 1}, "klayout_full": {"li.3": 2}}
                               for k, n in (("alone", 6), ("abut", 48), ("pitch", 60))},
    "toff_1_rail_removed_pin_left": {k: {"klayout_pins": {MET1_PIN: 1}} for k in ALL},
    "toff_1_rail_pin_out_0p005": {k: {"klayout_pins": {MET1_PIN: n}}
                                  for k, n in (("alone", 1), ("abut", 11), ("pitch", 1))},
    "toff_1_licon_duplicate_inside": {},
    "toff_1_npc_encl_0p100_inside": {},
    "toff_1_li1_space_0p17_inside": {},
    "toff_1_rail_narrowed_with_pin_inside": {},
    "toff_1_nfet_l_0p155": {},            # LVS alone catches it (tests/gate3_lvs)
}
EXPECT.update({p: {k: {t: set(r) for t, r in tools.items()} for k, tools in c.items()} for p, c in COUNTS.items()})

# cell -> group -> its patches (one of each kind the cell has); "inside": the twins
GROUPS = {
    "feyn_1": {"A": ["licon_oversized_0p285", "npc_removed", "rail_removed_pin_left", "li1_space_0p165"],
               "B": ["licon_oversized_0p175", "npc_encl_0p095", "rail_pin_out_0p005"],
               "inside": ["licon_duplicate_inside", "npc_encl_0p100_inside", "rail_narrowed_with_pin_inside"]},
    "fred_1": {"A": ["fred_1_licon_oversized_0p285", "fred_1_npc_removed", "fred_1_rail_removed_pin_left",
                     "fred_1_li1_space_0p165"],
               "B": ["fred_1_licon_oversized_0p175", "fred_1_npc_encl_0p095", "fred_1_rail_pin_out_0p005"],
               "inside": ["fred_1_licon_duplicate_inside", "fred_1_npc_encl_0p100_inside",
                          "fred_1_rail_narrowed_with_pin_inside", "fred_1_li1_space_0p17_inside",
                          "fred_1_nfet_l_0p155"]},
    # no npc patches: tap_1 has no poly contact
    "tap_1": {"A": ["tap_1_licon_oversized_0p285", "tap_1_rail_removed_pin_left"],
              "B": ["tap_1_licon_oversized_0p175", "tap_1_rail_pin_out_0p005"],
              "inside": ["tap_1_licon_duplicate_inside", "tap_1_rail_narrowed_with_pin_inside"]},
    # issue 7's cells: every failing case in one copy, the twins (and the layout L fault
    # that LVS alone catches) in another; told apart by COUNTS
    "toff_1": {"fail": ["toff_1_licon_oversized_0p285", "toff_1_licon_oversized_0p175",
                        "toff_1_npc_removed", "toff_1_npc_encl_0p095", "toff_1_li1_space_0p165",
                        "toff_1_rail_removed_pin_left", "toff_1_rail_pin_out_0p005"],
               "inside": ["toff_1_licon_duplicate_inside", "toff_1_npc_encl_0p100_inside",
                          "toff_1_li1_space_0p17_inside", "toff_1_rail_narrowed_with_pin_inside",
                          "toff_1_nfet_l_0p155"]},
    "drrest_1": {"fail": ["drrest_1_licon_oversized_0p285", "drrest_1_licon_oversized_0p175",
                          "drrest_1_npc_removed", "drrest_1_npc_encl_0p095", "drrest_1_li1_space_0p165",
                          "drrest_1_rail_removed_pin_left", "drrest_1_rail_pin_out_0p005"],
                 "inside": ["drrest_1_licon_duplicate_inside", "drrest_1_npc_encl_0p100_inside",
                            "drrest_1_li1_space_0p17_inside", "drrest_1_rail_narrowed_with_pin_inside",
                            "drrest_1_nfet_l_0p155"]},
}
CASES = [(c, g) for c in GROUPS for g in GROUPS[c]]


def kind(layout: str, cell: str) -> str:
    return "alone" if layout == cell else layout.split("_")[0]


def product_findings(layout: str, cell: str) -> dict[str, set]:
    """What each tool lists on a layout of the product as built (no patch)."""
    if layout == cell and cell in LOGIC:
        return {"magic": set(NO_TAP)}
    return {}


def expected(cell: str, patches: list[str], layout: str) -> dict[str, set]:
    want = {t: set() for t in TOOLS}
    for t, r in product_findings(layout, cell).items():
        want[t] |= r
    for p in patches:
        for t, r in EXPECT[p].get(kind(layout, cell), {}).items():
            want[t] |= r
    return want


def start_blind(cell: str, group: str, tmp_path_factory):
    """Start the run of (cell, group): one copy with the group's patches, the gate on the cell."""
    return start_case(("blind", cell, group), tmp_path_factory, GROUPS[cell][group], (cell,))


def start_runs(items, tmp_path_factory) -> None:
    """Start the runs the given tests of this module read, in their order (conftest.py)."""
    for it in items:
        params = getattr(it, "callspec", None).params if hasattr(it, "callspec") else {}
        if "gate_run" in it.fixturenames:
            start_blind(params["cell"], params.get("group", "inside"), tmp_path_factory)
        if "product" in it.fixturenames:
            start_product(tmp_path_factory)


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    """One copy and one gate run per (cell, group), started in the background."""
    def get(cell: str, group: str):
        return start_blind(cell, group, tmp_path_factory).result()
    return get


@pytest.mark.parametrize("cell,group", CASES)
def test_each_tool_lists_what_each_patch_plants(gate_run, cell, group):
    copy, p = gate_run(cell, group)
    assert p.returncode in (0, 1), p.stdout + p.stderr
    res = results(copy)
    assert set(res["layouts"]) == layouts_for((cell,))
    for layout in res["layouts"]:
        want = expected(cell, GROUPS[cell][group], layout)
        for tool in TOOLS:
            assert set(rules_of(res, layout, tool)) == want[tool], (layout, tool)
    text = (copy / "runs" / "reports" / "drc.txt").read_text()
    for tool in ("sky130A.lydrc", "pin_label_purposes_overlapping_drawing.rb.drc", "tech/drc/licon15.drc"):
        assert f"KLayout {tool}:" in text


@pytest.mark.parametrize("cell,group", [(c, g) for c, g in CASES if g != "inside"])
def test_faults_fail_the_gate(gate_run, cell, group):
    """Exit 1, FAIL in the report, and an error line of the gate for every rule each
    patch plants, on each layout it plants it on, naming the tool or deck."""
    from drevslice.signoff.drc import tool_label

    copy, p = gate_run(cell, group)
    assert p.returncode == 1, p.stdout + p.stderr
    assert results(copy)["pass"] is False
    assert "RESULT: FAIL" in (copy / "runs" / "reports" / "drc.txt").read_text()
    lines = [ln for ln in p.stderr.splitlines() if ln.startswith("DRC error: ")]
    for patch in GROUPS[cell][group]:
        assert EXPECT[patch], patch
        for k, tools in EXPECT[patch].items():
            layout = cell if k == "alone" else f"{k}_{cell}"
            for t, rules in tools.items():
                head = f"DRC error: {layout}: {tool_label(t)} "
                for r in rules:
                    hit = [ln for ln in lines if ln.startswith(head)
                           and (f"({r}) x" in ln if t == "magic" else ln.startswith(f"{head}{r} x"))]
                    assert hit, (patch, layout, t, r, lines)


@pytest.mark.parametrize("cell,group", [(c, g) for c, g in CASES if all(p in COUNTS for p in GROUPS[c][g])])
def test_merged_runs_count_every_patch(gate_run, cell, group):
    """Where patches that share a rule run in one copy, each tool's count of each rule on
    each layout is the sum of what each patch gives alone (Magic's no-tap rules on the
    cell alone aside): a patch that planted nothing would leave its share out."""
    copy, p = gate_run(cell, group)
    assert p.returncode in (0, 1), p.stdout + p.stderr
    res = results(copy)
    for layout in res["layouts"]:
        for tool in TOOLS:
            want: dict = {}
            for patch in GROUPS[cell][group]:
                for r, n in COUNTS[patch].get(kind(layout, cell), {}).get(tool, {}).items():
                    want[r] = want.get(r, 0) + n
            got = {r: n for r, n in rules_of(res, layout, tool).items()
                   if not (tool == "magic" and layout == cell and r in NO_TAP)}
            assert got == want, (layout, tool)


@pytest.mark.parametrize("cell", list(GROUPS))
def test_just_inside_twins_pass_every_tool(gate_run, cell):
    copy, p = gate_run(cell, "inside")
    assert p.returncode == 0, p.stdout + p.stderr
    assert results(copy)["pass"] is True


# ------------------------------------------------------------------ the product
@pytest.fixture(scope="module")
def product(tmp_path_factory):
    """The product as built, and the gate's run on every cell of the rule table (the
    one run test_drc_gate.py reads too)."""
    return product_run(tmp_path_factory)


def test_product_lists_only_its_known_findings(product):
    """Every tool and deck on every layout of the product: nothing but Magic's no-tap
    rules on a logic cell alone; the licon.15 deck found the poly contacts of every
    layout holding a logic cell."""
    copy, p = product
    assert p.returncode in (0, 1), p.stdout + p.stderr
    res = results(copy)
    assert set(res["layouts"]) == layouts_for(CELLS)
    for layout in res["layouts"]:
        want = product_findings(layout, layout)
        for tool in TOOLS:
            assert set(rules_of(res, layout, tool)) == want.get(tool, set()), (layout, tool)
        holds_logic = any(holds(res, layout, x) for x in LOGIC)
        assert (res["layouts"][layout]["poly_licons_checked"] > 0) == holds_logic, layout


def test_product_passes_every_tool_and_deck(product):
    copy, p = product
    assert p.returncode == 0, p.stdout + p.stderr
    assert results(copy)["pass"] is True


def test_tap_has_no_poly_contact(product):
    """The npc cases do not apply to tap_1: its layout holds no poly at all."""
    import klayout.db as kdb

    from drevslice.pdk import layers

    copy, _ = product
    ly = kdb.Layout()
    ly.read(str(copy / "build" / "gds" / "drevslice__tap_1.gds"))
    poly = ly.find_layer(*layers()["poly"])
    assert poly is None or ly.top_cell().bbox_per_layer(poly).empty()
    assert results(copy)["layouts"]["tap_1"]["poly_licons_checked"] == 0


def test_product_npc_encloses_each_poly_contact_by_exactly_the_rule(product):
    """The just-inside case of licon.15 in the product itself: the npc around every
    poly contact of every logic cell stands no closer than rules.npc_encl_licon
    (0.10 um) to the licon on any side, and exactly that far on at least one (on
    every side, but where one npc covers two contacts, as toff_1's A and B)."""
    import klayout.db as kdb

    from drevslice.pdk import layers
    from drevslice.rules import R

    copy, _ = product
    for cell in LOGIC:
        ly = kdb.Layout()
        ly.read(str(copy / "build" / "gds" / f"drevslice__{cell}.gds"))
        top = ly.top_cell()
        reg = {k: kdb.Region(top.begin_shapes_rec(ly.layer(*layers()[k]))).merged() for k in ("licon", "poly", "npc")}
        pl = reg["licon"].interacting(reg["licon"] & reg["poly"])
        assert pl.count() > 0
        e = round(R("npc_encl_licon") / ly.dbu)
        for lic in pl.each():
            b = lic.bbox()
            (n,) = [q.bbox() for q in reg["npc"].each() if q.bbox().contains(b.center())]
            sides = (b.left - n.left, b.bottom - n.bottom, n.right - b.right, n.top - b.top)
            assert min(sides) == e, (cell, sides)
            shared = [q for q in pl.each() if q.bbox() != b and n.contains(q.bbox().center())]
            if not shared:
                assert sides == (e, e, e, e), (cell, sides)


def test_the_kits_own_tap_shows_the_same_implant_area_rules(tmp_path):
    """sky130A.lydrc, front end on, on the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 alone:
    n/psdm.10a and n/psdm.10b (its implant bands are the rails' height only), the
    rule tap_1's taller bands meet alone."""
    import klayout.db as kdb

    from drevslice import klayout_drc
    from drevslice.pdk import kit_file

    src = kit_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    name = "sky130_fd_sc_hd__tapvpwrvgnd_1"
    ly = kdb.Layout()
    ly.read(str(src))
    out = kdb.Layout()
    out.dbu = ly.dbu
    out.create_cell(name).copy_tree(ly.cell(name))
    g = tmp_path / f"{name}.gds"
    out.write(str(g))
    assert {r for r, _ in klayout_drc.drc_full(g, name, tmp_path / "run")} == KIT_TAP_ALONE


def test_patches_say_what_they_break_in_their_first_line():
    from harness import FAULTS, MARK

    for name in (p for g in GROUPS.values() for ps in g.values() for p in ps):
        first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith(MARK), name
        assert re.search(r"licon|npc|VPWR|VGND|li1|poly gate", first), name
