"""drevslice.netgen.lvs with netgen and the kit's setup on small netlists:

- the property tolerance sits where the setup puts it (1 %): W and L each, the
  schematic larger and smaller, just inside passes, just outside fails;
- the port-order check: a swap on the schematic's .subckt line fails the strict
  check and, on its own, the wrapper compare; the layout's own port order (Magic
  orders by label) does not matter;
- a hierarchical schematic against a flat layout, and a layout row against a
  schematic row (as gate 7 compares the routed block); a row's cell
  written with its ports in another order (what the gate does and why);
- missing netlists or cells, netgen absent, netgen printing garbage, and netgen
  under a too small address-space limit fail (ToolError), never pass.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from drevslice import netgen
from drevslice.rules import ports
from drevslice.tools import ToolError
from drevslice.views import cdl

from lvs_helpers import fake_tool

CASES = Path(__file__).resolve().parent.parent / "cases" / "gate3_lvs"
LAYOUT = CASES / "feyn_1_magic.lvs.spice"      # recorded Magic extraction of feyn_1
CELL = "drevslice__feyn_1"


def one_fet(path: Path, w: float, l: float, name="c") -> Path:
    path.write_text(f".subckt {name} d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w={w} l={l}\n.ends\n")
    return path


# ------------------------------------------------------------------ tolerance
# layout 1.26 / 0.15; values chosen so that the side of 1 % is the same whether the
# difference is taken relative to the smaller, the mean or the larger value
TOL = [
    ("w", 1.2725, True), ("w", 1.273, False),      # schematic larger
    ("w", 1.2476, True), ("w", 1.2473, False),     # schematic smaller
    ("l", 0.1514, True), ("l", 0.1516, False),
    ("l", 0.1486, True), ("l", 0.1484, False),
]


@pytest.mark.parametrize("prop,value,ok", TOL)
def test_property_tolerance(tmp_path, prop, value, ok):
    lay = one_fet(tmp_path / "lay.spice", 1.26, 0.15)
    w, l = (value, 0.15) if prop == "w" else (1.26, value)
    sch = one_fet(tmp_path / "sch.spice", w, l)
    r = netgen.lvs(lay, "c", sch, "c", tmp_path / "run", ports=["d", "g", "s", "b"])
    assert r.ok is ok
    assert bool(r.property_errors) is (not ok)
    if not ok:
        assert f"'{prop}'" in r.property_errors[0]


# ------------------------------------------------------------------ port order
def test_cell_matches_with_reference_order(tmp_path):
    r = netgen.lvs(LAYOUT, CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path, ports=ports("feyn_1"))
    assert r.ok, r
    assert r.layout_ports != r.schematic_ports          # Magic's label order is not the CDL's


def _swapped(tmp_path: Path, a: str, b: str) -> Path:
    t = cdl.cdl_path("feyn_1").read_text()
    line = next(ln for ln in t.splitlines() if ln.startswith(".subckt"))
    tok = line.split()
    i, j = tok.index(a), tok.index(b)
    tok[i], tok[j] = tok[j], tok[i]
    p = tmp_path / "swapped.spice"
    p.write_text(t.replace(line, " ".join(tok)))
    return p


@pytest.mark.parametrize("a,b", [("A", "B"), ("Q", "Q_N"), ("VGND", "VNB"), ("A_N", "B_N")])
def test_port_swap_fails_strict_check_and_wrapper(tmp_path, a, b):
    r = netgen.lvs(LAYOUT, CELL, _swapped(tmp_path, a, b), CELL, tmp_path / "run", ports=ports("feyn_1"))
    assert r.match and not r.property_errors           # netgen alone sees no difference
    assert not r.ok and not r.port_order_ok
    assert any("differ from the reference order" in e for e in r.port_order_errors)
    assert r.wrapper_match is False                     # the wrapper catches it on its own


def test_port_reference_defaults_to_the_schematic(tmp_path):
    r = netgen.lvs(LAYOUT, CELL, _swapped(tmp_path, "A", "B"), CELL, tmp_path / "run")
    assert r.port_reference == "schematic" and r.ok     # names agree; nothing to order against


def test_layout_port_missing_fails_port_check(tmp_path):
    t = LAYOUT.read_text().replace(" VNB\n", "\n", 1)   # drop VNB from the layout's .subckt line
    lay = tmp_path / "lay.spice"
    lay.write_text(t)
    r = netgen.lvs(lay, CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path / "run", ports=ports("feyn_1"))
    assert not r.ok
    assert any("layout ports" in e for e in r.port_order_errors)


# ------------------------------------------------------------------ hierarchy
def test_hierarchical_schematic_against_flat_layout(tmp_path):
    pins = " ".join(ports("feyn_1"))
    sch = tmp_path / "sch.spice"
    sch.write_text(f".include {cdl.cdl_path('feyn_1')}\n.subckt blk {pins}\nXu {pins} {CELL}\n.ends\n")
    lay = tmp_path / "lay.spice"
    lay.write_text(LAYOUT.read_text().replace(f".subckt {CELL} ", ".subckt blk "))
    r = netgen.lvs(lay, "blk", sch, "blk", tmp_path / "run", ports=ports("feyn_1"))
    assert r.ok, r.final


def test_row_against_hierarchical_layout(tmp_path):
    from drevslice.signoff.lvs import row_schematic

    sch = row_schematic(["tap_1", "feyn_1", "tap_1"], tmp_path / "row.spice", "drevslice_tap_feyn_tap")
    r = netgen.lvs(CASES / "tap_feyn_tap_magic.lvs.spice", "drevslice_tap_feyn_tap", sch,
                   "drevslice_tap_feyn_tap", tmp_path / "run", ports=[])
    assert r.ok, r.final


def test_row_with_body_not_tied_fails(tmp_path):
    """The row check sees the tap's work: a layout row whose feyn_1 VPB is a net of
    its own (no tap on the n-well) does not match."""
    t = (CASES / "tap_feyn_tap_magic.lvs.spice").read_text()
    t = t.replace("Xdrevslice__feyn_1_0 drevslice__tap_1_1/VPWR VSUBS", "Xdrevslice__feyn_1_0 floating_nwell VSUBS")
    lay = tmp_path / "lay.spice"
    lay.write_text(t)
    from drevslice.signoff.lvs import row_schematic

    sch = row_schematic(["tap_1", "feyn_1", "tap_1"], tmp_path / "row.spice", "drevslice_tap_feyn_tap")
    r = netgen.lvs(lay, "drevslice_tap_feyn_tap", sch, "drevslice_tap_feyn_tap", tmp_path / "run", ports=[])
    assert not r.match and not r.ok


@pytest.mark.parametrize("c", ["feyn_1", "fred_1"])
def test_row_port_order_of_the_cell(tmp_path, c):
    """Why the gate writes a row's cell with its ports in the extraction's order
    (row_schematic `order`): two rows written from the same CDL, one with the cell's
    .subckt ports in another order, are the same circuit, yet netgen 1.5.321 fails
    their top-level pin matching; written in the same order they match. (Should a
    later netgen match the first pair, this test says so and the reordering can go.)"""
    from drevslice.signoff.lvs import row_schematic

    row = ["tap_1", c, "tap_1"]
    order = {c: list(reversed(ports(c)))}
    cdl_order = row_schematic(row, tmp_path / "a.spice", "r")
    other = row_schematic(row, tmp_path / "b.spice", "r", order=order)
    same = row_schematic(row, tmp_path / "c.spice", "r", order=order)
    r = netgen.lvs(other, "r", cdl_order, "r", tmp_path / "run1", ports=[])
    assert not r.ok and "failed pin matching" in r.final, "netgen now matches rows whose port orders differ"
    r = netgen.lvs(other, "r", same, "r", tmp_path / "run2", ports=[])
    assert r.ok, r.final


def test_row_schematic_order_keeps_the_circuit(tmp_path):
    """The reordered subcircuit line names the same ports, and the instance connects
    them by name: each pin on the same net as in the CDL's order."""
    from drevslice.signoff.lvs import row_schematic

    order = list(reversed(ports("fred_1")))
    text = row_schematic(["tap_1", "fred_1", "tap_1"], tmp_path / "r.spice", "r",
                         order={"fred_1": order}).read_text()
    assert netgen.subckt_ports(text, "drevslice__fred_1") == order
    inst = next(ln.split() for ln in netgen.logical_lines(text) if ln.startswith("Xi1 "))
    nets = dict(zip(order, inst[1:-1]))
    assert nets["VPB"] == nets["VPWR"] == "VPWR" and nets["VNB"] == nets["VGND"] == "VGND"
    assert all(nets[p] == f"i1_{p}" for p in ports("fred_1") if not p.startswith("V"))
    devs = [ln for ln in netgen.logical_lines(text) if ln.startswith("XN") or ln.startswith("XP")]
    assert devs == [ln for ln in cdl.cdl_path("fred_1").read_text().splitlines() if ln.startswith("X")]
    # a name the CDL does not have: the CDL's order is kept
    text = row_schematic(["tap_1", "fred_1", "tap_1"], tmp_path / "s.spice", "r",
                         order={"fred_1": order[:-1] + ["X"]}).read_text()
    assert netgen.subckt_ports(text, "drevslice__fred_1") == ports("fred_1")


