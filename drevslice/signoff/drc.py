"""Gate 2, DRC: `python -m drevslice.signoff.drc feyn_1 tap_1`.

Runs Magic's full DRC style (drevslice.magic.drc) and the kit's KLayout deck with
front end, back end and off-grid checks on (drevslice.klayout_drc.drc) on:

- each cell alone, from build/gds/ (built by `python -m drevslice.build`);
- the arrays of drevslice.arrays.default_arrays (tap_1 | feyn_1 | tap_1, and two
  rows of tap_1, four feyn_1, tap_1, the second row flipped);
- two rows of feyn_1 between tap_1 cells at the rule table's tap pitch
  (latchup.tap_pitch_sites, tap centre to tap centre), the second row flipped.

The gate passes when every tool reports zero errors on every array and on tap_1.
A logic cell alone has no taps by design, so Magic reports nwell.4, LU.2 and LU.3
on it: these are listed in the report as they come and are not counted either
way (the gate is decided on the arrays, where taps stand); any other rule on a
lone cell fails the gate.  KLayout (no latch-up rule) must be clean on every
cell alone too.

Writes reports/drc.txt and runs/drc/drc_results.json (per layout and tool:
[rule, Magic's text or KLayout's category, count]); exits 0 on a pass, 1 on DRC errors, 2 when a check could
not run (missing GDS, tool, report, unreadable output).
"""
from __future__ import annotations

import datetime as _dt
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import klayout_drc, magic
from ..arrays import build_array, default_arrays
from ..build import gds_path
from ..rules import ROOT, cell, full_name, platform, rules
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

    def magic_fail(self) -> list:
        if self.gated:
            return list(self.magic)
        return [(w, n) for w, n in self.magic if rule_name(w) not in NO_TAP_RULES]


def rule_name(why: str) -> str:
    """'N-diff distance to P-tap must be < 15.0um (LU.2)' -> 'LU.2'."""
    m = re.search(r"\(([^()]+)\)\s*$", why)
    return m.group(1) if m else why


def pitch_rows(cells: dict[str, Path]) -> tuple[list[list[str]], int]:
    """Two rows tap | n x feyn_1 | tap with the taps at the table's pitch (sites,
    tap centre to tap centre); returns the rows and the pitch actually built."""
    tap, logic = platform()["roles"]["tap"], "feyn_1"
    want = int(rules()["latchup"]["tap_pitch_sites"])
    wt, wf = int(cell(tap)["sites"]), int(cell(logic)["sites"])
    n = (want - wt) // wf
    if n < 1:
        raise ValueError(f"tap pitch {want} sites leaves no room for {logic}")
    row = [tap] + [logic] * n + [tap]
    return [row, list(row)], wt + n * wf


def checks(cells: list[str], outdir: Path) -> list[Check]:
    paths = {}
    for c in cells:
        p = gds_path(c)
        if not p.is_file():
            raise ToolError(f"{p} is missing (run python -m drevslice.build)")
        paths[c] = p
    out = []
    for c in cells:
        logic = cell(c)["role"] == "logic"
        out.append(Check(c, full_name(c), paths[c], gated=not logic,
                         note="alone; no taps by design" if logic else "alone"))
    if {"feyn_1", "tap_1"} <= set(cells):
        arr = default_arrays({k: paths[k] for k in ("feyn_1", "tap_1")}, outdir)
        for k, p in arr.items():
            out.append(Check(k, f"drevslice_{k}", p, gated=True, note="drevslice.arrays.default_arrays"))
        rows, pitch = pitch_rows(paths)
        name = f"tap_pitch_2x{len(rows[0]) - 2}"
        p = build_array(f"drevslice_{name}", rows, paths, outdir / f"drevslice_{name}.gds")
        site = rules()["template"]["site"]["width"]
        out.append(Check(name, f"drevslice_{name}", p, gated=True,
                         note=f"taps {pitch} sites = {pitch * site:.2f} um apart (table: "
                              f"{rules()['latchup']['tap_pitch_sites']} sites), second row flipped"))
    else:
        raise ToolError("the DRC gate's arrays need both feyn_1 and tap_1")
    return out


