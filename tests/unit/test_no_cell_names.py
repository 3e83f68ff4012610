"""No module under drevslice/ names a cell: every module takes a cell from its
rule-table row, its schematic and its platform role.  A cell's name may stand in
the rule table, the platform config, the cell's own folder and the tests."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from drevslice.rules import ROOT, cell_names, platform

PKG = ROOT / "drevslice"


def names() -> set[str]:
    """Every cell name the project knows: the rule table's rows, the platform's roles
    and the cell folders."""
    out = set(cell_names())
    for v in platform()["roles"].values():
        out |= set(v if isinstance(v, list) else [v] if v else [])
    out |= {p.name for p in (ROOT / "cells").iterdir() if p.is_dir()}
    return out


def offenders(folder: Path, known: set[str]) -> list[str]:
    pat = re.compile(r"(?<![A-Za-z0-9])(" + "|".join(sorted(map(re.escape, known))) + r")(?![A-Za-z0-9])")
    found = []
    for f in sorted(folder.rglob("*")):
        if not f.is_file() or f.suffix not in (".py", ".tcl", ".drc", ".mk", ".sh", ".txt", ".yaml"):
            continue
        for n, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
            m = pat.search(line)
            if m:
                found.append(f"{f.relative_to(folder.parent)}:{n}: {m.group(1)}")
    return found


def test_the_name_list_holds_the_table_cells():
    assert {"feyn_1", "fred_1", "tap_1"} <= names()


def test_no_module_names_a_cell():
    bad = offenders(PKG, names())
    assert not bad, "modules that name a cell:\n" + "\n".join(bad)


@pytest.mark.parametrize("line, cell", [('CELL = "feyn_1"', "feyn_1"), ("# the tap_1 cell", "tap_1"),
                                        ("x = cell('fred_1')", "fred_1")])
def test_a_named_cell_is_found(tmp_path, line, cell):
    pkg = tmp_path / "drevslice"
    pkg.mkdir()
    (pkg / "m.py").write_text("import os\n" + line + "\n")
    assert offenders(pkg, names()) == [f"drevslice/m.py:2: {cell}"]


def test_names_inside_longer_words_are_not_cells(tmp_path):
    pkg = tmp_path / "drevslice"
    pkg.mkdir()
    (pkg / "m.py").write_text("feyn_10 = 1\nxtap_1 = 2\n")
    assert offenders(pkg, names()) == []
