"""Gate 7 (routed block): python -m drevslice.signoff.block places, routes, merges and
checks the block of tech/specification.yaml `block` in a scratch copy of the
project, and passes; a block of feyn_1 alone (the parity cascade) passes too; the
checks it is made of fail on a damaged block:

- DRC: a met1 shape drawn 0.14 um (m1.2) from a rail passes both tools, 0.135 um fails
  both (the merged GDS of the run, changed in a scratch file);
- LVS: the routing of one net removed from the routed DEF (an open) fails, a
  schematic with two nets of one instance swapped fails, and so does the schematic
  made with a CDL whose .subckt line has two ports exchanged (the planted patches
  fred_1_cdl_c_a_swapped and cdl_ports_swapped, applied to a scratch copy);
- taps: pitch and row-end limits on both sides, a row without a tap, and the planted
  patch block_tapcell_distance_pitch (tapcell given the tap pitch instead of half of
  it) fails the whole gate;
- the netlist rule: instance order, pass-through pairs, one driver per net, the
  block's map one to one, the parity cascade for feyn_1 alone, and rows or a
  block.cells that the rule cannot take;
- inputs: missing GDS, missing LEF or a LEF without a block cell's MACRO, missing
  CDL, a Liberty without a block cell, OpenROAD absent, a garbled DEF or Verilog
  line, all fail.
"""
from __future__ import annotations

import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
import yaml

from harness import FAULTS, apply_patch, assert_tree_unchanged, copy_project, env_for, run_module, tree

from drevslice import klayout_drc
from drevslice.magic import drc as magic_drc
from drevslice.pdk import layers
from drevslice.rules import ROOT, cell, full_name, platform, rules, spec
from drevslice.signoff import block as B

SPEC_BLOCK = spec()["block"]
TOP = SPEC_BLOCK["name"]
BLOCK_CELLS = dict(SPEC_BLOCK["cells"])
TAP = platform()["roles"]["tap"]
CELLS = list(BLOCK_CELLS) + [TAP]
FEYN_ONLY = {"feyn_1": 8}


def block_cli(copy: Path, env=None) -> tuple[int, str]:
    before = tree(copy)
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.block"], cwd=copy,
                       env=env or env_for(copy), capture_output=True, text=True)
    assert_tree_unchanged(copy, before, "python -m drevslice.signoff.block")
    rep = copy / "runs" / "reports" / "block.txt"
    return p.returncode, rep.read_text() if rep.is_file() else p.stdout + p.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> Path:
    c = copy_project(tmp_path_factory.mktemp("block") / "proj")
    p = run_module(c, "drevslice.build", *CELLS)
    assert p.returncode == 0, p.stderr
    return c


@pytest.fixture(scope="module")
def routed(built) -> tuple[Path, str]:
    """The gate run once on the copy: (run folder, report)."""
    rc, rep = block_cli(built)
    assert rc == 0, rep
    return built / "runs" / "block", rep


def fresh(built: Path, tmp_path: Path) -> Path:
    d = tmp_path / "proj"
    shutil.copytree(built, d, ignore=shutil.ignore_patterns("runs", "reports"))
    return d


def with_block(copy: Path, **block) -> None:
    """Rewrite the copy's specification with block keys replaced."""
    f = copy / "tech" / "specification.yaml"
    sp = yaml.safe_load(f.read_text())
    sp["block"].update(block)
    f.write_text(yaml.safe_dump(sp, sort_keys=False))


def routed_netlist(rundir: Path) -> B.Netlist:
    return B.parse_verilog((rundir / "pnr" / f"{TOP}.v").read_text())


def instance_pattern(cells: dict[str, int]) -> str:
    parts = sorted([(full_name(c), str(n)) for c, n in cells.items()] + [(full_name(TAP), r"\d+")])
    return r"instances \{" + ", ".join(f"'{m}': {n}" for m, n in parts) + r"\}"


# ------------------------------------------------------------------ the gate on the project
def test_block_passes(routed):
    _, rep = routed
    assert rep.rstrip().endswith("RESULT: PASS")
    assert "Magic DRC (drc(full), latch-up LU.2/LU.3 included): 0 errors" in rep
    assert "KLayout DRC (kit deck, feol beol offgrid): 0 errors" in rep
    assert "Circuits match uniquely." in rep
    assert "detailed-route violations 0" in rep
    assert re.search(instance_pattern(BLOCK_CELLS), rep), rep
    assert "produced in-row pitch" in rep
    assert "reversible" in rep and "not reversible" not in rep