def run_checks(cells: list[str]) -> list[Check]:
    for t in ("magic", "klayout"):
        need(t)
    base = run_dir("drc")
    chks = checks(cells, base / "arrays")
    jobs = []
    for ch in chks:
        jobs.append((ch, "magic", magic.drc, run_dir("drc", ch.name, "magic")))
        jobs.append((ch, "klayout", klayout_drc.drc, run_dir("drc", ch.name, "klayout")))
    # two tool runs at a time (one run folder each); any error stops the gate
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futs = [(ch, tool, pool.submit(fn, ch.gds, ch.top, d)) for ch, tool, fn, d in jobs]
        for ch, tool, f in futs:
            setattr(ch, tool, f.result())
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return chks


def versions() -> dict[str, str]:
    d = run_dir("drc", "versions")
    m = run(["magic", "--version"], d, "magic_version.log").stdout.strip()
    return {"magic": f"Magic {m}", "klayout": klayout_drc.version(d)}


def _fmt(found: list) -> str:
    if not found:
        return "0 errors"
    return "; ".join(f"{rule_name(w)} x{n}" for w, n in found)


def report(chks: list[Check], ver: dict[str, str], cells: list[str], passed: bool) -> str:
    lines = [
        "Gate 2 (DRC): Magic full style and the kit's KLayout deck on each cell and on arrays.",
        f"Command: python -m drevslice.signoff.drc {' '.join(cells)}",
        f"Run: {_dt.datetime.now().strftime('%Y-%m-%d %H:%M')}; {ver['magic']}; {ver['klayout']}; "
        f"kit {rules()['kit']}",
        f"Magic: drc style drc(full), euclidean on, kit magicrc. KLayout: {klayout_drc.deck().name} "
        "with -rd feol=1 -rd beol=1 -rd offgrid=1, counts read from the .lyrdb.",
        "Counts: Magic, error boxes per rule ('drc listall why'); KLayout, items per category.",
        "",
        f"{'layout':<22} {'Magic':<40} KLayout",
    ]
    for ch in chks:
        lines.append(f"{ch.name:<22} {_fmt(ch.magic):<40} {_fmt(ch.klayout)}")
        lines.append(f"{'':<22} ({ch.note})")
    lone = [ch for ch in chks if not ch.gated]
    if lone:
        lines += ["", "A logic cell alone has no taps: Magic reports "
                  + ", ".join(NO_TAP_RULES) + " on it (listed above as found). These are not counted"
                  " as a pass or a fail; the gate is decided on the arrays, where tap_1 stands beside it."]
    lines += ["", f"RESULT: {'PASS' if passed else 'FAIL'}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    cells = argv or list(platform()["central"])
    try:
        chks = run_checks(cells)
        ver = versions()
    except (ToolError, OSError, ValueError) as e:
        print(f"DRC gate could not run: {e}", file=sys.stderr)
        return 2
    fails = []
    for ch in chks:
        for w, n in ch.magic_fail():
            fails.append(f"{ch.name}: Magic {w} x{n}")
        for w, n in ch.klayout:
            fails.append(f"{ch.name}: KLayout {w} x{n}")
    passed = not fails
    results = {ch.name: {"top": ch.top, "gds": str(ch.gds), "gated": ch.gated,
                         "magic": [[rule_name(w), w, n] for w, n in ch.magic],
                         "klayout": [[w, w, n] for w, n in ch.klayout]} for ch in chks}
    (run_dir("drc") / "drc_results.json").write_text(json.dumps({"pass": passed, "layouts": results}, indent=1))
    text = report(chks, ver, cells, passed)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print(text)
    for f in fails:
        print(f"DRC error: {f}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
