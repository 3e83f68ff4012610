"""Gate 5 (LEF), issue 6: the gate runs no program; its tool is the klayout Python
module, with which drevslice.views.lef reads each GDS in-process to regenerate the
LEF (gdstk, with which the pin shapes are read, is one of the project's Python
libraries, not counted as a tool here).  The missing-module case is
test_lef.py::test_klayout_absent_fails.

Crash (a stand-in package in front of PYTHONPATH whose Layout.read kills its process
with SIGSEGV) and hang (its Layout.read sleeps far past a hang guard of
tests/toolcases.GUARD_S seconds):
- drevslice.signoff.lefcheck.regenerate() runs the regeneration in a child process
  under the hang guard and fails with the module's name on both;
- the gate's main() calls regenerate(), so a whole gate run fails on both too, with
  the module's name and RESULT: FAIL."""
from __future__ import annotations

import os
import time
from functools import partial

import pytest

from harness import built_copy
from toolcases import GUARD_S, MARGIN_S, XFAIL_BOUND_S, check_case, module_standin, plant_module, run_all

from drevslice import tools
from drevslice.signoff import lefcheck

MODES = ("crash", "hang")
SAYS = {"crash": "was killed by signal 11 (SIGSEGV)", "hang": "did not finish"}


@pytest.fixture(scope="module")
def given(tmp_path_factory) -> dict:
    """Every cell built afresh into a scratch folder, to be given to the regeneration
    as --gds would (build.GIVEN): the stand-in is then met reading the first layout."""
    from drevslice.build import build_cell
    from drevslice.rules import cell_names

    d = tmp_path_factory.mktemp("lef_given")
    return {c: build_cell(c, d) for c in cell_names()}


@pytest.mark.parametrize("mode", MODES)
def test_regeneration_names_the_klayout_module(tmp_path, monkeypatch, mode, given):
    from drevslice import build

    monkeypatch.setattr(build, "GIVEN", dict(given))
    fake = module_standin(tmp_path / "py", "klayout", mode)
    monkeypatch.setenv("PYTHONPATH", f"{fake}{os.pathsep}{os.environ.get('PYTHONPATH', '')}")
    monkeypatch.setenv("DREVSLICE_HANG_GUARD", str(GUARD_S))
    monkeypatch.setattr(tools, "RUNS", tmp_path / "runs")
    t0 = time.monotonic()
    with pytest.raises(tools.ToolError) as e:
        lefcheck.regenerate()
    assert "klayout Python module" in str(e.value) and SAYS[mode] in str(e.value), e.value
    assert (fake / "klayout.started").is_file()          # the stand-in was reached
    assert time.monotonic() - t0 < GUARD_S + MARGIN_S


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    base = tmp_path_factory.mktemp("lef_tools")
    copy = built_copy(base / "p")
    return run_all({m: partial(plant_module, base / m, copy, "lefcheck", "klayout", m, ("feyn_1",),
                               bound_s=XFAIL_BOUND_S) for m in MODES})


@pytest.mark.parametrize("mode", MODES)
def test_klayout_module_failure_fails_the_gate(cases, mode):
    c = cases[mode]
    check_case(c, says=SAYS[mode], name="klayout Python module")
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