def test_block_holds_every_logic_cell_of_the_platform():
    """Issues 5 and 7: the routed block uses every logic cell of the platform (feyn_1,
    fred_1, toff_1, drrest_1) in one netlist; tap_1 comes in by tapcell."""
    assert set(BLOCK_CELLS) == set(platform()["roles"]["logic"]), BLOCK_CELLS


def test_routed_results_stay_in_runs(routed, built):
    rundir, _ = routed
    assert (rundir / "pnr" / "block.def").is_file()
    assert (rundir / "merge" / f"{TOP}.gds").is_file()
    assert not list((built / "runs" / "reports").glob("*.def")) and not list((built / "runs" / "reports").glob("*.gds"))
    assert not (built / "reports").exists()


def test_feyn_only_block_passes(built, tmp_path):
    """A block of feyn_1 alone (the parity cascade of the earlier gate) still passes."""
    c = fresh(built, tmp_path)
    with_block(c, name="drevslice_feyn_block", cells=dict(FEYN_ONLY))
    rc, rep = block_cli(c)
    assert rc == 0 and rep.rstrip().endswith("RESULT: PASS"), rep
    assert re.search(instance_pattern(FEYN_ONLY), rep), rep
    v = (c / "runs" / "block" / "pnr" / "drevslice_feyn_block.v").read_text()
    assert "drevslice__feyn_1 g2 (.A(y1), .A_N(y1_n), .B(x2), .B_N(x2_n), .Q(y2), .Q_N(y2_n));" in v


# ------------------------------------------------------------------ DRC, both sides of m1.2
def _met1_near_rail(src: Path, dst: Path, space: float) -> None:
    """Copy the merged GDS and draw one met1 shape `space` um left of the left end of
    the first row's VGND rail (the pdngen followpin at the core's left edge), in the
    die margin, after checking that no other met1 lies within 0.5 um of it."""
    lib = gdstk.read_gds(str(src))
    top = next(c for c in lib.cells if c.name == TOP)
    m1 = layers()["met1"]
    sites = sum(cell(c)["sites"] * n for c, n in BLOCK_CELLS.items())
    fp = B.floorplan(sites, float(B.block_spec()["core_utilisation"]))
    x_core, y_rail = fp.core[0], fp.core[1]
    w = B.T()["rail"]["width"] / 2
    x1 = round(x_core - space, 4)
    box = gdstk.rectangle((x1 - 0.5, y_rail - w), (x1, y_rail + w), layer=m1[0], datatype=m1[1])
    flat = top.copy("flatcopy").flatten()
    near = gdstk.rectangle((x1 - 1.0, y_rail - w - 0.5), (x_core - 0.001, y_rail + w + 0.5))
    others = [p for p in flat.polygons if (p.layer, p.datatype) == m1]
    assert not gdstk.boolean(others, near, "and"), "the test's met1 shape would meet other met1"
    top.add(box)
    lib.write_gds(str(dst))


@pytest.mark.parametrize("space,clean", [(0.14, True), (0.135, False)])
def test_drc_m1_space_both_tools(routed, tmp_path, space, clean):
    rundir, _ = routed
    g = tmp_path / f"{TOP}.gds"
    _met1_near_rail(rundir / "merge" / f"{TOP}.gds", g, space)
    (tmp_path / "magic").mkdir()
    m = magic_drc(g, TOP, tmp_path / "magic")
    k = klayout_drc.drc(g, TOP, tmp_path / "klayout")
    if clean:
        assert m == [] and k == [], (m, k)
    else:
        assert any("met1.2" in r for r, _ in m), m
        assert any(r.startswith("m1.2") for r, _ in k), k
        assert B.verdict(0, m, k, True, []) != []


