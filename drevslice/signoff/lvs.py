"""Gate 3, LVS: `python -m drevslice.signoff.lvs [cell ...]` (no cell named: every
cell of the rule table).

For each cell: Magic extracts the layout (drevslice.magic.extract_lvs on
build/gds/drevslice__<cell>.gds), and netgen compares it with the committed CDL
(cells/<cell>/drevslice__<cell>.cdl, copied to a .spice name) with the kit's setup
(drevslice.netgen.lvs): the circuits must match uniquely, with no property
errors, and the CDL's `.subckt` port order must be drevslice.rules.ports(cell).

A cell without devices (the tap cell) cannot be compared by netgen alone (it
answers "no elements and/or nodes. Not checked."): for it the gate checks that the
extracted port names equal the CDL's, and checks what the tap does in rows: for
each named cell of the tap role and each named cell with devices X, the row
tap | X | tap (drevslice.arrays.build_array) is extracted and compared with a
netlist written from the CDLs in which X's body pins are on the tap's rails
(BODY_TIES: VPB on VPWR, VNB on VGND). Without the tap's connections the row's
extraction keeps VPB and VNB apart and netgen fails. A tap cell named without a
cell with devices cannot be checked: the gate does not run (exit 2).

The checks (each cell alone, each row) are independent: each runs in run folders of
its own, WORKERS at a time (DREVSLICE_LVS_WORKERS, default 2); the report lists them in
the order above.  The first check that cannot run stops the gate (exit 2), the
checks not yet started are not started.

Writes runs/reports/lvs.txt and runs/lvs/lvs_results.json; exits 0 on a pass, 1 on an LVS failure, 2 when a check
could not run (missing GDS or CDL, missing tool, output netgen leaves undecided).
"""
from __future__ import annotations

import datetime as _dt
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from ..report import finish, report_path
from .. import magic, netgen
from ..arrays import build_array
from ..build import LayoutError, layout
from ..cli import UsageError, gate_args, run_main
from ..rules import ROOT, TableError, cell, cell_names, full_name, ports, rules
from ..tools import ToolError, need, run, run_dir
from ..views import cdl

REPORT = report_path("lvs")
# what a tap does: each body pin of a cell is tied to this rail (a pin of the tap)
BODY_TIES = {"VPB": "VPWR", "VNB": "VGND"}
# checks at the same time (CI may have 2 cores)
WORKERS = int(os.environ.get("DREVSLICE_LVS_WORKERS", "2"))


@dataclass
class Item:
    name: str
    ok: bool
    lines: list[str]
    result: dict = field(default_factory=dict)


def _res(r: netgen.LVSResult) -> dict:
    return {"match": r.match, "final": r.final, "property_errors": r.property_errors,
            "layout_ports": r.layout_ports, "schematic_ports": r.schematic_ports,
            "reference_ports": r.reference_ports, "port_order_errors": r.port_order_errors,
            "wrapper_match": r.wrapper_match, "ok": r.ok}


def _cdl(c: str) -> Path:
    p = cdl.cdl_path(c)
    if not p.is_file():
        raise ToolError(f"{p}: the cell's CDL is missing")
    return p


def row_name(row: list[str]) -> str:
    return "row_" + "_".join(row)


def cell_lvs(c: str, rows: list[str]) -> Item:
    top = full_name(c)
    gds = layout(c)
    sch = cdl.spice_copy(c, run_dir("lvs", c, "netgen"))
    lay = magic.extract_lvs(gds, top, run_dir("lvs", c, "extract"))
    if cdl.load(c):
        r = netgen.lvs(lay, top, sch, top, run_dir("lvs", c, "netgen"), ports=ports(c))
        lines = [r.summary(),
                 f"  netgen final result: {r.final.splitlines()[0] if r.final else ''}",
                 f"  property errors: {len(r.property_errors)}"]
        lines += [f"    {p}" for p in r.property_errors]
        lines.append(f"  port order: CDL .subckt {' '.join(r.schematic_ports)}; reference {' '.join(r.reference_ports)}")
        lines.append(f"  port-order wrapper (CDL by position, layout by name): {r.wrapper_final.splitlines()[0]}")
        lines += [f"    {e}" for e in r.port_order_errors]
        return Item(c, r.ok, lines, _res(r))
    # no devices: netgen cannot compare the cell alone
    lay_ports = netgen.subckt_ports(netgen.read_netlist(lay), top)
    sch_ports = netgen.subckt_ports(netgen.read_netlist(sch), top)
    ok = sch_ports == ports(c) and sorted(lay_ports) == sorted(sch_ports)
    lines = [
        f"{top}: no devices; netgen does not compare a cell without devices (not run alone)",
        f"  extracted ports {' '.join(lay_ports)}; CDL .subckt {' '.join(sch_ports)}; "
        f"reference {' '.join(ports(c))}: {'equal' if ok else 'DIFFER'}",
    ]
    if rows:
        lines.append(f"  its connections are checked in the rows {', '.join(rows)} below")
    return Item(c, ok, result={"ok": ok, "layout_ports": lay_ports, "schematic_ports": sch_ports}, lines=lines)


