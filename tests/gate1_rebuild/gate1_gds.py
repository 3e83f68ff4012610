"""Gate 1 checks on one rebuilt cell GDS (used by test_rebuild.py).

check_gds(path, cell) -> list of problems (empty: the GDS meets the template):
  * the file reads, and holds one top cell named drevslice__<cell> (and no other cell);
  * one prBoundary rectangle at (0, 0): the template's height, a width that is a whole
    number of sites and equal to the rule table's `sites`;
  * areaid.standardc covers the whole outline (one rectangle equal to the boundary);
  * every front-end device shape (diff, tap, poly, licon) lies under areaid.standardc.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from drevslice.pdk import layers
from drevslice.rules import T, cell, full_name

FRONT_END = ("diff", "tap", "poly", "licon")
EPS = 1e-6   # um; the grid is 0.005


def _rect(poly: gdstk.Polygon) -> tuple[float, float, float, float] | None:
    """The box of a polygon if it is an axis-aligned rectangle, else None."""
    pts = [(round(x, 6), round(y, 6)) for x, y in poly.points]
    if len(pts) != 4:
        return None
    xs, ys = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
    if len(xs) != 2 or len(ys) != 2:
        return None
    return (xs[0], ys[0], xs[1], ys[1])


def _on(cellobj: gdstk.Cell, key: str) -> list[gdstk.Polygon]:
    num = layers()[key]
    return [p for p in cellobj.polygons if (p.layer, p.datatype) == num]


def check_gds(path: Path | str, cellname: str) -> list[str]:
    path = Path(path)
    if not path.is_file():
        return [f"{path}: GDS missing"]
    try:
        lib = gdstk.read_gds(str(path))
    except Exception as e:  # gdstk raises several types on a damaged file
        return [f"{path}: unreadable GDS ({type(e).__name__}: {e})"]
    want = full_name(cellname)
    tops = lib.top_level()
    if len(tops) != 1:
        return [f"{path}: {len(tops)} top cells {[c.name for c in tops]}, expected one ({want})"]
    top = tops[0]
    out = []
    if top.name != want:
        out.append(f"{path}: top cell is '{top.name}', expected '{want}'")
    if len(lib.cells) != 1:
        out.append(f"{path}: {len(lib.cells)} cells; the cell GDS must be one flat cell")
    if top.references:
        out.append(f"{path}: top cell holds {len(top.references)} references; expected a flat cell")

    t = T()
    site_w, H = t["site"]["width"], t["site"]["height"]
    sites = cell(cellname)["sites"]

    bnd = _on(top, "boundary")
    if len(bnd) != 1 or _rect(bnd[0]) is None:
        out.append(f"{path}: expected one prBoundary rectangle, found {len(bnd)} shape(s)")
        return out
    x0, y0, x1, y1 = _rect(bnd[0])
    w, h = x1 - x0, y1 - y0
    if abs(x0) > EPS or abs(y0) > EPS:
        out.append(f"{path}: outline starts at ({x0}, {y0}), expected (0, 0)")
    if abs(h - H) > EPS:
        out.append(f"{path}: height {h:.4f} um, the template's is {H}")
    n = w / site_w
    if abs(n - round(n)) > EPS / site_w:
        out.append(f"{path}: width {w:.4f} um is not a whole number of {site_w} um sites ({n:.4f})")
    elif round(n) != sites:
        out.append(f"{path}: width {w:.4f} um is {round(n)} sites; the rule table says {sites}")

    aid = _on(top, "areaid_sc")
    if not aid:
        out.append(f"{path}: no areaid.standardc shape")
        return out
    rects = [_rect(p) for p in aid]
    if len(aid) != 1 or rects[0] is None or any(abs(a - b) > EPS for a, b in zip(rects[0], (x0, y0, x1, y1))):
        out.append(f"{path}: areaid.standardc {rects} does not equal the outline {(x0, y0, x1, y1)}")
        return out
    ax0, ay0, ax1, ay1 = rects[0]
    for key in FRONT_END:
        for p in _on(top, key):
            (px0, py0), (px1, py1) = p.bounding_box()
            if px0 < ax0 - EPS or py0 < ay0 - EPS or px1 > ax1 + EPS or py1 > ay1 + EPS:
                out.append(f"{path}: {key} shape {(round(px0, 4), round(py0, 4), round(px1, 4), round(py1, 4))} "
                           "is not under areaid.standardc")
    return out


def geometry(path: Path | str) -> dict:
    """All shapes and labels of a GDS, per cell and layer, as sorted point lists."""
    lib = gdstk.read_gds(str(path))
    out = {}
    for c in lib.cells:
        shapes = sorted((p.layer, p.datatype, tuple((round(x, 6), round(y, 6)) for x, y in p.points))
                        for p in c.polygons)
        labels = sorted((lb.layer, lb.texttype, lb.text, round(lb.origin[0], 6), round(lb.origin[1], 6))
                        for lb in c.labels)
        refs = sorted((r.cell.name if hasattr(r.cell, "name") else str(r.cell),
                       round(r.origin[0], 6), round(r.origin[1], 6), r.rotation, r.x_reflection)
                      for r in c.references)
        out[c.name] = (shapes, labels, refs)
    return out

