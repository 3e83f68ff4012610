"""Gate 3 (LVS), `python -m drevslice.signoff.lvs [cell ...]`, run in scratch copies
of the project.

- the product passes with no cell named (every cell of the rule table): each logic
  cell matches its CDL uniquely, without property errors, with the CDL's port order
  checked; the tap's ports agree, and every row tap_1 | X | tap_1 (X a cell with
  devices) matches a netlist in which X's bodies are on the rails;
- fault patches (tests/cases/faults), each run on the cells it damages with the
  tap, with the item that must fail and how. On feyn_1 and on fred_1: the only
  contact of a node removed, two inputs swapped (fred_1: control C against data A),
  an inner node cut, one nfet's W (CDL) and L (CDL and layout) just past netgen's
  1 % and W and L just inside, two ports swapped on the CDL's .subckt line (caught
  by the port-order check alone), one layout W past the tolerance (feyn_1: a step
  under one gate, not DRC-clean; fred_1: one ring's n-strip, four nfets, DRC-clean);
  tap_1's n-tap contact removed (caught by every row); fred_1's layout W fault is
  shown DRC-clean here (Magic full and the kit's KLayout deck on the row), its L
  fault in gate 2's run of every tool and deck (tests/gate2_drc/test_blind_spots.py,
  with fred_1's twins), so LVS alone catches them;
- the specification's planted patch, fred_1's CDL with control C and data A
  exchanged on the .subckt line, fails LVS by the port-order check alone;
- the CDL faults change no file but CDLs (the copies they run in take the product's
  GDS instead of a rebuild); for the planted patch the GDS built from the patched
  copy is shown equal to the product's byte for byte, so DRC (gate 2, run on the
  product) sees the same layout;
- issue 7's cells, toff_1 and drrest_1, each with a patch in every class of the
  fixed fault list that gate 3 catches, and the just-inside twins: the only contact
  of a node removed (toff_1: the licon of its p column c0, on R; drrest_1: the licon
  of A's poly contact, so that its row, where A is an inner net, still matches), two
  inputs swapped where the cell is asymmetric (toff_1: control A against target C;
  drrest_1: A against A_N), an inner node cut (toff_1: the lane joining the n and p
  sides of the series node I1; drrest_1, which has no series node: X's strap between
  its n and p drains), one nfet's W in the CDL just past netgen's 1 % and just inside
  (toff_1 at W 1.26: 1.273 and 1.2725; drrest_1 at W 0.65: 0.6566 and 0.6565, as
  |a-b| / mean(a, b) puts the limit at 0.65653), its L in the CDL (0.1516, 0.1514),
  one gate drawn 0.005 um longer (L 0.155; DRC-clean in every tool of gate 2:
  tests/gate2_drc/test_blind_spots.py runs it with the twins), two ports swapped
  on the .subckt line.  The gate judges each cell on its own (its item and its
  row), so each copy holds one patch of each of the two cells and the gate runs
  on both with the tap (PAIRED).  On toff_1, which maps onto itself with R and R_N,
  C and C_N, I1 and I2 exchanged, a W or L past the tolerance ends as "Top level
  cell failed pin matching" with the property error listed, as on fred_1 (below);
- a missing GDS, a missing CDL, netgen or Magic absent, a netgen that prints
  garbage, a tap named without a cell with devices and an unknown cell make the
  gate fail (exit 2), never pass.

The gate's runs in scratch copies (the product's and one per fault case) start in the
background when the product's copy is built, two at a time (each runs its checks two
at a time), in the order the tests read them; each test waits for its own run.

On fred_1 alone netgen resolves the cell's symmetry (C with C_N and A with B
exchanged maps the circuit onto itself) by property value before pin names: one
device past the W or L tolerance ends as "Top level cell failed pin matching" with
the property error listed (seen with netgen 1.5.321); the check asks for the
property error, whatever the match.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice.rules import cell_names
from drevslice.views import cdl

from harness import copy_project

from lvs_helpers import (TAP, Background, bin_without, drc_row, fake_tool, lvs_copy, patched_files, results,
                         row, run_gate)

FEYN = ("feyn_1", TAP)
FRED = ("fred_1", TAP)


@pytest.fixture(scope="module")
def built_product(tmp_path_factory) -> Path:
    """A copy of the product with every cell's GDS built."""
    return lvs_copy(tmp_path_factory.mktemp("lvs_product") / "p", cells=tuple(cell_names()))


