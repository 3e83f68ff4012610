"""Gate 2, DRC: `python -m drevslice.signoff.drc [cell ...]` (every cell of the rule
table when none is named).

Runs Magic's full DRC style (drevslice.magic.drc) and the kit's KLayout deck with
front end, back end and off-grid checks on (drevslice.klayout_drc.drc) on:

- each cell named, alone, from build/gds/ (built by `python -m drevslice.build`);
- for each logic cell named (rule-table role `logic`), the arrays of
  drevslice.arrays.drc_arrays: `abut_<cell>`, the cell between tap cells (the tap
  of platform/config.yaml roles.tap) and beside every cell named (itself included)
  on both sides, each neighbour also mirrored about the y axis, in rows stacked with
  every second row flipped; `pitch_<cell>`, two rows of the cell between taps as
  close to the rule table's tap pitch (latchup.tap_pitch_sites) as whole cells
  come without passing it (other logic cells named fill what the cell cannot),
  the cell in the middle, the second row flipped.  The report gives the pitch built.

The gate passes when every tool reports zero errors on every array and on every
cell alone that is not a logic cell.  A logic cell alone has no taps by design, so
Magic reports nwell.4, LU.2 and LU.3 on it: these are listed in the report as they
come and are not counted either way (the gate is decided on the arrays, where taps
stand); any other rule on a lone cell fails the gate.  KLayout (no latch-up rule)
must be clean on every cell alone too.

Writes reports/drc.txt (with the wall time of the tool runs) and
runs/drc/drc_results.json (per layout: its rows, and per tool [rule, Magic's text
or KLayout's category, count]); exits 0 on a pass, 1 on DRC errors, 2 when a
check could not run (missing GDS, tool, report, unreadable output, arrays that
cannot be built).
"""
from __future__ import annotations

import datetime as _dt
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import klayout_drc, magic
from ..arrays import build_specs, drc_arrays, tap_cell
from ..build import gds_path
from ..rules import ROOT, TableError, cell, cell_names, full_name, rules
from ..tools import ToolError, need, run, run_dir

REPORT = ROOT / "reports" / "drc.txt"
# Magic rules a cell without taps shows by design (its n-well holds no tap and
# its diffusion is far from any tap contact).  Matched on the rule name in the
# parentheses of Magic's text.
NO_TAP_RULES = ("nwell.4", "LU.2", "LU.3")
# tool runs at the same time (CI may have 2 cores)
WORKERS = int(os.environ.get("DREVSLICE_DRC_WORKERS", "2"))


@dataclass
class Check:
    name: str            # layout name (cell or array)
    top: str
    gds: Path
    gated: bool          # False: a logic cell alone (Magic's no-tap rules are not counted)
    magic: list = field(default_factory=list)
    klayout: list = field(default_factory=list)
    note: str = ""
    rows: list = field(default_factory=list)   # bottom row first; "name(MY)": mirrored

    def magic_fail(self) -> list:
        if self.gated:
            return list(self.magic)
        return [(w, n) for w, n in self.magic if rule_name(w) not in NO_TAP_RULES]


def rule_name(why: str) -> str:
    """'N-diff distance to P-tap must be < 15.0um (LU.2)' -> 'LU.2'."""
    m = re.search(r"\(([^()]+)\)\s*$", why)
    return m.group(1) if m else why


def checks(cells: list[str], outdir: Path) -> list[Check]:
    """The lone cells named, then the arrays of every logic cell named."""
    for c in cells:
        cell(c)                   # a cell without a row in the table stops here
    tap = tap_cell()
    need_gds = list(dict.fromkeys([*cells, tap]))
    paths = {}
    for c in need_gds:
        p = gds_path(c)
        if not p.is_file():
            raise ToolError(f"{p} is missing (run python -m drevslice.build)")
        paths[c] = p
    out = []
    for c in cells:
        logic = cell(c)["role"] == "logic"
        out.append(Check(c, full_name(c), paths[c], gated=not logic,
                         note="alone; no taps by design" if logic else "alone", rows=[[c]]))
    logic = [c for c in cells if cell(c)["role"] == "logic"]
    specs = drc_arrays(logic, need_gds)
    built = build_specs(specs, paths, outdir)
    for sp in specs:
        out.append(Check(sp.name, sp.top, built[sp.name], gated=True, note=sp.note,
                         rows=[[str(e) for e in r] for r in sp.rows]))
    return out