# ------------------------------------------------------------------ LVS
def test_lvs_open_net_fails(routed, built, tmp_path):
    rundir, _ = routed
    nl = routed_netlist(rundir)
    net = nl.outputs[2]                         # the second output signal's true rail
    d = (rundir / "pnr" / "block.def").read_text()
    new, n = re.subn(rf"(- {net} \( PIN {net} \)[^\n]*\+ USE SIGNAL)\n\s+\+ ROUTED.*?;\n", r"\1 ;\n", d,
                     flags=re.S)
    assert n == 1
    (tmp_path / "open.def").write_text(new)
    gds = [built / "build" / "gds" / f"{full_name(c)}.gds" for c in CELLS]
    merged = B.merge(gds, B.kit_tlef(), tmp_path / "open.def", TOP, tmp_path / "merge")
    res = B.lvs(merged, nl, tmp_path)
    assert not res.match and not res.ok


def _swap_last_pair(sch: str, nl: B.Netlist, inst: str) -> str:
    """The schematic with the two rails of the instance's last input pair exchanged."""
    _, m, _ = next(i for i in nl.instances if i[0] == inst)
    c = B.short_of(m)
    t, f, _ = B.cell_pairs(c).inputs[-1]
    order = B.ports(c)
    line = next(x for x in sch.splitlines() if x.startswith(f"X{inst} "))
    tok = line.split()
    a, b = order.index(t) + 1, order.index(f) + 1
    tok[a], tok[b] = tok[b], tok[a]
    return sch.replace(line, " ".join(tok))


@pytest.mark.parametrize("c", list(BLOCK_CELLS))
def test_lvs_swapped_schematic_nets_fail(routed, tmp_path, c):
    rundir, _ = routed
    nl = routed_netlist(rundir)
    inst = next(i for i, m, _ in nl.instances if m == full_name(c))
    sch = _swap_last_pair(B.schematic_spice(nl), nl, inst)
    res = B.lvs(rundir / "merge" / f"{TOP}.gds", nl, tmp_path, schematic=sch)
    assert not res.ok


@pytest.mark.parametrize("patch,c", [("fred_1_cdl_c_a_swapped", "fred_1"), ("cdl_ports_swapped", "feyn_1")])
def test_lvs_planted_cdl_port_swap_fails(routed, tmp_path, patch, c):
    """The planted patch (two ports exchanged on the .subckt line of a cell's CDL,
    devices unchanged) applied to a scratch copy: the block's schematic instantiates
    the cell by the rule table's port order, so its LVS fails."""
    assert c in BLOCK_CELLS, f"the block of tech/specification.yaml holds no {c}"
    rundir, _ = routed
    cp = copy_project(tmp_path / "proj")
    apply_patch(cp, FAULTS / f"{patch}.patch")
    nl = routed_netlist(rundir)
    cdl = Path(platform()["views"]["cdl"].format(cell=c, name=full_name(c)))
    sch = B.schematic_spice(nl)
    assert f".include {ROOT / cdl}\n" in sch
    sch = sch.replace(f".include {ROOT / cdl}\n", f".include {cp / cdl}\n")
    clean = B.lvs(rundir / "merge" / f"{TOP}.gds", nl, tmp_path / "clean",
                  schematic=B.schematic_spice(nl))
    assert clean.ok
    res = B.lvs(rundir / "merge" / f"{TOP}.gds", nl, tmp_path / "patched", schematic=sch)
    assert not res.ok


# ------------------------------------------------------------------ taps, both sides
def _row(taps, start=0.0, end=40.0):
    return B.TapRow("R", start, end, taps)


def test_tap_pitch_limit_both_sides():
    mp = float(rules()["latchup"]["max_pitch"])           # 30.0
    assert B.tap_problems([_row([10.0, 10.0 + mp], 0.0, 10.0 + mp + 5)], mp) == []
    p = B.tap_problems([_row([10.0, 10.0 + mp + 0.005], 0.0, 10.0 + mp + 5)], mp)
    assert any("tap pitch" in x for x in p)


@pytest.mark.parametrize("side", ["start", "end"])
def test_tap_row_end_limit_both_sides(side):
    mp = float(rules()["latchup"]["max_pitch"])
    h = mp / 2
    if side == "start":
        ok = _row([h], 0.0, h + 1)
        bad = _row([h + 0.005], 0.0, h + 1)
    else:
        ok = _row([1.0], 0.0, 1.0 + h)
        bad = _row([1.0], 0.0, 1.0 + h + 0.005)
    assert B.tap_problems([ok], mp) == []
    assert any("row end" in x for x in B.tap_problems([bad], mp))


