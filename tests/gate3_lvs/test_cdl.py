"""The schematic and the CDL written from it (drevslice.views.cdl).

- the committed CDL is what the schematic writes; its .subckt port order is
  drevslice.rules.ports(cell); its devices are X lines with the kit's model names
  and plain-number w/l (the form netgen matches against Magic's extraction);
- the sizes come from the rule table: a copy with another nfet W writes it;
- the schematic of feyn_1 computes Q = A xor B and Q_N = !(A xor B) at switch
  level for all four input codes, every pass gate being an n/p pair with
  complementary gates; the schematic of every logic cell (feyn_1, fred_1, toff_1,
  drrest_1) computes its rule-table row's `logic` (drevslice.logic.evaluate) at
  switch level on every dual-rail input code (VPWR at 1 and VGND at 0 for a cell
  driven from the supplies), with every pass gate such a pair, and every device
  with a drain or source on a supply in a static pair (an nfet to VGND and a pfet
  to VPWR with the same gate and the same output: drrest_1's two inverters);
- a damaged schematic (a typed size, an unknown reference, a missing key, a bad
  net, a repeated name, a missing file) stops the writer.
"""
from __future__ import annotations

import itertools
import shutil
from pathlib import Path

import pytest

from drevslice import logic
from drevslice.rules import ROOT, cell, cell_names, ports
from drevslice.views import cdl

from harness import copy_project, run_module


@pytest.mark.parametrize("c", cell_names())
def test_committed_cdl_is_written_from_the_schematic(c):
    assert cdl.cdl_path(c).read_text() == cdl.text(c)


@pytest.mark.parametrize("c", cell_names())
def test_port_order(c):
    line = next(ln for ln in cdl.text(c).splitlines() if ln.startswith(".subckt"))
    assert line.split()[2:] == ports(c)


def test_device_lines_as_magic_writes_them():
    devs = [ln.split() for ln in cdl.text("feyn_1").splitlines() if ln.startswith("X")]
    assert len(devs) == 8
    row = cell("feyn_1")["devices"]
    for d in devs:
        kind = "nfet" if "nfet" in d[5] else "pfet"
        assert d[5] == f"sky130_fd_pr__{row[kind]['model']}"
        assert d[6:] == [f"w={row[kind]['w']}", f"l={row[kind]['l']}"]
        assert d[4] == ("VNB" if kind == "nfet" else "VPB")


def test_sizes_follow_the_rule_table(tmp_path):
    copy = copy_project(tmp_path / "c")
    rules = copy / "tech" / "rules.yaml"
    t = rules.read_text()
    old = "nfet: {model: nfet_01v8, w: 1.26, l: 0.15}"
    assert old in t
    rules.write_text(t.replace(old, "nfet: {model: nfet_01v8, w: 1.5, l: 0.18}"))
    p = run_module(copy, "drevslice.views.cdl", "feyn_1")
    assert p.returncode == 0, p.stderr
    text = (copy / "cells" / "feyn_1" / "drevslice__feyn_1.cdl").read_text()
    n = [ln for ln in text.splitlines() if "nfet" in ln and ln.startswith("X")]
    assert len(n) == 4 and all(ln.endswith("w=1.5 l=0.18") for ln in n)


def test_special_model_names_below_042():
    assert cdl.kit_model("nfet_01v8", 0.36) == "sky130_fd_pr__special_nfet_01v8"
    assert cdl.kit_model("nfet_01v8", 0.42) == "sky130_fd_pr__nfet_01v8"
    assert cdl.kit_model("pfet_01v8", 0.36) == "sky130_fd_pr__pfet_01v8"


def test_spice_copy(tmp_path):
    p = cdl.spice_copy("feyn_1", tmp_path)
    assert p.suffix == ".spice" and p.read_text() == cdl.cdl_path("feyn_1").read_text()


def test_spice_copy_of_missing_cdl_fails(tmp_path):
    copy = copy_project(tmp_path / "c")
    (copy / "cells" / "feyn_1" / "drevslice__feyn_1.cdl").unlink()
    with pytest.raises(FileNotFoundError):
        cdl.spice_copy("feyn_1", tmp_path / "run", root=copy)


# ------------------------------------------------------------------ function at switch level
def _conducts(d: dict, v: dict) -> bool:
    g = v[d["g"]]
    return g == 1 if "nfet" in d["model"] else g == 0


def _drive(devs: list[dict], v: dict, out: str) -> set[int]:
    """Values reaching `out` through conducting devices from the input nets."""
    reached, seen, todo = set(), {out}, [out]
    while todo:
        n = todo.pop()
        for d in devs:
            if not _conducts(d, v):
                continue
            for a, b in ((d["d"], d["s"]), (d["s"], d["d"])):
                if a == n and b not in seen:
                    seen.add(b)
                    if b in v:
                        reached.add(v[b])
                    else:
                        todo.append(b)
    return reached


@pytest.mark.parametrize("a,b", list(itertools.product((0, 1), repeat=2)))
def test_feyn_schematic_function(a, b):
    devs = cdl.load("feyn_1")
    v = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
    assert _drive(devs, v, "Q") == {a ^ b}
    assert _drive(devs, v, "Q_N") == {1 - (a ^ b)}


