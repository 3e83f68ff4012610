"""The unmet list (UNMET.md): everything of the specification not yet built or met.

The file holds prose, then exactly one Markdown table with the fixed header

    | item | kind | reason |

and one row per unmet item.  Every line that starts with '|' must be a row of
that table with three non-empty cells, a known kind and an item named once; after
the table only blank lines may follow.  Anything else is a parse error that names
the file and the line: an unreadable list is never taken for an empty one.

    python -m drevslice.unmet            print the list (exit 0), exit 2 if unreadable
    python -m drevslice.unmet --release  exit 1 while the list holds a row, 2 if unreadable
    python -m drevslice.unmet --file P   read P instead of the platform's UNMET.md
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ("item", "kind", "reason")
KINDS = ("cell", "view", "row", "corner", "fault", "figure", "comparison", "block",
         "macro", "model", "gate", "release")


class UnmetError(RuntimeError):
    """UNMET.md is missing or cannot be read."""


@dataclass(frozen=True)
class Row:
    item: str
    kind: str
    reason: str
    line: int


def default_path() -> Path:
    from .rules import ROOT, platform

    return ROOT / platform()["unmet"]


def _cells(line: str, path: Path, lineno: int) -> list[str]:
    s = line.strip()
    if not (s.startswith("|") and s.endswith("|")) or len(s) < 2:
        raise UnmetError(f"{path}:{lineno}: a table line must start and end with '|': {line!r}")
    body = s[1:-1]
    if "\\|" in body:
        raise UnmetError(f"{path}:{lineno}: escaped '|' is not allowed in a cell")
    return [c.strip() for c in body.split("|")]


def _is_separator(cells: list[str]) -> bool:
    return len(cells) == len(HEADER) and all(c and set(c) <= set("-:") and "-" in c for c in cells)


def parse(text: str, path: Path | str = "UNMET.md") -> list[Row]:
    """The rows of the unmet table; UnmetError (naming file and line) on anything else."""
    path = Path(path)
    lines = text.splitlines()
    state = "prose"          # prose -> header -> separator -> rows -> (blank lines) end
    rows: list[Row] = []
    seen: dict[str, int] = {}
    header_at = 0
    for lineno, line in enumerate(lines, 1):
        table_line = line.lstrip().startswith("|")
        if state == "prose":
            if not table_line:
                continue
            cells = _cells(line, path, lineno)
            if tuple(c.lower() for c in cells) != HEADER:
                raise UnmetError(f"{path}:{lineno}: the table header must be "
                                 f"'| {' | '.join(HEADER)} |', found {line.strip()!r}")
            header_at = lineno
            state = "separator"
        elif state == "separator":
            cells = _cells(line, path, lineno) if table_line else []
            if not _is_separator(cells):
                raise UnmetError(f"{path}:{lineno}: expected the table's separator line "
                                 f"'|---|---|---|' after the header")
            state = "rows"
        elif state == "rows":
            if not table_line:
                if line.strip():
                    raise UnmetError(f"{path}:{lineno}: text after the table; only rows may "
                                     "follow the header (put prose above the table)")
                state = "end"
                continue
            cells = _cells(line, path, lineno)
            if len(cells) != len(HEADER):
                raise UnmetError(f"{path}:{lineno}: a row needs {len(HEADER)} cells "
                                 f"(item | kind | reason), found {len(cells)}")
            item, kind, reason = cells
            if not item or not kind or not reason:
                raise UnmetError(f"{path}:{lineno}: empty cell in row {line.strip()!r}")
            if kind not in KINDS:
                raise UnmetError(f"{path}:{lineno}: unknown kind '{kind}' "
                                 f"(one of: {', '.join(KINDS)})")
            key = item.lower()
            if key in seen:
                raise UnmetError(f"{path}:{lineno}: item '{item}' already listed on line {seen[key]}")
            seen[key] = lineno
            rows.append(Row(item, kind, reason, lineno))
        else:  # end
            if line.strip():
                raise UnmetError(f"{path}:{lineno}: text after the table; only one table, "
                                 "at the end of the file, is allowed")
    if state == "prose":
        raise UnmetError(f"{path}: no table with the header '| {' | '.join(HEADER)} |'")
    if state == "separator":
        raise UnmetError(f"{path}:{header_at}: the table header has no separator line")
    return rows


def load(path: Path | str | None = None) -> list[Row]:
    p = Path(path) if path else default_path()
    if not p.is_file():
        raise UnmetError(f"{p}: the unmet list is missing")
    try:
        text = p.read_text(encoding="utf-8")
    except UnicodeDecodeError as e:
        raise UnmetError(f"{p}: not UTF-8 text ({e})") from e
    return parse(text, p)


def render(rows: list[Row], path: Path) -> str:
    out = [f"Unmet list ({path}): {len(rows)} item(s) of the specification not yet built or met"]
    w = max([len(r.item) for r in rows] + [4])
    k = max([len(r.kind) for r in rows] + [4])
    for r in rows:
        out.append(f"  {r.item:<{w}}  {r.kind:<{k}}  {r.reason}")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m drevslice.unmet", description=__doc__.splitlines()[0])
    ap.add_argument("--release", action="store_true",
                    help="exit 1 while the list holds a row (make release)")
    ap.add_argument("--file", help="read this file instead of the platform's UNMET.md")
    a = ap.parse_args(argv)
    path = Path(a.file) if a.file else default_path()
    try:
        rows = load(path)
    except UnmetError as e:
        print(f"unmet: ERROR: {e}", file=sys.stderr)
        return 2
    print(render(rows, path))
    if a.release and rows:
        print(f"unmet: release refused: {len(rows)} item(s) of the specification are unmet "
              f"({path})", file=sys.stderr)
        return 1
    if a.release:
        print("unmet: the list is empty; release allowed")
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(lambda argv: main(argv), sys.argv[1:], "drevslice.unmet"))
