"""gdsfactory set-up and the small pieces every cell is drawn from.

The layer map, cross-sections (li1, met1, met2) and device components
(nfet_01v8, pfet_01v8, pfet_01v8_hvt) are all built from the rule table and the
kit's layer file; nothing here names a layer number.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache

import gdsfactory as gf
from gdsfactory.technology import LayerMap

from .pdk import layers
from .rules import R, T, rules, snap


@lru_cache(maxsize=None)
def activate() -> gf.Pdk:
    """Build and activate the drevslice PDK object (this stops gdsfactory from
    trying to import a package named after $PDK)."""
    L = layers()
    # A LayerMap class whose attributes are our layer keys with the kit's numbers.
    lm = type("DrevsliceLayers", (LayerMap,), {"__annotations__": {k: tuple for k in L.numbers}, **L.numbers})
    xs = {
        "li1": gf.cross_section.cross_section(width=R("li_width"), layer=L["li1"]),
        "met1": gf.cross_section.cross_section(width=R("m1_width"), layer=L["met1"]),
        "met2": gf.cross_section.cross_section(width=R("m2_width"), layer=L["met2"]),
    }
    pdk = gf.Pdk(name="drevslice", layers=lm, cross_sections=xs, cells={})
    pdk.activate()
    return pdk


def component(name: str) -> gf.Component:
    """A new cell of this name; a cell of the same name left by an earlier build in
    this process (gdsfactory keeps every cell in one layout) is deleted first, so that a
    cell can be rebuilt in the same process."""
    activate()
    old = gf.kcl.layout_cell(name)
    if old is not None:
        gf.kcl.delete_cell(old.cell_index())
    return gf.Component(name)


def box(c: gf.Component, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A rectangle on one of our layers, snapped to the kit's grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise ValueError(f"empty {layer} box {x0},{y0},{x1},{y1}")
    c.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layers()[layer])


def label(c: gf.Component, layer: str, text: str, x: float, y: float) -> None:
    c.add_label(text, position=(snap(x), snap(y)), layer=layers()[layer])


def pin(c: gf.Component, net: str, kind: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """A pin: drawing shape, pin shape and label (kind: li1, met1, nwell, pwell)."""
    if kind in ("li1", "met1"):
        box(c, kind, x0, y0, x1, y1)
    box(c, f"{kind}_pin", x0, y0, x1, y1)
    label(c, f"{kind}_label", net, (x0 + x1) / 2, (y0 + y1) / 2)


def licon(c: gf.Component, x: float, y: float) -> None:
    h = R("licon_size") / 2
    box(c, "licon", x - h, y - h, x + h, y + h)


def mcon(c: gf.Component, x: float, y: float) -> None:
    h = R("mcon_size") / 2
    box(c, "mcon", x - h, y - h, x + h, y + h)


def poly_contact(c: gf.Component, x: float, y: float) -> tuple[float, float, float, float]:
    """licon on poly with its poly pad (0.05 sideways, 0.08 up and down), npc and an
    li1 pad (0.08 up and down).  Returns the li1 pad."""
    h = R("licon_size") / 2
    licon(c, x, y)
    pe, pe2 = R("poly_encl_licon"), R("poly_encl_licon_end")
    box(c, "poly", x - h - pe, y - h - pe2, x + h + pe, y + h + pe2)
    n = R("npc_encl_licon")
    box(c, "npc", x - h - n, y - h - n, x + h + n, y + h + n)
    le = R("li_encl_licon_end")
    # li1 pad tall enough for li.6 (area) with margin
    hh = max(h + le, R("li_area") / R("li_width") / 2 + 0.005)
    pad = (x - h, snap(y - hh), x + h, snap(y + hh))
    box(c, "li1", *pad)
    return pad


def licon_stack(n_max: int, y0: float, y1: float) -> list[float]:
    """Centres of as many contacts as fit (up to n_max) in [y0, y1] with the end
    enclosure licon.5c, centred in the span."""
    s, sp, e = R("licon_size"), R("licon_space"), R("diff_encl_licon_end")
    avail = (y1 - y0) - 2 * e
    n = max(1, min(n_max, int((avail + sp + 1e-9) // (s + sp))))
    span = n * s + (n - 1) * sp
    first = (y0 + y1) / 2 - span / 2 + s / 2
    return [snap(first + k * (s + sp)) for k in range(n)]


@dataclass
class Fet:
    """A row of transistors sharing one diffusion strip.

    cols: x of the source/drain contact columns (left to right);
    gates: x of the gate centres, one between each pair of columns;
    y0: bottom of the diffusion, w: width (diffusion height), l: gate length;
    end_encl: how far the diffusion reaches past the end columns' contacts in x
    (None: licon.5c; licon.5a's smaller value is enough where the strip reaches
    licon.5c past the contacts in y).
    """

    model: str
    w: float
    l: float
    cols: list[float]
    gates: list[float]
    y0: float
    end_encl: float | None = None

    @property
    def y1(self) -> float:
        return snap(self.y0 + self.w)

    @property
    def _end(self) -> float:
        return R("diff_encl_licon_end") if self.end_encl is None else self.end_encl

    @property
    def x0(self) -> float:
        return snap(self.cols[0] - R("licon_size") / 2 - self._end)

    @property
    def x1(self) -> float:
        return snap(self.cols[-1] + R("licon_size") / 2 + self._end)


_IMPLANT = {"nfet_01v8": "nsdm", "pfet_01v8": "psdm", "pfet_01v8_hvt": "psdm"}


def _device(model: str, w: float, l: float, cols: tuple[float, ...], gates: tuple[float, ...],
            y0: float, max_contacts: int, end_encl: float | None = None) -> gf.Component:
    """One row of `model` transistors sharing a diffusion strip, as its own component:
    diffusion, gates (poly over the strip plus the endcaps), contacts with li1, the
    implant (and hvtp for pfet_01v8_hvt).  info['li1_spans'] holds, for each contact
    column, the y span of the li1 over its contacts."""
    f = Fet(model, w, l, list(cols), list(gates), y0, end_encl)
    if f.end_encl is not None and f.end_encl < R("diff_encl_licon"):
        raise ValueError(f"end enclosure {f.end_encl} below licon.5a")
    if f.model not in _IMPLANT:
        raise ValueError(f"unknown device {f.model}")
    if f.model == "nfet_01v8" and f.w < R("min_nfet_w"):
        raise ValueError(f"nfet W {f.w} below the template's {R('min_nfet_w')}")
    if len(f.gates) != len(f.cols) - 1:
        raise ValueError("one gate between each pair of contact columns")
    c = gf.Component()
    box(c, "diff", f.x0, f.y0, f.x1, f.y1)
    e = R("implant_encl_diff")
    box(c, _IMPLANT[f.model], f.x0 - e, f.y0 - e, f.x1 + e, f.y1 + e)
    if f.model.endswith("_hvt"):
        box(c, "hvtp", f.x0 - e, f.y0 - e, f.x1 + e, f.y1 + e)
    ec = R("poly_endcap")
    for g in f.gates:
        box(c, "poly", g - f.l / 2, f.y0 - ec, g + f.l / 2, f.y1 + ec)
    spans = {}
    ys = licon_stack(max_contacts, f.y0, f.y1)
    h, le = R("licon_size") / 2, R("li_encl_licon_end")
    for x in f.cols:
        for y in ys:
            licon(c, x, y)
        spans[x] = (snap(ys[0] - h - le), snap(ys[-1] + h + le))
        box(c, "li1", x - h, spans[x][0], x + h, spans[x][1])
    c.info["model"] = model
    c.info["w"] = w
    c.info["l"] = l
    c.info["li1_spans"] = [[x, a, b] for x, (a, b) in spans.items()]
    return c


@gf.cell
def nfet_01v8(w: float, l: float, cols: tuple[float, ...], gates: tuple[float, ...], y0: float,
              max_contacts: int = 3, end_encl: float | None = None) -> gf.Component:
    return _device("nfet_01v8", w, l, cols, gates, y0, max_contacts, end_encl)


@gf.cell
def pfet_01v8(w: float, l: float, cols: tuple[float, ...], gates: tuple[float, ...], y0: float,
              max_contacts: int = 3, end_encl: float | None = None) -> gf.Component:
    return _device("pfet_01v8", w, l, cols, gates, y0, max_contacts, end_encl)


@gf.cell
def pfet_01v8_hvt(w: float, l: float, cols: tuple[float, ...], gates: tuple[float, ...], y0: float,
                  max_contacts: int = 3, end_encl: float | None = None) -> gf.Component:
    return _device("pfet_01v8_hvt", w, l, cols, gates, y0, max_contacts, end_encl)


DEVICES = {"nfet_01v8": nfet_01v8, "pfet_01v8": pfet_01v8, "pfet_01v8_hvt": pfet_01v8_hvt}


def fet(c: gf.Component, f: Fet, max_contacts: int = 3) -> dict[float, tuple[float, float]]:
    """Place the device component for `f` in c (at the origin: its coordinates are the
    cell's).  Returns, for each contact column, the y span of its li1."""
    if f.model not in DEVICES:
        raise ValueError(f"unknown device {f.model}")
    kw = {} if f.end_encl is None else {"end_encl": f.end_encl}
    d = DEVICES[f.model](w=f.w, l=f.l, cols=tuple(f.cols), gates=tuple(f.gates), y0=f.y0,
                         max_contacts=max_contacts, **kw)
    c.add_ref(d)
    return {x: (a, b) for x, a, b in d.info["li1_spans"]}


def template(c: gf.Component, sites: int, implants: bool = True) -> float:
    """Outline, rails, n-well, implant bands and areaid of a logic cell.  Returns the width."""
    t = T()
    W = snap(sites * t["site"]["width"])
    H = t["site"]["height"]
    ov = t["overhang"]
    rw = t["rail"]["width"] / 2
    box(c, "met1", 0, -rw, W, rw)
    box(c, "met1", 0, H - rw, W, H + rw)
    box(c, "nwell", -ov, t["nwell_edge_y"], W + ov, H + ov)
    if implants:
        box(c, "nsdm", 0, -ov, W, t["implant_edge_y"])
        box(c, "psdm", 0, t["implant_edge_y"], W, H + ov)
    box(c, "areaid_sc", 0, 0, W, H)
    box(c, "boundary", 0, 0, W, H)
    return W


def rail_pins(c: gf.Component, W: float) -> None:
    t = T()
    H = t["site"]["height"]
    rw = t["rail"]["width"] / 2
    pin(c, "VGND", "met1", 0, -rw, W, rw)
    pin(c, "VPWR", "met1", 0, H - rw, W, H + rw)


def body_pins(c: gf.Component, x: float) -> None:
    """VPB on the n-well and VNB on the substrate, as small pin shapes with labels."""
    t = T()
    H = t["site"]["height"]
    h = 0.085
    pin(c, "VPB", "nwell", x - h, H - h, x + h, H + h)
    pin(c, "VNB", "pwell", x - h, -h, x + h, h)


def xtrack(k: int) -> float:
    v = T()["v_tracks"]
    return snap(v["offset"] + k * v["pitch"])


def ytrack(k: int) -> float:
    h = T()["h_tracks"]
    return snap(h["offset"] + k * h["pitch"])


def write(c: gf.Component, path) -> None:
    c.flatten()
    c.write_gds(str(path), with_metadata=False)