@pytest.fixture(scope="module")
def background(request, tmp_path_factory, built_product):
    """The gate's run on the product and the runs of this module's fault cases that
    the session's tests read, started in that order, two at a time."""
    bg = Background(workers=2)
    bg.start("product", lambda: run_gate(built_product, cells=()))
    here = Path(__file__)
    for it in request.session.items:
        if Path(it.path) != here or not hasattr(it, "callspec"):
            continue
        key = _key(it.originalname, it.callspec.params)
        if key:
            _start(bg, key, tmp_path_factory, built_product)
    yield bg
    bg.close()


@pytest.fixture(scope="module")
def product(background, built_product) -> Path:
    p = background.result("product")
    assert p.returncode == 0, p.stdout + p.stderr
    return built_product


def _key(test: str, params: dict):
    """The background run a test reads: ("paired", class) or ("fault", patch)."""
    if test == "test_paired_fault":
        return ("paired", params["cls"])
    if test == "test_fault":
        return ("fault", params["patch"])
    return None


def _case(key) -> tuple[list[str], tuple[str, ...], str | None]:
    """(patches, cells the gate is run on, the cell whose row must be DRC-clean) of a key."""
    kind, name = key
    if kind == "paired":
        return [PAIRED[name][c][0] for c in PAIRED_CELLS], (*PAIRED_CELLS, TAP), None
    return [name], FAULT_CASES[name][0], DRC_CLEAN.get(name)


def _start(bg: Background, key, tmp_path_factory, built: Path) -> None:
    """Start the run of `key`: a copy with its patches (the product's GDS where they change
    CDLs alone), the gate on its cells, and where asked the DRC of its row."""
    if bg.started(key):
        return
    patches, cells, drc_cell = _case(key)
    dest = tmp_path_factory.mktemp(f"lvs_{key[0]}_{key[1]}")
    cdl_only = all(f.endswith(".cdl") for p in patches for f in patched_files(p))

    def job():
        copy = lvs_copy(dest / "c", patches, cells, gds_from=built if cdl_only else None)
        p = run_gate(copy, cells=cells)
        drc = drc_row(copy, drc_cell, dest / "drc") if drc_cell else None
        return copy, p, drc

    bg.start(key, job)


def case_run(background, tmp_path_factory, built_product, key):
    """The run of `key`: (copy, the gate's process, DRC of its row or None)."""
    _start(background, key, tmp_path_factory, built_product)
    return background.result(key)


def test_product_passes(product):
    res = results(product)
    assert res["pass"] is True
    assert res["cells"] == cell_names()
    logic = [c for c in cell_names() if cdl.load(c) and c != TAP]
    assert {"feyn_1", "fred_1"} <= set(logic)
    assert set(res["items"]) == set(cell_names()) | {row(x) for x in logic}
    for c in logic:
        f = res["items"][c]
        assert f["ok"] and f["match"] and f["property_errors"] == [] and f["port_order_errors"] == []
        assert f["wrapper_match"] is True
        assert f["schematic_ports"] == f["reference_ports"]
        assert res["items"][row(c)]["ok"] and res["items"][row(c)]["match"]
    assert res["items"][TAP]["ok"]
    text = (product / "runs" / "reports" / "lvs.txt").read_text()
    assert "RESULT: PASS" in text and "Circuits match uniquely." in text


# ------------------------------------------------------------------ faults
def _mismatch(r):         # netgen finds different circuits
    return not r["match"]


