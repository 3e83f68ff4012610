"""Gate 5 (LEF): python -m drevslice.signoff.lefcheck passes on the project (every cell
of the rule table), and fails on a LEF pin moved off its shape (a fault patch per
logic cell), a pin moved by one grid step, a pin off the tracks by one grid step, a
missing or garbled LEF, a missing GDS and an absent klayout module.  Each limit is
tested on both sides."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from harness import FAULTS, apply_patch, copy_project, env_for, run_module

from drevslice.rules import cell, cell_names, full_name
from drevslice.signoff import lefcheck as lc

from pin_patches import PATCHES, pin_off_shape_patch

CELLS = cell_names()
LOGIC = [c for c in CELLS if cell(c)["role"] == "logic"]


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    """A copy of the project with its GDS rebuilt (build/gds)."""
    c = copy_project(tmp_path_factory.mktemp("lef") / "proj")
    p = run_module(c, "drevslice.build", *CELLS)
    assert p.returncode == 0, p.stderr
    return c


def fresh(built: Path, tmp_path: Path) -> Path:
    d = tmp_path / "proj"
    shutil.copytree(built, d)
    return d


def lefcheck(copy: Path, env: dict | None = None) -> tuple[int, str]:
    e = env or env_for(copy)
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.lefcheck", *CELLS], cwd=copy,
                       env=e, capture_output=True, text=True)
    rep = copy / "runs" / "reports" / "lef.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


def lef_path(copy: Path, cell: str) -> Path:
    return copy / "cells" / cell / f"{full_name(cell)}.lef"


# ------------------------------------------------------------------ whole gate
def test_project_passes(built, tmp_path):
    rc, rep = lefcheck(fresh(built, tmp_path))
    assert rc == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")


def test_lef_regeneration_is_deterministic(built, tmp_path):
    c = fresh(built, tmp_path)
    texts = []
    for _ in range(2):
        p = run_module(c, "drevslice.views.lef", *CELLS)
        assert p.returncode == 0, p.stderr
        texts.append([lef_path(c, x).read_text() for x in CELLS] + [(c / "lib" / "drevslice.lef").read_text()])
    assert texts[0] == texts[1]
    # and equal to what is committed
    for k, x in enumerate(CELLS):
        assert texts[0][k] == lef_path(built, x).read_text(), x
    assert texts[0][-1] == (built / "lib" / "drevslice.lef").read_text()


@pytest.mark.parametrize("x", LOGIC)
def test_fault_pin_off_shape(built, tmp_path, x):
    """The planted case of each logic cell: its first input pin's LEF shape moved one
    site to the left (tests/cases/faults/, PATCHES)."""
    patch, pin, _ = PATCHES[x]
    c = fresh(built, tmp_path)
    apply_patch(c, FAULTS / patch)
    rc, rep = lefcheck(c)
    assert rc == 1
    block = rep.split(f"[{x}]")[1].split("\n[")[0]
    assert f"pin {pin} li1" in block and "off its GDS pin shape" in block, rep
    assert "RESULT: FAIL" in rep
    # the other cells still pass
    for y in CELLS:
        if y != x:
            assert "FAIL" not in rep.split(f"[{y}]")[1].split("\n[")[0], rep


@pytest.mark.parametrize("x", [c for c in LOGIC if PATCHES[c][2]])
def test_written_pin_patch_is_current(x):
    """A patch written by tests/gate5_lef/pin_patches.py equals what the script writes
    from the committed LEF now (a stale patch would no longer apply)."""
    patch, pin, _ = PATCHES[x]
    assert (FAULTS / patch).read_text() == pin_off_shape_patch(x, pin)


def test_missing_cell_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    lef_path(c, "tap_1").unlink()
    rc, rep = lefcheck(c)
    assert rc == 1 and "is missing" in rep and "RESULT: FAIL" in rep


def test_missing_lib_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "lib" / "drevslice.lef").unlink()
    rc, rep = lefcheck(c)
    assert rc == 1 and "RESULT: FAIL" in rep


def test_missing_gds_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "build" / "gds" / f"{full_name('feyn_1')}.gds").unlink()
    rc, rep = lefcheck(c)
    assert rc == 1 and "could not be regenerated" in rep


def test_garbled_lef_line_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    p = lef_path(c, "feyn_1")
    p.write_text(p.read_text().replace("    USE SIGNAL ;\n", "    USE SIGNAL ;\n    FOO BAR ;\n", 1))
    rc, rep = lefcheck(c)
    assert rc == 1 and "unknown statement in PIN" in rep


def test_klayout_absent_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    fake = tmp_path / "fake"
    (fake / "klayout").mkdir(parents=True)
    (fake / "klayout" / "__init__.py").write_text("raise ImportError('klayout removed for this test')\n")
    e = env_for(c)
    e["PYTHONPATH"] = f"{fake}:{c}"
    rc, rep = lefcheck(c, e)
    assert rc == 1 and "klayout" in rep and "RESULT: FAIL" in rep


# ------------------------------------------------------------------ limits, in process
def _move_rect(text: str, pin: str, dx: float, dy: float) -> str:
    """Move every RECT of one pin of a LEF by (dx, dy) um."""
    out, inside = [], False
    for line in text.splitlines(keepends=True):
        if line.strip() == f"PIN {pin}":
            inside = True
        elif line.strip() == f"END {pin}":
            inside = False
        m = re.match(r"^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;\s*)$", line)
        if inside and m:
            x0, y0, x1, y1 = (float(v) for v in m.group(2, 3, 4, 5))
            line = (f"{m.group(1)}{x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f}{m.group(6)}")
        out.append(line)
    return "".join(out)


def _check(built, text, cell="feyn_1"):
    gds = built / "build" / "gds" / f"{full_name(cell)}.gds"
    return lc.check_cell(cell, text, text, gds, "test.lef")


def moved_pins(x: str) -> list[str]:
    """Pins of a logic cell moved by the limit tests: the first and last input and
    output, a rail and a body pin (feyn_1: also B, as before)."""
    r = cell(x)
    ps = [r["inputs"][0], r["inputs"][-1], r["outputs"][0], r["outputs"][-1], "VGND", "VPB"]
    if x == "feyn_1":
        ps.append("B")
    return list(dict.fromkeys(ps))


PIN_CASES = [(x, p) for x in LOGIC for p in moved_pins(x)]


@pytest.mark.parametrize("x,pin", PIN_CASES)
def test_pin_exactly_on_its_shape_passes(built, x, pin):
    text = lef_path(built, x).read_text()
    assert _check(built, _move_rect(text, pin, 0, 0), x) == []


@pytest.mark.parametrize("x,pin", PIN_CASES)
@pytest.mark.parametrize("dx,dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_one_grid_step_off_fails(built, x, pin, dx, dy):
    text = _move_rect(lef_path(built, x).read_text(), pin, dx, dy)
    probs = _check(built, text, x)
    assert any(f"pin {pin} " in p and "off its GDS pin shape" in p for p in probs), probs
    # the other pins still pass: only the moved one is named
    assert not any("off its GDS pin shape" in p and f"pin {pin} " not in p for p in probs)


def test_pin_shape_shrunk_by_one_grid_step_fails(built):
    text = lef_path(built, "feyn_1").read_text()
    text = text.replace("RECT 2.445 0.340 2.615 0.680 ;", "RECT 2.445 0.340 2.610 0.680 ;")
    probs = _check(built, text)
    assert any("pin A li1" in p and "missing from the LEF" in p for p in probs), probs


def test_tap_pins_pass_and_fail(built):
    text = lef_path(built, "tap_1").read_text()
    assert _check(built, text, "tap_1") == []
    probs = _check(built, _move_rect(text, "VPWR", 0, 0.005), "tap_1")
    assert any("pin VPWR met1" in p for p in probs)


def test_committed_differs_from_regenerated_fails(built):
    text = lef_path(built, "feyn_1").read_text()
    gds = built / "build" / "gds" / f"{full_name('feyn_1')}.gds"
    probs = lc.check_cell("feyn_1", text + "\n# x\n", text, gds, "t.lef")
    assert any("differs from the regenerated" in p for p in probs)


# tracks: v tracks at 0.23 + k 0.46, h tracks at 0.17 + k 0.34, pads up to 0.5 um tall
def um(*v):
    return tuple(round(x * 1000) for x in v)


W = 3220


def test_track_pad_on_tracks_passes():
    assert lc.rect_on_tracks(um(0.605, 0.34, 0.775, 0.68), W)[0]


@pytest.mark.parametrize("d", [0.005, -0.005])
def test_track_pad_x_off_by_one_step_fails(d):
    ok, why = lc.rect_on_tracks(um(0.605 + d, 0.34, 0.775 + d, 0.68), W)
    assert not ok and "vertical tracks" in why


@pytest.mark.parametrize("d", [0.005, -0.005])
def test_track_pad_y_off_by_one_step_fails(d):
    ok, why = lc.rect_on_tracks(um(0.605, 0.34 + d, 0.775, 0.68 + d), W)
    assert not ok and "horizontal tracks" in why


def test_track_strap_crossing_tracks_passes_when_shifted_in_y():
    # a strap taller than pins.pad_max_height is reached on any horizontal track it crosses
    assert lc.rect_on_tracks(um(0.605, 1.055, 0.775, 3.395), W)[0]


def test_track_pad_height_limit_both_sides():
    # 0.500 tall: a pad, its y centre (0.42) must be on a track -> fails;
    # 0.505 tall: a strap, crosses the track at 0.51 -> passes
    assert not lc.rect_on_tracks(um(0.605, 0.17, 0.775, 0.67), W)[0]
    assert lc.rect_on_tracks(um(0.605, 0.17, 0.775, 0.675), W)[0]


def test_track_x_outside_the_cell_fails():
    assert not lc.rect_on_tracks(um(3.365, 0.34, 3.535, 0.68), W)[0]


# ------------------------------------------------------------------ parser
def test_parser_reads_committed_lef(built):
    lef = lc.parse_lef(lef_path(built, "feyn_1").read_text())
    m = lef.macros[full_name("feyn_1")]
    assert m.size == (3220, 4080) and set(m.pins) == {"A", "A_N", "B", "B_N", "Q", "Q_N",
                                                       "VGND", "VNB", "VPB", "VPWR"}


@pytest.mark.parametrize("bad", [
    ("        RECT 2.445 0.340 2.615 0.680 ;", "        RECT 2.445 0.340 2.615 ;"),
    ("        RECT 2.445 0.340 2.615 0.680 ;", "        RECT 2.4455 0.340 2.615 0.680 ;"),
    ("        RECT 2.445 0.340 2.615 0.680 ;", "        RECT 2.615 0.340 2.445 0.680 ;"),
    ("END LIBRARY", ""),
    ("  END A\n", ""),
])
def test_parser_refuses_garbled_lines(built, bad):
    text = lef_path(built, "feyn_1").read_text()
    assert bad[0] in text
    with pytest.raises(lc.LefParseError):
        lc.parse_lef(text.replace(bad[0], bad[1], 1))


def test_nm_exact():
    assert lc.nm("2.445") == 2445 and lc.nm("-0.085") == -85 and lc.nm("4") == 4000
    with pytest.raises(ValueError):
        lc.nm("1.2345")


# ------------------------------------------------------------------ the LEF writer's input checks
def _gds_variant(built, tmp_path, edit) -> Path:
    src = built / "build" / "gds" / f"{full_name('feyn_1')}.gds"
    lib = gdstk.read_gds(str(src))
    edit(lib.cells[0])
    out = tmp_path / src.name
    lib.write_gds(str(out))
    return out


def test_writer_refuses_label_without_pin_shape(built, tmp_path):
    from drevslice.pdk import layers
    from drevslice.views import lef as lv

    L = layers()

    def edit(c):
        lab = next(x for x in c.labels if x.text == "A")
        lab.origin = (lab.origin[0], lab.origin[1] + 1.0)     # off A's pad, onto nothing
    g = _gds_variant(built, tmp_path, edit)
    with pytest.raises(lv.LefError, match="lies on no"):
        lv.read_cell(g, "feyn_1")
    assert L["li1_label"]


def test_writer_refuses_pin_shape_without_label(built, tmp_path):
    from drevslice.views import lef as lv

    def edit(c):
        for x in [x for x in c.labels if x.text == "Q"]:
            c.remove(x)
    g = _gds_variant(built, tmp_path, edit)
    with pytest.raises(lv.LefError, match="has no label"):
        lv.read_cell(g, "feyn_1")