def _with_ports(text: str, name: str, order: list[str]) -> str:
    """`text` (a netlist) with the `.subckt name` line's ports in `order` (the same
    names): the devices name their nets, so the circuit is unchanged."""
    out = []
    for ln in netgen.logical_lines(text):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            ln = " ".join([tok[0], name, *order, *[x for x in tok[2:] if "=" in x]])
        out.append(ln)
    return "\n".join(out) + "\n"


def row_schematic(row: list[str], path: Path, name: str, ties: dict[str, str] | None = None,
                  order: dict[str, list[str]] | None = None) -> Path:
    """Netlist of a row of abutted cells written from the CDLs: the cells with
    devices, their power pins on the shared rails and their body pins tied as the
    taps tie them (`ties`, default BODY_TIES); each instance's signal pins on nets of
    their own, connected by port name. The top has no ports (the extracted row has
    none: the labels lie in the cells).

    `order` ({cell: port names}, the order of the cell's subcircuit in the row's
    extraction) writes a cell's subcircuit with its ports in that order where the
    names are the CDL's. Seen with netgen 1.5.321: on a row of a cell whose circuit
    maps onto itself when some of its pins are exchanged (dual-rail cells have such
    pins), netgen can report "Top level cell failed pin matching" for two equal
    circuits when the cell's two subcircuit lines list the ports in different
    orders (tests/gate3_lvs/test_netgen_lvs.py), and matches when they agree. The
    CDL's own port order is checked with the cell alone (cell_lvs)."""
    ties = dict(BODY_TIES) if ties is None else ties
    rails = set(ties.values())
    text, inst, seen = [], [], set()
    for k, c in enumerate(row):
        if not cdl.load(c):
            continue  # Magic leaves cells without devices out of the extraction
        full = full_name(c)
        src = _cdl(c).read_text()
        pins = netgen.subckt_ports(src, full)
        want = (order or {}).get(c)
        if want and sorted(want) == sorted(pins) and len(set(want)) == len(want) and want != pins:
            src, pins = _with_ports(src, full, want), list(want)
        if c not in seen:
            text.append(src)
            seen.add(c)
        nets = [ties.get(p, p if p in rails else f"i{k}_{p}") for p in pins]
        inst.append(f"Xi{k} {' '.join(nets)} {full}")
    text.append(f".subckt {name}\n" + "\n".join(inst) + "\n.ends\n")
    path.write_text("\n".join(text))
    return path


def tap_ties(tap: str) -> dict[str, str]:
    """BODY_TIES, checked against the tap cell's pins (each rail must be one)."""
    missing = sorted(set(BODY_TIES.values()) - set(ports(tap)))
    if missing:
        raise ToolError(f"tech/rules.yaml cells.{tap}: the tap cell has no pin {', '.join(missing)} "
                        f"to tie the body pins {', '.join(BODY_TIES)} to")
    return dict(BODY_TIES)


