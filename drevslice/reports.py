"""`make reports` (python -m drevslice.reports): copy the reports of the last sign-off
run (runs/reports/<gate>.txt) over the committed ones in reports/.

The gates never write into reports/; this is the one step that does, and only when
asked.  Every committed report must have a run report to replace it, and each run
report must end in a RESULT line: a missing or unfinished report stops the copy
before any file is written (exit 2, one line naming the file).
"""
from __future__ import annotations

import shutil
import sys

from .report import report_path
from .rules import ROOT

COMMITTED = ROOT / "reports"


def gates() -> list[str]:
    """The gates whose reports are committed: one per file in reports/."""
    return sorted(p.stem for p in COMMITTED.glob("*.txt"))


def main(argv: list[str]) -> int:
    names = argv or gates()
    if not names:
        print(f"reports: {COMMITTED} holds no report to replace", file=sys.stderr)
        return 2
    pairs = []
    for g in names:
        src = report_path(g)
        if not src.is_file():
            print(f"reports: {src} is missing: run the gate ({g}) or `make signoff` first",
                  file=sys.stderr)
            return 2
        last = [ln for ln in src.read_text().splitlines() if ln.strip()][-1:]
        if not last or not last[0].startswith("RESULT: "):
            print(f"reports: {src} does not end in a RESULT line (an unfinished run)", file=sys.stderr)
            return 2
        pairs.append((src, COMMITTED / f"{g}.txt", last[0]))
    for src, dst, verdict in pairs:
        shutil.copyfile(src, dst)
        print(f"{dst.relative_to(ROOT)} <- {src} ({verdict})")
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.reports"))
