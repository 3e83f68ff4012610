"""Gate 6 (Liberty) as a whole: python -m drevslice.signoff.libcheck passes on the
project, every entry ok.  The fault runs apply a Liberty fault patch (written by
make_fault_patch.py) to a copy and run the gate there with the regenerated tables,
extracted netlists and bench results of that passing run (shared_regen.py: the
sources are the same, only the committed Liberty differs), so the characteriser
and the bench run once for the module.  A fault in one entry must fail that entry
and no other, by the comparison named: one delay of one logic cell halved
(regeneration and bench), a delay raised or lowered by 2 units of its last printed
digit (regeneration only) while 1 unit passes, the smallest delay at a bench point
doubled and a delay off the bench's points raised by 3 ps (regeneration only); in the
powered cell, one internal power value halved (regeneration and bench) and one
group's rise_power and fall_power exchanged (those two entries).
The gate also fails when an input, a role or a tool is missing, or the Liberty is
garbled."""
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
from drevslice.signoff import libcheck as L

LOGIC = ["feyn_1", "fred_1", "toff_1", "drrest_1"]
POWERED = ["drrest_1"]
CELLS = LOGIC + ["tap_1"]
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SHARED = ROOT / "tests" / "gate6_liberty" / "shared_regen.py"


def project(tmp: Path) -> Path:
    """A copy of the project with the independent bench (which lives under tests/)."""
    c = copy_project(tmp / "proj")
    src = ROOT / "tests" / "gate6_liberty" / "independent"
    shutil.copytree(src, c / "tests" / "gate6_liberty" / "independent",
                    ignore=shutil.ignore_patterns("__pycache__"))
    return c


ENTRIES_MARK, REPORT_MARK = "=== runs/libcheck/entries.txt ===", "=== report ==="


def _report(c: Path, p: subprocess.CompletedProcess) -> str:
    """The gate's report, after the full list of entries (section 7) that the gate
    writes into its run folder, each under its mark."""
    rep = c / "runs" / "reports" / "libcheck.txt"
    ent = c / "runs" / "libcheck" / L.ENTRIES
    text = rep.read_text() if rep.is_file() else p.stdout + p.stderr
    if ent.is_file():
        return f"{ENTRIES_MARK}\n{ent.read_text()}{REPORT_MARK}\n{text}"
    return text


def libcheck(c: Path, env: dict | None = None, cells=CELLS) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.libcheck", *cells], cwd=c,
                       env=env or env_for(c), capture_output=True, text=True)
    return p.returncode, _report(c, p)


def verdicts(rep: str) -> dict[str, str]:
    body = rep.split("verdict per cell:", 1)[1]
    return dict(re.findall(r"^  (\S+): (ok|FAIL)", body, re.M))


def entry_results(rep: str) -> tuple[dict[tuple, str], dict[tuple, str]]:
    """Section 7 in full (the run folder's entries.txt, as _report gives it):
    (corner, cell, entry) -> 'ok' or 'FAIL' of every entry on a line of its own, and
    the line; attributes named together on one ok line count as ok entries of the group."""
    body = rep.split(ENTRIES_MARK + "\n", 1)[1].split("\n" + REPORT_MARK, 1)[0]
    assert body.startswith("7. every entry"), body[:200]
    res, text = {}, {}
    corner = who = None
    for ln in body.splitlines()[1:]:
        m = re.match(r"^  (\S+) (\S+): \d+ entries", ln)
        if m:
            corner, who = m.groups()
            continue
        m = re.match(r"^    (ok  |FAIL) (.+?): (.*)$", ln)
        assert m, ln
        res[(corner, who, m.group(2))] = m.group(1).strip()
        text[(corner, who, m.group(2))] = ln
    return res, text


