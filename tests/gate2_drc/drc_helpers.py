"""Helpers of the gate 2 (DRC) tests: scratch copies, the gate run in a copy, a
PATH without a tool, and stand-in tools that misbehave."""
from __future__ import annotations

import json
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

from harness import FAULTS, apply_patch, copy_project, env_for, run_module

GATE = "drevslice.signoff.drc"
CELLS = ("feyn_1", "tap_1")


def built_copy(dest: Path, patch: str | None = None) -> Path:
    """A copy of the project, with a fault patch applied if named, and its GDS rebuilt."""
    copy = copy_project(dest)
    if patch:
        apply_patch(copy, FAULTS / f"{patch}.patch")
    p = run_module(copy, "drevslice.build")
    assert p.returncode == 0, f"build failed in {copy}:\n{p.stdout}\n{p.stderr}"
    return copy


def run_gate(copy: Path, env: dict | None = None) -> subprocess.CompletedProcess:
    e = env_for(copy)
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", GATE, *CELLS], cwd=copy, env=e,
                          capture_output=True, text=True)


def results(copy: Path) -> dict:
    return json.loads((copy / "runs" / "drc" / "drc_results.json").read_text())


def rules_of(res: dict, layout: str, tool: str) -> dict[str, int]:
    return {r: n for r, _, n in res["layouts"][layout][tool]}


def bin_without(dest: Path, missing: str, tools=("magic", "klayout", "netgen")) -> str:
    """A PATH of one folder that holds the tools except `missing`."""
    dest.mkdir(parents=True, exist_ok=True)
    for t in tools:
        if t == missing:
            continue
        src = shutil.which(t)
        assert src, f"{t} is needed to build this PATH"
        (dest / t).symlink_to(src)
    return str(dest)


def fake_tool(dest: Path, name: str, script: str) -> str:
    """A folder holding a stand-in `name` (a shell script); returns PATH with it first."""
    dest.mkdir(parents=True, exist_ok=True)
    p = dest / name
    p.write_text("#!/bin/sh\n" + script)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return f"{dest}{os.pathsep}{os.environ['PATH']}"
