"""Gate 3 (LVS), `python -m drevslice.signoff.lvs feyn_1 tap_1`, run in scratch
copies of the project.

- the product passes: feyn_1 matches its CDL uniquely, without property errors,
  with the CDL's port order checked; tap_1's ports agree and the row
  tap_1 | feyn_1 | tap_1 matches a netlist in which feyn_1's bodies are on the rails;
- fault patches (tests/cases/faults), each with the item that must fail and how:
  the only contact of a node removed, A and B swapped, an inner node cut, one
  nfet's W (CDL) and L (CDL and layout) just past netgen's 1 % and W and L just
  inside, the layout W step, two ports swapped on the CDL's .subckt line (caught
  by the port-order check alone), tap_1's n-tap contact removed (caught by the row);
- the layout-changing faults that LVS alone must catch leave DRC clean (the L
  fault is also run through gate 2 in tests/gate2_drc); the CDL faults change no
  layout source;
- a missing GDS, a missing CDL, netgen or Magic absent and a netgen that prints
  garbage make the gate fail (exit 2), never pass.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from harness import FAULTS, copy_project

from lvs_helpers import bin_without, built_copy, fake_tool, results, run_gate


@pytest.fixture(scope="module")
def product(tmp_path_factory) -> Path:
    copy = built_copy(tmp_path_factory.mktemp("lvs_product") / "p")
    p = run_gate(copy)
    assert p.returncode == 0, p.stdout + p.stderr
    return copy


def test_product_passes(product):
    res = results(product)
    assert res["pass"] is True
    f = res["items"]["feyn_1"]
    assert f["ok"] and f["match"] and f["property_errors"] == [] and f["port_order_errors"] == []
    assert f["wrapper_match"] is True
    assert f["schematic_ports"] == f["reference_ports"]
    assert res["items"]["tap_1"]["ok"]
    assert res["items"]["tap_feyn_tap"]["ok"] and res["items"]["tap_feyn_tap"]["match"]
    text = (product / "reports" / "lvs.txt").read_text()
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
    # patch: {item: check of its result}; items not named must pass
    "contact_removed": {"feyn_1": _mismatch, "tap_feyn_tap": _mismatch},
    "inputs_swapped": {"feyn_1": _mismatch},          # the row has no ports: names do not count there
    "inner_node_cut": {"feyn_1": _mismatch, "tap_feyn_tap": _mismatch},
    "nfet_w_cdl_1p273": {"feyn_1": _prop("w"), "tap_feyn_tap": _prop("w")},
    "nfet_w_cdl_1p2725_inside": {},
    "nfet_l_cdl_0p1516": {"feyn_1": _prop("l"), "tap_feyn_tap": _prop("l")},
    "nfet_l_cdl_0p1514_inside": {},
    "nfet_l_0p155": {"feyn_1": _prop("l"), "tap_feyn_tap": _prop("l")},
    "nfet_w_layout_1p275": {"feyn_1": _prop("w"), "tap_feyn_tap": _prop("w")},
    "cdl_ports_swapped": {"feyn_1": _port_order_only},
    "tap_ntap_contact_removed": {"tap_feyn_tap": _mismatch},
}


@pytest.mark.parametrize("patch", sorted(FAULT_CASES))
def test_fault(tmp_path, patch):
    want = FAULT_CASES[patch]
    copy = built_copy(tmp_path / "c", patch)
    p = run_gate(copy)
    assert p.returncode == (1 if want else 0), p.stdout + p.stderr
    res = results(copy)
    for item, r in res["items"].items():
        if item in want:
            assert not r["ok"], item
            assert want[item](r), (item, r)
        else:
            assert r["ok"], (item, r)
    text = (copy / "reports" / "lvs.txt").read_text()
    assert ("RESULT: FAIL" if want else "RESULT: PASS") in text


@pytest.mark.parametrize("patch", sorted(p for p in FAULT_CASES if "cdl" in p))
def test_cdl_faults_change_no_layout_source(patch):
    """A fault in the CDL leaves the layout, and so DRC, as it is."""
    text = (FAULTS / f"{patch}.patch").read_text()
    files = [ln.split()[-1] for ln in text.splitlines() if ln.startswith("+++ ")]
    assert files and all(f.endswith(".cdl") for f in files)


# ------------------------------------------------------------------ inputs removed or garbled
@pytest.fixture(scope="module")
def plain_copy(tmp_path_factory) -> Path:
    return built_copy(tmp_path_factory.mktemp("lvs_inputs") / "p")


def test_missing_gds_fails(tmp_path):
    copy = copy_project(tmp_path / "c")      # never built
    p = run_gate(copy)
    assert p.returncode == 2 and "missing" in p.stderr


def test_missing_cdl_fails(tmp_path):
    copy = built_copy(tmp_path / "c")
    (copy / "cells" / "feyn_1" / "drevslice__feyn_1.cdl").unlink()
    p = run_gate(copy)
    assert p.returncode == 2 and "CDL is missing" in p.stderr


def test_missing_tap_cdl_fails(tmp_path):
    copy = built_copy(tmp_path / "c")
    (copy / "cells" / "tap_1" / "drevslice__tap_1.cdl").unlink()
    p = run_gate(copy)
    assert p.returncode == 2 and "CDL is missing" in p.stderr


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_tool_absent_fails(plain_copy, tmp_path, tool):
    p = run_gate(plain_copy, {"PATH": bin_without(tmp_path / "bin", tool)})
    assert p.returncode == 2 and f"'{tool}' is not on PATH" in p.stderr


def test_netgen_printing_garbage_fails(plain_copy, tmp_path):
    p = run_gate(plain_copy, {"PATH": fake_tool(tmp_path / "bin", "netgen", "echo garbage\nexit 0\n")})
    assert p.returncode == 2 and "netgen" in p.stderr


def test_empty_cdl_fails(tmp_path):
    copy = built_copy(tmp_path / "c")
    (copy / "cells" / "feyn_1" / "drevslice__feyn_1.cdl").write_text("* nothing\n")
    p = run_gate(copy)
    assert p.returncode == 2 and "no subcircuit" in p.stderr
