"""Gate 7, the routed block: `python -m drevslice.signoff.block`.

A small block of the library's logic cells (which cells and how many of each, the
block's name, the router seed and the core utilisation from tech/specification.yaml
`block`) is placed and routed by OpenROAD on the library's own SITE, with the cell
of role `tap` (platform/config.yaml roles.tap) inserted by `tapcell -distance`
(tech/rules.yaml latchup.tapcell_distance) and met1 rails by pdngen.  The gaps the
placer leaves are filled by `filler_placement` with the cells of role `fill`, or,
while none exists, with the tap cell (one site), so that no gap leaves two n-wells
closer than nwell.2a or a run of cells with an n-well of its own and no tap.  The routed
DEF and the cells' GDS are merged by Magic; the merged GDS must pass

- OpenROAD's detailed router with 0 violations and check_placement,
- the tap placement check below,
- Magic's full DRC (which holds the latch-up rules LU.2 and LU.3) with 0 errors,
- the kit's KLayout deck sky130A_mr.drc (front end, back end, off-grid), and the decks gate 2
  runs beside it (the kit's sky130A.lydrc with its front end on, the kit's pin-over-drawing
  check, tech/drc/licon15.drc), each with 0 errors,
- netgen LVS of the Magic extraction against the block's netlist,
- and, before anything is built or routed, the netlist's pass depth (drevslice.passdepth:
  the longest run of pass cells between primary inputs or restorers) at most the
  specification's max_pass_depth.

The netlist is written from the cells' rule-table rows alone (inputs, outputs,
dual_rail, gate_inputs, pass_inputs, through_inputs), by one rule for any dual-rail cell
(`block_netlist`):

- the instances g1..gN: the block's cells spread evenly over the chain (cell c
  with n instances stands at positions (2k+1)/2n, k < n; ties in the order of
  `block.cells`);
- a pool of dual-rail signals (a signal is a net and its complement net, `s` and
  `s_n`) runs along the chain.  Each instance takes its first input pair from the
  newest signal of the pool (a new primary input while the pool is empty) and its
  other input pairs as new primary inputs x0, x1, ...; its output pairs enter the
  pool as new signals y1, y2, ... in output order;
- a pair of gate inputs that passes straight through the cell as the nets themselves
  (the row's through_inputs) stays in the pool; a pair of pass inputs, or of gate
  inputs that do not pass through (a restorer's: X, X_N = A, A_N), leaves it (its
  value lives on in the outputs);
- the block's inputs are the primary inputs; its outputs are the instances' signals
  left in the pool at the end.

For a block of Feynman cells alone (control A a gate pair, B a pass pair) this is
the running parity of x0..xN: gate k takes (y(k-1), xk) and gives yk.  Where every
cell maps the codes of its pairs one to one onto (gate pairs, outputs) (checked
from the rule-table logic and reported), the block's map from its inputs to the
pool's signals at the end is one to one too, so the block is reversible.

The Verilog is written here; the schematic for LVS is that Verilog converted to
SPICE, instantiating the cells' CDL subcircuits by the rule table's port order,
with VPWR and VPB on VPWR and VGND and VNB on VGND, the same global connections
OpenROAD makes.

The tap cell has no devices (its schematic lists none).  Magic writes no
subcircuit for it, and the block's Verilog has no tap instances (tapcell adds
them), so neither netlist holds a tap.  What a tap does shows in the extraction:
each logic cell's VPB lands on VPWR and its VNB on VGND only through the taps'
n-well and substrate ties.  The number of tap instances in the merged GDS is
compared with the DEF.

Tap placement check (a simple model of the latch-up derivation in the rule table;
Magic's LU.2/LU.3 is the judge of the layout): on the taps tapcell placed (the taps
that fill gaps are left out, so the check judges the rule table's tap distance and
not the fill), every row holds a tap, no two neighbouring taps
of a row lie more than latchup.max_pitch apart (contact centre to contact centre),
and no row end lies further than latchup.max_pitch / 2 from the nearest tap contact
centre.  The model looks at each row alone, so it is stricter than the deck, whose
square grow also reaches into the neighbouring rows: with more than two rows,
tapcell gives an inner row taps at 2 x distance starting 1 or 2 x distance from the
row's start (seen with OpenROAD 26Q2), which this model would refuse.  ROWS = 2
keeps both rows edge rows, where tapcell puts taps at 1 x distance.

A tool that is missing (looked for before any work), crashes or does not finish
(drevslice.tools: DREVSLICE_HANG_GUARD) fails the gate with the tool's name.

Routed results go to runs/block/ (DREVSLICE_RUNS overrides runs/), never into the
repository.  Report: runs/reports/block.txt, ending in `RESULT: PASS` or `RESULT: FAIL`.
"""
from __future__ import annotations

import datetime as _dt
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import yaml

from ..logic import LogicError, codes, evaluate, pairs
from ..magic import drc as magic_drc
from ..build import LayoutError, layout
from ..cli import gate_args, given_text, parser, run_main
from ..magic import extract_lvs, magicrc
from ..rules import (PLATFORM_FILE, RULES_FILE, SPEC_FILE, ROOT, T, TableError, cell, full_name,
                     platform, ports, rules, spec)
from ..report import report_path
from ..tools import ToolError, need, run, run_dir