# ------------------------------------------------------------------ cannot run
def test_missing_netlists_fail(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        netgen.lvs(tmp_path / "none.spice", CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path)
    with pytest.raises(ToolError, match="missing"):
        netgen.lvs(LAYOUT, CELL, tmp_path / "none.spice", CELL, tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ToolError, match="no subcircuit"):
        netgen.lvs(LAYOUT, "nocell", cdl.cdl_path("feyn_1"), CELL, tmp_path)


def test_netgen_absent_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="not on PATH"):
        netgen.lvs(LAYOUT, CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path)


@pytest.mark.parametrize("script", ["echo garbage\nexit 0\n", "echo 'LVS Done.'\nexit 0\n",
                                    "printf 'Final result: \\nCircuits match uniquely.\\nLVS Done.\\n'\nexit 0\n",
                                    "exit 3\n"])
def test_netgen_garbage_fails(tmp_path, monkeypatch, script):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "netgen", script))
    with pytest.raises(ToolError):
        netgen.lvs(LAYOUT, CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path / "run", ports=ports("feyn_1"))


def test_address_space_limit_is_applied(tmp_path, monkeypatch):
    monkeypatch.setattr(netgen, "VMEM_KB", 2048)    # 2 MB: netgen cannot start in it
    with pytest.raises(ToolError):
        netgen.lvs(LAYOUT, CELL, cdl.cdl_path("feyn_1"), CELL, tmp_path, ports=ports("feyn_1"))
