"""Gate 8 (XOR against the kit's cells): python -m drevslice.signoff.xor passes on the
project's cells (every cell of the rule table) and fails when a cell equals a kit cell.  The planted kit-equal cells
are written at run time into scratch GDS files (the kit's inv_1, read where it lies,
its four compared layers copied); nothing of the kit is committed."""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import copy_project, env_for, run_module

import klayout.db as db

from drevslice.rules import cell, cell_names, full_name
from drevslice.signoff import xor as X

CELLS = cell_names()
LOGIC = [c for c in CELLS if cell(c)["role"] == "logic"]
KIT_CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    c = copy_project(tmp_path_factory.mktemp("xor") / "proj")
    p = run_module(c, "drevslice.build", *CELLS)
    assert p.returncode == 0, p.stderr
    return c


@pytest.fixture(scope="module")
def kit_regions():
    ly = X.read_layout(X.kit_gds())
    return X.cell_regions(ly, KIT_CELL)


def planted(path: Path, regions, trans=None, edit=None) -> tuple[Path, str]:
    """A scratch GDS with one cell holding the given regions on the compared layers."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("drevslice__planted")
    regs = [r.dup() for r in regions]
    if trans is not None:
        regs = [r.transformed(trans) for r in regs]
    if edit is not None:
        edit(regs)
    for (_, (l, d)), r in zip(X.xor_layers(), regs):
        top.shapes(ly.layer(l, d)).insert(r)
    ly.write(str(path))
    return path, "drevslice__planted"


def xor_cli(copy: Path, env=None) -> tuple[int, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.xor", *CELLS], cwd=copy,
                       env=env or env_for(copy), capture_output=True, text=True)
    rep = copy / "runs" / "reports" / "xor.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


# ------------------------------------------------------------------ whole gate
def test_project_passes(built):
    rc, rep = xor_cli(built)
    assert rc == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    assert rep.count("equal to no kit cell") == len(CELLS)


def test_missing_cell_gds_fails(built, tmp_path):
    c = tmp_path / "proj"
    shutil.copytree(built, c)
    (c / "build" / "gds" / f"{full_name('tap_1')}.gds").unlink()
    rc, rep = xor_cli(c)
    assert rc == 1 and "is missing" in rep and "RESULT: FAIL" in rep


def test_missing_kit_fails(built):
    e = env_for(built)
    e["DREVSLICE_KIT"] = "nokit"
    rc, rep = xor_cli(built, e)
    assert rc == 1 and "nokit" in rep and "RESULT: FAIL" in rep


def test_klayout_absent_fails(built, tmp_path):
    fake = tmp_path / "fake"
    (fake / "klayout").mkdir(parents=True)
    (fake / "klayout" / "__init__.py").write_text("raise ImportError('klayout removed for this test')\n")
    e = env_for(built)
    e["PYTHONPATH"] = f"{fake}:{built}"
    rc, rep = xor_cli(built, e)
    assert rc == 1 and "klayout" in rep and "RESULT: FAIL" in rep


def test_garbled_cell_gds_fails(built, tmp_path):
    c = tmp_path / "proj"
    shutil.copytree(built, c)
    (c / "build" / "gds" / f"{full_name('feyn_1')}.gds").write_bytes(b"not a gds file\n")
    rc, rep = xor_cli(c)
    assert rc == 1 and "RESULT: FAIL" in rep


# ------------------------------------------------------------------ planted cells, both sides
def test_planted_cells(built, tmp_path, kit_regions):
    """One check over several scratch cells (the kit is loaded once):
    a copy of inv_1 (equal, at the origin), a mirrored and moved copy (equal in the
    bbox/MX placement), and copies that differ by one shape on one layer (not equal)."""
    li1 = [n for n, _ in X.xor_layers()].index("li1")
    poly = [n for n, _ in X.xor_layers()].index("poly")

    def add_li1(regs):
        regs[li1].insert(db.Box(5000, 5000, 5170, 5170))

    def drop_poly_shape(regs):
        polys = list(regs[poly].each())
        assert len(polys) >= 1
        regs[poly] = db.Region(polys[1:])

    def shift_one_li1(regs):
        polys = list(regs[li1].each())
        regs[li1] = db.Region(polys[1:]) + db.Region(polys[0].moved(5, 0))

    cells = {
        "copy": planted(tmp_path / "copy.gds", kit_regions),
        "mirrored": planted(tmp_path / "mx.gds", kit_regions, trans=db.Trans(db.Trans.M0, 1000, 7000)),
        "extra_li1": planted(tmp_path / "extra.gds", kit_regions, edit=add_li1),
        "poly_shape_removed": planted(tmp_path / "poly.gds", kit_regions, edit=drop_poly_shape),
        "li1_shape_moved_5nm": planted(tmp_path / "shift.gds", kit_regions, edit=shift_one_li1),
    }
    lines, probs = X.check(cells)
    eq = {p.split(" ")[0] for p in probs if "equals kit cell" in p}
    assert "copy" in eq and "mirrored" in eq, probs
    assert any(p.startswith("copy equals kit cell sky130_fd_sc_hd__inv_1 (origin)") for p in probs)
    assert any(p.startswith("mirrored equals kit cell sky130_fd_sc_hd__inv_1 (bbox/MX)") for p in probs)
    for label in ("extra_li1", "poly_shape_removed", "li1_shape_moved_5nm"):
        assert label not in eq, probs
    # the near-copies are still found to be closest to inv_1, with three layers equal
    text = "\n".join(lines)
    for label in ("extra_li1", "poly_shape_removed", "li1_shape_moved_5nm"):
        block = text.split(f"[{label}]")[1].split("\n[")[0]
        assert "closest: sky130_fd_sc_hd__inv_1" in block and "3/4" in block, block


@pytest.mark.parametrize("x", LOGIC)
def test_planted_cell_fails_the_gate_cli(built, tmp_path, kit_regions, x):
    """The CLI on a project copy whose GDS of logic cell x is replaced by a kit-equal
    cell fails, naming x alone."""
    c = tmp_path / "proj"
    shutil.copytree(built, c)
    g = c / "build" / "gds" / f"{full_name(x)}.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(full_name(x))
    for (_, (l, d)), r in zip(X.xor_layers(), kit_regions):
        top.shapes(ly.layer(l, d)).insert(r)
    ly.write(str(g))
    rc, rep = xor_cli(c)
    assert rc == 1 and f"{x} equals kit cell sky130_fd_sc_hd__inv_1" in rep
    eq = [ln for ln in rep.splitlines() if "equals kit cell" in ln]
    assert eq and all(ln.startswith(f"FAIL {x} equals kit cell") for ln in eq), rep


def test_empty_cell_is_refused(tmp_path):
    lines, probs = X.check({"empty": planted(tmp_path / "e.gds", [db.Region() for _ in X.xor_layers()])})
    assert any("no shape on any compared layer" in p for p in probs)


# ------------------------------------------------------------------ closest(): order and ties
def test_closest_prefers_more_equal_layers_in_both_orders():
    a = X.Pair("a", "origin", [0, 0, 10, 10])        # 2 layers equal, little area
    b = X.Pair("b", "origin", [0, 0, 0, 500])        # 3 layers equal, more area
    assert X.closest([a, b]).kit_cell == "b"
    assert X.closest([b, a]).kit_cell == "b"


def test_closest_takes_least_area_among_equals_in_both_orders():
    a = X.Pair("a", "origin", [0, 0, 7, 10])
    b = X.Pair("b", "origin", [0, 0, 20, 10])
    assert X.closest([a, b]).kit_cell == "a"
    assert X.closest([b, a]).kit_cell == "a"


def test_pair_equal_only_when_all_layers_empty():
    assert X.Pair("k", "origin", [0, 0, 0, 0]).equal
    for k in range(4):
        xs = [0, 0, 0, 0]
        xs[k] = 1
        assert not X.Pair("k", "origin", xs).equal