# the programs this gate runs (a missing one stops it before any work)
TOOLS = ("openroad", "magic", "klayout", "netgen", "sta")
# Rows of the core.  Two rows, the second flipped (FS), each longer than the
# derived tap pitch, so that a row can hold more than one tap.
ROWS = 2
# Die margin around the core: IO pins and the PDN stripes' ends live there.
MARGIN_SITES = 10            # left and right, in sites
MARGIN_ROWS = 1              # below and above, in row heights
# PDN: met1 rails along the rows (followpins, the template's rail width);
# met4 straps tie the rows' rails together and carry the power pins.
STRAP = {"layer": "met4", "width": 1.6, "pitch": 10.0, "offset": 2.0}
# global connections (the kit's power pin names): pin -> net
GLOBAL = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
TOP_POWER = ["VGND", "VPWR"]
# net names of the netlist: primary inputs x<k>, instance outputs y<k>, the
# complement rail of a signal s is s + COMPLEMENT
IN_NET, OUT_NET, COMPLEMENT = "x", "y", "_n"
# instance name prefixes of the taps tapcell places and of the cells that fill gaps
TAP_PREFIX, FILL_PREFIX = "TAP_", "FILL_"


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------ netlist
def _spec_file() -> str:
    return os.environ.get("DREVSLICE_SPEC", str(SPEC_FILE))


def block_spec() -> dict:
    b = spec().get("block")
    if not isinstance(b, dict):
        raise BlockError(f"{_spec_file()}: no 'block' mapping")
    for k in ("name", "seed", "cells", "core_utilisation"):
        if k not in b:
            raise BlockError(f"{_spec_file()} block: no '{k}'")
    block_cells(b)
    return b


def block_cells(b: dict) -> dict[str, int]:
    """block.cells as {cell: count}: each a logic cell of the rule table (role logic in
    platform/config.yaml), each count a whole number of at least 1."""
    cs = b.get("cells")
    if not isinstance(cs, dict) or not cs:
        raise BlockError(f"{_spec_file()} block.cells: expected a mapping of cell to count")
    logic = list(platform().get("roles", {}).get("logic") or [])
    out = {}
    for c, n in cs.items():
        try:
            cell(c)
        except TableError:
            raise BlockError(f"{_spec_file()} block.cells.{c}: no row in {RULES_FILE}") from None
        if c not in logic:
            raise BlockError(f"{_spec_file()} block.cells.{c}: not a logic cell "
                             f"({PLATFORM_FILE} roles.logic is {logic}); taps come from roles.tap")
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise BlockError(f"{_spec_file()} block.cells.{c}: count {n!r}, expected a whole number >= 1")
        out[c] = n
    return out


def instance_order(cells: dict[str, int]) -> list[str]:
    """The cells of the chain in order: cell c with n instances at positions
    (2k+1)/2n, k < n, ties in the mapping's order."""
    slots = [(Fraction(2 * k + 1, 2 * n), i, c)
             for i, (c, n) in enumerate(cells.items()) for k in range(n)]
    return [c for _, _, c in sorted(slots)]


@dataclass(frozen=True)
class CellPairs:
    """A logic cell's dual-rail structure from its rule-table row."""
    cell: str
    inputs: list[tuple[str, str, bool]]      # (true rail, complement rail, passes straight through)
    outputs: list[tuple[str, str]]           # (true rail, complement rail)


def _named_row(c: str) -> dict:
    """The cell's rule-table row with its name, as drevslice.logic takes a row."""
    return dict(cell(c), name=c)


def cell_pairs(c: str) -> CellPairs:
    row = _named_row(c)
    where = f"{RULES_FILE}: cells.{c}"
    try:
        prs = pairs(row)
    except LogicError as e:
        raise BlockError(str(e)) from None
    dr = row["dual_rail"]
    gate = set(row.get("gate_inputs") or [])
    pas = set(row.get("pass_inputs") or [])
    through = set(row.get("through_inputs") or [])
    ins = []
    for p in prs:
        rl = {p, dr[p]}
        if rl & through and not rl <= through:
            raise BlockError(f"{where}.through_inputs: both rails of the input pair {p}/{dr[p]} or "
                             "neither must pass through")
        if rl <= gate and not rl & pas:
            ins.append((p, dr[p], rl <= through))
        elif rl <= pas and not rl & gate:
            ins.append((p, dr[p], False))
        else:
            raise BlockError(f"{where}: both rails of the input pair {p}/{dr[p]} must be in exactly "
                             "one of gate_inputs and pass_inputs")
    outs_all = list(row.get("outputs") or [])
    if not outs_all:
        raise BlockError(f"{where}.outputs: a logic cell of the block needs outputs")
    outs = [(o, dr[o]) for o in outs_all if o in dr]
    paired = {r for pr in outs for r in pr}
    if paired != set(outs_all):
        raise BlockError(f"{where}.outputs {sorted(set(outs_all) - paired)} belong to no dual_rail pair")
    return CellPairs(c, ins, outs)


def one_to_one(c: str) -> bool:
    """True where the cell maps the codes of its input pairs one to one onto the values
    of (its pairs that pass through, its output pairs), from the rule-table logic."""
    cp = cell_pairs(c)
    gate_idx = [k for k, (_, _, g) in enumerate(cp.inputs) if g]
    if len(gate_idx) + len(cp.outputs) != len(cp.inputs):
        return False
    seen = set()
    row = _named_row(c)
    try:
        for code in codes(row):
            v = evaluate(row, code)
            seen.add(tuple(code[k] for k in gate_idx) + tuple(v[o] for o, _ in cp.outputs))
    except LogicError as e:
        raise BlockError(str(e)) from None
    return len(seen) == 2 ** len(cp.inputs)


@dataclass
class Netlist:
    name: str
    inputs: list[str]
    outputs: list[str]
    instances: list[tuple[str, str, dict[str, str]]]   # (instance, master, pin -> net)