def test_switch_level_check_sees_a_wrong_gate():
    devs = cdl.load("feyn_1")
    devs[0] = dict(devs[0], g="A" if devs[0]["g"] == "A_N" else "A_N")
    bad = []
    for a, b in itertools.product((0, 1), repeat=2):
        v = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
        bad.append(_drive(devs, v, "Q") != {a ^ b} or _drive(devs, v, "Q_N") != {1 - (a ^ b)})
    assert any(bad)


def test_feyn_pass_gates_are_complementary_pairs():
    devs = cdl.load("feyn_1")
    n = [d for d in devs if "nfet" in d["model"]]
    p = [d for d in devs if "pfet" in d["model"]]
    comp = {"A": "A_N", "A_N": "A"}
    pairs = {(frozenset((d["d"], d["s"])), comp[d["g"]]) for d in n}
    assert pairs == {(frozenset((d["d"], d["s"])), d["g"]) for d in p}
    assert len(pairs) == 4


LOGIC = [c for c in cell_names() if cell(c).get("role") == "logic"]


def test_both_logic_cells_are_checked():
    assert {"feyn_1", "fred_1"} <= set(LOGIC)


SUPPLY = {"VPWR": 1, "VGND": 0}


@pytest.mark.parametrize("c", LOGIC)
def test_schematic_computes_the_table_logic(c):
    devs = cdl.load(c)
    outs = cell(c)["outputs"]
    for code in logic.codes(c):
        v = {**logic.pin_values(c, code), **SUPPLY}
        want = logic.evaluate(c, code)
        for o in outs:
            assert _drive(devs, v, o) == {want[o]}, (c, code, o)


@pytest.mark.parametrize("c", LOGIC)
def test_pass_gates_are_complementary_pairs(c):
    """Every nfet between two signal nets has a pfet across the same two nets whose
    gate is the other rail (a cell driven from the supplies has none such)."""
    devs = [d for d in cdl.load(c) if not set(SUPPLY) & {d["d"], d["s"]}]
    comp = {}
    for p, (pair, inv) in logic.rails(c).items():
        comp[p] = cell(c)["dual_rail"][pair] if not inv else pair
    n = [d for d in devs if "nfet" in d["model"]]
    p = [d for d in devs if "pfet" in d["model"]]
    pairs = sorted((tuple(sorted((d["d"], d["s"]))), comp[d["g"]]) for d in n)
    assert pairs == sorted((tuple(sorted((d["d"], d["s"]))), d["g"]) for d in p)
    assert len(n) == len(p) == len(set(pairs))


@pytest.mark.parametrize("c", LOGIC)
def test_supply_devices_are_static_pairs(c):
    """Every device with a drain or source on a supply is an nfet with its source on
    VGND or a pfet with its source on VPWR, and they come in pairs with the same gate
    and the same drain; the pass cells have none, drrest_1 two such pairs."""
    devs = [d for d in cdl.load(c) if set(SUPPLY) & {d["d"], d["s"]}]
    n = sorted((d["g"], d["d"]) for d in devs if "nfet" in d["model"])
    p = sorted((d["g"], d["d"]) for d in devs if "pfet" in d["model"])
    for d in devs:
        assert d["s"] == ("VGND" if "nfet" in d["model"] else "VPWR") and d["d"] not in SUPPLY, (c, d)
    assert n == p and len(set(n)) == len(n), c
    assert len(n) == (2 if c == "drrest_1" else 0), c


def test_fred_swap_of_c_and_a_is_seen_at_switch_level():
    """The planted patch's error in other words: a netlist that connects fred_1 by the
    swapped .subckt line (A on the C port, C on the A port) computes another function."""
    devs = cdl.load("fred_1")
    swap = {"C": "A", "A": "C"}
    devs = [{k: (swap.get(v, v) if k in ("d", "g", "s") else v) for k, v in d.items()} for d in devs]
    bad = 0
    for code in logic.codes("fred_1"):
        v = logic.pin_values("fred_1", code)
        want = logic.evaluate("fred_1", code)
        bad += any(_drive(devs, v, o) != {want[o]} for o in cell("fred_1")["outputs"])
    assert bad


# ------------------------------------------------------------------ damaged schematic
def _schematic(tmp_path: Path, edit) -> Path:
    root = tmp_path / "r"
    (root / "cells" / "feyn_1").mkdir(parents=True)
    t = (ROOT / "cells" / "feyn_1" / "schematic.yaml").read_text()
    (root / "cells" / "feyn_1" / "schematic.yaml").write_text(edit(t))
    return root


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace("w: nfet.w", "w: 1.26", 1), "must name a rule-table field"),
    (lambda t: t.replace("l: pfet.l", "l: pfet.length", 1), "not in cells.feyn_1.devices"),
    (lambda t: t.replace("model: nfet.model", "model: xfet.model", 1), "not in cells.feyn_1.devices"),
    (lambda t: t.replace(", b: VNB", "", 1), "has keys"),
    (lambda t: t.replace("d: Q,", "d: 'Q-1',", 1), "bad net"),
    (lambda t: t.replace("name: N1", "name: N0", 1), "repeated device name"),
    (lambda t: t.replace("cell: feyn_1", "cell: tap_1"), "not a schematic of cell"),
    (lambda t: t + "\n  - [unclosed\n", None),
])
def test_damaged_schematic_fails(tmp_path, edit, match):
    root = _schematic(tmp_path, edit)
    with pytest.raises(cdl.SchematicError, match=match):
        cdl.text("feyn_1", root)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.SchematicError, match="missing"):
        cdl.load("feyn_1", tmp_path)
