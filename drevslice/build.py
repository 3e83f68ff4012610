"""Rebuild cell layouts from their generators: `python -m drevslice.build [cell ...]`,
and the one place every gate finds the layout it judges (`layout`).

Each GDS written to build/gds/ gets a stamp beside it (<name>.src.json) holding a
SHA-256 of every source it was drawn from: the cell's generator, the rule table in
use, and the drawing modules (`SOURCES`).  A gate judges a build/gds layout only
when the stamp matches the sources as they are now; a layout older than a source
(or without a stamp) is refused with one line naming the source, never judged.
`--gds CELL=FILE` on a gate's command line (drevslice.cli) names a given layout
instead, which is judged as it is.
"""
from __future__ import annotations

import hashlib
import importlib.util
import json
import os
import sys
from pathlib import Path

from .rules import ROOT, RULES_FILE, cell_names, full_name, platform

BUILD = ROOT / "build"
# the drawing modules every generator draws with (besides its own file and the rule table)
SOURCES = ("drevslice/geom.py", "drevslice/pdk.py")
# layouts named on a gate's command line (--gds CELL=FILE): cell -> file
GIVEN: dict[str, Path] = {}


class LayoutError(RuntimeError):
    """No layout a gate may judge: missing, or older than its sources."""


def generator_path(cell: str) -> Path:
    return ROOT / "cells" / cell / "generator.py"


def generator(cell: str):
    path = generator_path(cell)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no generator for cell '{cell}'")
    spec = importlib.util.spec_from_file_location(f"drevslice_cells.{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def gds_path(cell: str, out: Path | None = None) -> Path:
    """build/gds/<name>.gds (platform/config.yaml views.gds), or <out>/<name>.gds."""
    if out is not None:
        return Path(out) / f"{full_name(cell)}.gds"
    return ROOT / platform()["views"]["gds"].format(cell=cell, name=full_name(cell))


def stamp_path(gds: Path) -> Path:
    return Path(gds).with_suffix(".src.json")


def sources(cell: str) -> list[Path]:
    """Every file the cell's layout is drawn from."""
    rules_file = Path(os.environ.get("DREVSLICE_RULES", RULES_FILE))
    return [generator_path(cell), rules_file, *(ROOT / s for s in SOURCES)]


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def digests(cell: str) -> dict[str, str]:
    out = {}
    for p in sources(cell):
        if not p.is_file():
            raise LayoutError(f"{_rel(p)}: a source of {cell}'s layout is missing")
        out[_rel(p)] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def build_cell(cell: str, out: Path | None = None) -> Path:
    from .geom import write

    c = generator(cell).build()
    p = gds_path(cell, out)
    p.parent.mkdir(parents=True, exist_ok=True)
    sp = stamp_path(p)
    if sp.exists():
        sp.unlink()
    write(c, p)
    sp.write_text(json.dumps({"cell": cell, "sources": digests(cell)}, indent=1) + "\n")
    return p


def stale_source(cell: str, gds: Path) -> str | None:
    """Why `gds` is not the layout of the sources as they are now (None: it is)."""
    sp = stamp_path(gds)
    if not sp.is_file():
        return f"it has no source stamp ({_rel(sp)}): it was not written by python -m drevslice.build"
    try:
        st = json.loads(sp.read_text())
        old = st["sources"]
        if st.get("cell") != cell or not isinstance(old, dict):
            raise ValueError
    except (ValueError, KeyError, TypeError):
        return f"its source stamp {_rel(sp)} is not readable"
    now = digests(cell)
    for f, h in now.items():
        if old.get(f) != h:
            return f"{f} changed since it was built"
    return None


def layout(cell: str, rebuild: bool = False) -> Path:
    """The GDS a gate judges for `cell`: the file given with --gds, else build/gds's
    (rebuilt first when `rebuild`, refused when older than its sources)."""
    if cell in GIVEN:
        return GIVEN[cell]
    if rebuild:
        return build_cell(cell)
    p = gds_path(cell)
    if not p.is_file():
        raise LayoutError(f"{_rel(p)} is missing: run python -m drevslice.build {cell} "
                          f"(or give a layout with --gds {cell}=FILE)")
    why = stale_source(cell, p)
    if why:
        raise LayoutError(f"{_rel(p)} is older than its sources ({why}): run python -m "
                          f"drevslice.build {cell} (or give a layout with --gds {cell}=FILE)")
    return p


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    for n in cells:
        print(build_cell(n))
    return 0


if __name__ == "__main__":
    from .cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.build"))
