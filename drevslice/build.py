"""Rebuild cell layouts from their generators: `python -m drevslice.build [cell ...]`."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

from .rules import ROOT, cell_names, full_name

BUILD = ROOT / "build"


def generator(cell: str):
    path = ROOT / "cells" / cell / "generator.py"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no generator for cell '{cell}'")
    spec = importlib.util.spec_from_file_location(f"drevslice_cells.{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def gds_path(cell: str, out: Path | None = None) -> Path:
    return (out or BUILD / "gds") / f"{full_name(cell)}.gds"


def build_cell(cell: str, out: Path | None = None) -> Path:
    from .geom import write

    c = generator(cell).build()
    p = gds_path(cell, out)
    p.parent.mkdir(parents=True, exist_ok=True)
    write(c, p)
    return p


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    for n in cells:
        print(build_cell(n))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
