"""Helpers of the gate 2 (DRC) tests: the gate run in a scratch copy and its results
(copies, PATHs without a tool and stand-in tools come from tests/harness.py)."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

from harness import bin_without, built_copy, fake_tool  # noqa: F401 - re-exported for the tests
from harness import run_gate as _run_gate

from drevslice.rules import cell, cell_names, platform

GATE = "drevslice.signoff.drc"
# every cell of the rule table (what the gate takes when no cell is named)
CELLS = tuple(cell_names())
TAP = platform()["roles"]["tap"]
LOGIC = tuple(c for c in CELLS if cell(c)["role"] == "logic")
# the rules Magic reports on a logic cell alone (no taps by design)
NO_TAP = {"nwell.4", "LU.2", "LU.3"}


def run_gate(copy: Path, env: dict | None = None, cells: tuple[str, ...] = CELLS) -> subprocess.CompletedProcess:
    return _run_gate(copy, GATE, cells, env)


def results(copy: Path) -> dict:
    return json.loads((copy / "runs" / "drc" / "drc_results.json").read_text())


def rules_of(res: dict, layout: str, tool: str) -> dict[str, int]:
    return {r: n for r, _, n in res["layouts"][layout][tool]}


def layouts_for(cells: tuple[str, ...]) -> set[str]:
    """The layouts the gate checks when given `cells`: each cell alone, and the
    abut_ and pitch_ arrays of each logic cell."""
    logic = [c for c in cells if cell(c)["role"] == "logic"]
    return set(cells) | {f"abut_{x}" for x in logic} | {f"pitch_{x}" for x in logic}


def holds(res: dict, layout: str, c: str) -> bool:
    """Whether a checked layout holds cell c (the rows the gate recorded; '(MY)': mirrored)."""
    return any(e.split("(")[0] == c for row in res["layouts"][layout]["rows"] for e in row)