def block_netlist(name: str, cells: dict[str, int]) -> Netlist:
    """The chain of the module docstring as a Netlist (nets of both rails)."""
    order = instance_order(cells)
    if not order:
        raise BlockError("the block needs at least one logic cell")
    shape = {c: cell_pairs(c) for c in cells}
    pool: list[tuple[str, bool]] = []            # (true net, a primary input)
    nin = nout = 0
    inputs: list[str] = []
    insts = []
    for k, c in enumerate(order, start=1):
        cp = shape[c]
        conns: dict[str, str] = {}
        for j, (t, f, through) in enumerate(cp.inputs):
            if j == 0 and pool:
                sig = pool[-1]
                if not through:
                    pool.pop()
            else:
                sig = (f"{IN_NET}{nin}", True)
                nin += 1
                inputs += [sig[0], sig[0] + COMPLEMENT]
                if through:
                    pool.append(sig)
            conns[t], conns[f] = sig[0], sig[0] + COMPLEMENT
        for t, f in cp.outputs:
            nout += 1
            net = f"{OUT_NET}{nout}"
            conns[t], conns[f] = net, net + COMPLEMENT
            pool.append((net, False))
        insts.append((f"g{k}", full_name(c), conns))
    outputs = [n for net, prim in pool if not prim for n in (net, net + COMPLEMENT)]
    return Netlist(name, inputs, outputs, insts)


def netlist_verilog(nl: Netlist, comment: str = "") -> str:
    s = "".join(f"// {x}\n" for x in comment.splitlines())
    s += (f"module {nl.name} ({', '.join(nl.inputs + nl.outputs)});\n"
          f"  input {', '.join(nl.inputs)};\n"
          f"  output {', '.join(nl.outputs)};\n")
    for inst, m, conns in nl.instances:
        s += f"  {m} {inst} ({', '.join(f'.{p}({n})' for p, n in conns.items())});\n"
    return s + "endmodule\n"


def block_verilog(name: str, cells: dict[str, int]) -> str:
    """The block's structural Verilog (see the module docstring for the rule)."""
    nl = block_netlist(name, cells)
    counts = ", ".join(f"{n} x {c}" for c, n in cells.items())
    return netlist_verilog(nl, f"{name}: {counts} in one chain of dual-rail signals "
                               f"({len(nl.inputs) // 2} input pairs, {len(nl.outputs) // 2} output pairs).\n"
                               "Written by drevslice.signoff.block from the cells' rule-table rows.")


def block_function(nl: Netlist, inputs: dict[str, int]) -> dict[str, int]:
    """Every net's value (0 or 1) for values of the true input rails, from the cells'
    rule-table logic, instances in netlist order; a complement rail that does not
    hold the opposite of its true rail is an error."""
    v: dict[str, int] = {}
    for n in nl.inputs:
        if not n.endswith(COMPLEMENT):
            v[n], v[n + COMPLEMENT] = inputs[n] & 1, 1 - (inputs[n] & 1)
    for inst, m, conns in nl.instances:
        c = short_of(m)
        cp = cell_pairs(c)
        code = []
        for t, f, _ in cp.inputs:
            a, b = v[conns[t]], v[conns[f]]
            if a == b:
                raise BlockError(f"instance {inst}: {t} and {f} are not complementary")
            code.append(a)
        out = evaluate(_named_row(c), tuple(code))
        for o, val in out.items():
            v[conns[o]] = val
    return v


def parse_verilog(text: str) -> Netlist:
    """Read structural Verilog of the form block_verilog writes (one module, input and
    output lists, instances with named connections); anything else is an error."""
    body = re.sub(r"//[^\n]*", "", text)
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    if not stmts or not stmts[-1].startswith("endmodule"):
        raise BlockError("Verilog: no endmodule")
    stmts[-1] = stmts[-1][len("endmodule"):].strip()
    if stmts[-1]:
        raise BlockError(f"Verilog: text after endmodule: {stmts[-1]!r}")
    stmts = stmts[:-1]
    m = re.fullmatch(r"module\s+(\w+)\s*\(([\w\s,]*)\)", stmts[0])
    if not m:
        raise BlockError(f"Verilog: unreadable module header {stmts[0]!r}")
    name, header = m.group(1), [p.strip() for p in m.group(2).split(",") if p.strip()]
    nl = Netlist(name, [], [], [])
    for s in stmts[1:]:
        d = re.fullmatch(r"(input|output)\s+([\w\s,]+)", s)
        if d:
            (nl.inputs if d.group(1) == "input" else nl.outputs).extend(
                p.strip() for p in d.group(2).split(","))
            continue
        i = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", s, re.S)
        if not i:
            raise BlockError(f"Verilog: unreadable statement {s!r}")
        conns = {}
        for c in [c.strip() for c in i.group(3).split(",")]:
            cm = re.fullmatch(r"\.(\w+)\s*\(\s*(\w+)\s*\)", c)
            if not cm or cm.group(1) in conns:
                raise BlockError(f"Verilog: unreadable connection {c!r} of {i.group(2)}")
            conns[cm.group(1)] = cm.group(2)
        nl.instances.append((i.group(2), i.group(1), conns))
    if sorted(header) != sorted(nl.inputs + nl.outputs):
        raise BlockError("Verilog: the module's port list and its input/output lists differ")
    return nl


def short_of(master: str) -> str:
    pre = rules()["cell_prefix"]
    if not master.startswith(pre):
        raise BlockError(f"{master} is not a {rules()['library']} cell")
    return master[len(pre):]


