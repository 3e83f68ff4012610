"""Gate 8, no drevslice cell equals a kit cell: `python -m drevslice.signoff.xor [cell ...]`.

A KLayout (klayout Python module) XOR of the layers the rule table names in
`xor_layers` (diff, poly, li1, met1; numbers from the kit's layer file) between each
drevslice cell (build/gds) and every cell of the kit's sky130_fd_sc_hd GDS, read
where it lies under $PDK_ROOT.  Each cell is flattened and each layer merged.

The drevslice cell is compared in these placements:
  origin   as drawn, both cells' origins on top of each other;
  bbox/R0, bbox/MX, bbox/MY, bbox/R180
           the cell as drawn, mirrored about the x axis, about the y axis, and
           turned by 180 degrees, then moved so that the lower-left corner of the
           bounding box of its compared layers lies on that of the kit cell's.
A drevslice cell is "equal to a kit cell" when, in one placement, the XOR is empty
on every compared layer.  The gate fails if any cell is equal to any kit cell, and
on any input it cannot read (missing GDS, a kit GDS without cells, a missing cell).
The comparisons run in a child Python process under the hang guard of
drevslice.tools (DREVSLICE_HANG_GUARD): a klayout module that is missing, crashes or
does not finish fails the gate with the module's name.

Report: runs/reports/xor.txt, with each cell's closest kit cell (most layers with an
empty XOR, then the least XOR area), ending in `RESULT: PASS` or `RESULT: FAIL`.
"""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..build import layout
from ..cli import gate_args, given_text, run_main
from ..gdsread import read_layout as _read_layout
from ..report import finish, report_path
from ..pdk import kit_file, layers
from ..rules import ROOT, cell, cell_names, full_name, platform, rules
from ..tools import PythonError, run_dir, run_python

KIT_LIB = "sky130_fd_sc_hd"
VARIANTS = ["origin", "bbox/R0", "bbox/MX", "bbox/MY", "bbox/R180"]


class XorError(RuntimeError):
    pass


def _db():
    try:
        import klayout.db as db
    except ImportError as e:
        raise XorError("the klayout Python module is not installed") from e
    return db


def kit_gds() -> Path:
    return kit_file("libs.ref", KIT_LIB, "gds", f"{KIT_LIB}.gds")


def xor_layers() -> list[tuple[str, tuple[int, int]]]:
    L = layers()
    names = rules()["xor_layers"]
    if not names:
        raise XorError("tech/rules.yaml xor_layers is empty")
    return [(n, L[n]) for n in names]


def read_layout(gds: Path):
    gds = Path(gds)
    ly = _read_layout(gds, XorError)
    if ly.dbu != 0.001:
        raise XorError(f"{gds}: database unit {ly.dbu}, expected 0.001 um")
    return ly


def cell_regions(ly, name: str) -> list:
    """One merged region per compared layer (empty where the cell has no shape)."""
    db = _db()
    c = ly.cell(name)
    if c is None:
        raise XorError(f"no cell {name} in the layout")
    out = []
    for _, (l, d) in xor_layers():
        idx = ly.find_layer(l, d)
        r = db.Region() if idx is None else db.Region(c.begin_shapes_rec(idx))
        out.append(r.merged())
    return out


def _bbox(regions):
    db = _db()
    b = db.Box()
    for r in regions:
        b += r.bbox()
    return b


