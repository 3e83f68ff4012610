"""Gate 5, LEF: `python -m drevslice.signoff.lefcheck [cell ...]`.

For each cell named (all cells of the rule table when none is named):
1. The committed cell LEF and lib LEF equal, character for character, the text
   drevslice.views.lef regenerates from build/gds.
2. The committed cell LEF parses line by line (an unknown line fails) and names one
   macro with the cell's full name, the template's SITE, a SIZE of the row's sites
   times the site width by the row height, and one PIN per port of the rule table.
3. Each pin's LEF rectangles lie on the GDS pin shapes that carry the pin's label
   (li1.pin, met1.pin, nwell.pin, pwell.pin), and cover them: a rectangle moved by
   one grid step off its shape fails.  The GDS is read here with gdstk, not with the
   code that wrote the LEF.
4. Signal pins lie on li1 and on the site tracks, as the rule table's template
   (pins, v_tracks, h_tracks) says: the x centre of every pin rectangle lies on a
   vertical track; a pad (no taller than pins.pad_max_height) also has its y centre
   on a horizontal track; a taller rectangle crosses at least one horizontal track.
The lib LEF is parsed too and its SITE must be the template's.
Report: runs/reports/lef.txt, ending in `RESULT: PASS` or `RESULT: FAIL`; exit 1 on FAIL
and on anything that cannot be checked.
"""
from __future__ import annotations

import datetime as dt
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..cli import gate_args, given_text, run_main
from ..report import finish, report_path
from ..rules import ROOT, T, cell, cell_names, full_name, ports
from ..tools import run_dir, run_python

NM = 1000  # LEF microns to integer nanometres


class LefParseError(RuntimeError):
    pass


def nm(text: str) -> int:
    """A LEF number in microns as integer nanometres (exact for 3 decimals)."""
    if not re.fullmatch(r"-?\d+(\.\d{1,3})?", text):
        raise ValueError(f"not a LEF length with at most 3 decimals: '{text}'")
    neg = text.startswith("-")
    whole, _, frac = text.lstrip("-").partition(".")
    v = int(whole) * NM + int((frac + "000")[:3])
    return -v if neg else v


Rect = tuple[int, int, int, int]


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    ports: dict[str, list[Rect]] = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    klass: str | None = None
    foreign: str | None = None
    origin: tuple[int, int] | None = None
    size: tuple[int, int] | None = None
    symmetry: str | None = None
    site: str | None = None
    pins: dict[str, Pin] = field(default_factory=dict)
    obs: dict[str, list[Rect]] = field(default_factory=dict)


@dataclass
class Site:
    name: str
    klass: str | None = None
    symmetry: str | None = None
    size: tuple[int, int] | None = None


@dataclass
class Lef:
    sites: dict[str, Site] = field(default_factory=dict)
    macros: dict[str, Macro] = field(default_factory=dict)
    ended: bool = False


_ST = re.compile(r"^(\S+)(.*?)\s*;$")