def test_tap_one_row_failing_among_passing_rows():
    mp = 30.0
    rows = [_row([10.0, 30.0], 0, 40), B.TapRow("R2", 0, 40, []), _row([10.0, 30.0], 0, 40)]
    p = B.tap_problems(rows, mp)
    assert p == ["R2: no tap"]


def test_greatest_in_both_orders():
    assert B.greatest([1.0, 29.9]) == 29.9
    assert B.greatest([29.9, 1.0]) == 29.9
    with pytest.raises(ValueError):
        B.greatest([])


def test_verdict_each_term_just_past_zero():
    assert B.verdict(0, [], [], True, []) == []
    assert B.verdict(1, [], [], True, []) != []
    assert B.verdict(0, [("x", 1)], [], True, []) != []
    assert B.verdict(0, [], [("x", 1)], True, []) != []
    assert B.verdict(0, [], [], False, []) != []
    assert B.verdict(0, [], [], True, ["R: no tap"]) != []


def test_tap_rows_from_def(routed):
    rundir, _ = routed
    d = B.parse_def((rundir / "pnr" / "block.def").read_text())
    trs = B.tap_rows(d)
    assert len(trs) == B.ROWS and all(r.taps for r in trs)
    assert B.tap_problems(trs, float(rules()["latchup"]["max_pitch"])) == []


def test_planted_tapcell_distance_pitch_fails(built, tmp_path):
    """The planted patch: tapcell given the derived tap pitch (29.44 um) instead of
    half of it; the rows start too far from their first tapcell tap.  (The taps that
    fill the gaps keep the layout itself clear of LU.2/LU.3, so the tap placement
    check is what catches it.)"""
    c = fresh(built, tmp_path)
    apply_patch(c, FAULTS / "block_tapcell_distance_pitch.patch")
    # the patch changes the rule table, a source of every layout: rebuild (the gate
    # refuses layouts older than their sources); the cells come out the same
    assert run_module(c, "drevslice.build", *CELLS).returncode == 0
    rc, rep = block_cli(c)
    assert rc == 1 and rep.rstrip().endswith("RESULT: FAIL"), rep
    assert "tapcell -distance 29.44" in rep
    assert re.search(r"FAIL ROW_\d: a row end lies [\d.]+ um from the nearest tap contact", rep), rep


# ------------------------------------------------------------------ the netlist rule
def test_instance_order_spreads_the_cells():
    f, r = "feyn_1", "fred_1"
    assert B.instance_order({f: 8, r: 4}) == [f, r, f, f, r, f, f, r, f, f, r, f]
    assert B.instance_order({f: 1, r: 1}) == [f, r]
    assert B.instance_order({r: 1, f: 1}) == [r, f]
    assert B.instance_order({f: 3}) == [f, f, f]


def _all_codes(nl: B.Netlist):
    trues = [n for n in nl.inputs if not n.endswith(B.COMPLEMENT)]
    for bits in itertools.product((0, 1), repeat=len(trues)):
        yield dict(zip(trues, bits))


def test_feyn_only_netlist_is_the_parity_cascade():
    nl = B.block_netlist("t", {"feyn_1": 4})
    assert nl.inputs == [s for k in range(5) for s in (f"x{k}", f"x{k}_n")]
    assert nl.outputs == [s for k in range(1, 5) for s in (f"y{k}", f"y{k}_n")]
    for x in _all_codes(nl):
        v = B.block_function(nl, x)
        for k in range(1, 5):
            assert v[f"y{k}"] == sum(x[f"x{j}"] for j in range(k + 1)) % 2


@pytest.mark.parametrize("cells", [{"feyn_1": 3, "fred_1": 2}, {"fred_1": 2, "feyn_1": 1}, {"fred_1": 3},
                                   {"toff_1": 2, "drrest_1": 1}, {"drrest_1": 2, "toff_1": 1, "feyn_1": 1}])