def _prop(kind):          # a property error on w or l, whatever the match
    return lambda r: any(f"'{kind}'" in p for p in r["property_errors"])


def _port_order_only(r):  # netgen matches, no property error, the port check fails
    return (r["match"] and not r["property_errors"] and r["port_order_errors"]
            and r["wrapper_match"] is False)


FAULT_CASES = {
    # patch: (cells the gate is run on, {item: check of its result}); items not named must pass
    "contact_removed": (FEYN, {"feyn_1": _mismatch, row("feyn_1"): _mismatch}),
    "inputs_swapped": (FEYN, {"feyn_1": _mismatch}),   # the row has no ports: names do not count there
    "inner_node_cut": (FEYN, {"feyn_1": _mismatch, row("feyn_1"): _mismatch}),
    "nfet_w_cdl_1p273": (FEYN, {"feyn_1": _prop("w"), row("feyn_1"): _prop("w")}),
    "nfet_w_cdl_1p2725_inside": (FEYN, {}),
    "nfet_l_cdl_0p1516": (FEYN, {"feyn_1": _prop("l"), row("feyn_1"): _prop("l")}),
    "nfet_l_cdl_0p1514_inside": (FEYN, {}),
    "nfet_l_0p155": (FEYN, {"feyn_1": _prop("l"), row("feyn_1"): _prop("l")}),
    "nfet_w_layout_1p275": (FEYN, {"feyn_1": _prop("w"), row("feyn_1"): _prop("w")}),
    "cdl_ports_swapped": (FEYN, {"feyn_1": _port_order_only}),
    "tap_ntap_contact_removed": (("feyn_1", "fred_1", TAP),
                                 {row("feyn_1"): _mismatch, row("fred_1"): _mismatch}),
    # fred_1
    "fred_1_cdl_c_a_swapped": (FRED, {"fred_1": _port_order_only}),   # the specification's planted patch
    "fred_1_cdl_ports_swapped": (FRED, {"fred_1": _port_order_only}),
    "fred_1_nfet_w_cdl_1p273": (FRED, {"fred_1": _prop("w"), row("fred_1"): _prop("w")}),
    "fred_1_nfet_w_cdl_1p2725_inside": (FRED, {}),
    "fred_1_nfet_l_cdl_0p1516": (FRED, {"fred_1": _prop("l"), row("fred_1"): _prop("l")}),
    "fred_1_nfet_l_cdl_0p1514_inside": (FRED, {}),
    "fred_1_contact_removed": (FRED, {"fred_1": _mismatch, row("fred_1"): _mismatch}),
    "fred_1_inputs_swapped": (FRED, {"fred_1": _mismatch}),   # control C against data A
    "fred_1_inner_node_cut": (FRED, {"fred_1": _mismatch, row("fred_1"): _mismatch}),
    "fred_1_nfet_l_0p155": (FRED, {"fred_1": _prop("l"), row("fred_1"): _prop("l")}),
    "fred_1_nfet_w_layout_1p275": (FRED, {"fred_1": _prop("w"), row("fred_1"): _prop("w")}),
}
# layout faults that LVS alone must catch: the test also runs Magic (drc(full)) and
# the kit's KLayout deck on tap_1 | fred_1 | tap_1 of the faulty layout and wants
# both clean (the L faults of feyn_1, fred_1 and issue 7's cells run through gate 2
# in tests/gate2_drc, every tool and deck; feyn_1's W step is not DRC-clean, see its
# patch)
DRC_CLEAN = {"fred_1_nfet_w_layout_1p275": "fred_1"}
CDL_FAULTS = sorted(p for p in FAULT_CASES if all(f.endswith(".cdl") for f in patched_files(p)))