def schematic_spice(nl: Netlist) -> str:
    """The block netlist as SPICE: the cells' CDL included, one X line per instance
    with the subcircuit's port order, power pins on their global nets."""
    out = [f"* {nl.name}: schematic for LVS, converted from the block's Verilog by "
           "drevslice.signoff.block"]
    masters = sorted({m for _, m, _ in nl.instances})
    for m in masters:
        c = short_of(m)
        cdl = ROOT / platform()["views"]["cdl"].format(cell=c, name=m)
        if not cdl.is_file():
            raise BlockError(f"{cdl} is missing (the CDL view of {c})")
        out.append(f".include {cdl}")
    out.append(f".subckt {nl.name} {' '.join(TOP_POWER + nl.inputs + nl.outputs)}")
    for inst, m, conns in nl.instances:
        order = ports(short_of(m))
        nets = []
        for p in order:
            if p in conns:
                nets.append(conns[p])
            elif p in GLOBAL:
                nets.append(GLOBAL[p])
            else:
                raise BlockError(f"instance {inst}: port {p} of {m} is not connected")
        extra = set(conns) - set(order)
        if extra:
            raise BlockError(f"instance {inst}: {m} has no ports {sorted(extra)}")
        out.append(f"X{inst} {' '.join(nets)} {m}")
    out.append(".ends")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ floorplan
@dataclass
class Floorplan:
    rows: int
    row_sites: int
    core: tuple[float, float, float, float]
    die: tuple[float, float, float, float]
    utilisation: float


def floorplan(cell_sites: int, util_percent: float, rows: int = ROWS) -> Floorplan:
    """Core of `rows` rows, as few sites per row as keep the utilisation at or below
    the specification's."""
    t = T()["site"]
    sw, sh = t["width"], t["height"]
    row_sites = math.ceil(cell_sites * 100.0 / (util_percent * rows) - 1e-9)
    mx, my = MARGIN_SITES * sw, MARGIN_ROWS * sh
    cw, ch = row_sites * sw, rows * sh
    r = lambda v: round(v, 4)  # noqa: E731
    core = (r(mx), r(my), r(mx + cw), r(my + ch))
    die = (0.0, 0.0, r(2 * mx + cw), r(2 * my + ch))
    return Floorplan(rows, row_sites, core, die, cell_sites / (rows * row_sites))


def openroad_script(fp: Floorplan, tlef: Path, lef: Path, verilog: Path, top: str, seed: int,
                    fills: list[str]) -> str:
    lat = rules()["latchup"]
    t = T()
    g = "\n".join(
        f"add_global_connection -net {net} -pin_pattern {{^{pin}$}}"
        + (" -power" if pin == "VPWR" else " -ground" if pin == "VGND" else "")
        for pin, net in GLOBAL.items())
    fill = (f"filler_placement -prefix {FILL_PREFIX} {{{' '.join(fills)}}}\n" if fills else "")
    return f"""# drevslice block: written by drevslice.signoff.block
read_lef {{{tlef}}}
read_lef {{{lef}}}
read_verilog {{{verilog}}}
link_design {top}
initialize_floorplan -site {t['site']['name']} -die_area {{{' '.join(map(str, fp.die))}}} -core_area {{{' '.join(map(str, fp.core))}}}
make_tracks li1 -x_offset {t['v_tracks']['offset']} -x_pitch {t['v_tracks']['pitch']} -y_offset {t['h_tracks']['offset']} -y_pitch {t['h_tracks']['pitch']}
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
tapcell -distance {lat['tapcell_distance']} -tapcell_master {full_name(platform()['roles']['tap'])} -tap_prefix {TAP_PREFIX}
{g}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {{{STRAP['layer']}}}
add_pdn_stripe -grid core -layer {t['rail']['layer']} -width {t['rail']['width']} -followpins
add_pdn_stripe -grid core -layer {STRAP['layer']} -width {STRAP['width']} -pitch {STRAP['pitch']} -offset {STRAP['offset']}
add_pdn_connect -grid core -layers {{{t['rail']['layer']} {STRAP['layer']}}}
pdngen
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement
detailed_placement
{fill}check_placement
global_connect
set_routing_layers -signal met1-met4
global_route
detailed_route -or_seed {seed} -output_drc drt_violations.rpt
write_def block.def
report_design_area
puts DREVSLICE_DONE
"""


# ------------------------------------------------------------------ DEF reading
@dataclass
class Def:
    rows: list[tuple[str, float, float, str, int, float]] = field(default_factory=list)  # name x y orient n step
    components: list[tuple[str, str, float, float, str]] = field(default_factory=list)   # name master x y orient
    die: tuple[float, float, float, float] | None = None


def parse_def(text: str) -> Def:
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        raise BlockError("DEF: no UNITS DISTANCE MICRONS line")
    u = float(m.group(1))
    d = Def()
    dm = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not dm:
        raise BlockError("DEF: no DIEAREA")
    d.die = tuple(int(v) / u for v in dm.groups())
    for rm in re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M):
        d.rows.append((rm.group(1), int(rm.group(3)) / u, int(rm.group(4)) / u, rm.group(5),
                       int(rm.group(6)), int(rm.group(7)) / u))
    cm = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not cm:
        raise BlockError("DEF: no COMPONENTS section")
    for line in cm.group(2).splitlines():
        line = line.strip()
        if not line:
            continue
        c = re.fullmatch(r"- (\S+) (\S+)(?: \+ SOURCE \w+)? \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;", line)
        if not c:
            raise BlockError(f"DEF: unreadable component line {line!r}")
        d.components.append((c.group(1), c.group(2), int(c.group(3)) / u, int(c.group(4)) / u, c.group(5)))
    if len(d.components) != int(cm.group(1)):
        raise BlockError(f"DEF: COMPONENTS says {cm.group(1)}, found {len(d.components)}")
    if not d.rows:
        raise BlockError("DEF: no ROW lines")
    return d


@dataclass
class TapRow:
    row: str
    start: float
    end: float
    taps: list[float]                   # tap contact centres (x), sorted

    @property
    def pitches(self) -> list[float]:
        return [round(b - a, 4) for a, b in zip(self.taps, self.taps[1:])]

    @property
    def end_gaps(self) -> tuple[float, float]:
        """distances from the row's start and end to the nearest tap contact centre"""
        return round(self.taps[0] - self.start, 4), round(self.end - self.taps[-1], 4)


