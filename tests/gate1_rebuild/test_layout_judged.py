"""Which layout a gate judges (drevslice.build.layout, drevslice.cli).

- `python -m drevslice.build` writes a source stamp beside each GDS; a gate run on a
  copy whose generator or rule table changed after the build refuses the old GDS
  (exit non-zero, one line naming the changed source), never writes PASS: gates 2, 3,
  5, 7 and 8 are run here on such a copy; gates 4 and 6 rebuild the cell first
  (drevslice.build.layout(rebuild=True)), which the in-process cases below show.
- `--gds CELL=FILE` makes a gate judge the given file: a faulted layout built in
  another copy, given to the gate of a clean copy, fails gates 2, 3, 5 and 8, while
  the same gates pass on the clean copy's own layout (the gates' own tests).
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import built_copy, env_for, run_module

from drevslice import build as B
from drevslice.rules import full_name

STALE = "older than its sources"


@pytest.fixture(scope="module")
def product(tmp_path_factory) -> Path:
    return built_copy(tmp_path_factory.mktemp("judged") / "p")


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    """The GDS of a cell built from a fault patch, in a copy of its own: (patch, cell) -> path."""
    cache: dict[str, Path] = {}

    def get(patch: str, cellname: str = "feyn_1") -> Path:
        if patch not in cache:
            c = built_copy(tmp_path_factory.mktemp("judged_fault") / "p", patch)
            cache[patch] = c / "build" / "gds" / f"{full_name(cellname)}.gds"
        return cache[patch]
    return get


def stale_copy(product: Path, dest: Path, edit: str) -> Path:
    c = dest / "stale"
    shutil.copytree(product, c, ignore=shutil.ignore_patterns("runs", "__pycache__"))
    f = c / edit
    f.write_text(f.read_text() + "\n# changed after the build\n")
    return c


def report(copy: Path, gate: str) -> str:
    f = copy / "runs" / "reports" / f"{gate}.txt"
    return f.read_text() if f.is_file() else ""


@pytest.mark.parametrize("module,args,rep", [
    ("drevslice.signoff.drc", ["feyn_1"], "drc"),
    ("drevslice.signoff.lvs", ["feyn_1"], "lvs"),
    ("drevslice.signoff.lefcheck", ["feyn_1"], "lef"),
    ("drevslice.signoff.xor", ["feyn_1"], "xor"),
    ("drevslice.signoff.block", [], "block"),
    ("drevslice.views.lef", ["feyn_1"], None),
])
def test_gate_refuses_a_layout_older_than_its_generator(product, tmp_path, module, args, rep):
    c = stale_copy(product, tmp_path, "cells/feyn_1/generator.py")
    p = run_module(c, module, *args)
    text = p.stdout + p.stderr + (report(c, rep) if rep else "")
    assert p.returncode != 0, text
    assert STALE in text and "cells/feyn_1/generator.py changed since it was built" in text, text
    assert "RESULT: PASS" not in text
    assert "Traceback" not in text


def test_gate_refuses_a_layout_older_than_the_rule_table(product, tmp_path):
    c = stale_copy(product, tmp_path, "tech/rules.yaml")
    p = run_module(c, "drevslice.signoff.drc", "tap_1")
    assert p.returncode == 2 and STALE in p.stderr and "tech/rules.yaml changed" in p.stderr, p.stderr


def test_gate_refuses_a_layout_without_its_stamp(product, tmp_path):
    c = stale_copy(product, tmp_path, "README.md" if (product / "README.md").exists() else "Makefile")
    (c / "build" / "gds" / f"{full_name('tap_1')}.src.json").unlink()
    p = run_module(c, "drevslice.signoff.drc", "tap_1")
    assert p.returncode == 2 and "has no source stamp" in p.stderr, p.stderr


def test_rebuilt_layout_is_judged_again(product, tmp_path):
    c = stale_copy(product, tmp_path, "cells/tap_1/generator.py")
    assert run_module(c, "drevslice.build", "tap_1").returncode == 0
    p = run_module(c, "drevslice.signoff.drc", "tap_1")
    assert p.returncode == 0, p.stdout + p.stderr


def test_stamp_names_every_source(product):
    st = json.loads((product / "build" / "gds" / f"{full_name('feyn_1')}.src.json").read_text())
    assert st["cell"] == "feyn_1"
    assert set(st["sources"]) == {"cells/feyn_1/generator.py", "tech/rules.yaml", *B.SOURCES}


@pytest.mark.parametrize("module,cellname,patch,rep,seen", [
    ("drevslice.signoff.drc", "tap_1", "tap_1_licon_oversized_0p175", "drc", "licon.1"),
    ("drevslice.signoff.lvs", "feyn_1", "nfet_l_0p155", "lvs", "FAIL"),
    ("drevslice.signoff.lefcheck", "feyn_1", "inputs_swapped", "lef", "FAIL"),
])
def test_given_faulted_layout_fails_the_gate(product, faulted, module, cellname, patch, rep, seen):
    g = faulted(patch, cellname)
    p = run_module(product, module, cellname, "--gds", f"{cellname}={g}")
    text = report(product, rep)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"--gds {cellname}={g}" in text and "RESULT: FAIL" in text and seen in text, text


def test_given_kit_equal_layout_fails_the_xor(product, tmp_path):
    """A scratch GDS whose cell drevslice__feyn_1 holds the kit's inv_1 shapes on the
    compared layers (written here, from the kit's GDS where it lies)."""
    import klayout.db as db

    from drevslice.signoff import xor as X

    kit = X.read_layout(X.kit_gds())
    regs = X.cell_regions(kit, "sky130_fd_sc_hd__inv_1")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(full_name("feyn_1"))
    for (_, (l, d)), r in zip(X.xor_layers(), regs):
        top.shapes(ly.layer(l, d)).insert(r)
    g = tmp_path / "kit_equal.gds"
    ly.write(str(g))
    p = run_module(product, "drevslice.signoff.xor", "feyn_1", "--gds", f"feyn_1={g}")
    text = report(product, "xor")
    assert p.returncode == 1 and "equals kit cell sky130_fd_sc_hd__inv_1" in text, text


def test_given_layout_reaches_the_rebuilding_gates(tmp_path, monkeypatch):
    """Gates 4 and 6 (through the characteriser) take drevslice.build.layout(c,
    rebuild=True): the given file when one is given (no rebuild), else a rebuild."""
    g = tmp_path / "given.gds"
    g.write_bytes(b"")
    monkeypatch.setattr(B, "GIVEN", {"feyn_1": g})
    monkeypatch.setattr(B, "build_cell", lambda c, out=None: pytest.fail("rebuilt a given layout"))
    assert B.layout("feyn_1", rebuild=True) == g
    assert B.layout("feyn_1") == g
    import inspect

    from drevslice.char import characterise
    from drevslice.signoff import func

    for mod in (func, characterise):
        src = inspect.getsource(mod)
        assert "layout(c, rebuild=True)" in src and "build_cell(" not in src, mod.__name__