# issue 7's cells: class -> {cell: (patch, {item: check of its result})}; one copy per
# class holds both cells' patches (the gate judges each cell and its row on its own)
PAIRED = {
    "contact_removed": {"toff_1": ("toff_1_contact_removed", {"toff_1": _mismatch, row("toff_1"): _mismatch}),
                        "drrest_1": ("drrest_1_contact_removed", {"drrest_1": _mismatch})},
    "inputs_swapped": {"toff_1": ("toff_1_inputs_swapped", {"toff_1": _mismatch, row("toff_1"): _mismatch}),
                       "drrest_1": ("drrest_1_inputs_swapped", {"drrest_1": _mismatch})},
    "inner_node_cut": {"toff_1": ("toff_1_inner_node_cut", {"toff_1": _mismatch, row("toff_1"): _mismatch}),
                       "drrest_1": ("drrest_1_inner_node_cut",
                                    {"drrest_1": _mismatch, row("drrest_1"): _mismatch})},
    "nfet_w_cdl": {"toff_1": ("toff_1_nfet_w_cdl_1p273", {"toff_1": _prop("w"), row("toff_1"): _prop("w")}),
                   "drrest_1": ("drrest_1_nfet_w_cdl_0p6566",
                                {"drrest_1": _prop("w"), row("drrest_1"): _prop("w")})},
    "nfet_w_cdl_inside": {"toff_1": ("toff_1_nfet_w_cdl_1p2725_inside", {}),
                          "drrest_1": ("drrest_1_nfet_w_cdl_0p6565_inside", {})},
    "nfet_l_cdl": {"toff_1": ("toff_1_nfet_l_cdl_0p1516", {"toff_1": _prop("l"), row("toff_1"): _prop("l")}),
                   "drrest_1": ("drrest_1_nfet_l_cdl_0p1516",
                                {"drrest_1": _prop("l"), row("drrest_1"): _prop("l")})},
    "nfet_l_cdl_inside": {"toff_1": ("toff_1_nfet_l_cdl_0p1514_inside", {}),
                          "drrest_1": ("drrest_1_nfet_l_cdl_0p1514_inside", {})},
    "nfet_l_layout": {"toff_1": ("toff_1_nfet_l_0p155", {"toff_1": _prop("l"), row("toff_1"): _prop("l")}),
                      "drrest_1": ("drrest_1_nfet_l_0p155",
                                   {"drrest_1": _prop("l"), row("drrest_1"): _prop("l")})},
    "cdl_ports_swapped": {"toff_1": ("toff_1_cdl_ports_swapped", {"toff_1": _port_order_only}),
                          "drrest_1": ("drrest_1_cdl_ports_swapped", {"drrest_1": _port_order_only})},
}
PAIRED_CELLS = ("toff_1", "drrest_1")


def test_paired_classes_name_a_patch_for_each_cell():
    for cls, by_cell in PAIRED.items():
        assert sorted(by_cell) == sorted(PAIRED_CELLS), cls


@pytest.mark.parametrize("cls", sorted(PAIRED))
def test_paired_fault(product, background, tmp_path_factory, cls):
    want = {item: check for c in PAIRED_CELLS for item, check in PAIRED[cls][c][1].items()}
    cells = (*PAIRED_CELLS, TAP)
    copy, p, _ = case_run(background, tmp_path_factory, product, ("paired", cls))
    assert p.returncode == (1 if want else 0), p.stdout + p.stderr
    res = results(copy)
    assert set(res["items"]) == set(cells) | {row(c) for c in PAIRED_CELLS}
    for item, r in res["items"].items():
        if item in want:
            assert not r["ok"], item
            assert want[item](r), (item, r)
        else:
            assert r["ok"], (item, r)
    text = (copy / "runs" / "reports" / "lvs.txt").read_text()
    assert ("RESULT: FAIL" if want else "RESULT: PASS") in text