def test_netlist_connections_and_one_to_one(cells):
    nl = B.block_netlist("t", cells)
    drivers: dict[str, list[str]] = {}
    loads: dict[str, int] = {}
    through_nets = set()
    for inst, m, conns in nl.instances:
        row = cell(B.short_of(m))
        assert list(conns) == list(row["inputs"]) + list(row["outputs"]), inst
        for p in row["outputs"]:
            drivers.setdefault(conns[p], []).append(f"{inst}.{p}")
        for p in row["inputs"]:
            loads[conns[p]] = loads.get(conns[p], 0) + 1
        through_nets |= {conns[p] for p in row["through_inputs"]}
    assert all(len(d) == 1 for d in drivers.values()), drivers
    assert not set(drivers) & set(nl.inputs)
    assert set(nl.outputs) <= set(drivers)
    assert all(loads.get(n) for n in set(drivers) - set(nl.outputs))   # an internal net feeds a cell
    assert all(loads.get(n) for n in nl.inputs)                         # every input is used
    for inst, m, conns in nl.instances[1:]:                             # the chain is one piece
        assert any(conns[p] in drivers for p in cell(B.short_of(m))["inputs"]), inst
    # the block's map: (outputs, inputs that pass straight through) from the inputs
    trues = [n for n in nl.inputs if not n.endswith(B.COMPLEMENT)]
    through = [n for n in trues if n in through_nets]
    outs = [n for n in nl.outputs if not n.endswith(B.COMPLEMENT)]
    assert len(outs) + len(through) == len(trues)
    seen = set()
    for x in _all_codes(nl):
        v = B.block_function(nl, x)
        assert all(v[n + B.COMPLEMENT] == 1 - v[n] for n in outs)
        seen.add(tuple(v[n] for n in outs) + tuple(x[n] for n in through))
    assert len(seen) == 2 ** len(trues)


def test_every_block_cell_is_one_to_one():
    assert all(B.one_to_one(c) for c in BLOCK_CELLS)


def test_schematic_ports_and_globals():
    nl = B.parse_verilog(B.block_verilog(TOP, {"feyn_1": 2}))
    sch = B.schematic_spice(nl)
    assert "Xg2 y1 y1_n x2 x2_n VGND VGND VPWR VPWR y2 y2_n drevslice__feyn_1" in sch
    nl = B.parse_verilog(B.block_verilog(TOP, {"feyn_1": 1, "fred_1": 1}))
    sch = B.schematic_spice(nl)
    assert "Xg2 y1 y1_n x2 x2_n x3 x3_n VGND VGND VPWR VPWR y2 y2_n y3 y3_n drevslice__fred_1" in sch
    nl = B.parse_verilog(B.block_verilog(TOP, {"toff_1": 1, "drrest_1": 1}))
    sch = B.schematic_spice(nl)
    # the restorer takes the Toffoli gate's output and ends it; its supply pins on the rails
    assert "Xg2 y1 y1_n VGND VGND VPWR VPWR y2 y2_n drevslice__drrest_1" in sch
    assert nl.outputs == ["y2", "y2_n"]
    nl.instances[0][2].pop("B_N")
    with pytest.raises(B.BlockError, match="not connected"):
        B.schematic_spice(nl)


@pytest.mark.parametrize("cells,msg", [
    ({"tap_1": 2}, "not a logic cell"),
    ({"nosuch_1": 2}, "no row in"),
    ({"feyn_1": 0}, "expected a whole number"),
    ({"feyn_1": 2.5}, "expected a whole number"),
    ({"feyn_1": True}, "expected a whole number"),
    ({}, "expected a mapping"),
])
def test_block_cells_refused(cells, msg):
    with pytest.raises(B.BlockError, match=msg):
        B.block_cells({"cells": cells})


def _row_changed(monkeypatch, c: str, **changes):
    row = dict(cell(c), **changes)
    real = B.cell
    monkeypatch.setattr(B, "cell", lambda n: row if n == c else real(n))


@pytest.mark.parametrize("changes,msg", [
    ({"gate_inputs": ["A"], "pass_inputs": ["A_N", "B", "B_N"]}, "both rails of the input pair A/A_N"),
    ({"gate_inputs": ["A", "A_N", "B"], "pass_inputs": ["B", "B_N"]}, "both rails of the input pair B/B_N"),
    ({"outputs": ["Q", "Q_N", "Z"]}, r"outputs \['Z'\] belong to no dual_rail pair"),
    ({"outputs": []}, "needs outputs"),
    ({"inputs": ["A", "A_N", "B", "B_N", "E"]}, "belong to no dual_rail pair"),
    ({"through_inputs": ["A"]}, "both rails of the input pair A/A_N or neither"),
])
def test_rows_the_rule_cannot_take(monkeypatch, changes, msg):
    _row_changed(monkeypatch, "feyn_1", **changes)
    with pytest.raises(B.BlockError, match=msg):
        B.block_netlist("t", {"feyn_1": 2})


