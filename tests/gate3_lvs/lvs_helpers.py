"""Helpers of the gate 3 (LVS) tests: the gate run in a scratch copy and its results
(copies, PATHs without a tool and stand-in tools come from tests/harness.py), and
`Background`: the gate's runs in scratch copies started before the tests that read
them, a few at a time."""
from __future__ import annotations

import json
import shutil
import subprocess
import threading
from concurrent.futures import Future, ThreadPoolExecutor, wait
from pathlib import Path

from harness import FAULTS, apply_patch, copy_project, run_module
from harness import bin_without, built_copy, fake_tool  # noqa: F401 - re-exported for the tests
from harness import run_gate as _run_gate

GATE = "drevslice.signoff.lvs"
TAP = "tap_1"
CELLS = ("feyn_1", TAP)


def row(x: str, tap: str = TAP) -> str:
    """The gate's item name of the row tap | x | tap."""
    return f"row_{tap}_{x}_{tap}"


def run_gate(copy: Path, env: dict | None = None, cells: tuple[str, ...] = CELLS) -> subprocess.CompletedProcess:
    return _run_gate(copy, GATE, cells, env)


def lvs_copy(dest: Path, patch: str | list[str] | None = None, cells: tuple[str, ...] = CELLS,
             gds_from: Path | None = None) -> Path:
    """A copy of the project, with a fault patch (or several, in order) applied if
    named, and the GDS of the named cells rebuilt from the copy's sources (the gate
    reads no other).

    With `gds_from` (a copy built from unpatched sources) the GDS files are copied
    from there instead of rebuilt; allowed only where the patches change no file but
    CDLs, which no layout is built from (test_lvs_gate shows the rebuilt GDS equal
    byte for byte on the planted patch)."""
    copy = copy_project(dest)
    patches = [patch] if isinstance(patch, str) else list(patch or [])
    for name in patches:
        apply_patch(copy, FAULTS / f"{name}.patch")
    if gds_from is not None:
        assert all(f.endswith(".cdl") for name in patches for f in patched_files(name)), patches
        out = copy / "build" / "gds"
        out.mkdir(parents=True, exist_ok=True)
        for c in cells:
            # the layout and its source stamp: the copy's generator and rule table are
            # the unpatched ones the stamp was written from, so the gate takes it
            shutil.copy2(Path(gds_from) / "build" / "gds" / f"drevslice__{c}.gds", out)
            shutil.copy2(Path(gds_from) / "build" / "gds" / f"drevslice__{c}.src.json", out)
        return copy
    p = run_module(copy, "drevslice.build", *cells)
    assert p.returncode == 0, f"build failed in {copy}:\n{p.stdout}\n{p.stderr}"
    return copy


def patched_files(patch: str) -> list[str]:
    text = (FAULTS / f"{patch}.patch").read_text()
    return [ln.split()[-1].removeprefix("b/") for ln in text.splitlines() if ln.startswith("+++ ")]


def results(copy: Path) -> dict:
    return json.loads((copy / "runs" / "lvs" / "lvs_results.json").read_text())


def drc_row(copy: Path, x: str, rundir: Path, tap: str = TAP) -> dict:
    """Magic full DRC and the kit's KLayout deck on tap | x | tap built from the
    copy's GDS: {"magic": [...], "klayout": [...]} (empty lists when clean)."""
    from drevslice import klayout_drc, magic
    from drevslice.arrays import build_array

    gds = {c: copy / "build" / "gds" / f"drevslice__{c}.gds" for c in (x, tap)}
    top = f"drevslice_drc_{row(x, tap)}"
    rundir.mkdir(parents=True, exist_ok=True)
    g = build_array(top, [[tap, x, tap]], gds, rundir / f"{top}.gds")
    (rundir / "magic").mkdir()
    (rundir / "klayout").mkdir()
    return {"magic": magic.drc(g, top, rundir / "magic"), "klayout": klayout_drc.drc(g, top, rundir / "klayout")}


class Background:
    """Jobs (each builds a copy and runs the gate in it: a subprocess) run `workers`
    at a time in the order started; a key is run once, and `result(key)` waits for
    its job (and raises what the job raised)."""

    def __init__(self, workers: int = 2):
        self.workers = workers
        self._pool: ThreadPoolExecutor | None = None
        self._jobs: dict = {}
        self._lock = threading.Lock()

    def start(self, key, job) -> Future:
        with self._lock:
            if key not in self._jobs:
                if self._pool is None:
                    self._pool = ThreadPoolExecutor(max_workers=self.workers)
                self._jobs[key] = self._pool.submit(job)
            return self._jobs[key]

    def started(self, key) -> bool:
        return key in self._jobs

    def result(self, key):
        return self._jobs[key].result()

    def close(self) -> None:
        """Cancel the jobs not begun and wait for the others to end."""
        with self._lock:
            pool, self._pool = self._pool, None
            jobs = list(self._jobs.values())
        if pool is not None:
            pool.shutdown(wait=True, cancel_futures=True)
        wait(jobs)
