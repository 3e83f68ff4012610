"""Gate 6 (Liberty) as a whole: python -m drevslice.signoff.libcheck passes on the
project; fails on a copy whose committed Liberty has one delay of one logic cell
halved (one fault patch per logic cell, written by make_fault_patch.py): the
regeneration compare and the independent bench must name that entry, every problem
must be that cell's, and every other cell of the run must pass; fails when an input,
a role or a tool is missing, or the Liberty is garbled."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import FAULTS, MARK, ROOT, apply_patch, copy_project, env_for

from drevslice import logic
from drevslice.rules import full_name, platform

LOGIC = ["feyn_1", "fred_1"]
CELLS = LOGIC + ["tap_1"]


def project(tmp: Path) -> Path:
    """A copy of the project with the independent bench (which lives under tests/)."""
    c = copy_project(tmp / "proj")
    src = ROOT / "tests" / "gate6_liberty" / "independent"
    shutil.copytree(src, c / "tests" / "gate6_liberty" / "independent",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return c


def libcheck(c: Path, env: dict | None = None, cells=CELLS) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.libcheck", *cells], cwd=c,
                       env=env or env_for(c), capture_output=True, text=True)
    rep = c / "reports" / "libcheck.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


def verdicts(rep: str) -> dict[str, str]:
    body = rep.split("verdict per cell:", 1)[1]
    return dict(re.findall(r"^  (\S+): (ok|FAIL)", body, re.M))


def test_project_passes(tmp_path):
    rc, rep = libcheck(project(tmp_path))
    assert rc == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    for part in ("1. regeneration", "2. timing groups", "3. OpenSTA", "4. Verilog specify",
                 "5. independent bench", "6. tap entry"):
        assert part in rep
    assert verdicts(rep) == {c: "ok" for c in CELLS}, rep
    for c in LOGIC:
        for corner in ("tt_025C_1v80", "ss_100C_1v60"):
            assert f"  {c} {corner}: {len(logic.arcs(c))} arcs ok" in rep
            assert re.search(rf"^  {c} {corner}: ok - (\d+) of \1 figures within tolerance", rep, re.M), rep


def test_a_patch_per_logic_cell():
    """make_fault_patch.py wrote one patch per logic cell, each halving an arc of the
    cell's logic."""
    assert sorted(platform()["roles"]["logic"]) == sorted(LOGIC)
    for c in LOGIC:
        p = FAULTS / f"liberty_delay_halved_{c}.patch"
        assert p.is_file(), f"{p} is missing: run tests/gate6_liberty/make_fault_patch.py"
        first = p.read_text().splitlines()[0]
        assert first.startswith(MARK)
        m = re.search(rf"\({full_name(c)} (\w+)->(\w+) cell_rise when (\S+), index_1 position 0, "
                      r"index_2 position 3\)", first)
        assert m, first
        assert (m.group(2), m.group(1), m.group(3)) in {(a.output, a.pin, a.when_text) for a in logic.arcs(c)}


# The run of fred_1's patch holds every cell: feyn_1 and tap_1 must pass while fred_1
# fails.  The run of feyn_1's patch holds feyn_1 and the tap only: regenerating
# fred_1's figures takes about five of the run's seven minutes on two cores.
@pytest.mark.parametrize("cellname,cells", [("feyn_1", ["feyn_1", "tap_1"]), ("fred_1", CELLS)])
def test_liberty_delay_halved_is_caught_in_that_cell_only(tmp_path, cellname, cells):
    patch = FAULTS / f"liberty_delay_halved_{cellname}.patch"
    m = re.search(r" (\w+)->(\w+) cell_rise when (\S+), ", patch.read_text().splitlines()[0])
    pin, out, when = m.groups()
    c = project(tmp_path)
    apply_patch(c, patch)
    rc, rep = libcheck(c, cells=cells)
    assert rc != 0 and "RESULT: FAIL" in rep, rep
    problems = [ln for ln in rep.splitlines() if ln.startswith("PROBLEM")]
    mine = [p for p in problems if p.startswith(f"PROBLEM {cellname}: ")]
    regen = [p for p in mine if "tt_025C_1v80 regeneration" in p]
    bench = [p for p in mine if "tt_025C_1v80 bench" in p]
    # the regeneration compare names the one halved number of the cell ...
    assert len(regen) == 1 and f"cell({full_name(cellname)})" in regen[0], problems
    assert "cell_rise" in regen[0] and "values[3]" in regen[0], problems
    # ... and the independent bench the arc at (0, 3)
    assert bench and all(f"{pin}->{out} when {when} cell_rise at (0,3)" in p for p in bench), problems
    # nothing else is reported, and every other cell passes
    assert len(problems) == len(regen) + len(bench), problems
    assert verdicts(rep) == {x: ("FAIL" if x == cellname else "ok") for x in cells}, rep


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
                                     "cells/feyn_1/drevslice__feyn_1.v", "cells/fred_1/drevslice__fred_1.v",
                                     "tests/gate6_liberty/independent/bench.py"])
def test_missing_input_fails(tmp_path, missing):
    c = project(tmp_path)
    (c / missing).unlink()
    rc, rep = libcheck(c)
    assert rc != 0 and "is missing" in rep and "RESULT: FAIL" in rep, rep


def test_garbled_liberty_fails(tmp_path):
    c = project(tmp_path)
    p = c / "lib" / "drevslice__tt_025C_1v80.lib"
    text = p.read_text()
    assert "area : 13.1376;" in text
    p.write_text(text.replace("area : 13.1376;", "area 13.1376;", 1))
    rc, rep = libcheck(c)
    assert rc != 0 and "LibertyError" in rep and "RESULT: FAIL" in rep, rep


@pytest.mark.parametrize("cellname,role", [("tap_1", "tap"), ("fred_1", "logic")])
def test_cell_without_role_fails(tmp_path, cellname, role):
    c = project(tmp_path)
    p = c / "platform" / "config.yaml"
    text = p.read_text()
    line = next(ln for ln in text.splitlines() if re.match(rf"^\s+{role}:", ln))
    new = line.replace(f", {cellname}", "").replace(f"{cellname}, ", "").replace(f" {cellname}", " []")
    assert new != line
    p.write_text(text.replace(line, new, 1))
    rc, rep = libcheck(c, cells=[cellname])
    assert rc != 0 and f"cell '{cellname}' is in 0 roles" in rep and "RESULT: FAIL" in rep, rep


def test_committed_liberty_states_the_input_drive():
    for f in sorted((ROOT / "lib").glob("drevslice__*.lib")):
        t = f.read_text()
        assert "Input drive: ideal_ramp" in t and "drive ideal_ramp" in t
