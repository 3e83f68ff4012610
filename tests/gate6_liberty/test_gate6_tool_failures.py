"""Gate 6 (Liberty), issue 6: the gate fails, naming the tool, never RESULT: PASS,
when one of its tools is missing, crashes (a stand-in that prints the tool's banner
and exits 139) or does not finish (a stand-in that sleeps far past the hang guard).

Gate 6 runs Magic (the regeneration's extraction), ngspice (the regeneration's decks,
and again in the independent bench, tests/gate6_liberty/independent/bench.py) and
OpenSTA (`sta`).  The missing ngspice and sta cases are
test_gate6_gate.py::test_tool_absent_fails.

- Magic missing, crashing, hanging and ngspice crashing, hanging in the regeneration:
  the gate run on feyn_1 in a copy (the stand-in is met within seconds), on two copies
  (the regeneration rebuilds the GDS in its copy), one case per copy at a time.
- OpenSTA crashing and ngspice crashing in the bench: ONE gate run on feyn_1 (a full
  regeneration comes first: about a minute) with a stand-in sta that crashes and a
  stand-in ngspice that crashes on the bench's deck (bench.spice) and runs the real
  ngspice on every other deck.
- OpenSTA and the bench's ngspice hanging: a guard short enough for a test would stop
  the regeneration's real decks (about 40 s each), so these run the gate's own call
  (libcheck.sta_check, libcheck.run_bench) with the stand-in and a guard of
  tests/toolcases.GUARD_S s.  The bench stops its ngspice (with everything it started)
  at the hang guard and names it; libcheck runs the bench through drevslice.tools.run
  with a guard that outlasts the bench's own.
"""
from __future__ import annotations

import os
import shutil
import time
from pathlib import Path

import pytest

from harness import ROOT, built_copy
from toolcases import (GUARD_S, MARGIN_S, SAYS, XFAIL_BOUND_S, Case, bounded_python, check_case, gate_env,
                       leftovers, plant, run_gate, run_on_copies, standin, started)

from drevslice import tools
from drevslice.char import liberty
from drevslice.rules import spec
from drevslice.signoff import libcheck

CELL = "feyn_1"
CORNERS = list(spec()["corners"])
# regeneration: (tool, mode) -> DREVSLICE_HANG_GUARD (ngspice's decks come after Magic's extraction)
EARLY = {("magic", "missing"): None, ("magic", "crash"): None, ("magic", "hang"): GUARD_S,
         ("ngspice", "crash"): None, ("ngspice", "hang"): 10}
BENCH_DECK = '[ "$2" = bench.spice ]'

def gate6_copy(dest: Path) -> Path:
    """A built copy with the independent bench (which lives under tests/)."""
    c = built_copy(dest)
    part = Path("tests", "gate6_liberty", "independent")
    shutil.copytree(ROOT / part, c / part, ignore=shutil.ignore_patterns("__pycache__"))
    return c


def problems(c: Case) -> list[str]:
    return [ln for ln in c.report.splitlines() if ln.startswith(("PROBLEM", "ERROR"))]


# ------------------------------------------------------------------ regeneration: Magic, ngspice
@pytest.fixture(scope="module")
def early(tmp_path_factory):
    base = tmp_path_factory.mktemp("lib_tools")
    copies = [gate6_copy(base / f"p{i}") for i in range(2)]

    def job(t, m, g):
        return lambda copy: plant(base / f"{t}_{m}_{copy.name}", copy, "libcheck", t, m, (CELL,),
                                  guard=g or GUARD_S)

    return run_on_copies(copies, {k: job(*k, g) for k, g in EARLY.items()})


@pytest.mark.parametrize("tool,mode", list(EARLY))
def test_regeneration_tool_failure_fails_the_gate(early, tool, mode):
    c = early[(tool, mode)]
    check_case(c, exit_codes=(1,))
    assert c.report.rstrip().endswith("RESULT: FAIL"), c.report
    assert [ln for ln in problems(c) if tool in ln and SAYS[mode] in ln], c.report


