"""Gate 2 (DRC), `python -m drevslice.signoff.drc feyn_1 tap_1`, run in scratch
copies of the project.

- the product passes: zero errors from Magic and from KLayout on tap_1 and on every
  array; feyn_1 alone shows Magic's no-tap rules (nwell.4, LU.2, LU.3), which proves
  that the full Magic style ran, and nothing else;
- the li1 spacing in feyn_1 sits exactly at li.3 (0.17 um) and passes;
- fault patches (tests/cases/faults): li1 spacing 0.165 caught by Magic and by
  KLayout, each on its own; met1 rail gap 0.135 caught by both, 0.14 passes; a gate
  0.005 um longer (caught by LVS, gate 3) leaves DRC clean;
- a missing GDS, a tool absent from PATH, a Magic that prints nothing and a KLayout
  that writes no report each make the gate fail (exit 2), never pass.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice.rules import R

from drc_helpers import bin_without, built_copy, fake_tool, results, rules_of, run_gate

ARRAYS = ("tap_feyn_tap", "abut_2x4", "tap_pitch_2x9")
NO_TAP = {"nwell.4", "LU.2", "LU.3"}


@pytest.fixture(scope="module")
def product(tmp_path_factory) -> Path:
    copy = built_copy(tmp_path_factory.mktemp("drc_product") / "p")
    p = run_gate(copy)
    assert p.returncode == 0, p.stdout + p.stderr
    return copy


def test_product_passes(product):
    res = results(product)
    assert res["pass"] is True
    assert set(res["layouts"]) == {"feyn_1", "tap_1", *ARRAYS}
    for name in ("tap_1", *ARRAYS):
        assert res["layouts"][name]["magic"] == [], name
        assert res["layouts"][name]["klayout"] == [], name
    assert res["layouts"]["feyn_1"]["klayout"] == []


def test_lone_feyn_shows_the_no_tap_rules_and_they_are_reported(product):
    res = results(product)
    assert set(rules_of(res, "feyn_1", "magic")) == NO_TAP
    text = (product / "reports" / "drc.txt").read_text()
    assert "RESULT: PASS" in text
    assert "not counted as a pass or a fail" in text
    feyn_line = next(ln for ln in text.splitlines() if ln.startswith("feyn_1 "))
    for r in NO_TAP:
        assert r in feyn_line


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
LI3 = {"magic": {"li.3"}, "klayout": {"li.3"}}
M12 = {"magic": {"met1.2"}, "klayout": {"m1.2"}}
FAULT_CASES = {
    # patch: (exit code, {layout: {tool: the rules listed}}); layouts not named are
    # clean (feyn_1 alone: Magic's no-tap rules only)
    "li1_space_0p165": (1, {
        "feyn_1": {"magic": NO_TAP | {"li.3"}, "klayout": {"li.3"}},
        "tap_feyn_tap": LI3, "abut_2x4": LI3, "tap_pitch_2x9": LI3,
    }),
    "m1_space_0p135": (1, {"tap_feyn_tap": M12, "abut_2x4": M12, "tap_pitch_2x9": M12}),
    "m1_space_0p14_inside": (0, {}),
    "nfet_l_0p155": (0, {}),       # LVS alone catches it (tests/gate3_lvs)
}


@pytest.mark.parametrize("patch", sorted(FAULT_CASES))
def test_fault(tmp_path, patch):
    """Each tool's own list is checked: a fault both tools must catch fails this
    test if either tool alone misses it."""
    rc, want = FAULT_CASES[patch]
    copy = built_copy(tmp_path / "c", patch)
    p = run_gate(copy)
    assert p.returncode == rc, p.stdout + p.stderr
    res = results(copy)
    assert res["pass"] is (rc == 0)
    for layout in ("feyn_1", "tap_1", *ARRAYS):
        clean = {"magic": NO_TAP if layout == "feyn_1" else set(), "klayout": set()}
        for tool in ("magic", "klayout"):
            expect = want.get(layout, {}).get(tool, clean[tool])
            assert set(rules_of(res, layout, tool)) == expect, (layout, tool)
    text = (copy / "reports" / "drc.txt").read_text()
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