def parse_lef(text: str, src: str = "<lef>") -> Lef:
    """Parse the LEF subset drevslice writes; any other line is an error naming it."""
    lef = Lef()
    state = "top"
    macro: Macro | None = None
    site: Site | None = None
    pin: Pin | None = None
    layer: str | None = None

    def err(n, line, why):
        raise LefParseError(f"{src}:{n}: {why}: '{line}'")

    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if lef.ended:
            err(n, line, "text after END LIBRARY")
        w = line.split()
        try:
            if state == "top":
                if re.fullmatch(r'VERSION 5\.\d+ ;', line) or line in ('BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;'):
                    continue
                if len(w) == 2 and w[0] == "SITE":
                    site = Site(w[1]); state = "site"; continue
                if len(w) == 2 and w[0] == "MACRO":
                    if w[1] in lef.macros:
                        err(n, line, "macro defined twice")
                    macro = Macro(w[1]); state = "macro"; continue
                if line == "END LIBRARY":
                    lef.ended = True; continue
                err(n, line, "unknown statement")
            elif state == "site":
                if w[0] == "CLASS" and w[-1] == ";":
                    site.klass = " ".join(w[1:-1]); continue
                if w[0] == "SYMMETRY" and w[-1] == ";":
                    site.symmetry = " ".join(w[1:-1]); continue
                if len(w) == 5 and w[0] == "SIZE" and w[2] == "BY" and w[4] == ";":
                    site.size = (nm(w[1]), nm(w[3])); continue
                if w == ["END", site.name]:
                    lef.sites[site.name] = site; state = "top"; continue
                err(n, line, "unknown statement in SITE")
            elif state == "macro":
                if w[0] == "CLASS" and w[-1] == ";":
                    macro.klass = " ".join(w[1:-1]); continue
                if len(w) == 3 and w[0] == "FOREIGN" and w[2] == ";":
                    macro.foreign = w[1]; continue
                if len(w) == 4 and w[0] == "ORIGIN" and w[3] == ";":
                    macro.origin = (nm(w[1]), nm(w[2])); continue
                if len(w) == 5 and w[0] == "SIZE" and w[2] == "BY" and w[4] == ";":
                    macro.size = (nm(w[1]), nm(w[3])); continue
                if w[0] == "SYMMETRY" and w[-1] == ";":
                    macro.symmetry = " ".join(w[1:-1]); continue
                if len(w) == 3 and w[0] == "SITE" and w[2] == ";":
                    macro.site = w[1]; continue
                if len(w) == 2 and w[0] == "PIN":
                    if w[1] in macro.pins:
                        err(n, line, "pin defined twice")
                    pin = Pin(w[1]); state = "pin"; continue
                if line == "OBS":
                    state = "obs"; layer = None; continue
                if w == ["END", macro.name]:
                    lef.macros[macro.name] = macro; state = "top"; continue
                err(n, line, "unknown statement in MACRO")
            elif state == "pin":
                if len(w) == 3 and w[0] == "DIRECTION" and w[2] == ";":
                    pin.direction = w[1]; continue
                if len(w) == 3 and w[0] == "USE" and w[2] == ";":
                    pin.use = w[1]; continue
                if len(w) == 3 and w[0] == "SHAPE" and w[2] == ";":
                    pin.shape = w[1]; continue
                if line == "PORT":
                    state = "port"; layer = None; continue
                if w == ["END", pin.name]:
                    macro.pins[pin.name] = pin; state = "macro"; continue
                err(n, line, "unknown statement in PIN")
            elif state in ("port", "obs"):
                target = pin.ports if state == "port" else macro.obs
                if len(w) == 3 and w[0] == "LAYER" and w[2] == ";":
                    layer = w[1]; target.setdefault(layer, []); continue
                if len(w) == 6 and w[0] == "RECT" and w[5] == ";":
                    if layer is None:
                        err(n, line, "RECT before LAYER")
                    r = tuple(nm(v) for v in w[1:5])
                    if not (r[0] < r[2] and r[1] < r[3]):
                        err(n, line, "empty or inverted RECT")
                    target[layer].append(r); continue
                if line == "END":
                    state = "pin" if state == "port" else "macro"; continue
                err(n, line, "unknown statement in PORT/OBS")
        except ValueError as e:
            err(n, line, str(e))
    if state != "top" or not lef.ended:
        raise LefParseError(f"{src}: ends inside a {state} block or without END LIBRARY")
    return lef


# ---------------------------------------------------------------- GDS pin shapes (gdstk)
GDS_PIN = {"li1": ("li1_pin", "li1_label"), "met1": ("met1_pin", "met1_label"),
           "nwell": ("nwell_pin", "nwell_label"), "pwell": ("pwell_pin", "pwell_label")}


def gds_pins(gds: Path, top: str) -> dict[str, dict[str, list]]:
    """pin name -> LEF layer -> gdstk polygons (in nm) of the pin shapes its label lies on."""
    import gdstk

    from ..pdk import layers

    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is missing")
    lib = gdstk.read_gds(str(gds), unit=1e-9)
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise LefParseError(f"{gds}: no cell {top}")
    c = cells[top].copy(top + "_flat").flatten()
    L = layers()
    out: dict[str, dict[str, list]] = {}
    for lay, (pk, lk) in GDS_PIN.items():
        pl, pd = L[pk]
        ll, ld = L[lk]
        polys = [p for p in c.polygons if (p.layer, p.datatype) == (pl, pd)]
        polys = gdstk.boolean(polys, [], "or") if polys else []
        for lab in c.labels:
            if (lab.layer, lab.texttype) != (ll, ld):
                continue
            x, y = lab.origin
            hits = [p for p in polys if p.contain(lab.origin) or _on_edge(p, x, y)]
            if not hits:
                raise LefParseError(f"{gds}: label {lab.text} on {lk} lies on no {pk} shape")
            out.setdefault(lab.text, {}).setdefault(lay, []).extend(hits)
    return out


def _on_edge(p, x, y) -> bool:
    (x0, y0), (x1, y1) = p.bounding_box()
    if not (x0 <= x <= x1 and y0 <= y <= y1):
        return False
    import gdstk
    probe = gdstk.rectangle((x - 0.5, y - 0.5), (x + 0.5, y + 0.5))
    return bool(gdstk.boolean(probe, p, "and"))


