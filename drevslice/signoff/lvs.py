"""Gate 3, LVS: `python -m drevslice.signoff.lvs feyn_1 tap_1`.

For each cell: Magic extracts the layout (drevslice.magic.extract_lvs on
build/gds/drevslice__<cell>.gds), and netgen compares it with the committed CDL
(cells/<cell>/drevslice__<cell>.cdl, copied to a .spice name) with the kit's setup
(drevslice.netgen.lvs): the circuits must match uniquely, with no property
errors, and the CDL's `.subckt` port order must be drevslice.rules.ports(cell).

A cell without devices (tap_1) cannot be compared by netgen alone (it answers
"no elements and/or nodes. Not checked."): for it the gate checks that the
extracted port names equal the CDL's, and checks what the tap does in a row:
tap_1 | feyn_1 | tap_1 (drevslice.arrays) is extracted and compared with a
netlist written from the CDLs in which feyn_1's VPB is VPWR and its VNB is VGND.
Without the tap's connections the row's extraction keeps VPB and VNB apart and
netgen fails.

Writes reports/lvs.txt and runs/lvs/lvs_results.json; exits 0 on a pass, 1 on an LVS failure, 2 when a check
could not run (missing GDS or CDL, missing tool, output netgen leaves undecided).
"""
from __future__ import annotations

import datetime as _dt
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..report import finish
from .. import magic, netgen
from ..arrays import default_arrays
from ..build import gds_path
from ..rules import ROOT, cell, full_name, platform, ports, rules
from ..tools import ToolError, need, run, run_dir
from ..views import cdl

REPORT = ROOT / "reports" / "lvs.txt"
ROW = "tap_feyn_tap"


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


def cell_lvs(c: str) -> Item:
    top = full_name(c)
    gds = gds_path(c)
    if not gds.is_file():
        raise ToolError(f"{gds} is missing (run python -m drevslice.build)")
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
    return Item(c, ok, result={"ok": ok, "layout_ports": lay_ports, "schematic_ports": sch_ports}, lines=[
        f"{top}: no devices; netgen does not compare a cell without devices (not run alone)",
        f"  extracted ports {' '.join(lay_ports)}; CDL .subckt {' '.join(sch_ports)}; "
        f"reference {' '.join(ports(c))}: {'equal' if ok else 'DIFFER'}",
        f"  its connections are checked in the row {ROW} below",
    ])


def row_schematic(row: list[str], path: Path, name: str) -> Path:
    """Netlist of a row of abutted cells written from the CDLs: the cells with
    devices, their power pins on the shared rails and their bodies tied by the taps
    (VPB to VPWR, VNB to VGND); each instance's signal pins on nets of their own.
    The top has no ports (the extracted row has none: the labels lie in the cells)."""
    tie = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
    text, inst, seen = [], [], set()
    for k, c in enumerate(row):
        if not cdl.load(c):
            continue  # Magic leaves cells without devices out of the extraction
        if c not in seen:
            text.append(cdl.cdl_path(c).read_text())
            seen.add(c)
        nets = [tie.get(p, f"i{k}_{p}") for p in ports(c)]
        inst.append(f"Xi{k} {' '.join(nets)} {full_name(c)}")
    text.append(f".subckt {name}\n" + "\n".join(inst) + "\n.ends\n")
    path.write_text("\n".join(text))
    return path


def row_lvs(cells: list[str]) -> Item:
    paths = {}
    for c in ("feyn_1", "tap_1"):
        p = gds_path(c)
        if not p.is_file():
            raise ToolError(f"{p} is missing (run python -m drevslice.build)")
        paths[c] = p
    for c in paths:
        if not cdl.cdl_path(c).is_file():
            raise ToolError(f"{cdl.cdl_path(c)}: the cell's CDL is missing")
    d = run_dir("lvs", ROW)
    arr = default_arrays(paths, d / "gds")
    top = f"drevslice_{ROW}"
    lay = magic.extract_lvs(arr[ROW], top, run_dir("lvs", ROW, "extract"))
    sch = row_schematic(["tap_1", "feyn_1", "tap_1"], run_dir("lvs", ROW, "netgen") / f"{top}.spice", top)
    r = netgen.lvs(lay, top, sch, top, run_dir("lvs", ROW, "netgen"), ports=[])
    return Item(ROW, r.ok, result=_res(r), lines=[
        f"{r.summary()}",
        "  schematic: feyn_1 from its CDL with VPB on VPWR and VNB on VGND (what tap_1 must do)",
        f"  property errors: {len(r.property_errors)}",
    ] + [f"    {p}" for p in r.property_errors])


def versions() -> dict[str, str]:
    d = run_dir("lvs", "versions")
    m = run(["magic", "--version"], d, "magic_version.log").stdout.strip()
    return {"magic": f"Magic {m}", "netgen": netgen.version(d)}


def main(argv: list[str]) -> int:
    cells = argv or list(platform()["central"])
    try:
        for t in ("magic", "netgen"):
            need(t)
        items = [cell_lvs(c) for c in cells]
        if any(cell(c)["role"] == "tap" for c in cells):
            if "feyn_1" not in cells:
                raise ToolError("tap_1 is checked in a row with feyn_1: name both cells")
            items.append(row_lvs(cells))
        ver = versions()
    except (ToolError, OSError, ValueError, cdl.SchematicError) as e:
        print(f"LVS gate could not run: {e}", file=sys.stderr)
        return 2
    passed = all(i.ok for i in items)
    (run_dir("lvs") / "lvs_results.json").write_text(
        json.dumps({"pass": passed, "items": {i.name: i.result for i in items}}, indent=1))
    lines = [
        "Gate 3 (LVS): Magic extraction (extract all; ext2spice lvs) against the CDL with netgen",
        f"and the kit's {netgen.setup_file().name} (w, l tolerance 1 %), plus the .subckt port order.",
        f"Command: python -m drevslice.signoff.lvs {' '.join(cells)}",
        f"Run: {_dt.datetime.now().strftime('%Y-%m-%d %H:%M')}; {ver['magic']}; {ver['netgen']}; kit {rules()['kit']}",
        "",
    ]
    for i in items:
        lines.append(f"[{i.name}] {'pass' if i.ok else 'FAIL'}")
        lines += i.lines
    return finish(REPORT, lines, passed)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