def placements(regions, kit_regions) -> dict[str, list]:
    """The drevslice cell's regions in each placement against one kit cell."""
    db = _db()
    out = {"origin": regions}
    kb = _bbox(kit_regions)
    for name, t in (("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180)):
        tr = [r.transformed(db.Trans(t, 0, 0)) for r in regions]
        b = _bbox(tr)
        if b.empty() or kb.empty():
            shift = db.Trans(0, 0)
        else:
            shift = db.Trans(kb.left - b.left, kb.bottom - b.bottom)
        out[f"bbox/{name}"] = [r.transformed(shift) for r in tr]
    return out


@dataclass
class Pair:
    kit_cell: str
    variant: str
    xor_area: list[int]           # per layer, database units squared

    @property
    def empty_layers(self) -> int:
        return sum(1 for a in self.xor_area if a == 0)

    @property
    def equal(self) -> bool:
        return all(a == 0 for a in self.xor_area)


def xor_areas(a: list, b: list) -> list[int]:
    """Area of A xor B on each layer (0: the layer is the same)."""
    return [(ra ^ rb).area() for ra, rb in zip(a, b)]


def closest(pairs: list[Pair]) -> Pair:
    """The pair with the most layers equal, then the least total XOR area."""
    if not pairs:
        raise XorError("no comparisons")
    return min(pairs, key=lambda p: (-p.empty_layers, sum(p.xor_area), p.kit_cell, p.variant))


def compare(regions: list, kit) -> list[Pair]:
    """Every placement of one drevslice cell against every kit cell."""
    ly, names, kregs = kit
    pairs = []
    for kn in names:
        kr = kregs[kn]
        for var, reg in placements(regions, kr).items():
            pairs.append(Pair(kn, var, xor_areas(reg, kr)))
    return pairs


def load_kit(gds: Path | None = None):
    ly = read_layout(gds or kit_gds())
    names = sorted(c.name for c in ly.each_cell())
    if not names:
        raise XorError(f"{gds or kit_gds()}: no cells")
    kregs = {n: cell_regions(ly, n) for n in names}
    return ly, names, kregs


def check(cells: dict[str, tuple[Path, str]], kit_path: Path | None = None) -> tuple[list[str], list[str]]:
    """cells: label -> (gds, top cell).  Returns (report lines, problems).

    The klayout Python module does the work in a child process under the hang guard
    (drevslice.tools.run_python), so that a crash or a hang of the module fails the
    gate with the module's name instead of ending or stalling the gate's process."""
    try:
        lines, probs = run_python(
            "drevslice.signoff.xor:_check_in_child",
            {"cells": {k: [str(g), t] for k, (g, t) in cells.items()},
             "kit_path": None if kit_path is None else str(kit_path)},
            run_dir("xor"), "klayout_xor.log", "the klayout Python module (XOR)")
    except PythonError as e:
        raise XorError(e.message if e.kind == "XorError" else str(e)) from None
    return list(lines), list(probs)


def _check_in_child(cells: dict, kit_path: str | None) -> tuple[list[str], list[str]]:
    return _check({k: (Path(g), t) for k, (g, t) in cells.items()},
                  None if kit_path is None else Path(kit_path))


def _check(cells: dict[str, tuple[Path, str]], kit_path: Path | None = None) -> tuple[list[str], list[str]]:
    """check() in this process."""
    t0 = time.monotonic()
    kit = load_kit(kit_path)
    lines = [f"Kit: {kit_path or kit_gds()} ({len(kit[1])} cells)",
             f"Layers: " + ", ".join(f"{n} {l}/{d}" for n, (l, d) in xor_layers()),
             f"Placements: {', '.join(VARIANTS)}", ""]
    probs = []
    names = [n for n, _ in xor_layers()]
    for label, (gds, top) in cells.items():
        ly = read_layout(gds)
        regs = cell_regions(ly, top)
        if all(r.is_empty() for r in regs):
            probs.append(f"{label}: no shape on any compared layer")
        pairs = compare(regs, kit)
        eq = [p for p in pairs if p.equal]
        c = closest(pairs)
        lines.append(f"[{label}] {top} from {_rel(gds)}: {len(pairs)} comparisons")
        lines.append(f"  closest: {c.kit_cell} ({c.variant}), layers with an empty XOR "
                     f"{c.empty_layers}/{len(names)}, XOR area per layer "
                     + ", ".join(f"{n} {a * 1e-6:.4f} um2" for n, a in zip(names, c.xor_area)))
        if eq:
            for p in eq:
                probs.append(f"{label} equals kit cell {p.kit_cell} ({p.variant}): empty XOR on "
                             + ", ".join(names))
        else:
            lines.append("  equal to no kit cell")
    lines.append(f"Time: {time.monotonic() - t0:.1f} s")
    return lines, probs


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def main(argv: list[str]) -> int:
    import datetime as dt

    cells = gate_args(argv, "python -m drevslice.signoff.xor").cells
    lines = ["Gate 8 (XOR against the kit's cells): python -m drevslice.signoff.xor " + " ".join(cells)
             + given_text()]
    try:
        import klayout
        kv = getattr(klayout, "__version__", None) or _db().__version__
    except Exception:  # noqa: BLE001 - reported below as a failure to run
        kv = "unavailable"
    lines.append(f"Run: {dt.datetime.now(dt.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}, "
                 f"klayout Python module {kv}")
    probs: list[str] = []
    try:
        todo = {}
        for c in cells:
            cell(c)
            todo[c] = (layout(c), full_name(c))
        ls, probs = check(todo)
        lines += ls
    except Exception as e:  # noqa: BLE001 - a gate that cannot run fails
        probs.append(f"could not run: {type(e).__name__}: {e}")
    for p in probs:
        lines.append(f"FAIL {p}")
    return finish(report_path("xor"), lines, not probs)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.xor"))
