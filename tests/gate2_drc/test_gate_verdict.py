"""Gate 2's verdict and results over every tool and deck (drevslice.signoff.drc
failures, results, report), on checks whose results the test sets itself, without running a tool: an
error from any one tool or deck on a gated layout fails the gate; on a logic cell
alone Magic's no-tap rules alone are not counted, every KLayout deck's rule is."""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice.signoff import drc as G

from drc_helpers import TOOLS

LU2 = "N-diff distance to P-tap must be < 15.0um (LU.2)"


def _check(name="x", gated=True, **found) -> G.Check:
    ch = G.Check(name, f"drevslice_{name}", Path("/nowhere.gds"), gated=gated, rows=[[name]])
    for k, v in found.items():
        setattr(ch, k, v)
    return ch


def test_the_gate_runs_every_tool_and_deck_the_tests_read():
    assert tuple(sorted(k for k, _ in G.TOOLS)) == tuple(sorted(TOOLS))
    for k in TOOLS:
        assert G.tool_label(k)


def test_clean_checks_pass():
    assert G.failures([_check(), _check("y", gated=False)]) == []


@pytest.mark.parametrize("key", [k for k in TOOLS if k != "magic"])
@pytest.mark.parametrize("gated", [True, False])
def test_one_deck_alone_fails_the_gate_on_any_layout(key, gated):
    """Any one KLayout deck's rule fails the gate, on an array and on a logic cell
    alone, and the error line names the deck."""
    ch = _check(gated=gated, **{key: [("some.rule", 2)]})
    f = G.failures([ch])
    assert f == [f"x: {G.tool_label(key)} some.rule x2"]


def test_magic_no_tap_rules_count_only_where_gated():
    assert G.failures([_check(gated=False, magic=[(LU2, 3)])]) == []
    assert G.failures([_check(gated=True, magic=[(LU2, 3)])]) == [f"x: Magic {LU2} x3"]
    other = "Diffusion spacing < 0.27um (difftap.3)"
    assert G.failures([_check(gated=False, magic=[(LU2, 3), (other, 1)])]) == [f"x: Magic {other} x1"]


def test_no_tap_rule_names_do_not_excuse_a_kit_deck():
    """A KLayout category that happens to share a no-tap rule's name still counts."""
    assert G.failures([_check(gated=False, klayout_full=[("LU.2", 1)])]) != []


def test_results_hold_every_deck_under_its_key():
    ch = _check(magic=[(LU2, 1)], klayout=[("li.3", 1)], klayout_full=[("licon.1", 2)],
                klayout_pins=[("68/16: met1, pin/label not-over drawing:68/20", 1)],
                drevslice_licon15=[("licon.15", 1)], poly_licons=2)
    r = G.results([ch], False, 12.34)
    assert r["pass"] is False and r["wall_s"] == 12.3
    lay = r["layouts"]["x"]
    assert set(TOOLS) <= set(lay)
    assert lay["magic"] == [["LU.2", LU2, 1]]
    assert lay["klayout"] == [["li.3", "li.3", 1]]
    assert lay["klayout_full"] == [["licon.1", "licon.1", 2]]
    assert lay["drevslice_licon15"] == [["licon.15", "licon.15", 1]]
    assert lay["poly_licons_checked"] == 2


def test_report_shows_each_deck_and_fails_with_any_deck():
    ch = _check(gated=False, magic=[(LU2, 1)], klayout_pins=[("68/16: met1, pin/label not-over drawing:68/20", 1)],
                poly_licons=0)
    ver = {"magic": "Magic 0", "klayout": "KLayout 0"}
    text = G.report([ch], ver, ["x"], True, 1.0)
    for k in TOOLS:
        if k not in ("magic", "klayout"):
            assert f"{G.tool_label(k)}:" in text
    assert "RESULT: FAIL" in text
    assert "Errors that fail the gate:" in text
    clean = G.report([_check(gated=False, magic=[(LU2, 1)], poly_licons=0)], ver, ["x"], True, 1.0)
    assert "RESULT: PASS" in clean
