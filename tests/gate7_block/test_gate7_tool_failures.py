"""Gate 7 (routed block), issue 6: the gate fails (exit 1, a FAIL line of its report
naming the tool, never RESULT: PASS) when OpenROAD, Magic, KLayout, netgen or OpenSTA
is missing from PATH (OpenROAD: test_block.py::test_openroad_absent_fails), crashes
(a stand-in that prints the tool's banner and exits 139) or does not finish (a
stand-in that sleeps far past the hang guard: the gate must end at the guard, with
the stand-in's processes gone).  The stand-ins fail at the gate's work; its version
probes run the real tools.  The guard of a hang case lies well above the longest real
tool run that comes before the stand-in in the gate (OpenROAD about 3 to 7 s; the
KLayout decks on the merged block, before netgen and OpenSTA, up to about 25 s, the
kit's sky130A.lydrc).  A netgen or OpenSTA case runs the whole gate up to that tool
(placement, routing, merge, Magic's DRC, the four KLayout decks, the extraction)
before its stand-in is met, about a minute of work each.  One copy (the gate only
reads it); each case has its own run folder, two cases at work at a time (the gate
runs one tool at a time); a case whose stand-in hangs gives its place to the next case
while the gate waits on the guard."""
from __future__ import annotations

from functools import partial

import pytest

from harness import built_copy
from toolcases import GUARD_S, SAYS, check_case, plant, run_all

TOOLS = ("openroad", "magic", "klayout", "netgen", "sta")
MODES = ("missing", "crash", "hang")
# DREVSLICE_HANG_GUARD of each tool's hang case: well above the real runs before it
# (before OpenROAD only the tools' version probes run)
GUARD = {"openroad": GUARD_S, "magic": 30, "klayout": 30, "netgen": 60, "sta": 60}
# about how long (s) the gate works before it runs each tool
REACH = {"openroad": 2, "magic": 8, "klayout": 12, "netgen": 55, "sta": 60}


def _order(k):
    """The hang cases first, the longest (work and guard) first, so that their waits on
    the guard, during which their places go to the next cases, end early; then the
    other cases, the most work first (a missing tool stops the gate before any work)."""
    t, m = k
    if m == "hang":
        return (1, REACH[t] + GUARD[t])
    return (0, 0 if m == "missing" else REACH[t])


CASES = sorted([(t, m) for t in TOOLS for m in MODES if (t, m) != ("openroad", "missing")], key=_order,
               reverse=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("block_tools")
    copy = built_copy(base / "p")
    return run_all({(t, m): partial(plant, base / f"{t}_{m}", copy, "block", t, m, guard=GUARD[t])
                    for t, m in CASES}, free_while_hanging=True)


@pytest.mark.parametrize("tool,mode", CASES)
def test_tool_failure_fails_the_gate(cases, tool, mode):
    c = cases[(tool, mode)]
    check_case(c, exit_codes=(1,))
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
    fails = [ln for ln in c.lines_naming(tool, SAYS[mode]) if ln.startswith("FAIL ")]
    assert fails, c.report
