"""Gate 3 (LVS), issue 6: the gate could not run (exit 2), naming the tool in its
one-line error and never passing, when Magic or netgen crashes (a stand-in that
prints the tool's banner and exits 139) or does not finish (a stand-in that sleeps
far past a hang guard of a few seconds, GUARD below: the gate must end at the guard,
with the stand-in's processes gone).  The missing-tool cases are
test_lvs_gate.py::test_tool_absent_fails.  Run on feyn_1 alone (Magic extracts,
then netgen compares: one check, so the gate runs one tool at a time), the cases two
at a time (each case runs one real tool), the longest first; a case whose stand-in
hangs gives its place to the next case while the gate waits on the guard."""
from __future__ import annotations

from functools import partial

import pytest

from harness import built_copy
from toolcases import GUARD_S, check_case, plant, run_all

CELL = "feyn_1"
TOOLS = ("magic", "netgen")
MODES = ("crash", "hang")
# DREVSLICE_HANG_GUARD of a hang case: netgen runs after Magic's extraction
GUARD = {"magic": GUARD_S, "netgen": 8}
# the order the cases start in: the longest first
CASES = [("netgen", "hang"), ("magic", "hang"), ("netgen", "crash"), ("magic", "crash")]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("lvs_tools")
    copy = built_copy(base / "p")
    return run_all({(t, m): partial(plant, base / f"{t}_{m}", copy, "lvs", t, m, (CELL,), guard=GUARD[t])
                    for t, m in CASES}, free_while_hanging=True)


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("tool", TOOLS)
def test_tool_failure_stops_the_gate(cases, tool, mode):
    check_case(cases[(tool, mode)], exit_codes=(2,))