def tap_rows(d: Def) -> list[TapRow]:
    """The taps tapcell placed (instance names TAP_PREFIX...), row by row; taps that
    fill gaps (FILL_PREFIX...) are not counted: the check judges the tap distance of
    the rule table, not the fill."""
    tap = full_name(platform()["roles"]["tap"])
    tap_w = cell(platform()["roles"]["tap"])["sites"] * T()["site"]["width"]
    out = []
    for name, x, y, _o, n, step in d.rows:
        xs = sorted(round(cx + tap_w / 2, 4) for iname, m, cx, cy, _ in d.components
                    if m == tap and iname.startswith(TAP_PREFIX) and abs(cy - y) < 1e-6)
        out.append(TapRow(name, x, round(x + n * step, 4), xs))
    return out


def row_gaps(d: Def, skip: str | None = None) -> dict[str, list[int]]:
    """Gaps (in sites) of each row, left to right: from the row's start to the first
    cell, between neighbouring cells, from the last cell to the row's end (instances
    whose names start with `skip` left out)."""
    sw = T()["site"]["width"]
    out = {}
    for name, x, y, _o, n, step in d.rows:
        cs = sorted((cx, cell(short_of(m))["sites"] * sw) for iname, m, cx, cy, _ in d.components
                    if abs(cy - y) < 1e-6 and not (skip and iname.startswith(skip)))
        edges = [(x, 0.0)] + cs + [(x + n * step, 0.0)]
        out[name] = [round((b[0] - (a[0] + a[1])) / sw) for a, b in zip(edges, edges[1:])]
    return out


def greatest(values: list[float]) -> float:
    """The greatest of the values (the worst for a distance limit)."""
    if not values:
        raise ValueError("no values")
    return max(values)


def tap_problems(rows: list[TapRow], max_pitch: float) -> list[str]:
    """Rows without a tap, neighbouring taps further apart than max_pitch, row ends
    further than max_pitch / 2 from a tap contact centre."""
    probs = []
    for r in rows:
        if not r.taps:
            probs.append(f"{r.row}: no tap")
            continue
        if r.pitches and greatest(r.pitches) > max_pitch + 1e-9:
            probs.append(f"{r.row}: tap pitch {greatest(r.pitches)} um > {max_pitch} um")
        if greatest(list(r.end_gaps)) > max_pitch / 2 + 1e-9:
            probs.append(f"{r.row}: a row end lies {greatest(list(r.end_gaps))} um from the "
                         f"nearest tap contact, > {max_pitch / 2} um")
    return probs


# ------------------------------------------------------------------ tools
def merge_script(gds: list[Path], tlef: Path, def_path: Path, top: str, out: Path) -> str:
    s = "gds readonly true\n"
    for g in gds:
        s += f"gds read {{{g}}}\n"
    s += (f"lef read {{{tlef}}}\n"
          f"def read {{{def_path}}}\n"
          f"if {{[lsearch [cellname list allcells] {{{top}}}] < 0}} {{ puts DREVSLICE_NOCELL; quit -noprompt }}\n"
          f"load {{{top}}}\n"
          "select top cell\n"
          f"gds write {{{out}}}\n"
          "puts DREVSLICE_DONE\nquit -noprompt\n")
    return s


def gds_instances(gds: Path, top: str) -> dict[str, int]:
    import gdstk

    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise BlockError(f"{gds}: no cell {top}")
    out: dict[str, int] = {}
    for r in cells[top].references:
        n = r.cell.name if hasattr(r.cell, "name") else str(r.cell)
        k = 1
        if r.repetition is not None and r.repetition.size:
            k = r.repetition.size
        out[n] = out.get(n, 0) + k
    return out


def tool_version(cmd: list[str], rundir: Path, pattern: str) -> str:
    try:
        p = run(cmd, rundir, f"version_{cmd[0]}.log", check=False)
    except ToolError as e:
        return f"unavailable ({e})"
    m = re.search(pattern, (p.stdout or "") + (p.stderr or ""))
    if not m:
        return "unknown"
    return (m.group(1) if m.groups() else m.group(0)).strip()


def kit_tlef() -> Path:
    p = Path(os.path.expandvars(platform()["tech_lef"]))
    if "$" in str(p):
        raise BlockError(f"tech LEF path {platform()['tech_lef']}: an environment variable is not set")
    if not p.is_file():
        raise BlockError(f"tech LEF {p} is missing")
    return p


def lef_macros(lef: Path) -> set[str]:
    """The names of the MACROs of a LEF file."""
    return set(re.findall(r"^\s*MACRO\s+(\S+)", Path(lef).read_text(), re.M))


def tap_note(tap: str) -> str:
    """What the netlists hold of the tap cell, from its schematic."""
    path = ROOT / platform()["views"]["schematic"].format(cell=tap, name=full_name(tap))
    if not path.is_file():
        raise BlockError(f"{path} is missing (the schematic of the tap cell {tap})")
    devs = (yaml.safe_load(path.read_text()) or {}).get("devices")
    if devs is None:
        raise BlockError(f"{path}: no 'devices' list")
    if devs:
        raise BlockError(f"{path}: the tap cell {tap} has devices; this gate expects a tap without devices")
    return (f"{tap} (role tap) has no devices: Magic writes no subcircuit for it and the Verilog has no "
            "taps; the taps' well and substrate ties show as each logic cell's VPB on VPWR and VNB on VGND.")