@pytest.fixture(scope="module")
def passing(tmp_path_factory):
    """One full run of the gate on a copy of the project (the characteriser and the
    bench run here); the fault runs of this module share its results."""
    c = project(tmp_path_factory.mktemp("gate6_passing"))
    # The pass-chain check keeps its SPICE results with a digest of every deck and
    # netlist they come from (drevslice.signoff.libcheck.chains) and simulates again
    # on any difference: the results of this session's own chain-check tests
    # (test_chains.py, the same sources) are given to the copy, whose gate reads them
    # only where the digests agree.
    from drevslice.signoff.libcheck import chains as CH
    from drevslice.tools import RUNS
    seed = RUNS.joinpath(*CH.RUN_DIR)
    if seed.is_dir():
        shutil.copytree(seed, c / "runs" / Path(*CH.RUN_DIR), ignore=shutil.ignore_patterns("sta*"))
    rc, rep = libcheck(c)
    return c, rc, rep


def same_sources(tmp: Path, passing_copy: Path) -> Path:
    """A copy of the passing run's copy without its runs/ and build/: the sources that
    run judged, whatever changed in the project since."""
    c = tmp / "proj"
    shutil.copytree(passing_copy, c, ignore=lambda d, names: [n for n in names if n == "__pycache__" or (
        Path(d) == Path(passing_copy) and n in ("runs", "build"))])
    return c


