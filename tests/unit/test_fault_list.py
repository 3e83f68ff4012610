"""The fixed fault list (tests/cases/faults/fault_list.yaml): every logic cell has a
patch in every damage class, each patch exists and is marked as a deliberate test bug,
and the gate named for the class has tests that name the patch."""
from __future__ import annotations

import re

import pytest
import yaml

from harness import FAULTS, MARK, ROOT

from drevslice.rules import platform

LIST = FAULTS / "fault_list.yaml"
CLASSES = ["spacing_cut", "contact_removed", "inputs_swapped_lvs", "inputs_swapped_func",
           "inner_node_cut", "lef_pin_off_shape", "liberty_delay_halved", "w_past_lvs_tolerance",
           "l_past_lvs_tolerance", "ports_swapped_subckt"]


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


@pytest.mark.parametrize("cls", CLASSES)
def test_every_logic_cell_has_a_patch_in_the_class(cls):
    row = load()[cls]
    for cell in platform()["roles"]["logic"]:
        assert cell in row, f"{LIST}: {cls} has no patch for {cell}"
        p = FAULTS / f"{row[cell]}.patch"
        assert p.is_file(), f"{p} is missing"
        assert p.read_text().startswith(MARK), f"{p}: first line does not start with '{MARK}'"
        assert named_in(row["gate"], row[cell], cell), f"no test in tests/{row['gate']} names {row[cell]}"


def test_a_cell_without_its_patch_is_found(tmp_path, monkeypatch):
    bad = load()
    del bad["spacing_cut"]["fred_1"]
    f = tmp_path / "fault_list.yaml"
    f.write_text(yaml.safe_dump({"classes": bad}))
    monkeypatch.setattr(__import__(__name__), "LIST", f)
    with pytest.raises(AssertionError, match="spacing_cut has no patch for fred_1"):
        test_every_logic_cell_has_a_patch_in_the_class("spacing_cut")