def test_not_one_to_one_is_seen(monkeypatch):
    _row_changed(monkeypatch, "feyn_1", logic={"Q": "A & B", "Q_N": "!(A & B)"})
    assert not B.one_to_one("feyn_1")


# ------------------------------------------------------------------ garbled and missing inputs
def test_garbled_def_component_line():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 100 ) ;\n"
            "ROW ROW_0 s 0 0 N DO 2 BY 1 STEP 460 0 ;\n"
            "COMPONENTS 1 ;\n    - g1 drevslice__feyn_1 + PLACED ( 0 0 N ;\nEND COMPONENTS\n")
    with pytest.raises(B.BlockError, match="unreadable component"):
        B.parse_def(text)


def test_def_component_count_mismatch():
    text = ("UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 100 100 ) ;\n"
            "ROW ROW_0 s 0 0 N DO 2 BY 1 STEP 460 0 ;\n"
            "COMPONENTS 2 ;\n    - g1 drevslice__feyn_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(B.BlockError, match="COMPONENTS says 2"):
        B.parse_def(text)


def test_garbled_verilog():
    v = B.block_verilog(TOP, BLOCK_CELLS)
    B.parse_verilog(v)
    with pytest.raises(B.BlockError):
        B.parse_verilog(v.replace(".B(x1)", ".B(x1", 1))
    with pytest.raises(B.BlockError):
        B.parse_verilog(v.replace("endmodule", ""))


def test_floorplan_keeps_the_utilisation():
    fp = B.floorplan(56, 40.0)
    assert fp.row_sites == 70 and abs(fp.utilisation - 0.40) < 1e-9
    fp = B.floorplan(57, 40.0)
    assert fp.utilisation <= 0.40


def test_liberty_without_a_block_cell_fails(tmp_path):
    nl = B.Netlist("t", ["x0", "x0_n"], [], [("g1", "drevslice__nonesuch_1", {})])
    lines, probs = B.sta_section(nl, tmp_path / "t.v", tmp_path)
    assert lines == [] and probs and "has no cell drevslice__nonesuch_1" in probs[0]


def test_missing_gds_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "build" / "gds" / f"{full_name(TAP)}.gds").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and "is missing" in rep and rep.rstrip().endswith("RESULT: FAIL")


def test_missing_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    (c / "lib" / "drevslice.lef").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and "drevslice.lef is missing" in rep


@pytest.mark.parametrize("c", list(BLOCK_CELLS))
def test_lef_without_a_block_cell_macro_fails(built, tmp_path, c):
    cp = fresh(built, tmp_path)
    lef = cp / "lib" / "drevslice.lef"
    text, n = re.subn(rf"^MACRO {full_name(c)}\n.*?^END {full_name(c)}\n", "", lef.read_text(),
                      flags=re.M | re.S)
    assert n == 1
    lef.write_text(text)
    rc, rep = block_cli(cp)
    assert rc == 1 and f"has no MACRO {full_name(c)}" in rep


def test_missing_cdl_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    first = next(iter(BLOCK_CELLS))
    (c / "cells" / first / f"{full_name(first)}.cdl").unlink()
    rc, rep = block_cli(c)
    assert rc == 1 and ".cdl is missing" in rep


def test_openroad_absent_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("magic", "netgen", "klayout", "sta", "git"):
        p = shutil.which(tool)
        if p:
            os.symlink(p, bindir / tool)
    e = env_for(c)
    e["PATH"] = f"{bindir}:/usr/bin:/bin"
    assert shutil.which("openroad", path=e["PATH"]) is None
    rc, rep = block_cli(c, e)
    assert rc == 1 and "openroad" in rep and rep.rstrip().endswith("RESULT: FAIL")


def test_missing_tech_lef_fails(built, tmp_path):
    c = fresh(built, tmp_path)
    e = env_for(c)
    e["FLOW_HOME"] = str(tmp_path / "noflow")
    rc, rep = block_cli(c, e)
    assert rc == 1 and "tech LEF" in rep
