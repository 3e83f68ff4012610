"""Gate 7 (routed block): python -m drevslice.signoff.block places, routes, merges and
checks the feyn_1 block in a scratch copy of the project, and passes; the checks it
is made of fail on a damaged block:

- DRC: a met1 shape drawn 0.14 um (m1.2) from a rail passes both tools, 0.135 um fails
  both (the merged GDS of the run, changed in a scratch file);
- LVS: the routing of one net removed from the routed DEF (an open) fails, and a
  schematic with two nets of one instance swapped fails;
- taps: pitch and row-end limits on both sides, a row without a tap;
- inputs: missing GDS, missing LEF, missing CDL, OpenROAD absent, a garbled DEF or
  Verilog line, all fail.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from harness import copy_project, env_for, run_module

from drevslice import klayout_drc
from drevslice.magic import drc as magic_drc
from drevslice.pdk import layers
from drevslice.rules import full_name, rules
from drevslice.signoff import block as B

CELLS = ["feyn_1", "tap_1"]
TOP = "drevslice_feyn_block"


def block_cli(copy: Path, env=None) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.block"], cwd=copy,
                       env=env or env_for(copy), capture_output=True, text=True)
    rep = copy / "reports" / "block.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    c = copy_project(tmp_path_factory.mktemp("block") / "proj")
    p = run_module(c, "drevslice.build", *CELLS)
    assert p.returncode == 0, p.stderr
    return c


@pytest.fixture(scope="module")
def routed(built) -> tuple[Path, str]:
    """The gate run once on the copy: (run folder, report)."""
    rc, rep = block_cli(built)
    assert rc == 0, rep
    return built / "runs" / "block", rep


def fresh(built: Path, tmp_path: Path) -> Path:
    d = tmp_path / "proj"
    shutil.copytree(built, d, ignore=shutil.ignore_patterns("runs", "reports"))
    return d


# ------------------------------------------------------------------ the gate on the project
def test_block_passes(routed):
    _, rep = routed
    assert rep.rstrip().endswith("RESULT: PASS")
    assert "Magic DRC (drc(full), latch-up LU.2/LU.3 included): 0 errors" in rep
    assert "KLayout DRC (kit deck, feol beol offgrid): 0 errors" in rep
    assert "Circuits match uniquely." in rep
    assert "detailed-route violations 0" in rep
    assert re.search(r"instances \{'drevslice__feyn_1': 8, 'drevslice__tap_1': \d+\}", rep)
    assert "produced in-row pitch" in rep


def test_routed_results_stay_in_runs(routed, built):
    rundir, _ = routed
    assert (rundir / "pnr" / "block.def").is_file()
    assert (rundir / "merge" / f"{TOP}.gds").is_file()
    assert not list((built / "reports").glob("*.def")) and not list((built / "reports").glob("*.gds"))


# ------------------------------------------------------------------ DRC, both sides of m1.2
def _met1_near_rail(src: Path, dst: Path, space: float) -> None:
    """Copy the merged GDS and draw one met1 shape `space` um left of the left end of
    the first row's VGND rail (the pdngen followpin at the core's left edge), in the
    die margin, after checking that no other met1 lies within 0.5 um of it."""
    lib = gdstk.read_gds(str(src))
    top = next(c for c in lib.cells if c.name == TOP)
    m1 = layers()["met1"]
    fp = B.floorplan(56, float(B.block_spec()["core_utilisation"]))
    x_core, y_rail = fp.core[0], fp.core[1]
    w = B.T()["rail"]["width"] / 2
    x1 = round(x_core - space, 4)
    box = gdstk.rectangle((x1 - 0.5, y_rail - w), (x1, y_rail + w), layer=m1[0], datatype=m1[1])
    flat = top.copy("flatcopy").flatten()
    near = gdstk.rectangle((x1 - 1.0, y_rail - w - 0.5), (x_core - 0.001, y_rail + w + 0.5))
    others = [p for p in flat.polygons if (p.layer, p.datatype) == m1]
    assert not gdstk.boolean(others, near, "and"), "the test's met1 shape would meet other met1"
    top.add(box)
    lib.write_gds(str(dst))


@pytest.mark.parametrize("space,clean", [(0.14, True), (0.135, False)])
def test_drc_m1_space_both_tools(routed, tmp_path, space, clean):
    rundir, _ = routed
    g = tmp_path / f"{TOP}.gds"
    _met1_near_rail(rundir / "merge" / f"{TOP}.gds", g, space)
    (tmp_path / "magic").mkdir()
    m = magic_drc(g, TOP, tmp_path / "magic")
    k = klayout_drc.drc(g, TOP, tmp_path / "klayout")
    if clean:
        assert m == [] and k == [], (m, k)
    else:
        assert any("met1.2" in r for r, _ in m), m
        assert any(r.startswith("m1.2") for r, _ in k), k
        assert B.verdict(0, m, k, True, []) != []


# ------------------------------------------------------------------ LVS
def test_lvs_open_net_fails(routed, built, tmp_path):
    rundir, _ = routed
    d = (rundir / "pnr" / "block.def").read_text()
    new, n = re.subn(r"(- y3 \( PIN y3 \)[^\n]*\+ USE SIGNAL)\n\s+\+ ROUTED.*?;\n", r"\1 ;\n", d, flags=re.S)
    assert n == 1
    (tmp_path / "open.def").write_text(new)
    gds = [built / "build" / "gds" / f"{full_name(c)}.gds" for c in CELLS]
    merged = B.merge(gds, B.kit_tlef(), tmp_path / "open.def", TOP, tmp_path / "merge")
    nl = B.parse_verilog((rundir / "pnr" / f"{TOP}.v").read_text())
    res = B.lvs(merged, nl, tmp_path)
    assert not res.match and not res.ok


def test_lvs_swapped_schematic_nets_fail(routed, tmp_path):
    rundir, _ = routed
    nl = B.parse_verilog((rundir / "pnr" / f"{TOP}.v").read_text())
    sch = B.schematic_spice(nl)
    line = next(x for x in sch.splitlines() if x.startswith("Xg3 "))
    tok = line.split()
    tok[3], tok[4] = tok[4], tok[3]            # B and B_N of g3
    res = B.lvs(rundir / "merge" / f"{TOP}.gds", nl, tmp_path, schematic=sch.replace(line, " ".join(tok)))
    assert not res.ok


# ------------------------------------------------------------------ taps, both sides
def _row(taps, start=0.0, end=40.0):
    return B.TapRow("R", start, end, taps)


def test_tap_pitch_limit_both_sides():
    mp = float(rules()["latchup"]["max_pitch"])           # 30.0
    assert B.tap_problems([_row([10.0, 10.0 + mp], 0.0, 10.0 + mp + 5)], mp) == []
    p = B.tap_problems([_row([10.0, 10.0 + mp + 0.005], 0.0, 10.0 + mp + 5)], mp)
    assert any("tap pitch" in x for x in p)


@pytest.mark.parametrize("side", ["start", "end"])
def test_tap_row_end_limit_both_sides(side):
    mp = float(rules()["latchup"]["max_pitch"])
    h = mp / 2
    if side == "start":
        ok = _row([h], 0.0, h + 1)
        bad = _row([h + 0.005], 0.0, h + 1)
    else:
        ok = _row([1.0], 0.0, 1.0 + h)
        bad = _row([1.0], 0.0, 1.0 + h + 0.005)
    assert B.tap_problems([ok], mp) == []
    assert any("row end" in x for x in B.tap_problems([bad], mp))


def test_tap_one_row_failing_among_passing_rows():
    mp = 30.0
    rows = [_row([10.0, 30.0], 0, 40), B.TapRow("R2", 0, 40, []), _row([10.0, 30.0], 0, 40)]
    p = B.tap_problems(rows, mp)
    assert p == ["R2: no tap"]


def test_greatest_in_both_orders():
    assert B.greatest([1.0, 29.9]) == 29.9
    assert B.greatest([29.9, 1.0]) == 29.9
    with pytest.raises(ValueError):
        B.greatest([])


def test_verdict_each_term_just_past_zero():
    assert B.verdict(0, [], [], True, []) == []
    assert B.verdict(1, [], [], True, []) != []
    assert B.verdict(0, [("x", 1)], [], True, []) != []
    assert B.verdict(0, [], [("x", 1)], True, []) != []
    assert B.verdict(0, [], [], False, []) != []
    assert B.verdict(0, [], [], True, ["R: no tap"]) != []


def test_tap_rows_from_def(routed):
    rundir, _ = routed
    d = B.parse_def((rundir / "pnr" / "block.def").read_text())
    trs = B.tap_rows(d)
    assert len(trs) == B.ROWS and all(r.taps for r in trs)
    assert B.tap_problems(trs, float(rules()["latchup"]["max_pitch"])) == []


# ------------------------------------------------------------------ garbled and missing inputs
def test_garbled_def_component_line():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 100 ) ;\n"
            "ROW ROW_0 s 0 0 N DO 2 BY 1 STEP 460 0 ;\n"
            "COMPONENTS 1 ;\n    - g1 drevslice__feyn_1 + PLACED ( 0 0 N ;\nEND COMPONENTS\n")
    with pytest.raises(B.BlockError, match="unreadable component"):
        B.parse_def(text)


def test_def_component_count_mismatch():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 100 ) ;\n"
            "ROW ROW_0 s 0 0 N DO 2 BY 1 STEP 460 0 ;\n"
            "COMPONENTS 2 ;\n    - g1 drevslice__feyn_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(B.BlockError, match="COMPONENTS says 2"):
        B.parse_def(text)


def test_garbled_verilog():
    v = B.block_verilog(TOP, 2)
    B.parse_verilog(v)
    with pytest.raises(B.BlockError):
        B.parse_verilog(v.replace(".B(x1)", ".B(x1"))
    with pytest.raises(B.BlockError):
        B.parse_verilog(v.replace("endmodule", ""))


def test_schematic_ports_and_globals():
    nl = B.parse_verilog(B.block_verilog(TOP, 2))
    sch = B.schematic_spice(nl)
    assert "Xg2 y1 y1_n x2 x2_n VGND VGND VPWR VPWR y2 y2_n drevslice__feyn_1" in sch
    nl.instances[0][2].pop("B_N")
    with pytest.raises(B.BlockError, match="not connected"):
        B.schematic_spice(nl)


def test_floorplan_keeps_the_utilisation():
    fp = B.floorplan(56, 40.0)
    assert fp.row_sites == 70 and abs(fp.utilisation - 0.40) < 1e-9
    fp = B.floorplan(57, 40.0)
    assert fp.utilisation <= 0.40


def test_missing_gds_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "build" / "gds" / f"{full_name('tap_1')}.gds").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and "is missing" in rep and rep.rstrip().endswith("RESULT: FAIL")


def test_missing_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "lib" / "drevslice.lef").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and "drevslice.lef is missing" in rep


def test_missing_cdl_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "cells" / "feyn_1" / f"{full_name('feyn_1')}.cdl").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and ".cdl is missing" in rep


def test_openroad_absent_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("magic", "netgen", "klayout", "sta", "git"):
        p = shutil.which(tool)
        if p:
            os.symlink(p, bindir / tool)
    e = env_for(c)
    e["PATH"] = f"{bindir}:/usr/bin:/bin"
    assert shutil.which("openroad", path=e["PATH"]) is None
    rc, rep = block_cli(c, e)
    assert rc == 1 and "openroad" in rep and rep.rstrip().endswith("RESULT: FAIL")


def test_missing_tech_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    e = env_for(c)
    e["FLOW_HOME"] = str(tmp_path / "noflow")
    rc, rep = block_cli(c, e)
    assert rc == 1 and "tech LEF" in rep