def fault_run(tmp: Path, passing_copy: Path, patch: Path, cells=CELLS) -> tuple[int, str]:
    """The gate on a copy of the passing run's sources with the patch applied, sharing
    that run's regeneration and bench results (shared_regen.py refuses unless only the
    Liberty differs)."""
    c = same_sources(tmp, passing_copy)
    apply_patch(c, patch)
    p = subprocess.run([sys.executable, str(SHARED), "--shared", str(passing_copy), *cells], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    assert "shared_regen: refused" not in p.stderr, p.stderr
    return p.returncode, _report(c, p)


def test_project_passes(passing):
    _, rc, rep = passing
    assert rc == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    for part in ("1. regeneration", "2. timing groups", "3. OpenSTA", "4. Verilog specify",
                 "5. independent bench", "6. tap entry", "7. every entry"):
        assert part in rep
    assert verdicts(rep) == {c: "ok" for c in CELLS}, rep
    for c in LOGIC:
        for corner in CORNERS:
            assert f"  {c} {corner}: {len(logic.arcs(c))} arcs ok" in rep
            assert re.search(rf"^  {c} {corner}: ok - (\d+) of \1 figures within tolerance", rep, re.M), rep
    res, _ = entry_results(rep)
    assert res and set(res.values()) == {"ok"}, [k for k, v in res.items() if v != "ok"]
    # every internal power table of a powered cell is an entry of its own too
    for c in POWERED:
        order = logic.pairs(c)
        for corner in CORNERS:
            for a in logic.arcs(c):
                for kind in L.POWER_KINDS:
                    k = (corner, c, L.power_name(c, a.output, a.pin, L.canon(a.when_text, order), kind))
                    assert res.get(k) == "ok", k
    _, text = entry_results(rep)
    for c in POWERED:
        line = next(v for k, v in text.items() if k[2].endswith("/rise_power") and k[1] == c)
        pts = L.bench_points(c)
        assert "regeneration ok" in line and all(f"bench ({i},{j}) ok" in line for i, j in pts), line
        assert "planted faults x2 " in line and " edge " in line and "min-for-max" in line, line
    # every timing table of every logic cell is an entry of its own, judged by the
    # regeneration compare and by the bench at both points, each with its planted faults
    for c in LOGIC:
        order = logic.pairs(c)
        for corner in CORNERS:
            for a in logic.arcs(c):
                for kind in L.TIME_KINDS:
                    k = (corner, c, L.table_name(c, a.output, a.pin, L.canon(a.when_text, order), kind))
                    assert res.get(k) == "ok", k
    _, text = entry_results(rep)
    line = next(v for k, v in text.items() if k[2].endswith("/cell_rise") and k[1] == "feyn_1")
    assert "regeneration ok" in line and "bench (0,3) ok" in line and "bench (3,0) ok" in line, line
    assert "planted faults x2 " in line, line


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
        when = "" if m.group(3) == ALWAYS else m.group(3)
        assert (m.group(2), m.group(1), when) in {(a.output, a.pin, a.when_text) for a in logic.arcs(c)}


ALWAYS = "(always)"        # an empty `when` in a patch's first line (make_fault_patch.py)


def planted_entry(patch: Path) -> tuple[str, str, int, int, str]:
    """(cell, entry, i, j, first line) of a one-value Liberty patch, from its first line."""
    first = patch.read_text().splitlines()[0]
    m = re.search(r"\(drevslice__(\w+) (\w+)->(\w+) (internal_power when \S+ )?(\w+)(?: when (\S+))?, "
                  r"index_1 position (\d), index_2 position (\d)", first)
    assert m, first
    c, pin, out, power, kind, when, i, j = m.groups()
    if power:
        when = power.split()[2]
    when = L.canon("" if when == ALWAYS else when, logic.pairs(c))
    name = L.power_name(c, out, pin, when, kind) if power else L.table_name(c, out, pin, when, kind)
    return c, name, int(i), int(j), first


def only_that_entry_fails(rep: str, cellname: str, name: str, cells) -> str:
    """The report fails exactly one entry, the planted one, and every problem is that
    entry's; returns its line."""
    assert "RESULT: FAIL" in rep, rep
    res, text = entry_results(rep)
    fails = [k for k, v in res.items() if v == "FAIL"]
    assert fails == [("tt_025C_1v80", cellname, name)], fails
    problems = [ln for ln in rep.splitlines() if ln.startswith("PROBLEM")]
    assert problems and all(p.startswith(f"PROBLEM {cellname}: tt_025C_1v80 {name}: ") for p in problems), problems
    assert verdicts(rep) == {x: ("FAIL" if x == cellname else "ok") for x in cells}, rep
    return text[fails[0]]


# The run of feyn_1's patch holds feyn_1 and the tap only (the other cells' entries are
# left out on both sides), as do those of toff_1 and drrest_1; the run of fred_1's patch
# holds every cell: the others must pass while fred_1 fails.
@pytest.mark.parametrize("cellname,cells", [("feyn_1", ["feyn_1", "tap_1"]), ("fred_1", CELLS),
                                            ("toff_1", ["toff_1", "tap_1"]), ("drrest_1", ["drrest_1", "tap_1"])])
def test_liberty_delay_halved_is_caught_in_that_entry_only(tmp_path, passing, cellname, cells):
    patch = FAULTS / f"liberty_delay_halved_{cellname}.patch"
    c, name, i, j, _ = planted_entry(patch)
    assert c == cellname
    rc, rep = fault_run(tmp_path, passing[0], patch, cells)
    assert rc != 0
    line = only_that_entry_fails(rep, cellname, name, cells)
    # the regeneration compare names the one halved number, the bench its point
    other = next(p for p in L.bench_points(cellname) if p != (i, j))
    assert f"regeneration MISS (values[{i}][{j}]: committed " in line, line
    assert f"bench ({i},{j}) MISS" in line and f"bench ({other[0]},{other[1]}) ok" in line, line
    problems = [ln for ln in rep.splitlines() if ln.startswith("PROBLEM")]
    assert len(problems) == 2 and any(": regeneration: " in p for p in problems) \
        and any(f": bench ({i},{j}): " in p for p in problems), problems


# Just past the regeneration compare's limit (2 units of the last printed digit, each
# side) fails that entry by the regeneration compare alone (the bench passes it);
# just inside (1 unit, each side) passes.
@pytest.mark.parametrize("tag,caught", [("2units_up", True), ("2units_down", True),
                                        ("1unit_up", False), ("1unit_down", False)])
def test_regeneration_limit_on_one_entry(tmp_path, passing, tag, caught):
    patch = FAULTS / f"liberty_regen_{tag}_feyn_1.patch"
    c, name, i, j, _ = planted_entry(patch)
    rc, rep = fault_run(tmp_path, passing[0], patch)
    if not caught:
        assert rc == 0 and rep.rstrip().endswith("RESULT: PASS"), rep
        res, text = entry_results(rep)
        assert res[("tt_025C_1v80", c, name)] == "ok" and "bench (0,3) ok" in text[("tt_025C_1v80", c, name)]
        return
    assert rc != 0
    line = only_that_entry_fails(rep, c, name, CELLS)
    assert f"regeneration MISS (values[{i}][{j}]: committed " in line and "2 units of the last printed digit" in line
    assert f"bench ({i},{j}) ok" in line, line


# Changes the earlier tolerances (regeneration 1 % or 0.5 ps, bench 5 % or 2 ps) let
# through: caught on their entry by the regeneration compare; the bench passes them.
@pytest.mark.parametrize("name", ["liberty_delay_doubled_below_2ps_feyn_1", "liberty_delay_3ps_feyn_1"])
def test_changes_under_the_earlier_tolerances(tmp_path, passing, name):
    patch = FAULTS / f"{name}.patch"
    c, entry, i, j, _ = planted_entry(patch)
    rc, rep = fault_run(tmp_path, passing[0], patch)
    assert rc != 0
    line = only_that_entry_fails(rep, c, entry, CELLS)
    assert f"regeneration MISS (values[{i}][{j}]: committed " in line, line
    assert "bench (0,3) ok" in line and "bench (3,0) ok" in line, line


# Internal power of the powered cell: one value at a bench point halved fails that entry,
# by the regeneration compare and by the bench's sum at that point; rise_power and
# fall_power of one group exchanged fail those two entries (the regeneration compare
# on both, the bench where the sum tells them apart) and nothing else.
@pytest.mark.parametrize("cellname", POWERED)
def test_internal_power_halved_is_caught_in_that_entry_only(tmp_path, passing, cellname):
    patch = FAULTS / f"liberty_power_halved_{cellname}.patch"
    c, name, i, j, _ = planted_entry(patch)
    assert c == cellname and name.endswith("/rise_power")
    rc, rep = fault_run(tmp_path, passing[0], patch, [cellname, "tap_1"])
    assert rc != 0
    line = only_that_entry_fails(rep, cellname, name, [cellname, "tap_1"])
    assert f"regeneration MISS (values[{i}][{j}]: committed " in line, line
    assert f"bench ({i},{j}) MISS" in line, line


@pytest.mark.parametrize("cellname", POWERED)
def test_internal_power_rise_fall_swapped_is_caught_in_those_entries(tmp_path, passing, cellname):
    patch = FAULTS / f"liberty_power_rise_fall_swapped_{cellname}.patch"
    first = patch.read_text().splitlines()[0]
    m = re.search(rf"\({full_name(cellname)} (\w+)->(\w+) internal_power when (\S+)\)", first)
    assert m and first.startswith(MARK), first
    pin, out, when = m.group(1), m.group(2), "" if m.group(3) == ALWAYS else m.group(3)
    names = {L.power_name(cellname, out, pin, L.canon(when, logic.pairs(cellname)), k) for k in L.POWER_KINDS}
    rc, rep = fault_run(tmp_path, passing[0], patch, [cellname, "tap_1"])
    assert rc != 0 and "RESULT: FAIL" in rep, rep
    res, text = entry_results(rep)
    fails = {k for k, v in res.items() if v == "FAIL"}
    assert fails == {("tt_025C_1v80", cellname, n) for n in names}, fails
    for n in names:
        line = text[("tt_025C_1v80", cellname, n)]
        assert "regeneration MISS (values[0][0]: committed " in line, line
        assert "bench (0,3) MISS" in line, line
    assert verdicts(rep) == {cellname: "FAIL", "tap_1": "ok"}, rep


def test_the_shared_run_refuses_other_sources(tmp_path, passing):
    """The fault run takes the passing run's regeneration only where the sources are the
    same: a copy with another generator is refused."""
    c = same_sources(tmp_path, passing[0])
    g = c / "cells" / "feyn_1" / "generator.py"
    g.write_text(g.read_text() + "\n# another source\n")
    p = subprocess.run([sys.executable, str(SHARED), "--shared", str(passing[0])], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    assert p.returncode == 2 and "shared_regen: refused" in p.stderr and "cells/feyn_1/generator.py" in p.stderr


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