@pytest.mark.parametrize("patch", sorted(FAULT_CASES))
def test_fault(product, background, tmp_path_factory, patch):
    cells, want = FAULT_CASES[patch]
    copy, p, found = case_run(background, tmp_path_factory, product, ("fault", patch))
    assert p.returncode == (1 if want else 0), p.stdout + p.stderr
    res = results(copy)
    assert set(want) <= set(res["items"])
    for item, r in res["items"].items():
        if item in want:
            assert not r["ok"], item
            assert want[item](r), (item, r)
        else:
            assert r["ok"], (item, r)
    text = (copy / "runs" / "reports" / "lvs.txt").read_text()
    assert ("RESULT: FAIL" if want else "RESULT: PASS") in text
    if patch in DRC_CLEAN:
        assert found == {"magic": [], "klayout": []}, found


def test_cdl_faults_are_listed():
    """The faults that change CDLs alone (no layout source)."""
    assert set(CDL_FAULTS) == {p for p in FAULT_CASES if "cdl" in p}
    for p in CDL_FAULTS:
        assert patched_files(p) == [f"cells/{FAULT_CASES[p][0][0]}/drevslice__{FAULT_CASES[p][0][0]}.cdl"], p


def test_planted_patch_leaves_the_layout_byte_identical(product, tmp_path):
    """The specification's planted patch (fred_1's CDL, C and A exchanged on the
    .subckt line) leaves the layout as it is: the GDS built from the patched copy
    equals the product's byte for byte, so DRC (gate 2, run on the product) stays
    clean on it. LVS fails on it (test_fault)."""
    cells = FAULT_CASES["fred_1_cdl_c_a_swapped"][0]
    copy = lvs_copy(tmp_path / "c", "fred_1_cdl_c_a_swapped", cells)
    for c in cells:
        name = f"drevslice__{c}.gds"
        assert (copy / "build" / "gds" / name).read_bytes() == (product / "build" / "gds" / name).read_bytes(), c


# ------------------------------------------------------------------ inputs removed or garbled
@pytest.fixture(scope="module")
def plain_copy(product, tmp_path_factory) -> Path:
    return lvs_copy(tmp_path_factory.mktemp("lvs_inputs") / "p", gds_from=product)


def test_missing_gds_fails(tmp_path):
    copy = copy_project(tmp_path / "c")      # never built
    p = run_gate(copy)
    assert p.returncode == 2 and "missing" in p.stderr


@pytest.mark.parametrize("c", ["feyn_1", "tap_1"])
def test_missing_cdl_fails(product, tmp_path, c):
    copy = lvs_copy(tmp_path / "c", gds_from=product)
    (copy / "cells" / c / f"drevslice__{c}.cdl").unlink()
    p = run_gate(copy)
    assert p.returncode == 2 and "CDL is missing" in p.stderr


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_tool_absent_fails(plain_copy, tmp_path, tool):
    p = run_gate(plain_copy, {"PATH": bin_without(tmp_path / "bin", tool)})
    assert p.returncode == 2 and f"'{tool}' is not on PATH" in p.stderr


def test_netgen_printing_garbage_fails(plain_copy, tmp_path):
    p = run_gate(plain_copy, {"PATH": fake_tool(tmp_path / "bin", "netgen", "echo garbage\nexit 0\n")})
    assert p.returncode == 2 and "netgen" in p.stderr


def test_empty_cdl_fails(product, tmp_path):
    copy = lvs_copy(tmp_path / "c", gds_from=product)
    (copy / "cells" / "feyn_1" / "drevslice__feyn_1.cdl").write_text("* nothing\n")
    p = run_gate(copy)
    assert p.returncode == 2 and "no subcircuit" in p.stderr


def test_tap_without_a_cell_with_devices_fails(plain_copy):
    p = run_gate(plain_copy, cells=(TAP,))
    assert p.returncode == 2 and "in a row with a cell that has devices" in p.stderr


def test_unknown_cell_fails(plain_copy):
    p = run_gate(plain_copy, cells=("feyn_1", "no_such_cell", TAP))
    assert p.returncode == 2 and "no_such_cell" in p.stderr
