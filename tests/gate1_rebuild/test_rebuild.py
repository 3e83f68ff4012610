"""Gate 1: every cell rebuilds from source in a scratch copy of the project.

* `python -m drevslice.build` in a copy writes one GDS per cell of the rule table;
  each has one top cell drevslice__<cell>, lies under areaid.standardc, has the
  template's height and a width of the table's whole number of sites;
* two rebuilds in two copies give identical GDS bytes;
* the committed views written from source (CDL, LEF, Verilog) equal the ones the
  generators write again in a copy; a view whose generator or committed file is
  missing fails (nothing is skipped).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import gdstk
import pytest

from drevslice.pdk import layers
from drevslice.rules import ROOT, T, cell_names, full_name, platform

from gate1_gds import check_gds, geometry
from harness import apply_patch, copy_project, run_module

CELLS = cell_names()
VIEWS = {"cdl": "drevslice.views.cdl", "lef": "drevslice.views.lef", "verilog": "drevslice.views.verilog"}


def gds_in(copy: Path, c: str) -> Path:
    return copy / "build" / "gds" / f"{full_name(c)}.gds"


def rebuild(dest: Path) -> Path:
    copy = copy_project(dest)
    shutil.rmtree(copy / "build", ignore_errors=True)
    p = run_module(copy, "drevslice.build")
    assert p.returncode == 0, f"python -m drevslice.build failed in {copy}:\n{p.stdout}\n{p.stderr}"
    return copy


@pytest.fixture(scope="module")
def two_rebuilds(tmp_path_factory) -> tuple[Path, Path]:
    base = tmp_path_factory.mktemp("gate1")
    return rebuild(base / "a"), rebuild(base / "b")


# ------------------------------------------------------------------ the rebuilt GDS
@pytest.mark.parametrize("c", CELLS)
def test_cell_rebuilds_and_meets_the_template(two_rebuilds, c):
    a, _ = two_rebuilds
    assert check_gds(gds_in(a, c), c) == []


def test_build_writes_every_cell_and_nothing_else(two_rebuilds):
    a, _ = two_rebuilds
    written = sorted(p.name for p in (a / "build" / "gds").glob("*.gds"))
    assert written == sorted(f"{full_name(c)}.gds" for c in CELLS)


@pytest.mark.parametrize("c", CELLS)
def test_rebuild_is_deterministic(two_rebuilds, c):
    a, b = two_rebuilds
    ga, gb = gds_in(a, c), gds_in(b, c)
    assert geometry(ga) == geometry(gb), f"{c}: two rebuilds differ in geometry"
    assert ga.read_bytes() == gb.read_bytes(), f"{c}: two rebuilds differ in bytes"


# ------------------------------------------------------------------ the check itself
def _copy_cell(src: Path, dest: Path, edit) -> Path:
    """Read a rebuilt GDS, change it with edit(lib, top) and write it to dest."""
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    edit(lib, top)
    lib.write_gds(str(dest))
    return dest


def _replace_rect(top: gdstk.Cell, key: str, dx0=0.0, dy0=0.0, dx1=0.0, dy1=0.0) -> None:
    num = layers()[key]
    ps = [p for p in top.polygons if (p.layer, p.datatype) == num]
    assert len(ps) == 1
    (x0, y0), (x1, y1) = ps[0].bounding_box()
    top.remove(ps[0])
    top.add(gdstk.rectangle((x0 + dx0, y0 + dy0), (x1 + dx1, y1 + dy1), layer=num[0], datatype=num[1]))


def _grow_outline(dx1=0.0, dy1=0.0):
    def edit(lib, top):
        _replace_rect(top, "boundary", dx1=dx1, dy1=dy1)
        _replace_rect(top, "areaid_sc", dx1=dx1, dy1=dy1)
    return edit


def _poly_at(x0, y0, x1, y1):
    def edit(lib, top):
        n = layers()["poly"]
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=n[0], datatype=n[1]))
    return edit


SITE = 0.46
GRID = 0.005
H = 4.08


def _w(c):
    from drevslice.rules import cell as row
    return round(row(c)["sites"] * SITE, 6)


# (name, edit, words expected in the problem; None: the edit must pass)
def _cases(c):
    W = _w(c)
    return [
        ("unchanged", lambda lib, top: None, None),
        ("height one grid step more", _grow_outline(dy1=GRID), "height"),
        ("height one grid step less", _grow_outline(dy1=-GRID), "height"),
        ("width one grid step more", _grow_outline(dx1=GRID), "whole number of"),
        ("width one grid step less", _grow_outline(dx1=-GRID), "whole number of"),
        ("width one site more", _grow_outline(dx1=SITE), "the rule table says"),
        ("width one site less", _grow_outline(dx1=-SITE), "the rule table says") if W > SITE else None,
        ("areaid one grid step short", lambda lib, top: _replace_rect(top, "areaid_sc", dx1=-GRID),
         "does not equal the outline"),
        ("areaid one grid step past", lambda lib, top: _replace_rect(top, "areaid_sc", dy0=-GRID),
         "does not equal the outline"),
        ("areaid removed", lambda lib, top: top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == layers()["areaid_sc"]]),
         "no areaid"),
        ("boundary removed", lambda lib, top: top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == layers()["boundary"]]),
         "prBoundary"),
        ("poly at the outline edge", _poly_at(W - 0.15, 1.0, W, 1.5), None),
        ("poly one grid step past the right edge", _poly_at(W - 0.15 + GRID, 1.0, W + GRID, 1.5), "not under areaid"),
        ("poly one grid step below the bottom", _poly_at(0.1, -GRID, 0.25, 0.5), "not under areaid"),
        ("poly one grid step past the left edge", _poly_at(-GRID, 1.0, 0.15 - GRID, 1.5), "not under areaid"),
        ("poly one grid step above the top", _poly_at(0.1, H - 0.5, 0.25, H + GRID), "not under areaid"),
        ("poly at the bottom-left corner", _poly_at(0.0, 0.0, 0.15, 0.5), None),
        ("poly at the top edge", _poly_at(0.1, H - 0.5, 0.25, H), None),
        ("top cell renamed", lambda lib, top: setattr(top, "name", "drevslice__other"), "expected 'drevslice__"),
        ("second top cell", lambda lib, top: lib.add(gdstk.Cell("stray")), "top cells"),
        ("not flat", lambda lib, top: (lib.add(sub := gdstk.Cell("sub")), top.add(gdstk.Reference(sub))), "flat"),
    ]


@pytest.mark.parametrize("c", CELLS)
def test_gds_check_limits_and_damage(two_rebuilds, tmp_path, c):
    a, _ = two_rebuilds
    src = gds_in(a, c)
    wrong = []
    for case in _cases(c):
        if case is None:
            continue
        name, edit, words = case
        dest = _copy_cell(src, tmp_path / f"{name.replace(' ', '_')}.gds", edit)
        probs = check_gds(dest, c)
        if words is None and probs:
            wrong.append(f"{name}: should pass, got {probs}")
        elif words is not None and not any(words in p for p in probs):
            wrong.append(f"{name}: expected a problem with '{words}', got {probs}")
    assert not wrong, "\n".join(wrong)


def test_gds_check_missing_and_garbled_file(tmp_path):
    assert any("missing" in p for p in check_gds(tmp_path / "none.gds", CELLS[0]))
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage that is no GDS stream" * 3)
    assert any("unreadable" in p for p in check_gds(bad, CELLS[0]))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert check_gds(empty, CELLS[0]) != []


def test_geometry_comparison_sees_one_moved_shape(two_rebuilds, tmp_path):
    a, _ = two_rebuilds
    src = gds_in(a, CELLS[0])

    def nudge(lib, top):
        p = top.polygons[0]
        p.translate(GRID, 0)
    moved = _copy_cell(src, tmp_path / "moved.gds", nudge)
    same = _copy_cell(src, tmp_path / "same.gds", lambda lib, top: None)
    assert geometry(same) == geometry(src)
    assert geometry(moved) != geometry(src)


def test_template_constants_of_these_tests_match_the_table():
    t = T()
    assert t["site"]["width"] == SITE and t["site"]["height"] == H
    from drevslice.rules import rules
    assert rules()["grid"] == GRID


def test_build_of_a_missing_generator_fails(tmp_path):
    copy = copy_project(tmp_path / "p")
    (copy / "cells" / CELLS[0] / "generator.py").unlink()
    p = run_module(copy, "drevslice.build", CELLS[0])
    assert p.returncode != 0
    assert "generator.py" in p.stderr


def test_build_of_a_broken_generator_fails(tmp_path):
    copy = copy_project(tmp_path / "p")
    g = copy / "cells" / CELLS[0] / "generator.py"
    g.write_text(g.read_text() + "\nraise RuntimeError('broken on purpose by the test')\n")
    p = run_module(copy, "drevslice.build", CELLS[0])
    assert p.returncode != 0 and "broken on purpose" in p.stderr
    assert not gds_in(copy, CELLS[0]).exists()


# ------------------------------------------------------------------ committed views
def view_path(root: Path, view: str, c: str) -> Path:
    return root / platform()["views"][view].format(cell=c, name=full_name(c))


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory) -> tuple[Path, dict]:
    """A copy rebuilt from source, its committed views removed, then written again by
    each view's generator.  Returns the copy and {view: CompletedProcess}."""
    copy = rebuild(tmp_path_factory.mktemp("gate1views") / "p")
    for view in VIEWS:
        for c in CELLS:
            f = view_path(copy, view, c)
            if f.exists():
                f.unlink()
    site = copy / platform()["views"]["site_lef"]
    if site.exists():
        site.unlink()
    runs = {view: run_module(copy, mod, *CELLS) for view, mod in VIEWS.items()}
    return copy, runs


