"""Gate 7 (routed block), issue 6: the gate fails (exit 1, a FAIL line of its report
naming the tool, never RESULT: PASS) when OpenROAD, Magic, KLayout, netgen or OpenSTA
is missing from PATH (OpenROAD: test_block.py::test_openroad_absent_fails), crashes
(a stand-in that prints the tool's banner and exits 139) or does not finish (a
stand-in that sleeps far past the hang guard: the gate must end at the guard, with
the stand-in's processes gone).  The stand-ins fail at the gate's work; its version
probes run the real tools.  The guard of a hang case lies well above the longest real
tool run that comes before the stand-in in the gate (OpenROAD about 3 s, KLayout's DRC
about 8 s).  One copy (the gate only reads it); each case has its own run folder, two
cases at a time (the gate runs one tool at a time)."""
from __future__ import annotations

from functools import partial

import pytest

from harness import built_copy
from toolcases import GUARD_S, SAYS, check_case, plant, run_all

TOOLS = ("openroad", "magic", "klayout", "netgen", "sta")
MODES = ("missing", "crash", "hang")
# DREVSLICE_HANG_GUARD of each tool's hang case: above the real runs before it
GUARD = {"openroad": GUARD_S, "magic": 12, "klayout": 12, "netgen": 30, "sta": 30}
# about how long (s) the gate works before it runs each tool
REACH = {"openroad": 1, "magic": 5, "klayout": 8, "netgen": 17, "sta": 20}
# the longest first, so that the two workers end together
def _length(k):
    t, m = k
    return 1 if m == "missing" else REACH[t] + (GUARD[t] if m == "hang" else 0)


CASES = sorted([(t, m) for t in TOOLS for m in MODES if (t, m) != ("openroad", "missing")], key=_length,
               reverse=True)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("block_tools")
    copy = built_copy(base / "p")
    return run_all({(t, m): partial(plant, base / f"{t}_{m}", copy, "block", t, m, guard=GUARD[t])
                    for t, m in CASES})


@pytest.mark.parametrize("tool,mode", CASES)
def test_tool_failure_fails_the_gate(cases, tool, mode):
    c = cases[(tool, mode)]
    check_case(c, exit_codes=(1,))
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
    fails = [ln for ln in c.lines_naming(tool, SAYS[mode]) if ln.startswith("FAIL ")]
    assert fails, c.report
