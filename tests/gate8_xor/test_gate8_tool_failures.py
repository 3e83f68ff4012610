"""Gate 8 (XOR), issue 6: the gate's tool is the klayout Python module, used
in-process.  The gate fails (exit 1, a FAIL line of its report naming the module,
never RESULT: PASS) when the module crashes (a stand-in package in front of
PYTHONPATH whose Layout.read kills its process with SIGSEGV) or does not finish (its
Layout.read sleeps far past a hang guard of tests/toolcases.GUARD_S seconds: the gate
must end at the guard).  The gate runs the comparisons in a child process under the
hang guard (drevslice.tools.run_python).  The missing-module case is
test_xor.py::test_klayout_absent_fails.  Run on feyn_1 alone."""
from __future__ import annotations

from functools import partial

import pytest

from harness import built_copy
from toolcases import check_case, plant_module, run_all

MODES = ("crash", "hang")
SAYS = {"crash": "was killed by signal 11 (SIGSEGV)", "hang": "did not finish"}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("xor_tools")
    copy = built_copy(base / "p")
    return run_all({m: partial(plant_module, base / m, copy, "xor", "klayout", m, ("feyn_1",)) for m in MODES})


@pytest.mark.parametrize("mode", MODES)
def test_klayout_module_failure_fails_the_gate(cases, mode):
    c = cases[mode]
    check_case(c, exit_codes=(1,), says=SAYS[mode], name="klayout Python module")
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
    fails = [ln for ln in c.lines_naming("klayout Python module", SAYS[mode]) if ln.startswith("FAIL ")]
    assert fails, c.report
