"""Helpers of the gate 2 (DRC) tests: the gate run in a scratch copy and its results
(copies, PATHs without a tool and stand-in tools come from tests/harness.py).

The gate's runs in scratch copies take most of the tests' time.  They run in the
background (`BG`, one for the session): the folder's conftest.py starts, when the
first test of this folder begins, the runs that the session's tests of each module
read (each module's `start_runs`), in the order they read them; two runs at a time,
each running its tools two at a time.  A test waits for its own run; a fault case
runs in a copy of its own."""
from __future__ import annotations

import json
import subprocess
import threading
from concurrent.futures import Future, ThreadPoolExecutor, wait
from pathlib import Path

from harness import FAULTS, apply_patch, copy_project, run_module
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
# every tool and deck the gate runs, by its key in drc_results.json: Magic,
# sky130A_mr.drc, sky130A.lydrc with its front end on, the kit's pin-over-drawing
# check, drevslice's licon.15 deck (tech/drc/licon15.drc)
TOOLS = ("magic", "klayout", "klayout_full", "klayout_pins", "drevslice_licon15")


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


class Background:
    """Jobs (each builds a copy and runs the gate in it: subprocesses) run `workers`
    at a time in the order started; a key is run once, and `result(key)` waits for
    its job (and raises what the job raised)."""

    def __init__(self, workers: int = 2):
        self.workers = workers
        self._pool: ThreadPoolExecutor | None = None
        self._jobs: dict = {}
        self._lock = threading.Lock()

    def start(self, key, prepare) -> Future:
        """Start the job of `key` unless it was started: prepare() (called here, in the
        caller's thread) returns the job, a callable without arguments."""
        with self._lock:
            if key not in self._jobs:
                if self._pool is None:
                    self._pool = ThreadPoolExecutor(max_workers=self.workers)
                self._jobs[key] = self._pool.submit(prepare())
            return self._jobs[key]

    def result(self, key, prepare):
        return self.start(key, prepare).result()

    def close(self) -> None:
        """Wait for every job started to end (a later start opens a new pool)."""
        with self._lock:
            pool, self._pool = self._pool, None
            jobs = list(self._jobs.values())
        if pool is not None:
            pool.shutdown(wait=True)
        wait(jobs)


BG = Background(workers=2)


def start_product(tmp_path_factory) -> Future:
    """Start the product's run: the product built in a copy and the gate run on every
    cell of the rule table, once per test session (several modules read it)."""
    def prepare():
        dest = tmp_path_factory.mktemp("drc_product") / "p"

        def job():
            copy = built_copy(dest)
            return copy, run_gate(copy)
        return job
    return BG.start("product", prepare)


def product_run(tmp_path_factory) -> tuple[Path, subprocess.CompletedProcess]:
    """The product's run (start_product), waited for."""
    return start_product(tmp_path_factory).result()


def start_case(key, tmp_path_factory, patches: list[str], cells: tuple[str, ...] = CELLS) -> Future:
    """Start the run of a case: a copy of its own with the fault patches applied (in
    order) and its GDS rebuilt, and the gate run in it on `cells`.  Its result is
    (copy, the gate's process)."""
    def prepare():
        dest = tmp_path_factory.mktemp("drc_" + "_".join(map(str, key if isinstance(key, tuple) else (key,))))

        def job():
            copy = built_copy_with(dest / "c", list(patches))
            return copy, run_gate(copy, cells=cells)
        return job
    return BG.start(key, prepare)


def built_copy_with(dest: Path, patches: list[str]) -> Path:
    """A copy of the project with several fault patches applied (each must apply to
    the copy as the ones before left it), and its GDS rebuilt."""
    copy = copy_project(dest)
    for name in patches:
        apply_patch(copy, FAULTS / f"{name}.patch")
    p = run_module(copy, "drevslice.build")
    assert p.returncode == 0, f"build failed in {copy}:\n{p.stdout}\n{p.stderr}"
    return copy


def pin_rule(layer: str) -> str:
    """The pin deck's category for a pin shape of `layer` (a drawing layer of the
    rule table) with no drawn shape under it, numbers from the kit's layer file."""
    from drevslice.pdk import layers

    (dl, dd), (pl, pd) = layers()[layer], layers()[f"{layer}_pin"]
    return f"{pl}/{pd}: {layer}, pin/label not-over drawing:{dl}/{dd}"
