"""Gate 2, DRC: `python -m drevslice.signoff.drc [cell ...]` (every cell of the rule
table when none is named).

Runs five DRC tools and decks (TOOLS; drevslice.magic, drevslice.klayout_drc):

- Magic's full DRC style;
- the kit's KLayout deck sky130A_mr.drc with front end, back end and off-grid
  checks on;
- the kit's full KLayout deck sky130A.lydrc, in a copy written into the run
  folder with its front-end section (off in the kit's file) on, and threads(1);
- the kit's check that pin and label shapes lie over drawn shapes
  (pin_label_purposes_overlapping_drawing.rb.drc);
- drevslice's own deck tech/drc/licon15.drc: licon.15, npc around every poly
  contact (a contact without npc included), which no kit deck checks in full;

each on:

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
stand); any other rule on a lone cell fails the gate.  Every KLayout deck (none
has a latch-up rule) must be clean on every cell alone too.  A KLayout deck that
did not run its rule groups (no proof in its report or output) stops the gate
(exit 2), never passes.  `failures(checks)` lists every error that fails the gate.

Writes runs/reports/drc.txt (with the wall time of the tool runs) and
runs/drc/drc_results.json (`results(checks, ...)`: per layout its rows, and per
tool or deck [rule, Magic's text or KLayout's category, count] under the keys of
TOOLS: "magic", "klayout" (sky130A_mr.drc), "klayout_full", "klayout_pins",
"drevslice_licon15"); exits 0 on a pass, 1 on DRC errors, 2 when a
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
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .. import klayout_drc, magic
from ..arrays import build_specs, drc_arrays, tap_cell
from ..build import LayoutError, layout
from ..cli import UsageError, gate_args, given_text, run_main
from ..rules import ROOT, TableError, cell, cell_names, full_name, rules
from ..report import report_path
from ..tools import ToolError, need, run, run_dir

REPORT = report_path("drc")
# Magic rules a cell without taps shows by design (its n-well holds no tap and
# its diffusion is far from any tap contact).  Matched on the rule name in the
# parentheses of Magic's text.
NO_TAP_RULES = ("nwell.4", "LU.2", "LU.3")
# tool runs at the same time (CI may have 2 cores)
WORKERS = int(os.environ.get("DREVSLICE_DRC_WORKERS", "2"))
# Every tool or deck run on every layout: (key in drc_results.json and attribute of
# Check, function(gds, top, rundir) -> [(rule, count)]).  The longest runs first.
TOOLS = (
    ("klayout_full", klayout_drc.drc_full),
    ("klayout", klayout_drc.drc),
    ("magic", magic.drc),
    ("klayout_pins", klayout_drc.drc_pins),
    ("drevslice_licon15", klayout_drc.licon15_run),
)


def tool_label(key: str) -> str:
    """The tool or deck of a key as the report and the error lines name it."""
    return {
        "magic": "Magic",
        "klayout": f"KLayout {klayout_drc.deck().name}",
        "klayout_full": f"KLayout {klayout_drc.full_deck().name}",
        "klayout_pins": f"KLayout {klayout_drc.PIN_DECK}",
        "drevslice_licon15": f"KLayout {klayout_drc.licon15_deck().relative_to(ROOT)}",
    }[key]


@dataclass
class Check:
    name: str            # layout name (cell or array)
    top: str
    gds: Path
    gated: bool          # False: a logic cell alone (Magic's no-tap rules are not counted)
    magic: list = field(default_factory=list)
    klayout: list = field(default_factory=list)            # sky130A_mr.drc
    klayout_full: list = field(default_factory=list)       # sky130A.lydrc, front end on
    klayout_pins: list = field(default_factory=list)       # pin shapes over drawn shapes
    drevslice_licon15: list = field(default_factory=list)  # tech/drc/licon15.drc
    poly_licons: int = -1  # poly licons the licon.15 deck checked (-1: not run)
    note: str = ""
    rows: list = field(default_factory=list)   # bottom row first; "name(MY)": mirrored

    def magic_fail(self) -> list:
        if self.gated:
            return list(self.magic)
        return [(w, n) for w, n in self.magic if rule_name(w) not in NO_TAP_RULES]

    def fails(self) -> list[tuple[str, str, int]]:
        """(tool key, rule, count) of every error that counts: every tool's and deck's,
        Magic's no-tap rules excepted on a logic cell alone."""
        out = [("magic", w, n) for w, n in self.magic_fail()]
        for key, _ in TOOLS:
            if key != "magic":
                out += [(key, w, n) for w, n in getattr(self, key)]
        return out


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
        paths[c] = layout(c)      # --gds given, or a fresh build/gds (else LayoutError)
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
    for key, _ in TOOLS:
        tool_label(key)           # every deck is there (kit files, tech/drc) before any run
    base = run_dir("drc")
    chks = checks(cells, base / "arrays")
    jobs = []
    for ch in chks:                 # layout by layout: a tool that cannot run is met early
        for key, fn in TOOLS:
            jobs.append((ch, key, fn, run_dir("drc", ch.name, key)))
    # WORKERS tool runs at a time (one run folder each); any error stops the gate
    t0 = time.monotonic()
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futs = {pool.submit(fn, ch.gds, ch.top, d): (ch, key) for ch, key, fn, d in jobs}
        # in the order they end: the first run that cannot finish stops the gate, and
        # the runs not started are cancelled
        for f in as_completed(futs):
            ch, key = futs[f]
            r = f.result()
            if key == "drevslice_licon15":
                r, ch.poly_licons = r
            setattr(ch, key, r)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return chks, time.monotonic() - t0


