"""LEF views, read from each cell's GDS: `python -m drevslice.views.lef [cell ...]`.

Writes cells/<cell>/drevslice__<cell>.lef (one MACRO) for each cell named (all cells
of the rule table when none is named) and lib/drevslice.lef (the SITE of the
template and the macros of every cell of the rule table).

What goes into a macro:
- SIZE from the prBoundary shape (which must start at the origin), SITE and
  SYMMETRY X Y; CLASS CORE, CORE WELLTAP for a cell with role `tap`, CORE SPACER
  for a cell with role `fill`.
- One PIN per port of the rule table's row (inputs, power pins, outputs): inputs
  DIRECTION INPUT, outputs OUTPUT, power pins INOUT; USE SIGNAL for inputs and
  outputs, POWER for VPWR and VPB, GROUND for VGND and VNB (the kit's names).  The
  PORT shapes are the GDS pin shapes (li1.pin, met1.pin; VPB on nwell.pin, VNB on
  pwell.pin, written on the LEF layers nwell and pwell as the kit's hd LEFs do)
  that carry the pin's label (li1.label, met1.label, nwell.label, pwell.label).
- OBS: li1 and met1 drawing shapes outside every pin shape of the same layer.
Shapes are cut into rectangles (horizontal slabs) and sorted, so that the text
depends on the GDS alone.  No antenna figures are written.

A pin shape without a label, a label on no pin shape, two labels on one shape, a
pin the rule table does not name or a port of the table without a pin shape stops
the run with an error.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..gdsread import klayout_db, read_layout
from ..pdk import layers
from ..rules import ROOT, T, cell, cell_names, full_name, platform, ports, rules

# pin kinds: GDS pin layer, GDS label layer, GDS drawing layer (None: the pin shape
# is the drawing), LEF layer name
PIN_KINDS = {
    "li1": ("li1_pin", "li1_label", "li1"),
    "met1": ("met1_pin", "met1_label", "met1"),
    "nwell": ("nwell_pin", "nwell_label", "nwell"),
    "pwell": ("pwell_pin", "pwell_label", "pwell"),
}
OBS_LAYERS = ["li1", "met1"]          # drawing layers whose non-pin shapes become OBS
POWER_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}
ABUTMENT = {"VPWR", "VGND"}           # the rails (SHAPE ABUTMENT, as the kit writes them)
HEADER = ("VERSION 5.7 ;\n"
          "BUSBITCHARS \"[]\" ;\n"
          "DIVIDERCHAR \"/\" ;\n")


class LefError(RuntimeError):
    pass


Rect = tuple[int, int, int, int]      # database units, x0 y0 x1 y1


@dataclass
class CellShapes:
    """What the LEF is made from: outline, pin shapes per pin and layer, OBS."""

    name: str
    dbu: float
    size: tuple[int, int]
    pins: dict[str, dict[str, list[Rect]]] = field(default_factory=dict)   # pin -> LEF layer -> rects
    obs: dict[str, list[Rect]] = field(default_factory=dict)               # LEF layer -> rects


def gds_of(cellname: str) -> Path:
    """The layout the LEF is written from and checked against: drevslice.build.layout
    (a --gds given layout, else build/gds, refused when older than its sources)."""
    from ..build import layout

    return layout(cellname)


def lef_of(cellname: str) -> Path:
    p = platform()["views"]["lef"].format(cell=cellname, name=full_name(cellname))
    return ROOT / p


def site_lef() -> Path:
    return ROOT / platform()["views"]["site_lef"]


def _db():
    return klayout_db(LefError)


def _rects(region) -> list[Rect]:
    """Cut a merged region into horizontal slabs; every slab must be a rectangle."""
    db = _db()
    out = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = part.bbox()
            if part.area() != b.area():
                raise LefError(f"shape {poly} is not rectilinear; LEF takes rectangles only")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def read_cell(gds: Path, cellname: str) -> CellShapes:
    """Read one cell's GDS (its top cell must be the cell's full name)."""
    db = _db()
    gds = Path(gds)
    ly = read_layout(gds, LefError, f" (run `python -m drevslice.build {cellname}`)")
    name = full_name(cellname)
    top = ly.cell(name)
    if top is None:
        raise LefError(f"{gds}: no cell {name}")
    L = layers()

    def li(key):
        return ly.find_layer(*L[key])

    def region(key):
        idx = li(key)
        if idx is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(idx))

    def texts(key):
        idx = li(key)
        out = []
        if idx is None:
            return out
        it = top.begin_shapes_rec(idx)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y)))
            it.next()
        return out

    bnd = region("boundary").merged()
    if bnd.count() != 1 or not bnd[0].is_box():
        raise LefError(f"{gds}: the prBoundary must be one rectangle, found {bnd.count()} shapes")
    bb = bnd.bbox()
    if bb.left != 0 or bb.bottom != 0:
        raise LefError(f"{gds}: the prBoundary does not start at the origin ({bb.left}, {bb.bottom})")
    cs = CellShapes(name=name, dbu=ly.dbu, size=(bb.width(), bb.height()))

    for lef_layer, (pin_key, label_key, _draw) in PIN_KINDS.items():
        polys = list(region(pin_key).merged().each())
        owner: list[str | None] = [None] * len(polys)
        for text, pt in texts(label_key):
            hits = [k for k, p in enumerate(polys) if p.inside(pt)]
            if not hits:
                raise LefError(f"{gds}: label '{text}' on {L.kit_names[label_key]} lies on no "
                               f"{L.kit_names[pin_key]} shape")
            for k in hits:
                if owner[k] not in (None, text):
                    raise LefError(f"{gds}: one {L.kit_names[pin_key]} shape carries labels "
                                   f"'{owner[k]}' and '{text}'")
                owner[k] = text
        for k, p in enumerate(polys):
            if owner[k] is None:
                raise LefError(f"{gds}: {L.kit_names[pin_key]} shape at {p.bbox()} has no label")
            reg = db.Region(p)
            cs.pins.setdefault(owner[k], {}).setdefault(lef_layer, []).extend(_rects(reg))
    for pin in cs.pins.values():
        for lay in pin:
            pin[lay] = sorted(set(pin[lay]), key=lambda r: (r[1], r[0], r[3], r[2]))

    want = ports(cellname)
    got = set(cs.pins)
    if set(want) != got:
        extra = sorted(got - set(want))
        missing = [p for p in want if p not in got]
        raise LefError(f"{gds}: pins do not match the rule table's ports of {cellname}: "
                       f"missing {missing}, not in the table {extra}")

    for lay in OBS_LAYERS:
        pin_key = PIN_KINDS[lay][0]
        rest = region(lay).merged() - region(pin_key).merged()
        rs = _rects(rest)
        if rs:
            cs.obs[lay] = rs
    return cs


def _um(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _rect_line(r: Rect, dbu: float) -> str:
    return "        RECT " + " ".join(_um(v, dbu) for v in r) + " ;\n"


def macro_text(cellname: str, cs: CellShapes) -> str:
    row = cell(cellname)
    site = T()["site"]["name"]
    klass = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(row["role"], "CORE")
    d = cs.dbu
    s = f"MACRO {cs.name}\n"
    s += f"  CLASS {klass} ;\n"
    s += f"  FOREIGN {cs.name} ;\n"
    s += "  ORIGIN 0.000 0.000 ;\n"
    s += f"  SIZE {_um(cs.size[0], d)} BY {_um(cs.size[1], d)} ;\n"
    s += "  SYMMETRY X Y ;\n"
    s += f"  SITE {site} ;\n"
    inputs, outputs = set(row["inputs"]), set(row["outputs"])
    for p in ports(cellname):
        if p in inputs:
            direction, use = "INPUT", "SIGNAL"
        elif p in outputs:
            direction, use = "OUTPUT", "SIGNAL"
        elif p in POWER_USE:
            direction, use = "INOUT", POWER_USE[p]
        else:
            raise LefError(f"{cellname}: pin {p} is neither input, output nor a kit power pin")
        s += f"  PIN {p}\n    DIRECTION {direction} ;\n    USE {use} ;\n"
        if p in ABUTMENT:
            s += "    SHAPE ABUTMENT ;\n"
        s += "    PORT\n"
        for lay in PIN_KINDS:
            if lay in cs.pins[p]:
                s += f"      LAYER {lay} ;\n"
                s += "".join(_rect_line(r, d) for r in cs.pins[p][lay])
        s += "    END\n"
        s += f"  END {p}\n"
    if cs.obs:
        s += "  OBS\n"
        for lay in OBS_LAYERS:
            if lay in cs.obs:
                s += f"      LAYER {lay} ;\n"
                s += "".join(_rect_line(r, d) for r in cs.obs[lay])
        s += "  END\n"
    s += f"END {cs.name}\n"
    return s


def _banner(what: str) -> str:
    return (f"# {what}\n"
            "# Written by `python -m drevslice.views.lef` from the cells' GDS; do not edit.\n")


def cell_lef_text(cellname: str, macro: str) -> str:
    return _banner(f"{full_name(cellname)}: LEF view") + HEADER + "\n" + macro + "\nEND LIBRARY\n"


def site_text() -> str:
    t = T()["site"]
    return (f"SITE {t['name']}\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY Y ;\n"
            f"  SIZE {t['width']:.3f} BY {t['height']:.3f} ;\n"
            f"END {t['name']}\n")


def lib_lef_text(macros: dict[str, str]) -> str:
    s = _banner(f"{rules()['library']}: site and every cell's macro") + HEADER + "\n" + site_text()
    for c in cell_names():
        s += "\n" + macros[c]
    return s + "\nEND LIBRARY\n"


def generate(gds_dir: Path | None = None) -> dict[Path, str]:
    """Every LEF file's text, regenerated from the GDS (build/gds unless gds_dir)."""
    out: dict[Path, str] = {}
    macros = {}
    for c in cell_names():
        g = (Path(gds_dir) / f"{full_name(c)}.gds") if gds_dir else gds_of(c)
        macros[c] = macro_text(c, read_cell(g, c))
        out[lef_of(c)] = cell_lef_text(c, macros[c])
    out[site_lef()] = lib_lef_text(macros)
    return out


def main(argv: list[str]) -> int:
    wanted = argv or cell_names()
    for c in wanted:
        cell(c)  # unknown cell -> error naming the rule table
    texts = generate()
    for path, text in texts.items():
        if path == site_lef() or any(path == lef_of(c) for c in wanted):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(path)
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.views.lef"))
