"""The kit's KLayout DRC deck (sky130A_mr.drc) with front end, back end and
off-grid checks on.

`drc(gds, top, rundir)` returns [(rule, count)] for every rule with violations;
an empty list is a clean result.  KLayout exits 0 whether or not there are
violations, and the deck checks nothing unless feol/beol are set, so the result
is read from the report database (.lyrdb) alone, strictly:

- the report of an earlier run is deleted first; the new one must exist, be a
  report-database whose top cell is the one asked for, and list the categories of the front-end,
  back-end and off-grid groups (proof that the groups ran);
- every violation item must name a category the report declares;
- anything else (missing file, unreadable XML, missing section) is a ToolError.
"""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .pdk import kit_file
from .rules import rules
from .tools import ToolError, run

# One category from each rule group the gate asks for; a report without them did
# not run that group (the deck is silent when feol/beol/offgrid are off).
REQUIRED_CATEGORIES = {
    "feol": ("poly.1a", "difftap.1", "licon.1", "nsdm.1"),
    "beol": ("li.3", "ct.1", "m1.2", "via.1a", "m2.2"),
    "offgrid": ("li_OFFGRID", "m1_OFFGRID", "poly_OFFGRID"),
}
# Threads per run (the deck uses 4 by default; CI may have 2 cores).
THREADS = os.environ.get("DREVSLICE_KLAYOUT_THREADS", "1")


def deck() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "klayout", "drc", f"{k}_mr.drc")


def parse_lyrdb(path: Path, top: str | None = None) -> list[tuple[str, int]]:
    """Violations per category of a KLayout report database, in report order."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"KLayout report {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"KLayout report {path} is not readable XML: {e}") from e
    if root.tag != "report-database":
        raise ToolError(f"{path}: not a KLayout report database (root <{root.tag}>)")
    if top is not None:
        tc = root.find("top-cell")
        if tc is None or (tc.text or "").strip() != top:
            raise ToolError(f"{path}: top cell is {None if tc is None else tc.text!r}, expected {top!r}")
    cats = root.find("categories")
    if cats is None:
        raise ToolError(f"{path}: no <categories> section")
    declared = set()
    for c in cats.iter("category"):
        n = c.find("name")
        if n is None or not (n.text or "").strip():
            raise ToolError(f"{path}: a category without a name")
        declared.add(n.text.strip())
    for group, names in REQUIRED_CATEGORIES.items():
        missing = [n for n in names if n not in declared]
        if missing:
            raise ToolError(f"{path}: rule group '{group}' did not run (no categories {missing})")
    items = root.find("items")
    if items is None:
        raise ToolError(f"{path}: no <items> section")
    counts: Counter[str] = Counter()
    order: list[str] = []
    for it in items:
        if it.tag != "item":
            raise ToolError(f"{path}: unexpected <{it.tag}> in <items>")
        cat = it.find("category")
        if cat is None or not (cat.text or "").strip():
            raise ToolError(f"{path}: an item without a category")
        name = cat.text.strip()
        if len(name) >= 2 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in declared:
            raise ToolError(f"{path}: item of undeclared category {name!r}")
        mult = it.find("multiplicity")
        try:
            m = int(mult.text) if mult is not None else 1
        except (TypeError, ValueError) as e:
            raise ToolError(f"{path}: item of {name} has an unreadable multiplicity") from e
        if m < 1:
            raise ToolError(f"{path}: item of {name} has multiplicity {m}")
        if name not in counts:
            order.append(name)
        counts[name] += m
    return [(n, counts[n]) for n in order]


def drc(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    """Run the kit's deck on `top` of `gds` in `rundir`; [(rule, count)]."""
    gds = Path(gds).resolve()
    rundir = Path(rundir).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds} is missing")
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(deck()),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={THREADS}"]
    run(cmd, rundir, "klayout_drc.log")
    return parse_lyrdb(report, top)


def version(rundir: Path) -> str:
    """'KLayout 0.30.8' as the tool prints it."""
    p = run(["klayout", "-v"], Path(rundir), "klayout_version.log")
    return p.stdout.strip()