def merge(gds: list[Path], tlef: Path, def_path: Path, top: str, rundir: Path) -> Path:
    """Magic: the cells' GDS, the tech LEF and the routed DEF into one GDS."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    merged = rundir / f"{top}.gds"
    if merged.exists():
        merged.unlink()
    (rundir / "merge.tcl").write_text(merge_script(gds, tlef, Path(def_path).resolve(), top, merged))
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "merge.tcl"], rundir, "magic_merge.log")
    if "DREVSLICE_NOCELL" in p.stdout or "DREVSLICE_DONE" not in p.stdout or not merged.is_file():
        raise BlockError(f"Magic did not merge the DEF; log {rundir / 'magic_merge.log'}")
    return merged


def lvs(merged: Path, nl: Netlist, rundir: Path, schematic: str | None = None):
    """Magic extraction of the merged GDS against the netlist (or a given schematic
    text) with netgen; returns drevslice.netgen's LVSResult."""
    from .. import netgen

    rundir = Path(rundir).resolve()
    for sub in ("ext", "lvs"):
        shutil.rmtree(rundir / sub, ignore_errors=True)
        (rundir / sub).mkdir(parents=True)
    lay = extract_lvs(merged, nl.name, rundir / "ext")
    sch = rundir / "lvs" / f"{nl.name}.sch.spice"
    sch.write_text(schematic if schematic is not None else schematic_spice(nl))
    return netgen.lvs(lay, nl.name, sch, nl.name, rundir / "lvs")


# ------------------------------------------------------------------ the gate
@dataclass
class Result:
    lines: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    def add(self, s: str = "") -> None:
        self.lines.append(s)

    def fail(self, s: str) -> None:
        self.problems.append(s)
        self.lines.append(f"FAIL {s}")


def verdict(drt_violations: int, magic: list[tuple[str, int]], klayout: list[tuple[str, int]],
            lvs_ok: bool, taps: list[str]) -> list[str]:
    """Problems from the counts (empty: pass).  Any count above zero fails."""
    p = []
    if drt_violations > 0:
        p.append(f"detailed router: {drt_violations} violations")
    nm = sum(n for _, n in magic)
    nk = sum(n for _, n in klayout)
    if nm > 0:
        p.append(f"Magic DRC: {nm} errors")
    if nk > 0:
        p.append(f"KLayout DRC: {nk} errors")
    if not lvs_ok:
        p.append("LVS: no match")
    p += taps
    return p


