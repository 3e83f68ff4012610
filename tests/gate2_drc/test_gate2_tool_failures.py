"""Gate 2 (DRC), issue 6: the gate could not run (exit 2), naming the tool in its
one-line error and never passing, when Magic or KLayout crashes (a stand-in that
prints the tool's banner and exits 139) or does not finish (a stand-in that sleeps
far past the hang guard, GUARD below: the gate must end at the guard, with the
stand-in's processes gone).  The missing-tool cases are
test_drc_gate.py::test_tool_absent_fails.  Run on the tap cell alone: its five tool
runs, two at a time in the gate's queue (KLayout's two longest decks first, then
Magic, then the other two decks).  The guard applies to every run of the gate, so a
hang case's guard lies well above the real runs beside and before the stand-in: on
Magic's, the real KLayout decks (sky130A.lydrc on the tap alone takes about 10 to
16 s); on KLayout's, only Magic runs for real (every KLayout run hangs).  The cases
run two at a time, the Magic hang first beside the KLayout hang (whose real work is
one short Magic run), and only once the folder's background runs have ended
(drc_helpers.BG)."""
from __future__ import annotations

from functools import partial

import pytest

from harness import built_copy
from toolcases import check_case, plant, run_all

from drevslice.rules import platform

import drc_helpers

TAP = platform()["roles"]["tap"]
TOOLS = ("magic", "klayout")
MODES = ("crash", "hang")
# DREVSLICE_HANG_GUARD of a hang case: Magic's gets room for the real KLayout decks
# beside it, KLayout's for the real Magic run
GUARD = {"magic": 30, "klayout": 8}
# the order the cases start in, two at a time
CASES = [("magic", "hang"), ("klayout", "hang"), ("klayout", "crash"), ("magic", "crash")]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    drc_helpers.BG.close()
    base = tmp_path_factory.mktemp("drc_tools")
    copy = built_copy(base / "p")
    return run_all({(t, m): partial(plant, base / f"{t}_{m}", copy, "drc", t, m, (TAP,), guard=GUARD[t])
                    for t, m in CASES})


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("tool", TOOLS)
def test_tool_failure_stops_the_gate(cases, tool, mode):
    check_case(cases[(tool, mode)], exit_codes=(2,))
