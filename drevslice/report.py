"""The end of every gate: the verdict line, the report file, the exit code."""
from __future__ import annotations

from pathlib import Path


def finish(path: Path, lines: list[str], ok: bool) -> int:
    """Append `RESULT: PASS` or `RESULT: FAIL`, write the report, print it; 0 on PASS, 1 on FAIL."""
    text = "\n".join([*lines, "", f"RESULT: {'PASS' if ok else 'FAIL'}"]) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    return 0 if ok else 1
