"""The fixed fault list (tests/cases/faults/fault_list.yaml): every logic cell has a
patch in every damage class (every cell of the rule table, in a class marked
`cells: all`, unless a reason stands under `not_applicable`), each patch and each
just-inside twin (`inside`) exists and is marked as a deliberate test bug, and the
gate named for the class has tests that name it."""
from __future__ import annotations

import re

import pytest
import yaml

from harness import FAULTS, MARK, ROOT

from drevslice.rules import cell_names, platform

LIST = FAULTS / "fault_list.yaml"
CLASSES = ["spacing_cut", "contact_removed", "inputs_swapped_lvs", "inputs_swapped_func",
           "inner_node_cut", "lef_pin_off_shape", "liberty_delay_halved", "w_past_lvs_tolerance",
           "l_past_lvs_tolerance", "ports_swapped_subckt",
           # issue 6: gate 2's blind spots, on every cell that has the feature
           "licon_oversized", "licon_oversized_one_step", "npc_removed", "npc_short",
           "rail_removed_under_pin", "rail_narrowed_under_pin"]
KEYS = {"gate", "cells", "inside", "not_applicable"}


def load() -> dict:
    return yaml.safe_load(LIST.read_text())["classes"]


def named_in(gate: str, patch: str, cell: str) -> bool:
    """A test of the gate names the patch, or builds it from the cell's name
    (e.g. f"liberty_delay_halved_{c}" or f"{cell}_lef_pin_off_shape")."""
    text = "\n".join(p.read_text() for p in (ROOT / "tests" / gate).rglob("*.py"))
    if re.search(rf"(?<![A-Za-z0-9_]){re.escape(patch)}(?![A-Za-z0-9_])", text):
        return True
    # the cell's name replaced by an f-string field: "liberty_delay_halved_{" / "}_lef_pin..."
    if patch.startswith(cell + "_"):
        pat = r"\}_" + re.escape(patch[len(cell) + 1:])
    elif patch.endswith("_" + cell):
        pat = re.escape(patch[:-len(cell) - 1]) + r"_\{"
    else:
        return False
    return bool(re.search(pat, text))


def test_the_list_holds_every_class_the_specification_names():
    assert sorted(load()) == sorted(CLASSES)


def cells_of(row: dict) -> list[str]:
    """The cells a class applies to: every cell of the rule table for `cells: all`,
    else the logic cells."""
    if row.get("cells", "logic") == "all":
        return cell_names()
    assert row.get("cells", "logic") == "logic", f"{LIST}: cells: {row['cells']!r} (expected all or logic)"
    return list(platform()["roles"]["logic"])


def _patch_ok(row: dict, name: str, cell: str) -> None:
    p = FAULTS / f"{name}.patch"
    assert p.is_file(), f"{p} is missing"
    assert p.read_text().startswith(MARK), f"{p}: first line does not start with '{MARK}'"
    assert named_in(row["gate"], name, cell), f"no test in tests/{row['gate']} names {name}"


@pytest.mark.parametrize("cls", CLASSES)
def test_every_logic_cell_has_a_patch_in_the_class(cls):
    row = load()[cls]
    na = row.get("not_applicable", {})
    for cell in cells_of(row):
        if cell in na:
            assert cell not in row, f"{LIST}: {cls} gives {cell} a patch and a reason for none"
            assert isinstance(na[cell], str) and na[cell].strip(), f"{LIST}: {cls}: no reason for {cell}"
            continue
        assert cell in row, f"{LIST}: {cls} has no patch for {cell}"
        _patch_ok(row, row[cell], cell)
    for cell, name in row.get("inside", {}).items():
        assert cell in cells_of(row) and cell not in na, f"{LIST}: {cls}: twin for {cell}, which has no patch"
        _patch_ok(row, name, cell)
    extra = set(row) - KEYS - set(cell_names())
    assert not extra, f"{LIST}: {cls}: unknown keys {sorted(extra)}"


def test_a_cell_without_its_patch_is_found(tmp_path, monkeypatch):
    bad = load()
    del bad["spacing_cut"]["fred_1"]
    f = tmp_path / "fault_list.yaml"
    f.write_text(yaml.safe_dump({"classes": bad}))
    monkeypatch.setattr(__import__(__name__), "LIST", f)
    with pytest.raises(AssertionError, match="spacing_cut has no patch for fred_1"):
        test_every_logic_cell_has_a_patch_in_the_class("spacing_cut")


def test_a_cell_of_an_all_cells_class_without_patch_or_reason_is_found(tmp_path, monkeypatch):
    bad = load()
    del bad["npc_removed"]["not_applicable"]
    f = tmp_path / "fault_list.yaml"
    f.write_text(yaml.safe_dump({"classes": bad}))
    monkeypatch.setattr(__import__(__name__), "LIST", f)
    with pytest.raises(AssertionError, match="npc_removed has no patch for tap_1"):
        test_every_logic_cell_has_a_patch_in_the_class("npc_removed")


def test_a_missing_twin_is_found(tmp_path, monkeypatch):
    bad = load()
    bad["npc_short"]["inside"]["feyn_1"] = "no_such_twin"
    f = tmp_path / "fault_list.yaml"
    f.write_text(yaml.safe_dump({"classes": bad}))
    monkeypatch.setattr(__import__(__name__), "LIST", f)
    with pytest.raises(AssertionError, match="no_such_twin.patch is missing"):
        test_every_logic_cell_has_a_patch_in_the_class("npc_short")
