"""Test arrays built from cell layouts by abutment (used by the DRC gate)."""
from __future__ import annotations

from pathlib import Path

import gdstk

from .rules import T, full_name


def _load(cells: dict[str, Path], lib: gdstk.Library) -> dict[str, gdstk.Cell]:
    out = {}
    for short, path in cells.items():
        src = gdstk.read_gds(str(path))
        top = [c for c in src.top_level()]
        if len(top) != 1:
            raise ValueError(f"{path}: expected one top cell, found {len(top)}")
        c = top[0]
        lib.add(c)
        out[short] = c
    return out


def width_of(cell: gdstk.Cell) -> float:
    from .pdk import layers

    b = layers()["boundary"]
    for p in cell.polygons:
        if (p.layer, p.datatype) == b:
            (x0, _), (x1, _) = p.bounding_box()
            return round(x1 - x0, 4)
    raise ValueError(f"{cell.name}: no prBoundary shape")


def build_array(name: str, rows: list[list[str]], cells: dict[str, Path], out: Path) -> Path:
    """rows: bottom row first, each a list of short cell names placed left to right.
    Row k is flipped about x (MX) when k is odd, as placers do."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    masters = _load(cells, lib)
    top = gdstk.Cell(name)
    H = T()["site"]["height"]
    for k, row in enumerate(rows):
        x = 0.0
        for short in row:
            m = masters[short]
            if k % 2 == 0:
                top.add(gdstk.Reference(m, (x, k * H)))
            else:
                top.add(gdstk.Reference(m, (x, (k + 1) * H), x_reflection=True))
            x = round(x + width_of(m), 4)
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def default_arrays(cells: dict[str, Path], outdir: Path) -> dict[str, Path]:
    """The arrays the DRC gate checks: feyn_1 between taps, and a two-row block
    (second row flipped) of several feyn_1 side by side with taps at both ends."""
    f, t = "feyn_1", "tap_1"
    arrays = {
        "tap_feyn_tap": [[t, f, t]],
        "abut_2x4": [[t, f, f, f, f, t], [t, f, f, f, f, t]],
    }
    return {k: build_array(f"drevslice_{k}", v, cells, outdir / f"drevslice_{k}.gds") for k, v in arrays.items()}
