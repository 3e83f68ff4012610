"""The end of every gate: the verdict line, the report file, the exit code.

A gate's report goes to the run folder (runs/reports/<gate>.txt, or under
$DREVSLICE_RUNS), never into the committed tree: a sign-off leaves the tree as it
found it.  `make reports` (python -m drevslice.reports) copies the run's reports
over the committed ones in reports/ when that is asked for.
"""
from __future__ import annotations

from pathlib import Path

from .tools import RUNS


def report_path(gate: str) -> Path:
    """Where a gate writes its report: runs/reports/<gate>.txt."""
    return RUNS / "reports" / f"{gate}.txt"


def finish(path: Path, lines: list[str], ok: bool) -> int:
    """Append `RESULT: PASS` or `RESULT: FAIL`, write the report, print it and its
    path; 0 on PASS, 1 on FAIL."""
    text = "\n".join([*lines, "", f"RESULT: {'PASS' if ok else 'FAIL'}"]) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"report: {path}")
    return 0 if ok else 1
