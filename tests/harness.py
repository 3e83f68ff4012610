"""Fault harness: copy the project's sources to a scratch folder and apply a
deliberate test bug (a patch file under tests/cases/faults/) to that copy only.
The product has no switch for any fault."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = CASES / "faults"
MARK = "# deliberate test bug"
# what a copy needs to rebuild and sign off
COPY = ["drevslice", "cells", "tech", "platform", "lib", "Makefile"]


def copy_project(dest: Path) -> Path:
    dest = Path(dest)
    dest.mkdir(parents=True, exist_ok=True)
    for name in COPY:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=shutil.ignore_patterns("__pycache__"))
        elif src.is_file():
            shutil.copy2(src, dest / name)
    return dest


def check_patch(patch: Path) -> str:
    text = Path(patch).read_text()
    if not text.startswith(MARK):
        raise ValueError(f"{patch}: the first line must start with '{MARK}'")
    return text


def apply_patch(copy: Path, patch: Path) -> None:
    """Apply one fault patch to a copy; fails if the patch does not apply cleanly."""
    check_patch(patch)
    p = subprocess.run(["git", "apply", "--verbose", str(Path(patch).resolve())], cwd=copy,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {p.stderr}")


def env_for(copy: Path) -> dict:
    e = dict(os.environ)
    e["PYTHONPATH"] = str(copy)
    e["DREVSLICE_RUNS"] = str(Path(copy) / "runs")
    return e


# what a run may write in a copy: its run folder, the built layouts, Python's caches
SCRATCH = ("runs", "build", "__pycache__", ".pytest_cache")


def tree(copy: Path) -> dict[str, tuple[int, int]]:
    """Every file of a copy outside SCRATCH: path -> (size, mtime in ns)."""
    copy = Path(copy)
    out = {}
    for p in copy.rglob("*"):
        rel = p.relative_to(copy)
        if any(part in SCRATCH for part in rel.parts) or not p.is_file():
            continue
        st = p.stat()
        out[str(rel)] = (st.st_size, st.st_mtime_ns)
    return out


def assert_tree_unchanged(copy: Path, before: dict, what: str) -> None:
    """A gate's run leaves the tree as it found it (its reports go to runs/reports/)."""
    after = tree(copy)
    changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
    assert not changed, f"{what} changed files outside runs/ and build/: {changed[:10]}"


def is_gate(module: str) -> bool:
    return module.startswith("drevslice.signoff.")


def run_module(copy: Path, module: str, *args: str) -> subprocess.CompletedProcess:
    """python -m <module> inside the copy (its own sources, its own run folder); a gate
    (drevslice.signoff.*) must leave the copy's files outside runs/ and build/ as they were."""
    before = tree(copy) if is_gate(module) else None
    p = subprocess.run([sys.executable, "-m", module, *args], cwd=copy, env=env_for(copy),
                       capture_output=True, text=True)
    if before is not None:
        assert_tree_unchanged(copy, before, f"python -m {module}")
    return p


def built_copy(dest: Path, patch: str | None = None) -> Path:
    """A copy of the project, with a fault patch applied if named, and its GDS rebuilt."""
    copy = copy_project(dest)
    if patch:
        apply_patch(copy, FAULTS / f"{patch}.patch")
    p = run_module(copy, "drevslice.build")
    assert p.returncode == 0, f"build failed in {copy}:\n{p.stdout}\n{p.stderr}"
    return copy


def run_gate(copy: Path, gate: str, cells: tuple[str, ...], env: dict | None = None) -> subprocess.CompletedProcess:
    """python -m <gate> <cells> inside the copy, with extra environment if given."""
    e = env_for(copy)
    if env:
        e.update(env)
    before = tree(copy)
    p = subprocess.run([sys.executable, "-m", gate, *cells], cwd=copy, env=e,
                       capture_output=True, text=True)
    assert_tree_unchanged(copy, before, f"python -m {gate}")
    return p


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
    import stat

    dest.mkdir(parents=True, exist_ok=True)
    p = dest / name
    p.write_text("#!/bin/sh\n" + script)
    p.chmod(p.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return f"{dest}{os.pathsep}{os.environ['PATH']}"
