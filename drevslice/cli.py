"""The command line every gate shares, and one-line errors for every command.

    python -m drevslice.signoff.<gate> [CELL ...] [--gds CELL=FILE ...]

CELL names cells of the rule table (none: every cell).  `--gds CELL=FILE` makes the
gate judge FILE as CELL's layout (the file must hold a cell named by the rule
table's prefix and CELL); without it the gate judges build/gds/, and refuses a
layout there that is older than its sources (drevslice.build.layout).

`run_main(main, argv, prog)` runs a command's main() and turns any error that stops
it into one line on stderr (`<prog>: could not run: ...`) and exit 2: no traceback
(DREVSLICE_TRACEBACK=1 prints it as well, for debugging).
"""
from __future__ import annotations

import argparse
import os
import sys
import traceback
from pathlib import Path

from . import build
from .rules import TableError, cell, cell_names, full_name


class UsageError(RuntimeError):
    pass


class _Parser(argparse.ArgumentParser):
    def error(self, message):            # one line, no usage block
        raise UsageError(f"{self.prog}: {message} (usage: {self.format_usage().strip()[7:]})")


def parser(prog: str, cells: bool = True) -> argparse.ArgumentParser:
    """A gate's command line; `cells` False for a gate whose cells come from elsewhere
    (the routed block's, from the specification): --gds only."""
    ap = _Parser(prog=prog)
    if cells:
        ap.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells of the rule table (none: every cell)")
    ap.add_argument("--gds", action="append", default=[], metavar="CELL=FILE",
                    help="judge FILE as CELL's layout instead of build/gds")
    return ap


def given_layout(item: str) -> tuple[str, Path]:
    """'CELL=FILE' checked: a cell of the rule table, a readable GDS holding its cell."""
    name, sep, f = item.partition("=")
    if not sep or not name or not f:
        raise UsageError(f"--gds {item}: expected CELL=FILE")
    cell(name)                                    # TableError: no row
    p = Path(f).expanduser().resolve()
    if not p.is_file():
        raise UsageError(f"--gds {item}: {p} is not a file")
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # noqa: BLE001 - any reader failure is an unreadable file
        raise UsageError(f"--gds {item}: {p} is not a readable GDS ({' '.join(str(e).split())})") from None
    if not ly.has_cell(full_name(name)):
        raise UsageError(f"--gds {item}: {p} holds no cell {full_name(name)}")
    return name, p


def gate_args(argv: list[str], prog: str, ap: argparse.ArgumentParser | None = None):
    """Parse a gate's command line; set the given layouts; return the namespace with
    .cells (every cell of the rule table when none is named)."""
    ap = ap or parser(prog)
    a = ap.parse_args(argv)
    build.GIVEN.clear()
    for item in a.gds:
        n, p = given_layout(item)
        build.GIVEN[n] = p
    if hasattr(a, "cells"):
        for c in a.cells:
            cell(c)
        a.cells = list(dict.fromkeys(a.cells)) or cell_names()
    return a


def given_text() -> str:
    """The --gds part of a gate's command as its report states it ('' when none)."""
    return "".join(f" --gds {c}={p}" for c, p in build.GIVEN.items())


def run_main(main, argv: list[str], prog: str) -> int:
    try:
        return main(argv)
    except KeyboardInterrupt:
        raise
    except SystemExit as e:
        return e.code if isinstance(e.code, int) else 2
    except (UsageError, TableError, build.LayoutError) as e:
        msg = str(e)
    except Exception as e:  # noqa: BLE001 - a command that cannot run fails in one line
        msg = f"{type(e).__name__}: {e}"
    if os.environ.get("DREVSLICE_TRACEBACK"):
        traceback.print_exc()
    line = " ".join(msg.split())
    print(f"{prog}: could not run: {line}", file=sys.stderr)
    return 2
