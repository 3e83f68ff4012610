"""Gate 9 (specification), issue 6: gate 9 is the tests of tests/gate9_spec; its one
tool is OpenSTA (`sta`), run by test_spec.sta_run (the SDC and derates in use).  That
check must fail, naming the tool, when sta is missing from PATH, crashes (a stand-in
that prints the tool's banner and exits 139) or does not finish (a stand-in that
sleeps far past a hang guard of tests/toolcases.GUARD_S s).

sta_run runs sta through drevslice.tools.run (the hang guard, every process of the run
killed at it).  The hang case runs sta_run in a child process that this test stops
after the guard and a margin, were the guard not to work."""
from __future__ import annotations

import os
import time

import pytest

from harness import ROOT
from toolcases import GUARD_S, XFAIL_BOUND_S, bounded_python, leftovers, path_without, standin, started

from drevslice.rules import platform, spec
from drevslice.tools import ToolError

from gate9_check import SpecError
from test_spec import SDC, sta_run

LIB = ROOT / platform()["views"]["liberty"].format(corner=list(spec()["corners"])[0])

def test_sta_missing_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", "sta"))
    with pytest.raises((SpecError, ToolError, FileNotFoundError)) as e:
        sta_run(tmp_path, LIB, SDC)
    assert "sta" in str(e.value).splitlines()[0], e.value


def test_sta_crash_fails_naming_it(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", standin(tmp_path / "bin", "sta", "crash"))
    with pytest.raises((SpecError, ToolError)) as e:
        sta_run(tmp_path, LIB, SDC)
    first = str(e.value).splitlines()[0]
    assert "OpenSTA" in first and "139" in first, e.value
    assert started(tmp_path / "bin", "sta")


def test_sta_hang_fails_naming_it_at_the_guard(tmp_path):
    bindir = tmp_path / "bin"
    env = dict(os.environ, PATH=standin(bindir, "sta", "hang"), DREVSLICE_HANG_GUARD=str(GUARD_S),
               PYTHONPATH=os.pathsep.join([str(ROOT), str(ROOT / "tests"), str(ROOT / "tests" / "gate9_spec")]))
    code = ("from pathlib import Path\nfrom test_spec import SDC, sta_run\n"
            f"sta_run(Path({str(tmp_path)!r}), Path({str(LIB)!r}), SDC)\n")
    t0 = time.monotonic()
    rc, out, err, secs = bounded_python(code, env, tmp_path, XFAIL_BOUND_S)
    try:
        assert rc is not None, f"sta_run did not end within {XFAIL_BOUND_S} s (hang guard {GUARD_S} s)"
        assert rc != 0 and "sta" in err and "did not finish" in err, out + err
        assert time.monotonic() - t0 < XFAIL_BOUND_S
    finally:
        assert started(bindir, "sta")
        assert not leftovers(bindir, "sta"), "the stand-in's sleep outlived the check"
