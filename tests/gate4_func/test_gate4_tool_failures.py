"""Gate 4 (function), issue 6: the gate fails (exit 1, its report's ERROR line naming
the tool, never RESULT: PASS) when Magic, ngspice, iverilog or vvp is missing from
PATH, crashes (a stand-in that prints the tool's banner and exits 139) or does not
finish (a stand-in that sleeps far past a hang guard of a few seconds, GUARD below:
the gate must end at the guard, with the stand-in's processes gone).

Run on feyn_1 alone.  The gate rebuilds the cell's GDS in its copy, so the cases run
on two copies, one case per copy at a time; no case reaches a real ngspice run (the
failing tool is met first, or is ngspice), so at most two real tools run at once."""
from __future__ import annotations

import pytest

from harness import built_copy
from toolcases import GUARD_S, check_case, plant, run_on_copies

CELL = "feyn_1"
TOOLS = ("magic", "ngspice", "iverilog", "vvp")
MODES = ("missing", "crash", "hang")
# DREVSLICE_HANG_GUARD of a hang case: ngspice runs after Magic's extraction
GUARD = {"magic": GUARD_S, "ngspice": 8, "iverilog": GUARD_S, "vvp": GUARD_S}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("func_tools")
    copies = [built_copy(base / f"p{i}") for i in range(2)]

    def job(t, m):
        return lambda copy: plant(base / f"{t}_{m}_{copy.name}", copy, "func", t, m, (CELL,),
                                  guard=GUARD[t])

    return run_on_copies(copies, {(t, m): job(t, m) for t in TOOLS for m in MODES})


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("tool", TOOLS)
def test_tool_failure_fails_the_gate(cases, tool, mode):
    c = cases[(tool, mode)]
    check_case(c, exit_codes=(1,))
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
    assert any("ERROR" in ln for ln in c.lines_naming(tool, "")), c.report