def run_block(res: Result, rundir: Path | None = None) -> Result:
    from .. import klayout_drc, passdepth

    t0 = time.monotonic()
    b = block_spec()
    top, seed, cells = b["name"], int(b["seed"]), block_cells(b)
    rundir = Path(rundir) if rundir else run_dir("block")
    for sub in ("pnr", "merge", "drc_magic", "drc_klayout", "ext", "lvs", "sta"):
        shutil.rmtree(rundir / sub, ignore_errors=True)
        (rundir / sub).mkdir(parents=True)
    stamp = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    res.add(f"Gate 7 (routed block): {top}")
    try:
        shown = Path(rundir).resolve().relative_to(ROOT)
    except ValueError:
        shown = rundir
    res.add(f"Command: python -m drevslice.signoff.block{given_text()}   run: {stamp}   run folder: {shown}")
    for t in TOOLS:           # a missing tool stops the gate before any work
        need(t)
    vers = {
        "OpenROAD": tool_version(["openroad", "-version"], rundir, r"\S+"),
        "Magic": tool_version(["magic", "--version"], rundir, r"\S+"),
        "KLayout": tool_version(["klayout", "-v"], rundir, r"KLayout (\S+)"),
        "netgen": tool_version(["netgen", "-batch", "quit"], rundir, r"Netgen (\S+)"),
        "OpenSTA": tool_version(["sta", "-version"], rundir, r"\S+"),
    }
    res.add("Tools: " + ", ".join(f"{k} {v}" for k, v in vers.items()))
    res.add()

    # ---- the netlist's pass depth, before anything is built or routed
    first = block_netlist(top, cells)
    deep, path = passdepth.deepest(first.instances, first.inputs)
    res.add(f"Pass depth: {deep} (the longest run of pass cells between primary inputs or restorers"
            + (f": {' -> '.join(path)}" if path else "") + f"); max_pass_depth {passdepth.limit()}")
    for line in passdepth.problems(first.instances, first.inputs):
        res.fail(line)
    if res.problems:
        return res          # refused before any routing

    # ---- inputs
    tlef = kit_tlef()
    lef = ROOT / platform()["views"]["site_lef"]
    if not lef.is_file():
        raise BlockError(f"{lef} is missing (python -m drevslice.views.lef)")
    roles = platform()["roles"]
    if not roles.get("tap"):
        raise BlockError(f"{PLATFORM_FILE} roles.tap: no tap cell named")
    fills = list(roles.get("fill") or [])
    # What fills the gaps the placer leaves: the fill cells, or where none exists the
    # tap cell (one site; it carries the n-well, the implants and the rails across a
    # gap and ties them).  A gap left empty would leave the n-wells on both sides
    # closer than nwell.2a or a run of cells with an n-well of its own and no tap.
    fill_masters = fills or [roles["tap"]]
    used = list(cells) + [roles["tap"]] + fills
    macros = lef_macros(lef)
    for c in used:
        if full_name(c) not in macros:
            raise BlockError(f"{lef} has no MACRO {full_name(c)} (python -m drevslice.views.lef)")
    gds = []
    for c in used:
        try:
            g = layout(c)           # --gds given, or a fresh build/gds
        except LayoutError as e:
            raise BlockError(str(e)) from None
        gds.append(g.resolve())

    pnr = rundir / "pnr"
    v = pnr / f"{top}.v"
    v.write_text(block_verilog(top, cells))
    nl = parse_verilog(v.read_text())
    cell_sites = sum(cell(short_of(m))["sites"] for _, m, _ in nl.instances)
    fp = floorplan(cell_sites, float(b["core_utilisation"]))
    res.add(f"Netlist: {', '.join(f'{k} x {c}' for c, k in cells.items())} "
            f"({len(nl.instances)} instances in one chain of dual-rail signals, order "
            f"{' '.join(short_of(m) for _, m, _ in nl.instances)}), {len(nl.inputs)} inputs, "
            f"{len(nl.outputs)} outputs; written to {v.relative_to(rundir)}")
    rev = {c: one_to_one(c) for c in cells}
    if all(rev.values()):
        res.add("  every cell maps its input codes one to one onto (gate pairs, outputs) (rule-table "
                "logic), so the block's map from its inputs to its outputs and passed-through "
                "inputs is one to one: reversible")
    else:
        res.add(f"  not reversible: {', '.join(c for c, ok in rev.items() if not ok)} does not map its "
                "input codes one to one (rule-table logic); reversibility is not one of gate 7's criteria")
    res.add(f"Floorplan: {fp.rows} rows of {fp.row_sites} sites ({T()['site']['name']} "
            f"{T()['site']['width']} x {T()['site']['height']} um), core {fp.core} um, "
            f"die {fp.die[2]} x {fp.die[3]} um = {fp.die[2] * fp.die[3]:.2f} um2, "
            f"utilisation {fp.utilisation * 100:.1f} % (specification: {b['core_utilisation']} %)")
    res.add("Fill: " + (f"filler_placement with {', '.join(fills)}" if fills else
                        f"no fill cell exists (platform roles.fill is empty): filler_placement fills the "
                        f"gaps with the tap cell {roles['tap']}, so every empty site holds a tap"))

    # ---- OpenROAD
    ts = time.monotonic()
    (pnr / "pnr.tcl").write_text(openroad_script(fp, tlef, lef.resolve(), v.resolve(), top, seed,
                                                 [full_name(f) for f in fill_masters]))
    p = run(["openroad", "-no_init", "-no_splash", "-exit", "pnr.tcl"], pnr, "openroad.log")
    if "DREVSLICE_DONE" not in p.stdout:
        raise BlockError(f"OpenROAD did not reach the end of its script; log {pnr / 'openroad.log'}")
    vm = re.findall(r"Number of violations = (\d+)\.", p.stdout)
    if not vm:
        raise BlockError("OpenROAD printed no detailed-route violation count")
    drt = int(vm[-1])
    t_pnr = time.monotonic() - ts
    d = parse_def((pnr / "block.def").read_text())
    counts: dict[str, int] = {}
    for _, m, *_ in d.components:
        counts[m] = counts.get(m, 0) + 1
    res.add(f"OpenROAD: placed and routed in {t_pnr:.1f} s (detailed_route -or_seed {seed}); "
            f"instances {dict(sorted(counts.items()))}; detailed-route violations {drt}")

    # ---- taps
    lat = rules()["latchup"]
    trs = tap_rows(d)
    res.add(f"Taps: tapcell -distance {lat['tapcell_distance']} (rule table: derived pitch "
            f"{lat['tap_pitch']} um = {lat['tap_pitch_sites']} sites, max {lat['max_pitch']} um)")
    sw = T()["site"]["width"]
    for r in trs:
        pit = ", ".join(f"{x} um ({round(x / sw)} sites)" for x in r.pitches) or "none (one tap)"
        eg = r.end_gaps if r.taps else ("-", "-")
        res.add(f"  {r.row}: tap contact centres at x = {r.taps} um; in-row pitch {pit}; "
                f"row start / end to nearest tap contact {eg[0]} / {eg[1]} um")
    all_p = [x for r in trs for x in r.pitches]
    res.add(f"  produced in-row pitch: {sorted(set(all_p)) if all_p else 'none'} um")
    tprobs = tap_problems(trs, float(lat["max_pitch"]))
    placed = row_gaps(d, skip=FILL_PREFIX)
    res.add("Gaps before fill (sites; row start, between neighbouring cells, row end): "
            + "; ".join(f"{k} {v}" for k, v in placed.items()))
    nfill = sum(1 for name, *_ in d.components if name.startswith(FILL_PREFIX))
    left = {k: v for k, v in row_gaps(d).items() if any(v)}
    res.add(f"  filled with {nfill} instances {FILL_PREFIX}*; gaps left after fill: "
            + ("; ".join(f"{k} {v}" for k, v in left.items()) if left else "none")
            + " (the DRC below decides)")

    # ---- merge
    ts = time.monotonic()
    merged = merge(gds, tlef, pnr / "block.def", top, rundir / "merge")
    inst = gds_instances(merged, top)
    if inst != counts:
        res.fail(f"merged GDS instances {inst} differ from the DEF's {counts}")
    else:
        res.add(f"Merge (Magic): {merged.relative_to(rundir)}, instances as in the DEF, {time.monotonic() - ts:.1f} s")

    # ---- DRC
    ts = time.monotonic()
    mres = magic_drc(merged, top, rundir / "drc_magic")
    res.add(f"Magic DRC (drc(full), latch-up LU.2/LU.3 included): {sum(n for _, n in mres)} errors "
            f"{mres if mres else ''}  [{time.monotonic() - ts:.1f} s]")
    ts = time.monotonic()
    kres = klayout_drc.drc(merged, top, rundir / "drc_klayout")
    res.add(f"KLayout DRC (kit deck, feol beol offgrid): {sum(n for _, n in kres)} errors "
            f"{kres if kres else ''}  [{time.monotonic() - ts:.1f} s]")
    # the decks gate 2 runs beside it, on the merged block too
    for label, fn, sub_dir in (
            ("KLayout DRC (kit's sky130A.lydrc, front end on)", klayout_drc.drc_full, "drc_klayout_full"),
            ("KLayout pin shapes over drawn shapes (kit's check)", klayout_drc.drc_pins, "drc_klayout_pins"),
            ("KLayout licon.15 (tech/drc/licon15.drc)", klayout_drc.drc_licon15, "drc_licon15")):
        ts = time.monotonic()
        found = fn(merged, top, rundir / sub_dir)
        res.add(f"{label}: {sum(n for _, n in found)} errors {found if found else ''}  "
                f"[{time.monotonic() - ts:.1f} s]")
        kres = kres + [(f"{sub_dir}: {r}", n) for r, n in found]

    # ---- LVS
    ts = time.monotonic()
    lv = lvs(merged, nl, rundir)
    res.add(f"LVS (Magic extraction vs the block's Verilog as SPICE, netgen): {lv.summary()}  "
            f"[{time.monotonic() - ts:.1f} s]")
    if lv.property_errors:
        res.add(f"  property errors: {lv.property_errors}")
    if lv.port_order_errors:
        res.add(f"  port errors: {lv.port_order_errors}")
    res.add(f"  {tap_note(roles['tap'])}")

    # ---- timing (information, not part of the gate)
    res.add()
    sl, sp = sta_section(nl, v, rundir / "sta")
    for x in sl:
        res.add(x)
    for x in sp:
        res.fail(x)

    for pr in verdict(drt, mres, kres, lv.ok, tprobs):
        res.fail(pr)
    res.add()
    res.add(f"Wall time of the gate: {time.monotonic() - t0:.1f} s")
    return res