# ------------------------------------------------------------------ OpenSTA and the bench's ngspice crash
@pytest.fixture(scope="module")
def late(tmp_path_factory) -> Case:
    base = tmp_path_factory.mktemp("lib_late")
    copy = gate6_copy(base / "p")
    bindir = base / "bin"
    standin(bindir, "sta", "crash")
    path = standin(bindir, "ngspice", "crash", when=BENCH_DECK)
    runs = base / "runs"
    rc, out, err, secs, end = run_gate(copy, "libcheck", (CELL,), gate_env(copy, runs, path=path))
    rep = runs / "reports" / "libcheck.txt"
    return Case("libcheck", "sta+ngspice", "crash", rc, out, err, rep.read_text() if rep.is_file() else "",
                secs, end, bindir)


def test_opensta_crash_fails_the_gate(late):
    assert late.rc == 1 and late.report.rstrip().endswith("RESULT: FAIL"), late.text
    assert "1. regeneration" in late.report           # the run reached OpenSTA after a full regeneration
    for corner in CORNERS:
        assert [ln for ln in problems(late) if f"{CELL}: {corner}: sta exited 139" in ln], late.report
    assert len(started(late.bindir, "sta")) == len(CORNERS)


def test_bench_ngspice_crash_fails_the_gate(late):
    assert late.rc == 1 and late.report.rstrip().endswith("RESULT: FAIL"), late.text
    assert [ln for ln in problems(late) if f"{CELL}: bench:" in ln and "ngspice exited 139" in ln], late.report
    assert started(late.bindir, "ngspice")


# ------------------------------------------------------------------ hangs at the gate's own calls
def test_opensta_hang_fails_the_check(tmp_path, monkeypatch):
    """libcheck.sta_check, as the gate calls it, with a stand-in sta that hangs."""
    path = standin(tmp_path / "bin", "sta", "hang")
    monkeypatch.setenv("PATH", path)
    monkeypatch.setenv("DREVSLICE_HANG_GUARD", str(GUARD_S))
    corner = CORNERS[0]
    lib = libcheck.committed(corner)
    rd = tmp_path / "sta"
    rd.mkdir()
    t0 = time.monotonic()
    with pytest.raises(tools.ToolError) as e:
        libcheck.sta_check(lib, liberty.read(lib), CELL, corner, rd)
    assert "sta did not finish" in str(e.value), e.value
    assert isinstance(e.value, libcheck.CHECK_ERRORS)   # the gate turns it into a PROBLEM line
    assert time.monotonic() - t0 < GUARD_S + MARGIN_S
    assert started(tmp_path / "bin", "sta") and not leftovers(tmp_path / "bin", "sta")


def test_bench_ngspice_hang_fails_the_check(tmp_path):
    """libcheck.run_bench, as the gate calls it, with a stand-in ngspice that hangs;
    the netlist handed to the bench is the committed CDL (the stand-in never reads it)."""
    bindir = tmp_path / "bin"
    path = standin(bindir, "ngspice", "hang", when=BENCH_DECK)
    env = dict(os.environ, PATH=path, DREVSLICE_HANG_GUARD=str(GUARD_S),
               DREVSLICE_RUNS=str(tmp_path / "runs"), PYTHONPATH=str(ROOT))
    code = ("from pathlib import Path\nfrom drevslice.signoff import libcheck\n"
            "from drevslice.views.cdl import cdl_path\n"
            f"libcheck.run_bench({{{CELL!r}: cdl_path({CELL!r})}}, {CORNERS!r},\n"
            f"                   Path({str(tmp_path / 'bench')!r}))\n")
    (tmp_path / "bench").mkdir()
    rc, out, err, secs = bounded_python(code, env, tmp_path, XFAIL_BOUND_S)
    try:
        assert rc is not None, f"run_bench did not end within {XFAIL_BOUND_S} s (hang guard {GUARD_S} s)"
        assert rc != 0 and "ngspice" in err and ("did not finish" in err or "hung" in err), out + err
    finally:
        assert started(bindir, "ngspice")
        assert not leftovers(bindir, "ngspice"), "the stand-in's sleep outlived the check"