@pytest.mark.parametrize("view", list(VIEWS))
def test_view_generator_runs(regenerated, view):
    copy, runs = regenerated
    p = runs[view]
    assert p.returncode == 0, f"python -m {VIEWS[view]} failed:\n{p.stdout}\n{p.stderr}"


@pytest.mark.parametrize("view", list(VIEWS))
@pytest.mark.parametrize("c", CELLS)
def test_committed_view_equals_regenerated(regenerated, view, c):
    copy, runs = regenerated
    committed = view_path(ROOT, view, c)
    again = view_path(copy, view, c)
    assert committed.is_file(), f"{committed}: committed {view} view of {c} is missing"
    assert runs[view].returncode == 0, f"python -m {VIEWS[view]} failed:\n{runs[view].stderr}"
    assert again.is_file(), f"python -m {VIEWS[view]} did not write {again.relative_to(copy)}"
    assert again.read_text() == committed.read_text(), \
        f"{committed.relative_to(ROOT)} differs from the one regenerated from source"


def test_committed_site_lef_equals_regenerated(regenerated):
    """lib/drevslice.lef (the SITE and every macro), written by the LEF generator."""
    copy, runs = regenerated
    rel = platform()["views"]["site_lef"]
    committed, again = ROOT / rel, copy / rel
    assert committed.is_file(), f"{committed}: committed library LEF is missing"
    assert runs["lef"].returncode == 0, f"python -m {VIEWS['lef']} failed:\n{runs['lef'].stderr}"
    assert again.is_file(), f"python -m {VIEWS['lef']} did not write {rel}"
    assert again.read_text() == committed.read_text(), f"{rel} differs from the one regenerated from source"


# ------------------------------------------------------------------ deliberate bugs
CASES = Path(__file__).resolve().parent / "cases"


def test_fault_cell_wider_than_its_row_is_caught(tmp_path):
    copy = copy_project(tmp_path / "p")
    apply_patch(copy, CASES / "feyn_1_one_site_wider.patch")
    p = run_module(copy, "drevslice.build", "feyn_1")
    assert p.returncode == 0, p.stderr
    probs = check_gds(gds_in(copy, "feyn_1"), "feyn_1")
    assert any("the rule table says" in x for x in probs), probs


def test_fault_stale_committed_cdl_is_caught(tmp_path):
    """The rule table changed, the committed CDL not: the regenerated CDL differs."""
    copy = copy_project(tmp_path / "p")
    apply_patch(copy, CASES / "feyn_1_pfet_w_not_regenerated.patch")
    committed = view_path(ROOT, "cdl", "feyn_1")
    f = view_path(copy, "cdl", "feyn_1")
    f.unlink()
    p = run_module(copy, VIEWS["cdl"], "feyn_1")
    assert p.returncode == 0, p.stderr
    assert f.read_text() != committed.read_text()