def run_checks(cells: list[str]) -> tuple[list[Check], float]:
    """The checks with their results, and the wall time of the tool runs (s)."""
    for t in ("magic", "klayout"):
        need(t)
    base = run_dir("drc")
    chks = checks(cells, base / "arrays")
    jobs = []
    for ch in chks:
        jobs.append((ch, "magic", magic.drc, run_dir("drc", ch.name, "magic")))
        jobs.append((ch, "klayout", klayout_drc.drc, run_dir("drc", ch.name, "klayout")))
    # WORKERS tool runs at a time (one run folder each); any error stops the gate
    t0 = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futs = [(ch, tool, pool.submit(fn, ch.gds, ch.top, d)) for ch, tool, fn, d in jobs]
        for ch, tool, f in futs:
            setattr(ch, tool, f.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return chks, time.monotonic() - t0


def versions() -> dict[str, str]:
    d = run_dir("drc", "versions")
    m = run(["magic", "--version"], d, "magic_version.log").stdout.strip()
    return {"magic": f"Magic {m}", "klayout": klayout_drc.version(d)}


def _fmt(found: list) -> str:
    if not found:
        return "0 errors"
    return "; ".join(f"{rule_name(w)} x{n}" for w, n in found)


def report(chks: list[Check], ver: dict[str, str], cells: list[str], passed: bool, wall: float) -> str:
    lines = [
        "Gate 2 (DRC): Magic full style and the kit's KLayout deck on each cell and on arrays.",
        f"Command: python -m drevslice.signoff.drc {' '.join(cells)}",
        f"Run: {_dt.datetime.now().strftime('%Y-%m-%d %H:%M')}; {ver['magic']}; {ver['klayout']}; "
        f"kit {rules()['kit']}",
        f"Magic: drc style drc(full), euclidean on, kit magicrc. KLayout: {klayout_drc.deck().name} "
        "with -rd feol=1 -rd beol=1 -rd offgrid=1, counts read from the .lyrdb.",
        "Counts: Magic, error boxes per rule ('drc listall why'); KLayout, items per category.",
        f"Time: {wall:.0f} s wall for {2 * len(chks)} tool runs ({len(chks)} layouts x 2 tools), "
        f"{WORKERS} at a time.",
        "",
        f"{'layout':<22} {'Magic':<40} KLayout",
    ]
    for ch in chks:
        lines.append(f"{ch.name:<22} {_fmt(ch.magic):<40} {_fmt(ch.klayout)}")
        lines.append(f"{'':<22} ({ch.note})")
    arrays = [ch for ch in chks if len(ch.rows) > 1 or len(ch.rows[0]) > 1]
    if arrays:
        lines += ["", "Rows of the arrays (bottom first; odd rows flipped about x (MX); "
                  "(MY): mirrored about the y axis):"]
        for ch in arrays:
            lines.append(f"{ch.name}:")
            lines += [f"  {k}: {' | '.join(r)}" for k, r in enumerate(ch.rows)]
    lone = [ch for ch in chks if not ch.gated]
    if lone:
        lines += ["", "A logic cell alone has no taps: Magic reports "
                  + ", ".join(NO_TAP_RULES) + " on it (listed above as found). These are not counted"
                  f" as a pass or a fail; the gate is decided on the arrays, where {tap_cell()} stands "
                  "beside it."]
    lines += ["", f"RESULT: {'PASS' if passed else 'FAIL'}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    try:
        chks, wall = run_checks(cells)
        ver = versions()
    except (ToolError, TableError, OSError, ValueError) as e:
        print(f"DRC gate could not run: {e}", file=sys.stderr)
        return 2
    fails = []
    for ch in chks:
        for w, n in ch.magic_fail():
            fails.append(f"{ch.name}: Magic {w} x{n}")
        for w, n in ch.klayout:
            fails.append(f"{ch.name}: KLayout {w} x{n}")
    passed = not fails
    results = {ch.name: {"top": ch.top, "gds": str(ch.gds), "gated": ch.gated, "rows": ch.rows,
                         "magic": [[rule_name(w), w, n] for w, n in ch.magic],
                         "klayout": [[w, w, n] for w, n in ch.klayout]} for ch in chks}
    (run_dir("drc") / "drc_results.json").write_text(
        json.dumps({"pass": passed, "wall_s": round(wall, 1), "layouts": results}, indent=1))
    text = report(chks, ver, cells, passed, wall)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text)
    for f in fails:
        print(f"DRC error: {f}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