def liberty_cells(lib: Path) -> set[str]:
    """The names of the cell groups of a Liberty file."""
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(lib).read_text(), re.M))


def sta_paths(text: str) -> list[tuple[str, str, str, str, str]]:
    """(start, end, arrival, slack, MET/VIOLATED) of each path OpenSTA's report_checks
    printed; a path block missing one of them is an error."""
    out = []
    for blk in text.split("Startpoint: ")[1:]:
        st = re.match(r"(\S+)", blk)
        en = re.search(r"^Endpoint: (\S+)", blk, re.M)
        ar = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time", blk, re.M)
        sl = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((\w+)\)", blk, re.M)
        if not (st and en and ar and sl):
            raise BlockError("OpenSTA: a path report without start, end, arrival or slack")
        out.append((st.group(1), en.group(1), ar.group(1), sl.group(1), sl.group(2)))
    return out


def sta_section(nl: Netlist, verilog: Path, rundir: Path) -> tuple[list[str], list[str]]:
    """OpenSTA on the block's netlist with the tt Liberty and platform/drevslice.sdc,
    without wire parasitics.  Returns (report lines, problems).  Timing is not one of
    gate 7's criteria: without the Liberty file it is reported as not run; with it,
    a run that breaks or prints no path is a problem."""
    lib = ROOT / platform()["views"]["liberty"].format(corner="tt_025C_1v80")
    sdc = ROOT / "platform" / "drevslice.sdc"
    if not lib.is_file():
        return [f"Timing (OpenSTA): not run, {lib.relative_to(ROOT)} does not exist yet "
                "(timing is not one of gate 7's criteria)."], []
    if not sdc.is_file():
        return [], [f"timing: {sdc.relative_to(ROOT)} is missing"]
    have = liberty_cells(lib)
    lack = sorted({m for _, m, _ in nl.instances} - have)
    if lack:
        return [], [f"timing: {lib.relative_to(ROOT)} has no cell {', '.join(lack)}"]
    rundir.mkdir(parents=True, exist_ok=True)
    script = (f"read_liberty {{{lib}}}\nread_verilog {{{Path(verilog).resolve()}}}\nlink_design {nl.name}\n"
              f"read_sdc {{{sdc}}}\nreport_checks -path_delay max -digits 4\n"
              f"report_checks -path_delay min -digits 4\nputs DREVSLICE_DONE\nexit\n")
    (rundir / "sta.tcl").write_text(script)
    try:
        p = run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], rundir, "sta.log")
    except ToolError as e:
        return [], [f"timing: OpenSTA failed: {e}"]
    paths = sta_paths(p.stdout)
    if "DREVSLICE_DONE" not in p.stdout or len(paths) != 2:
        return [], [f"timing: OpenSTA printed no max and min path; log {rundir / 'sta.log'}"]
    return [f"Timing (OpenSTA, {lib.name}, {sdc.name}, no wire parasitics; not one of gate 7's criteria):",
            *(f"  {kind} path {a} -> {b}: arrival {arr} ns, slack {sl} ns ({st})"
              for kind, (a, b, arr, sl, st) in zip(("max", "min"), paths)),
            "  (each stage is timed from its Liberty tables alone; OpenSTA does not model the "
            "pass gates' series resistance along the chain)"], []


def main(argv: list[str]) -> int:
    """python -m drevslice.signoff.block [--gds CELL=FILE ...]: the block's cells come
    from the specification; --gds gives the layout of one of them."""
    prog = "python -m drevslice.signoff.block"
    gate_args(argv, prog, parser(prog, cells=False))
    rep = report_path("block")
    rep.parent.mkdir(parents=True, exist_ok=True)
    res = Result()
    try:
        run_block(res)
    except Exception as e:  # noqa: BLE001 - a gate that cannot run fails
        res.fail(f"could not run: {type(e).__name__}: {e}")
    res.add()
    res.add(f"RESULT: {'FAIL' if res.problems else 'PASS'}")
    text = "\n".join(res.lines) + "\n"
    rep.write_text(text)
    print(text)
    print(f"report: {rep}")
    return 1 if res.problems else 0


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.block"))