def failures(chks: list[Check]) -> list[str]:
    """One line per error that fails the gate: layout, tool or deck, rule, count."""
    return [f"{ch.name}: {tool_label(k)} {w} x{n}" for ch in chks for k, w, n in ch.fails()]


def results(chks: list[Check], passed: bool, wall: float) -> dict:
    """What runs/drc/drc_results.json holds: the verdict, the wall time and, per
    layout, its rows and each tool's or deck's [rule, text, count] under its key."""
    out = {}
    for ch in chks:
        d = {"top": ch.top, "gds": str(ch.gds), "gated": ch.gated, "rows": ch.rows}
        for key, _ in TOOLS:
            found = getattr(ch, key)
            d[key] = [[rule_name(w) if key == "magic" else w, w, n] for w, n in found]
        d["poly_licons_checked"] = ch.poly_licons
        out[ch.name] = d
    return {"pass": passed, "wall_s": round(wall, 1), "layouts": out}


def versions() -> dict[str, str]:
    d = run_dir("drc", "versions")
    m = run(["magic", "--version"], d, "magic_version.log").stdout.strip()
    return {"magic": f"Magic {m}", "klayout": klayout_drc.version(d)}


def _fmt(found: list) -> str:
    if not found:
        return "0 errors"
    return "; ".join(f"{rule_name(w)} x{n}" for w, n in found)


def report(chks: list[Check], ver: dict[str, str], cells: list[str], passed: bool, wall: float) -> str:
    fails = failures(chks)
    ok = passed and not fails
    full = klayout_drc.full_deck().name
    lines = [
        "Gate 2 (DRC): Magic full style and four KLayout decks on each cell and on arrays.",
        f"Command: python -m drevslice.signoff.drc {' '.join(cells)}{given_text()}",
        f"Run: {_dt.datetime.now().strftime('%Y-%m-%d %H:%M')}; {ver['magic']}; {ver['klayout']}; "
        f"kit {rules()['kit']}",
        "Magic: drc style drc(full), euclidean on, kit magicrc.",
        f"KLayout {klayout_drc.deck().name}: -rd feol=1 -rd beol=1 -rd offgrid=1, counts read from the .lyrdb.",
        f"KLayout {full}: the kit's file with FEOL, BEOL and OFFGRID on and threads("
        f"{klayout_drc.THREADS}), written into each run folder; counts read from the .lyrdb.",
        f"KLayout {klayout_drc.PIN_DECK}: the kit's check that pin and label shapes lie over "
        "drawn shapes (pwell not checked: the kit's default); its table, summary line, exit code "
        "and .lyrdb read and made to agree.",
        f"KLayout {klayout_drc.licon15_deck().relative_to(ROOT)}: licon.15, npc enclosure of every poly "
        f"licon (licon1 over poly) by {klayout_drc.licon15_args()['npc_encl_licon']} um (rule table "
        "rules.npc_encl_licon), a poly licon with no npc included; layers from the kit's layer file.",
        "Counts: Magic, error boxes per rule ('drc listall why'); KLayout, items per category.",
        f"Time: {wall:.0f} s wall for {len(TOOLS) * len(chks)} tool runs ({len(chks)} layouts x "
        f"{len(TOOLS)} tools and decks), {WORKERS} at a time.",
        "",
        f"{'layout':<22} {'Magic':<40} KLayout {klayout_drc.deck().name}",
    ]
    for ch in chks:
        lines.append(f"{ch.name:<22} {_fmt(ch.magic):<40} {_fmt(ch.klayout)}")
        lines.append(f"{'':<22} ({ch.note})")
        for key, _ in TOOLS:
            if key in ("magic", "klayout"):
                continue
            extra = f" ({ch.poly_licons} poly licons checked)" if key == "drevslice_licon15" else ""
            lines.append(f"{'':<22} {tool_label(key)}: {_fmt(getattr(ch, key))}{extra}")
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
                  "beside it. Every other rule of every tool and deck counts on a lone cell."]
    if fails:
        lines += ["", "Errors that fail the gate:"] + [f"  {f}" for f in fails]
    lines += ["", f"RESULT: {'PASS' if ok else 'FAIL'}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    try:
        cells = gate_args(argv, "python -m drevslice.signoff.drc").cells
        chks, wall = run_checks(cells)
        ver = versions()
    except (ToolError, TableError, OSError, ValueError, LayoutError, UsageError) as e:
        print(f"DRC gate could not run: {e}", file=sys.stderr)
        return 2
    fails = failures(chks)
    passed = not fails
    (run_dir("drc") / "drc_results.json").write_text(json.dumps(results(chks, passed, wall), indent=1))
    text = report(chks, ver, cells, passed, wall)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text)
    print(f"report: {REPORT}")
    for f in fails:
        print(f"DRC error: {f}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.drc"))
