"""Gate 6 (Liberty) as a whole: python -m drevslice.signoff.libcheck passes on the
project, fails on a copy whose committed Liberty has one delay halved (fault patch;
both the regeneration compare and the independent bench must name the entry, and
nothing else may be reported), and fails when an input or a tool is missing."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import FAULTS, ROOT, apply_patch, copy_project, env_for

CELLS = ["feyn_1", "tap_1"]


def project(tmp: Path) -> Path:
    """A copy of the project with the independent bench (which lives under tests/)."""
    c = copy_project(tmp / "proj")
    src = ROOT / "tests" / "gate6_liberty" / "independent"
    shutil.copytree(src, c / "tests" / "gate6_liberty" / "independent",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return c


def libcheck(c: Path, env: dict | None = None) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.libcheck", *CELLS], cwd=c,
                       env=env or env_for(c), capture_output=True, text=True)
    rep = c / "reports" / "libcheck.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


def test_project_passes(tmp_path):
    rc, rep = libcheck(project(tmp_path))
    assert rc == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    for part in ("1. regeneration", "2. OpenSTA", "3. Verilog specify", "4. independent bench"):
        assert part in rep


def test_liberty_delay_halved_is_caught(tmp_path):
    c = project(tmp_path)
    apply_patch(c, FAULTS / "liberty_delay_halved.patch")
    rc, rep = libcheck(c)
    assert rc != 0 and "RESULT: FAIL" in rep, rep
    problems = [ln for ln in rep.splitlines() if ln.startswith("PROBLEM")]
    regen = [p for p in problems if "tt_025C_1v80 regeneration" in p]
    bench = [p for p in problems if "tt_025C_1v80 bench" in p]
    # the regeneration compare names the one halved number ...
    assert len(regen) == 1 and "cell_rise" in regen[0] and "values[3]" in regen[0], problems
    # ... and the independent bench the B -> Q rise under !A at (0, 3)
    assert bench and all("B->Q when !A cell_rise at (0,3)" in p for p in bench), problems
    # nothing else is reported
    assert len(problems) == len(regen) + len(bench), problems


@pytest.mark.parametrize("tool", ["ngspice", "sta"])
def test_tool_absent_fails(tmp_path, tool):
    c = project(tmp_path)
    d = tmp_path / "bin"
    d.mkdir()
    for folder in os.environ["PATH"].split(os.pathsep):
        if folder and Path(folder).is_dir():
            for src in Path(folder).iterdir():
                if src.name != tool and not (d / src.name).exists() and os.access(src, os.X_OK):
                    (d / src.name).symlink_to(src)
    assert shutil.which(tool, path=str(d)) is None
    env = env_for(c)
    env["PATH"] = str(d)
    rc, rep = libcheck(c, env)
    assert rc != 0 and f"tool '{tool}' is not on PATH" in rep and "RESULT: FAIL" in rep


@pytest.mark.parametrize("missing", ["lib/drevslice__ss_100C_1v60.lib", "platform/drevslice.sdc",
                                     "cells/feyn_1/drevslice__feyn_1.v",
                                     "tests/gate6_liberty/independent/bench.py"])
def test_missing_input_fails(tmp_path, missing):
    c = project(tmp_path)
    (c / missing).unlink()
    rc, rep = libcheck(c)
    assert rc != 0 and "is missing" in rep and "RESULT: FAIL" in rep, rep


def test_garbled_liberty_fails(tmp_path):
    c = project(tmp_path)
    p = c / "lib" / "drevslice__tt_025C_1v80.lib"
    p.write_text(p.read_text().replace("area : 13.1376;", "area 13.1376;", 1))
    rc, rep = libcheck(c)
    assert rc != 0 and "LibertyError" in rep and "RESULT: FAIL" in rep, rep


def test_committed_liberty_states_the_input_drive():
    for f in sorted((ROOT / "lib").glob("drevslice__*.lib")):
        t = f.read_text()
        assert "Input drive: ideal_ramp" in t and "drive ideal_ramp" in t
