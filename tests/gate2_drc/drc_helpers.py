"""Helpers of the gate 2 (DRC) tests: the gate run in a scratch copy and its results
(copies, PATHs without a tool and stand-in tools come from tests/harness.py)."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

from harness import bin_without, built_copy, fake_tool  # noqa: F401 - re-exported for the tests
from harness import run_gate as _run_gate

GATE = "drevslice.signoff.drc"
CELLS = ("feyn_1", "tap_1")


def run_gate(copy: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    return _run_gate(copy, GATE, CELLS, env)


def results(copy: Path) -> dict:
    return json.loads((copy / "runs" / "drc" / "drc_results.json").read_text())


def rules_of(res: dict, layout: str, tool: str) -> dict[str, int]:
    return {r: n for r, _, n in res["layouts"][layout][tool]}