def rect_poly(r: Rect):
    import gdstk
    return gdstk.rectangle((r[0], r[1]), (r[2], r[3]))


def area(polys) -> float:
    return sum(p.area() for p in polys)


def shapes_match(lef_rects: list[Rect], gds_polys: list) -> tuple[float, float]:
    """(area of LEF rectangles off the GDS shapes, area of GDS shapes not covered by the
    LEF), both in nm^2; (0, 0) is a match."""
    import gdstk

    lr = [rect_poly(r) for r in lef_rects]
    off = area(gdstk.boolean(lr, gds_polys, "not")) if lr else 0.0
    uncovered = area(gdstk.boolean(gds_polys, lr, "not")) if gds_polys else 0.0
    if not gds_polys and lr:
        off = area(lr)
    return off, uncovered


# ---------------------------------------------------------------- tracks
def tracks() -> tuple[tuple[int, int], tuple[int, int, int]]:
    t = T()
    v = (round(t["v_tracks"]["pitch"] * NM), round(t["v_tracks"]["offset"] * NM))
    h = (round(t["h_tracks"]["pitch"] * NM), round(t["h_tracks"]["offset"] * NM), int(t["h_tracks"]["count"]))
    return v, h


def on_track(c2: int, pitch: int, offset: int) -> bool:
    """c2: twice a centre coordinate (nm), so half-nanometre centres stay exact."""
    return c2 % 2 == 0 and (c2 // 2 - offset) % pitch == 0


def rect_on_tracks(r: Rect, width: int) -> tuple[bool, str]:
    """The rule table's pin rule (template: pins): the x centre lies on a vertical
    track; a pad (no taller than pins.pad_max_height) also has its y centre on a
    horizontal track; a taller shape crosses at least one horizontal track.
    `width`: the cell width (vertical tracks lie inside it)."""
    (vp, vo), (hp, ho, hn) = tracks()
    pad_max = round(T()["pins"]["pad_max_height"] * NM)
    x0, y0, x1, y1 = r
    hy = [ho + k * hp for k in range(hn)]
    why = []
    if not on_track(x0 + x1, vp, vo) or not (0 < (x0 + x1) // 2 < width):
        why.append(f"x centre {(x0 + x1) / 2 / NM:.4f} is off the vertical tracks")
    if y1 - y0 <= pad_max:
        if not on_track(y0 + y1, hp, ho) or not any(y * 2 == y0 + y1 for y in hy):
            why.append(f"pad's y centre {(y0 + y1) / 2 / NM:.4f} is off the horizontal tracks")
    elif not any(y0 <= y <= y1 for y in hy):
        why.append("crosses no horizontal track")
    return (not why), "; ".join(why) or "on tracks"


# ---------------------------------------------------------------- the gate
def check_cell(c: str, lef_text: str, regenerated: str, gds: Path, src: str) -> list[str]:
    """Problems of one cell's LEF (empty: pass).  Raises on unparsable input."""
    probs = []
    if lef_text != regenerated:
        a, b = lef_text.splitlines(), regenerated.splitlines()
        k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        probs.append(f"committed LEF differs from the regenerated one at line {k + 1}")
    lef = parse_lef(lef_text, src)
    name = full_name(c)
    if list(lef.macros) != [name]:
        raise LefParseError(f"{src}: expected exactly one MACRO {name}, found {list(lef.macros)}")
    m = lef.macros[name]
    t = T()
    site_w, site_h = round(t["site"]["width"] * NM), round(t["site"]["height"] * NM)
    want_size = (cell(c)["sites"] * site_w, site_h)
    if m.size != want_size:
        probs.append(f"SIZE {m.size} nm, the rule table gives {want_size}")
    if m.site != t["site"]["name"]:
        probs.append(f"SITE {m.site}, the template's is {t['site']['name']}")
    if m.origin != (0, 0):
        probs.append(f"ORIGIN {m.origin}")
    want = ports(c)
    if sorted(m.pins) != sorted(want):
        probs.append(f"pins {sorted(m.pins)}, the rule table's ports {sorted(want)}")
    gp = gds_pins(gds, name)
    if sorted(gp) != sorted(want):
        probs.append(f"GDS pin labels {sorted(gp)}, the rule table's ports {sorted(want)}")
    row = cell(c)
    signals = set(row["inputs"]) | set(row["outputs"])
    for p in want:
        if p not in m.pins:
            continue
        pin = m.pins[p]
        lays = set(pin.ports) | set(gp.get(p, {}))
        for lay in sorted(lays):
            off, unc = shapes_match(pin.ports.get(lay, []), gp.get(p, {}).get(lay, []))
            if off:
                probs.append(f"pin {p} {lay}: {off / 1e6:.6f} um2 of LEF shape off its GDS pin shape")
            if unc:
                probs.append(f"pin {p} {lay}: {unc / 1e6:.6f} um2 of GDS pin shape missing from the LEF")
        if p in signals:
            pl = t["pins"]["layer"]
            if set(pin.ports) != {pl}:
                probs.append(f"signal pin {p} on {sorted(pin.ports)}, not on {pl} alone")
            for r in pin.ports.get(pl, []):
                ok, why = rect_on_tracks(r, want_size[0])
                if not ok:
                    probs.append(f"signal pin {p} shape {tuple(v / NM for v in r)} not on "
                                 f"the site tracks: {why}")
    return probs


def check_lib(text: str, src: str) -> list[str]:
    lef = parse_lef(text, src)
    t = T()["site"]
    probs = []
    s = lef.sites.get(t["name"])
    if s is None:
        return [f"{src}: no SITE {t['name']}"]
    if s.size != (round(t["width"] * NM), round(t["height"] * NM)):
        probs.append(f"SITE size {s.size} nm, the template's {t['width']} x {t['height']}")
    if s.klass != "CORE" or s.symmetry != "Y":
        probs.append(f"SITE class {s.klass} symmetry {s.symmetry}, wanted CORE and Y")
    missing = [full_name(c) for c in cell_names() if full_name(c) not in lef.macros]
    if missing:
        probs.append(f"macros missing from {src}: {missing}")
    return probs


def regenerate() -> dict[Path, str]:
    """drevslice.views.lef.generate() (every LEF text regenerated from the layouts)
    run in a child process under the hang guard (drevslice.tools.run_python): the
    klayout Python module that reads the GDS can then crash or hang without ending or
    stalling the gate's process; either is a ToolError naming the module.  Errors the
    regeneration raises come back as drevslice.tools.PythonError."""
    res = run_python("drevslice.signoff.lefcheck:_regenerate_in_child", {}, run_dir("lefcheck"),
                     "lef_regenerate.log", "the klayout Python module (LEF regeneration)")
    return {Path(k): v for k, v in res.items()}


def _regenerate_in_child() -> dict[str, str]:
    from ..views import lef as lefview
    return {str(k): v for k, v in lefview.generate().items()}


def main(argv: list[str]) -> int:
    from ..views import lef as lefview

    cells = gate_args(argv, "python -m drevslice.signoff.lefcheck").cells
    lines = ["Gate 5 (LEF): committed LEF against the LEF regenerated from the layout judged",
             "(build/gds, or --gds); pin shapes against the GDS pin shapes; signal pins on li1",
             "and on the site tracks.",
             "Command: python -m drevslice.signoff.lefcheck " + " ".join(cells) + given_text(),
             "Run: " + dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), ""]
    failed = False
    try:
        regen = regenerate()
    except Exception as e:  # noqa: BLE001 - any failure to regenerate is a failed gate
        regen = None
        failed = True
        lines.append(f"ERROR: LEF could not be regenerated: {type(e).__name__}: {e}")
    if regen is not None:
        for c in cells:
            cell(c)
            path = lefview.lef_of(c)
            lines.append(f"[{c}] {path.relative_to(ROOT)}")
            try:
                if not path.is_file():
                    raise FileNotFoundError(f"{path} is missing")
                probs = check_cell(c, path.read_text(), regen[path], lefview.gds_of(c), str(path))
            except Exception as e:  # noqa: BLE001
                probs = [f"ERROR: {type(e).__name__}: {e}"]
            for p in probs:
                lines.append(f"  FAIL {p}")
            if not probs:
                lines.append("  pass: equals the regenerated LEF; pins on their GDS shapes; "
                             "signal pins on li1 and on tracks")
            failed |= bool(probs)
        lib = lefview.site_lef()
        lines.append(f"[lib] {lib.relative_to(ROOT)}")
        try:
            if not lib.is_file():
                raise FileNotFoundError(f"{lib} is missing")
            text = lib.read_text()
            probs = check_lib(text, str(lib))
            if text != regen[lib]:
                probs.append("committed lib LEF differs from the regenerated one")
        except Exception as e:  # noqa: BLE001
            probs = [f"ERROR: {type(e).__name__}: {e}"]
        for p in probs:
            lines.append(f"  FAIL {p}")
        if not probs:
            lines.append("  pass: SITE as the template; equals the regenerated LEF")
        failed |= bool(probs)
    return finish(report_path("lef"), lines, not failed)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.lefcheck"))