def row_lvs(tap: str, x: str) -> Item:
    row = [tap, x, tap]
    name = row_name(row)
    paths = {c: layout(c) for c in (tap, x)}
    for c in paths:
        _cdl(c)
    ties = tap_ties(tap)
    top = f"drevslice_{name}"
    gds = build_array(top, [row], paths, run_dir("lvs", name, "gds") / f"{top}.gds")
    lay = magic.extract_lvs(gds, top, run_dir("lvs", name, "extract"))
    lay_text = netgen.read_netlist(lay)
    try:
        order = {x: netgen.subckt_ports(lay_text, full_name(x))}
    except ToolError:   # no such subcircuit in the extraction: netgen's compare fails on it
        order = {}
    cdl_pins = netgen.subckt_ports(_cdl(x).read_text(), full_name(x))
    if not order:
        how = f"its ports in the CDL's order (the extraction has no {full_name(x)})"
    elif sorted(order[x]) != sorted(cdl_pins):
        how = "its ports in the CDL's order (the extraction's port names differ)"
    else:
        how = "its ports in the extraction's order"
    sch = row_schematic(row, run_dir("lvs", name, "netgen") / f"{top}.spice", top, ties, order)
    r = netgen.lvs(lay, top, sch, top, run_dir("lvs", name, "netgen"), ports=[])
    tied = ", ".join(f"{b} on {v}" for b, v in ties.items())
    return Item(name, r.ok, result=_res(r), lines=[
        f"{r.summary()}",
        f"  row {' | '.join(row)}; schematic: {x} from its CDL with {tied} (what {tap} must do), {how}",
        f"  property errors: {len(r.property_errors)}",
    ] + [f"    {p}" for p in r.property_errors])


def plan(cells: list[str]) -> tuple[list[str], list[tuple[str, str]]]:
    """The cells checked alone and the rows (tap, X): every named tap cell with
    every named cell that has devices."""
    for c in cells:
        cell(c)  # TableError for a name without a row
    taps = [c for c in cells if cell(c).get("role") == "tap"]
    with_devices = [c for c in cells if c not in taps and cdl.load(c)]
    if taps and not with_devices:
        raise ToolError(f"the tap cell ({', '.join(taps)}) is checked in a row with a cell that has "
                        "devices: name one with it")
    return cells, [(t, x) for t in taps for x in with_devices]


def run_checks(alone: list[str], rows: list[tuple[str, str]]) -> list[Item]:
    """Each cell alone, then each row, WORKERS at a time (one run folder each); the
    items in that order.  The first check that cannot run stops the gate: its error
    is raised, the checks not started are cancelled."""
    jobs = [partial(cell_lvs, c, [row_name([t, x, t]) for t, x in rows if t == c]) for c in alone]
    jobs += [partial(row_lvs, t, x) for t, x in rows]
    pool = ThreadPoolExecutor(max_workers=max(1, WORKERS))
    try:
        futs = [pool.submit(j) for j in jobs]
        for f in as_completed(futs):      # in the order they end
            f.result()
        return [f.result() for f in futs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def versions() -> dict[str, str]:
    d = run_dir("lvs", "versions")
    m = run(["magic", "--version"], d, "magic_version.log").stdout.strip()
    return {"magic": f"Magic {m}", "netgen": netgen.version(d)}


def main(argv: list[str]) -> int:
    try:
        cells = gate_args(argv, "python -m drevslice.signoff.lvs").cells
        for t in ("magic", "netgen"):
            need(t)
        alone, rows = plan(cells)
        items = run_checks(alone, rows)
        ver = versions()
    except (ToolError, TableError, OSError, ValueError, cdl.SchematicError, UsageError, LayoutError) as e:
        print(f"LVS gate could not run: {e}", file=sys.stderr)
        return 2
    passed = all(i.ok for i in items)
    (run_dir("lvs") / "lvs_results.json").write_text(
        json.dumps({"pass": passed, "cells": cells, "items": {i.name: i.result for i in items}}, indent=1))
    lines = [
        "Gate 3 (LVS): Magic extraction (extract all; ext2spice lvs) against the CDL with netgen",
        f"and the kit's {netgen.setup_file().name} (w, l tolerance 1 %), plus the .subckt port order.",
        "Command: python -m drevslice.signoff.lvs" + "".join(f" {a}" for a in argv)
        + ("" if any(not a.startswith("--") and "=" not in a for a in argv)
           else f" (no cell named: every cell of the rule table, {' '.join(cells)})"),
        f"Run: {_dt.datetime.now().strftime('%Y-%m-%d %H:%M')}; {ver['magic']}; {ver['netgen']}; kit {rules()['kit']}",
        "",
    ]
    for i in items:
        lines.append(f"[{i.name}] {'pass' if i.ok else 'FAIL'}")
        lines += i.lines
    return finish(REPORT, lines, passed)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.lvs"))
