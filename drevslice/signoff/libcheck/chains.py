"""Gate 6, the pass-chain check: chains of pass cells timed by SPICE on the extracted
netlists and by OpenSTA on a given Liberty, over one structural netlist per chain.

    python -m drevslice.signoff.libcheck.chains [--lib CORNER=FILE ...]

(default: the committed Liberty of every corner of the specification,
platform/config.yaml views.liberty; --lib replaces one corner's file).

What is built (tech/specification.yaml `chain_check`, `max_pass_depth`, `corners`;
platform/config.yaml `restorer`):

- kinds: for each pass cell of the rule table (drevslice.char.chain.pass_cells), each
  arc of drevslice.logic.logical_arcs whose pin is the true rail of an input pair of
  pass inputs (row `pass_inputs`) and whose output is the true rail of an output pair:
  a kind (cell, input pair, output pair, when);
- a chain of a kind and a depth: the restorer `drv` (its one input pair driven by
  complementary ideal ramps of chain_check.input_transition, 20-80 %, both rails
  crossing 50 % together, rising, then falling), its output pair into stage s0's input
  pair, stage k's output pair (true rail, complement rail) into stage k+1's input pair,
  the last stage's output pair into the input pair of a second restorer `end`, whose
  two outputs carry chain_check.load each; every other input of a stage is held at the
  kind's `when` code (drevslice.logic.pin_values), its other outputs are open;
- one structural netlist per chain (Chain), rendered as SPICE instances of the
  extracted subcircuits (held inputs on DC sources) and as structural Verilog for
  OpenSTA (held inputs on ports under set_case_analysis).

SPICE (ngspice, one deck per corner and depth, at most WORKERS at once): each cell is
rebuilt (drevslice.build.layout) and extracted with parasitics (drevslice.magic
extract_rc) into the run folder; power pins on the supply or ground
(drevslice.char.deck.power_conn).  A deck's period (time between the drive's two edges)
is period(depth): the whole drive ramp, then SETTLE_BASE plus SETTLE_PER_STAGE2 times
the square of the depth (a chain of RC stages settles in a time that grows with the
square of its length); its largest time step is tstep(depth).  Every measured node
(each stage's input pair, the end's input pair and outputs) must stand within SETTLE x
VDD of its logic level before each edge and at the end, else the run is an error.
Measured per chain and drive edge: the delay from the drive's 50 % crossing to each
end output's 50 % crossing, and the 20-80 % transition at every pass input of the chain
and at the end's inputs.  The results go to <run folder>/<corner>/spice.json with a
digest of everything they depend on (deck texts, .spiceinit, the netlists with their
elements in an order of their own (canonical), measurement settings): a later call
with the same digest reads them instead of simulating (a later call with another
Liberty reruns only OpenSTA); another digest simulates again.  A results file that
cannot be read, or lacks a figure, is an error, never a pass (it is not simulated
again: remove it to do so).

OpenSTA (`sta -no_init -exit`): the corner's Liberty, every chain of the corner in one
module, a virtual clock, input delay 0 and set_input_transition
chain_check.input_transition on the drive ports, output delay 0 and set_load
chain_check.load on the outputs, set_case_analysis on the held ports; per chain output
port and edge `report_checks -path_delay max -rise_to|-fall_to [get_ports ...] -fields
{slew cap input_pin} -digits 6`.  Read: the data arrival time, along the path the slew
at each cell input pin and the load on each net driven by a cell; the path must start
at the chain's drive, pass every instance of the chain in order and end at the port
with the edge asked for.  A report that cannot be read is an error.

Judgement, per (kind, depth, end output, edge of that output, corner), at every depth
up to max_pass_depth: ratio = OpenSTA delay / SPICE delay; a miss when the ratio is
below 1 (optimistic), or above chain_check.ratio_max (too pessimistic) unless the
entry is listed in tech/chain_pessimism.yaml (LISTING) and its ratio exceeds the
listed ratio by at most LISTED_SLACK; a listed entry that is not past ratio_max, or
not judged, is a stale listing and fails too.  At the judged depths the run also
fails when any slew OpenSTA computes at a cell input pin, or SPICE measures at a pass
input or at the end's inputs, lies past the last point of that cell's
input-transition index in the Liberty (the smallest last index_1 point over the
cell's timing tables), or any load on a net driven by a cell past the last point of
that cell's load index.  Deeper chains are reported with their ratio, marked
'beyond max_pass_depth: not judged'.

check(libs, rundir) returns (ok, report lines, entries): one entry per (corner, kind,
depth, end output, edge) with both delays, the ratio, the verdict and the OpenSTA path's
arcs and pins.  main() writes the report to <runs>/reports/chains.txt and exits 1 on any
miss or error (a missing tool, file, section or key, a result that cannot be read).

Nothing here names a cell: the kinds, the restorer and the pins come from the rule
table, the platform's roles and drevslice.logic.
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ... import logic
from ...char import liberty
from ...char.deck import instance, power_conn, pwl, subckt_ports
from ...rules import ROOT, TableError, cell, cell_names, full_name, platform, rules, spec
from ...tools import ToolError, need, run, run_dir

LISTING = ROOT / "tech" / "chain_pessimism.yaml"
LISTED_SLACK = 0.01        # a listed entry's ratio may exceed its listed ratio by this fraction
T0 = 1e-9                  # the drive's first edge starts (s)
STEP_PER_STAGE = 5e-12     # largest time step of a deck's transient: this times the depth (s)
SETTLE = 0.01              # every measured node within this fraction of VDD of its level before an edge
SETTLE_BASE = 2e-9         # period(depth) = drive ramp + SETTLE_BASE + SETTLE_PER_STAGE2 * depth^2 (s)
SETTLE_PER_STAGE2 = 0.8e-9
WORKERS = 2                # ngspice runs at once
RESULTS = "spice.json"
DONE = "DREVSLICE_CHAINS_DONE"
EDGES = ("rise", "fall")
NOT_JUDGED = "beyond max_pass_depth: not judged"
RUN_DIR = ("chains",)


class ChainCheckError(RuntimeError):
    pass


# ------------------------------------------------------------------ what is chained
@dataclass(frozen=True)
class Kind:
    """A pass arc taken per pair: `cell`'s input pair `pin` (true rail) drives its output
    pair `output` (true rail) while the other pairs hold `when` ((pair, value), pair order)."""
    cell: str
    pin: str
    output: str
    when: tuple[tuple[str, int], ...]

    @property
    def when_text(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.when) or "(always)"

    @property
    def text(self) -> str:
        """'<cell> <pin>-><output> when <when>', as tech/chain_pessimism.yaml names a kind."""
        return f"{self.cell} {self.pin}->{self.output} when {self.when_text}"


def kinds() -> list[Kind]:
    """Every kind of the rule table's pass cells, in cell order, then arc order."""
    from ...char.chain import pass_cells
    out: list[Kind] = []
    for c in pass_cells():
        row = cell(c)
        dr = row.get("dual_rail", {})
        passing = set(row.get("pass_inputs", []))
        for a in logic.logical_arcs(c):
            if a.pin not in dr or a.pin not in passing or dr[a.pin] not in passing:
                continue
            if a.output not in dr or a.output not in row["outputs"]:
                continue
            k = Kind(c, a.pin, a.output, a.when)
            if k not in out:
                out.append(k)
    if not out:
        raise ChainCheckError(f"{_rel(rules_file())}: no pass cell has an arc between a pass-input pair "
                              "and an output pair")
    return out


def rules_file() -> Path:
    from ...rules import RULES_FILE
    return RULES_FILE


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def restorer() -> tuple[str, tuple[str, str], tuple[str, str]]:
    """(cell, (true, complement) input pair, (true, complement) output pair) of the
    platform's restorer (platform/config.yaml `restorer`): a logic cell with one input
    pair and one output pair."""
    pf = ROOT / "platform" / "config.yaml"
    key = "restorer"
    name = platform().get("restorer")
    if not isinstance(name, str) or not name:
        raise ChainCheckError(f"{_rel(pf)}: {key} names no cell (expected one cell of the rule table)")
    if name not in cell_names():
        raise ChainCheckError(f"{_rel(pf)}: {key} '{name}' has no row in {_rel(rules_file())}")
    row = cell(name)
    dr = row.get("dual_rail", {})
    ins = logic.pairs(name)
    outs = [o for o in row.get("outputs", []) if o in dr]
    if len(ins) != 1 or len(outs) != 1 or len(row["outputs"]) != 2:
        raise ChainCheckError(f"{_rel(rules_file())}: cells.{name} ({key}): expected one input pair "
                              f"and one output pair, found input pairs {ins} and output pairs {outs}")
    return name, (ins[0], dr[ins[0]]), (outs[0], dr[outs[0]])


def settings() -> dict:
    """chain_check, max_pass_depth and the thresholds of the specification, checked."""
    sp = spec()
    where = _rel(ROOT / "tech" / "specification.yaml")
    cc = sp["chain_check"]
    depths = [int(d) for d in cc["depths"]]
    if not depths or any(d < 1 for d in depths) or len(set(depths)) != len(depths):
        raise ChainCheckError(f"{where}: chain_check.depths {depths}: expected distinct whole numbers from 1")
    top = int(sp["max_pass_depth"])
    missing = [d for d in range(1, top + 1) if d not in depths]
    if missing:
        raise ChainCheckError(f"{where}: chain_check.depths {depths} lacks {missing}: expected every depth "
                              f"from 1 to max_pass_depth {top} (those are judged)")
    th = sp["characterisation"]["thresholds"]
    return {"depths": sorted(depths), "ratio_max": float(cc["ratio_max"]),
            "slew": float(cc["input_transition"]) * 1e-9, "load": float(cc["load"]),
            "max_depth": int(sp["max_pass_depth"]),
            "lo": float(th["slew_lower"]) / 100, "hi": float(th["slew_upper"]) / 100,
            "mid": float(th["input"]) / 100}


def period(depth: int, ramp: float) -> float:
    """Time between the drive's two edges for a chain of `depth` stages (s): the whole
    drive ramp, then SETTLE_BASE + SETTLE_PER_STAGE2 * depth^2.  (The slowest kind's
    nodes stood within 1 % of VDD, at ss_100C_1v60, 1.4, 3.8, 12.2 and 43.7 ns after the
    drive's edge at depths 1, 2, 4 and 8; the rule gives 2.8, 5.2, 14.8 and 53.2 ns.
    measure() checks every node against its level before each edge.)"""
    return ramp + SETTLE_BASE + SETTLE_PER_STAGE2 * depth * depth


def tstep(depth: int) -> float:
    """Largest time step of the transient of a deck of `depth` stages (s): the deeper a
    chain, the longer its delays, the coarser the step that resolves them to 0.2 %."""
    return STEP_PER_STAGE * depth


# ------------------------------------------------------------------ the structural netlist
@dataclass
class Inst:
    name: str                  # instance name (unique in the module)
    cell: str                  # rule-table cell
    conn: dict                 # pin -> net (every signal pin)
    role: str                  # 'drv', 'stage' or 'end'
    short: str                 # name inside its chain: drv, s0, s1, ..., end


@dataclass
class Chain:
    tag: str
    kind: Kind
    depth: int
    drive: tuple[str, str]                 # (true, complement) drive nets: ports
    holds: dict = field(default_factory=dict)      # held net -> 0/1: ports
    outs: dict = field(default_factory=dict)       # end output pin -> net: ports
    insts: list = field(default_factory=list)

    @property
    def nets(self) -> list[str]:
        seen = dict.fromkeys([*self.drive, *self.holds, *self.outs.values()])
        for i in self.insts:
            for n in i.conn.values():
                seen.setdefault(n, None)
        return list(seen)

    def measured_inputs(self, pass_pair: tuple[str, str], end_pair: tuple[str, str]) -> list[tuple[Inst, str]]:
        """(instance, pin) of every input whose transition is measured: both rails of
        each stage's chained pair and of the end's input pair."""
        out = []
        for i in self.insts:
            if i.role == "stage":
                out += [(i, pass_pair[0]), (i, pass_pair[1])]
            elif i.role == "end":
                out += [(i, end_pair[0]), (i, end_pair[1])]
        return out


def chain_tag(k: int, depth: int) -> str:
    return f"k{k:02d}d{depth}"


def build_chain(kind: Kind, k: int, depth: int) -> Chain:
    rname, (ra, ran), (rx, rxn) = restorer()
    row = cell(kind.cell)
    dr = row["dual_rail"]
    tag = chain_tag(k, depth)
    ps = logic.pairs(kind.cell)
    code = tuple(0 if q == kind.pin else dict(kind.when)[q] for q in ps)
    held = {pin: v for pin, v in logic.pin_values(kind.cell, code).items()
            if pin not in (kind.pin, dr[kind.pin])}
    ch = Chain(tag, kind, depth, (f"{tag}_in_t", f"{tag}_in_c"))
    hold_net = {}
    for pin, v in held.items():
        n = f"{tag}_h_{pin.lower()}"
        ch.holds[n] = v
        hold_net[pin] = n
    cur = (f"{tag}_n0_t", f"{tag}_n0_c")
    ch.insts.append(Inst(f"{tag}_drv", rname, {ra: ch.drive[0], ran: ch.drive[1], rx: cur[0], rxn: cur[1]},
                         "drv", "drv"))
    for s in range(depth):
        nxt = (f"{tag}_n{s + 1}_t", f"{tag}_n{s + 1}_c")
        conn = {**hold_net, kind.pin: cur[0], dr[kind.pin]: cur[1], kind.output: nxt[0], dr[kind.output]: nxt[1]}
        for o in row["outputs"]:
            conn.setdefault(o, f"{tag}_s{s}_{o.lower()}")
        missing = [p for p in row["inputs"] if p not in conn]
        if missing:
            raise ChainCheckError(f"chain {kind.text}: inputs {missing} of stage s{s} have no net")
        ch.insts.append(Inst(f"{tag}_s{s}", kind.cell, conn, "stage", f"s{s}"))
        cur = nxt
    ch.outs = {rx: f"{tag}_out_{rx.lower()}", rxn: f"{tag}_out_{rxn.lower()}"}
    ch.insts.append(Inst(f"{tag}_end", rname, {ra: cur[0], ran: cur[1], rx: ch.outs[rx], rxn: ch.outs[rxn]},
                         "end", "end"))
    return ch


def chains() -> list[Chain]:
    """Every kind at every depth of chain_check.depths."""
    st = settings()
    return [build_chain(kd, k, d) for d in st["depths"] for k, kd in enumerate(kinds())]


def levels(ch: Chain, drive: int) -> dict[str, int]:
    """The logic level of every net of the chain with the drive's true rail at `drive`."""
    v = {ch.drive[0]: drive, ch.drive[1]: 1 - drive, **ch.holds}
    for i in ch.insts:
        ps = logic.pairs(i.cell)
        rl = logic.rails(i.cell)
        code = []
        for p in ps:
            vals = {pin: v[i.conn[pin]] for pin, (q, _) in rl.items() if q == p}
            t = [pin for pin, (q, inv) in rl.items() if q == p and not inv][0]
            c = [pin for pin, (q, inv) in rl.items() if q == p and inv][0]
            if vals[t] == vals[c]:
                raise ChainCheckError(f"chain {ch.tag}: {i.short} pair {t}/{c} is not a dual-rail code")
            code.append(vals[t])
        res = logic.evaluate(i.cell, tuple(code))
        for o in cell(i.cell)["outputs"]:
            v[i.conn[o]] = res[o]
    return v


def verilog(chs: list[Chain], module: str) -> str:
    """One module holding the chains: drive, held and output nets as ports."""
    ins, outs, wires = [], [], []
    for ch in chs:
        ins += [*ch.drive, *ch.holds]
        outs += list(ch.outs.values())
    ports = set(ins) | set(outs)
    for ch in chs:
        wires += [n for n in ch.nets if n not in ports]
    L = [f"module {module} ({', '.join(ins + outs)});"]
    L += [f"  input {n};" for n in ins]
    L += [f"  output {n};" for n in outs]
    L += [f"  wire {n};" for n in wires]
    for ch in chs:
        for i in ch.insts:
            conn = ", ".join(f".{p}({i.conn[p]})" for p in [*cell(i.cell)["inputs"], *cell(i.cell)["outputs"]])
            L.append(f"  {full_name(i.cell)} {i.name} ({conn});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ SPICE
@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    models: Path
    section: str


def corner(name: str) -> Corner:
    from ...pdk import kit_dir
    sp = spec()
    if name not in sp["corners"]:
        raise ChainCheckError(f"{_rel(ROOT / 'tech' / 'specification.yaml')}: no corner '{name}' "
                              f"(corners: {', '.join(sp['corners'])})")
    c = sp["corners"][name]
    models = kit_dir(rules()["kit"]) / c["models"]
    if not models.is_file():
        raise ChainCheckError(f"model file {models} is missing (specification corners.{name}.models)")
    return Corner(name, float(c["vdd"]), float(c["temp"]), models, str(c["models_section"]))


def netlists(cells: list[str], rundir: Path) -> dict[str, Path]:
    """Each cell rebuilt and extracted with parasitics into <rundir>/extract/<cell>."""
    from ...build import layout
    from ...magic import extract_rc
    out = {}
    for c in cells:
        gds = layout(c, rebuild=True)
        d = Path(rundir) / "extract" / c
        d.mkdir(parents=True, exist_ok=True)
        out[c] = extract_rc(gds, full_name(c), d)
    return out


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def spice_deck(chs: list[Chain], cn: Corner, nets: dict[str, Path], deckdir: Path, per: float,
               ramp: float, load: float) -> str:
    """The deck text of the chains (all of one depth): the drive's ramps, the held
    inputs' DC sources, the instances, the loads, and a .control block that runs `tran`
    once and writes the measured nodes with wrdata.  The netlists are included by paths
    relative to the deck's folder (the text does not depend on where the run folder is)."""
    import os
    power = power_conn()
    cells_used = list(dict.fromkeys(i.cell for ch in chs for i in ch.insts))
    ports = {c: subckt_ports(nets[c], full_name(c)) for c in cells_used}
    L = [f"* drevslice pass-chain check: {len(chs)} chains of depth {chs[0].depth}, {cn.section} models, "
         f"{cn.temp:g} C, {cn.vdd:g} V",
         f".lib {cn.models} {cn.section}"]
    L += [f".include {os.path.relpath(nets[c], deckdir)}" for c in cells_used]
    L += [f".temp {cn.temp:g}", f"Vvdd vdd 0 {cn.vdd:g}"]
    vecs: list[str] = []
    for ch in chs:
        L.append(f"V{ch.drive[0]} {ch.drive[0]} 0 {pwl([0.0, cn.vdd, 0.0], T0, per, ramp)}")
        L.append(f"V{ch.drive[1]} {ch.drive[1]} 0 {pwl([cn.vdd, 0.0, cn.vdd], T0, per, ramp)}")
        for n, v in ch.holds.items():
            L.append(f"V{n} {n} 0 {cn.vdd * v:g}")
        for i in ch.insts:
            L.append(instance(i.name, ports[i.cell], {**power, **i.conn}, full_name(i.cell)))
        for n in ch.outs.values():
            L.append(f"Cl_{n} {n} 0 {load * 1e-12:.6e}")
        vecs.append(f"v({ch.drive[0]})")
        for i in ch.insts:
            if i.role != "drv":
                for p in logic.pairs(i.cell):
                    for pin in (p, cell(i.cell)["dual_rail"][p]):
                        n = f"v({i.conn[pin]})"
                        if n not in vecs:
                            vecs.append(n)
        vecs += [f"v({n})" for n in ch.outs.values()]
    tstop = T0 + 2 * per
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=10",
          "option klu",
          "save " + " ".join(vecs),
          f"tran {tstep(chs[0].depth):.3e} {tstop:.6e}",
          "wrdata tran.txt " + " ".join(vecs),
          f"echo {DONE}",
          "quit",
          ".endc",
          ".end"]
    return "\n".join(L) + "\n"


def ngspice(deckdir: Path) -> float:
    """Run deck.spice in its folder; the seconds it took.  An error unless the control
    block ended cleanly."""
    t = time.monotonic()
    p = run(["ngspice", "-b", "deck.spice"], deckdir, "ngspice.log")
    if DONE not in p.stdout:
        raise ChainCheckError(f"ngspice did not reach the end of the control block; log {deckdir / 'ngspice.log'}")
    if re.search(r"^\s*(Error|ERROR)\b", p.stdout + p.stderr, re.M):
        raise ChainCheckError(f"ngspice reported an error; log {deckdir / 'ngspice.log'}")
    return time.monotonic() - t


def measure(chs: list[Chain], data: dict, cn: Corner, per: float, st: dict) -> tuple[dict, float]:
    """Per chain: delays (ns) of the end's outputs, keyed '<output> <edge>' (the
    output's direction), and the 20-80 % transitions (ns) at the measured inputs, keyed
    '<instance>/<pin> <edge>'.  Every node must move as the logic says, cross its 50 %
    level once per edge and stand within SETTLE x VDD of its level before each edge and
    at the end.  Returns (results, worst distance from a level in V)."""
    from ...char.measure import MeasureError, edge, one_crossing, vec
    import numpy as np
    t = vec(data, "time")
    _, rin, _ = restorer()
    res: dict = {}
    worst = 0.0

    def at(tt: float) -> int:
        i = int(np.searchsorted(t, tt, side="left")) - 1
        if i < 0:
            raise ChainCheckError(f"no simulation point before {tt:.4g} s")
        return i

    marks = [T0, T0 + per, T0 + 2 * per]
    for ch in chs:
        kd = ch.kind
        dr = cell(kd.cell)["dual_rail"]
        lv = [levels(ch, 0), levels(ch, 1), levels(ch, 0)]
        nodes = {f"{i.short}/{pin}": (i, pin) for i, pin in ch.measured_inputs((kd.pin, dr[kd.pin]), rin)}
        watched = {k: i.conn[pin] for k, (i, pin) in nodes.items()}
        watched.update({f"out/{o}": n for o, n in ch.outs.items()})
        r = {"kind": kd.text, "depth": ch.depth, "delay_ns": {}, "transition_ns": {}}
        # every watched node at its level at the three instants: before each edge, at the end
        for m, want in zip(marks, lv):
            idx = at(m) if m < marks[-1] else len(t) - 1
            for key, net in watched.items():
                d = abs(float(vec(data, f"v({net})")[idx]) - cn.vdd * want[net])
                worst = max(worst, d)
                if d > SETTLE * cn.vdd:
                    raise ChainCheckError(
                        f"{cn.name} chain {ch.tag} ({kd.text}, depth {ch.depth}): {key} stands {d * 1e3:.1f} mV "
                        f"from its level at {t[idx] * 1e9:.3f} ns (allowed {SETTLE * cn.vdd * 1e3:.1f} mV): "
                        f"the period {per * 1e9:.3f} ns is too short")
        vd = vec(data, f"v({ch.drive[0]})")
        for k in range(2):
            w0, w1 = marks[k], marks[k + 1]
            what = f"{cn.name} chain {ch.tag} ({kd.text}, depth {ch.depth}) drive edge {k}"
            tin = one_crossing(t, vd, st["mid"] * cn.vdd, k == 0, w0, w1, what + " drive")
            for key, net in watched.items():
                before, after = lv[k][net], lv[k + 1][net]
                if before == after:
                    raise ChainCheckError(f"{what}: the logic leaves {key} at {before}")
                rising = after > before
                t50, tr = edge(t, vec(data, f"v({net})"), cn.vdd, rising, w0, w1, st["lo"], st["mid"],
                               st["hi"], f"{what} {key}")
                e = "rise" if rising else "fall"
                if key.startswith("out/"):
                    r["delay_ns"][f"{key[4:]} {e}"] = (t50 - tin) * 1e9
                    r["transition_ns"][f"{key} {e}"] = tr * 1e9
                else:
                    r["transition_ns"][f"{key} {e}"] = tr * 1e9
        res[ch.tag] = r
    if not res:
        raise MeasureError("no chain measured")
    return res, worst


def canonical(netlist: str) -> list[str]:
    """A netlist's lines in an order of their own: element names dropped, the two nodes
    of a capacitor or resistor sorted, the lines sorted (Magic writes the same elements
    in another order, and numbers them so, from one extraction to the next)."""
    out = []
    for ln in netlist.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0][:1].upper() in "CR" and len(f) >= 4 and not f[0].startswith("."):
            f = [f[0][:1].upper(), *sorted(f[1:3]), *f[3:]]
        elif f[0][:1].upper() in "XM":
            f = [f[0][:1].upper(), *f[1:]]
        out.append(" ".join(f))
    return sorted(out)


def digest(texts: list[str], nets: dict[str, Path], st: dict) -> str:
    """sha256 over the deck texts, the .spiceinit, the netlists (canonical) and the
    measurement settings: what the SPICE results depend on."""
    h = hashlib.sha256()
    for t in [*texts, SPICEINIT]:
        h.update(t.encode())
        h.update(b"\0")
    for c in sorted(nets):
        h.update(c.encode() + b"\0" + "\n".join(canonical(Path(nets[c]).read_text())).encode() + b"\0")
    h.update(json.dumps({"settle": SETTLE, "t0": T0, "lo": st["lo"], "hi": st["hi"], "mid": st["mid"]},
                        sort_keys=True).encode())
    return h.hexdigest()


def expected_keys(ch: Chain) -> tuple[list[str], list[str]]:
    """The delay keys and the transition keys a chain's SPICE results must hold."""
    _, rin, (rx, rxn) = restorer()
    dr = cell(ch.kind.cell)["dual_rail"]
    delays = [f"{o} {e}" for o in (rx, rxn) for e in EDGES]
    trans = [f"{i.short}/{pin} {e}" for i, pin in ch.measured_inputs((ch.kind.pin, dr[ch.kind.pin]), rin)
             for e in EDGES]
    trans += [f"out/{o} {e}" for o in (rx, rxn) for e in EDGES]
    return delays, trans


def read_results(path: Path, chs: list[Chain] | None = None) -> dict:
    """The SPICE results of one corner.  With `chs`, every figure of every chain must be
    there, a finite number above 0; anything else is a ChainCheckError naming the file
    and the key."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise ChainCheckError(f"{path}: cannot be read ({e.strerror})") from None
    except ValueError as e:
        raise ChainCheckError(f"{path}: not readable JSON ({e}): expected the SPICE results "
                              "written by this check") from None
    if not isinstance(data, dict) or not isinstance(data.get("digest"), str):
        raise ChainCheckError(f"{path}: key 'digest' is missing: expected the digest of the decks and netlists")
    if chs is None:
        return data

    def num(v, where):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ChainCheckError(f"{path}: {where} is {v!r}: expected a finite number above 0")
        return float(v)

    for k in ("corner", "vdd", "decks", "chains"):
        if k not in data:
            raise ChainCheckError(f"{path}: key '{k}' is missing")
    num(data["vdd"], "vdd")
    got = data["chains"]
    if not isinstance(got, dict):
        raise ChainCheckError(f"{path}: 'chains' is not a mapping of chain tags")
    for d in sorted({ch.depth for ch in chs}):
        deck = data["decks"].get(str(d)) if isinstance(data["decks"], dict) else None
        if not isinstance(deck, dict):
            raise ChainCheckError(f"{path}: decks.{d} is missing: expected the deck of depth {d}")
        for k in ("period_ns", "tstep_ps", "seconds"):
            num(deck.get(k), f"decks.{d}.{k}")
    for ch in chs:
        r = got.get(ch.tag)
        if not isinstance(r, dict):
            raise ChainCheckError(f"{path}: chains.{ch.tag} is missing: expected the results of "
                                  f"{ch.kind.text} at depth {ch.depth}")
        if r.get("kind") != ch.kind.text or r.get("depth") != ch.depth:
            raise ChainCheckError(f"{path}: chains.{ch.tag} holds {r.get('kind')!r} at depth {r.get('depth')!r}, "
                                  f"expected {ch.kind.text!r} at depth {ch.depth}")
        delays, trans = expected_keys(ch)
        for group, keys in (("delay_ns", delays), ("transition_ns", trans)):
            g = r.get(group)
            if not isinstance(g, dict):
                raise ChainCheckError(f"{path}: chains.{ch.tag}.{group} is missing")
            for k in keys:
                if k not in g:
                    raise ChainCheckError(f"{path}: chains.{ch.tag}.{group}['{k}'] is missing")
                num(g[k], f"chains.{ch.tag}.{group}['{k}']")
    return data


def spice(names: list[str], rundir: Path, log=None) -> tuple[dict[str, dict], list[str]]:
    """The SPICE results of every chain at each corner of `names`: read from
    <rundir>/<corner>/spice.json where its digest is that of the decks and netlists of
    this call, else simulated (at most WORKERS decks at once, the longest first) and
    written there.  Returns (corner -> the results as read back, the corners simulated)."""
    st = settings()
    chs = chains()
    rname = restorer()[0]
    cells = list(dict.fromkeys([rname] + [k.cell for k in kinds()]))
    for t in ("ngspice", "magic"):
        need(t)
    nets = netlists(cells, rundir)
    ramp = st["slew"] / (st["hi"] - st["lo"])
    todo = []
    for n in names:
        cn = corner(n)
        cdir = Path(rundir) / n
        decks = {}
        for d in st["depths"]:
            ddir = cdir / f"depth{d}"
            part = [c for c in chs if c.depth == d]
            per = period(d, ramp)
            text = spice_deck(part, cn, nets, ddir, per, ramp, st["load"])
            decks[d] = (ddir, text, part, per)
        dg = digest([decks[d][1] for d in st["depths"]], nets, st)
        res = cdir / RESULTS
        if res.is_file() and read_results(res)["digest"] == dg:
            continue
        res.unlink(missing_ok=True)
        for d, (ddir, text, part, per) in decks.items():
            ddir.mkdir(parents=True, exist_ok=True)
            (ddir / "deck.spice").write_text(text)
            (ddir / ".spiceinit").write_text(SPICEINIT)
            (ddir / "tran.txt").unlink(missing_ok=True)
        todo.append((cn, dg, decks))

    def job(item):
        cn, d, (ddir, _, part, per) = item
        secs = ngspice(ddir)
        from ...char.measure import read_wrdata
        r, worst = measure(part, read_wrdata(ddir / "tran.txt"), cn, per, st)
        if log:
            log(f"{cn.name} depth {d}: ngspice {secs:.1f} s")
        return r, {"period_ns": per * 1e9, "tstep_ps": tstep(d) * 1e12, "seconds": secs,
                   "settle_mV": worst * 1e3}

    jobs = [(cn, d, decks[d]) for cn, _, decks in todo for d in decks]
    jobs.sort(key=lambda j: -len(j[2][2]) * j[1] * j[2][3] / tstep(j[1]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = [(j, pool.submit(job, j)) for j in jobs]
        done = []
        try:
            for j, f in futs:
                done.append((j, f.result()))
        except BaseException:
            for _, f in futs:
                f.cancel()                     # the decks not started yet; a running one ends on its own
            raise
    for cn, dg, decks in todo:
        out = {"digest": dg, "corner": cn.name, "vdd": cn.vdd, "decks": {}, "chains": {}}
        for (jc, d, _), (r, meta) in done:
            if jc is cn:
                out["decks"][str(d)] = meta
                out["chains"].update(r)
        (Path(rundir) / cn.name / RESULTS).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return {n: read_results(Path(rundir) / n / RESULTS, chs) for n in names}, [cn.name for cn, _, _ in todo]


# ------------------------------------------------------------------ OpenSTA
_NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_POINT = re.compile(rf"^\s*((?:{_NUM}\s+){{3,4}})([\^v])\s+(\S+)\s+\(([^)]*)\)\s*$")


def parse_path(text: str, what: str) -> dict:
    """One report_checks path (fields slew, cap, input_pin): start and end points, the
    data arrival time (ns) and every point of the path: pin, instance (None for a
    port), cell (full name, or 'in'/'out' for a port), edge, load (pF, on the lines
    that drive a net; else None), slew, delay and time (ns).  ChainCheckError on
    anything that cannot be read."""
    if "No paths found" in text:
        raise ChainCheckError(f"OpenSTA found no path for {what}")
    m_s = re.findall(r"^Startpoint:\s+(\S+)", text, re.M)
    m_e = re.findall(r"^Endpoint:\s+(\S+)", text, re.M)
    if len(m_s) != 1 or len(m_e) != 1:
        raise ChainCheckError(f"OpenSTA report of {what}: {len(m_s)} start points and {len(m_e)} end points, "
                              "expected one each")
    head = re.search(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$", text, re.M)
    if not head:
        raise ChainCheckError(f"OpenSTA report of {what}: no column header 'Cap Slew Delay Time Description'")
    arr = re.search(rf"^\s*({_NUM})\s+data arrival time\s*$", text[head.end():], re.M)
    if not arr:
        raise ChainCheckError(f"OpenSTA report of {what}: no data arrival time")
    body = text[head.end():head.end() + arr.start()]
    pts = []
    for ln in body.splitlines():
        if not ln.strip() or re.match(r"^-+$", ln.strip()):
            continue
        m = _POINT.match(ln)
        if not m:
            if re.search(r"[\^v]\s+\S+\s+\(", ln):
                raise ChainCheckError(f"OpenSTA report of {what}: cannot read '{ln.strip()}'")
            continue                          # clock lines: no edge mark on a pin
        nums = [float(x) for x in m.group(1).split()]
        cap = nums[0] if len(nums) == 4 else None
        slew, delay, t = nums[-3:]
        pin, desc = m.group(3), m.group(4)
        inst, _, p = pin.rpartition("/")
        pts.append({"pin": p if inst else pin, "inst": inst or None, "cell": desc, "edge":
                    "rise" if m.group(2) == "^" else "fall", "cap": cap, "slew": slew, "delay": delay,
                    "time": t})
    if not pts:
        raise ChainCheckError(f"OpenSTA report of {what}: no path points")
    arrival = float(arr.group(1))
    if abs(arrival - pts[-1]["time"]) > 2e-6:
        raise ChainCheckError(f"OpenSTA report of {what}: data arrival time {arrival} is not the time "
                              f"{pts[-1]['time']} of the path's last point")
    return {"start": m_s[0], "end": m_e[0], "arrival": arrival, "points": pts}


def sta_script(chs: list[Chain], lib: Path, verilog_file: Path, module: str, st: dict) -> tuple[str, list]:
    """The OpenSTA script and the list of (chain, output pin, edge) it reports, in order."""
    drives = [n for ch in chs for n in ch.drive]
    outs = [n for ch in chs for n in ch.outs.values()]
    ones = [n for ch in chs for n, v in ch.holds.items() if v]
    zeros = [n for ch in chs for n, v in ch.holds.items() if not v]
    L = [f"read_liberty {Path(lib).resolve()}",
         f"read_verilog {Path(verilog_file).resolve()}",
         f"link_design {module}",
         "create_clock -name vclk -period 1000",
         f"set_input_delay 0 -clock vclk [get_ports {{{' '.join(drives)}}}]",
         f"set_input_transition {st['slew'] * 1e9:g} [get_ports {{{' '.join(drives)}}}]",
         f"set_output_delay 0 -clock vclk [get_ports {{{' '.join(outs)}}}]",
         f"set_load {st['load']:g} [get_ports {{{' '.join(outs)}}}]"]
    if ones:
        L.append(f"set_case_analysis 1 [get_ports {{{' '.join(ones)}}}]")
    if zeros:
        L.append(f"set_case_analysis 0 [get_ports {{{' '.join(zeros)}}}]")
    order = []
    for ch in chs:
        for o, port in ch.outs.items():
            for e in EDGES:
                order.append((ch, o, e))
                L += [f'puts "DREVSLICE_PATH {ch.tag} {o} {e}"',
                      f"report_checks -path_delay max -{e}_to [get_ports {port}] "
                      "-fields {slew cap input_pin} -digits 6"]
    L += ['puts "DREVSLICE_END"']
    return "\n".join(L) + "\n", order


def sta(corner_name: str, lib: Path, chs: list[Chain], rundir: Path, st: dict) -> dict:
    """OpenSTA on the corner's chains: (tag, output, edge) -> the parsed path, checked
    to start at the chain's drive, pass its instances in order and end at the port
    with the edge asked for."""
    need("sta")
    d = Path(rundir) / corner_name / "sta"
    d.mkdir(parents=True, exist_ok=True)
    module = "drevslice_chains"
    (d / "chains.v").write_text(verilog(chs, module))
    script, order = sta_script(chs, lib, d / "chains.v", module, st)
    (d / "run.tcl").write_text(script)
    p = run(["sta", "-no_init", "-exit", str((d / "run.tcl").resolve())], d, "sta.log")
    out = p.stdout + "\n" + p.stderr
    log = d / "sta.log"
    if "DREVSLICE_END" not in out:
        raise ChainCheckError(f"OpenSTA did not reach the end of its script; log {log}")
    bad = [ln.strip() for ln in out.splitlines() if re.match(r"^\s*(Error|\[ERROR|Warning|\[WARNING)", ln)]
    if bad:
        raise ChainCheckError(f"OpenSTA: {bad[0]} (expected no error or warning); log {log}")
    parts = re.split(r"^DREVSLICE_PATH (\S+) (\S+) (\S+)\s*$", out.split("DREVSLICE_END")[0], flags=re.M)
    heads = [tuple(parts[k:k + 3]) for k in range(1, len(parts) - 1, 4)]
    bodies = [parts[k + 3] for k in range(1, len(parts) - 1, 4)]
    want = [(ch.tag, o, e) for ch, o, e in order]
    if heads != want:
        raise ChainCheckError(f"OpenSTA log: {len(heads)} report sections, expected {len(want)} in order; log {log}")
    res = {}
    for (ch, o, e), body in zip(order, bodies):
        what = f"{corner_name} {ch.kind.text} depth {ch.depth} output {o} {e}"
        path = parse_path(body, what + f" (log {log})")
        pts = path["points"]
        if path["start"] not in ch.drive:
            raise ChainCheckError(f"OpenSTA path of {what} starts at {path['start']}, expected a drive port "
                                  f"{'/'.join(ch.drive)}; log {log}")
        if path["end"] != ch.outs[o] or pts[-1]["pin"] != ch.outs[o] or pts[-1]["edge"] != e:
            raise ChainCheckError(f"OpenSTA path of {what} ends at {path['end']} {pts[-1]['edge']}, expected "
                                  f"{ch.outs[o]} {e}; log {log}")
        seq = list(dict.fromkeys(p_["inst"] for p_ in pts if p_["inst"]))
        if seq != [i.name for i in ch.insts]:
            raise ChainCheckError(f"OpenSTA path of {what} passes {seq}, expected {[i.name for i in ch.insts]}; "
                                  f"log {log}")
        res[(ch.tag, o, e)] = path
    return res


# ------------------------------------------------------------------ the Liberty's indices
def index_limits(lib: liberty.Group, cellname: str, path: Path) -> tuple[float, float]:
    """(last input-transition point, last load point) of the cell's timing tables in the
    Liberty: the smallest last point over every table (ns, pF)."""
    try:
        g = lib.one("cell", full_name(cellname))
    except liberty.LibertyError:
        raise ChainCheckError(f"{path}: no cell {full_name(cellname)} (expected one, with timing tables)") from None
    templates = {t.args[0]: t for t in lib.sub("lu_table_template") if t.args}
    s_last, l_last = [], []
    for pin in g.sub("pin"):
        for tg in pin.sub("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for tab in tg.sub(kind):
                    tpl = templates.get(tab.args[0]) if tab.args else None
                    if tpl is None or tpl.attr("variable_1", None) != "input_net_transition" \
                            or tpl.attr("variable_2", None) != "total_output_net_capacitance":
                        raise ChainCheckError(
                            f"{path}: cell {full_name(cellname)} pin {pin.args[0]} {kind} at line {tab.line}: "
                            "expected a template of variable_1 input_net_transition and variable_2 "
                            "total_output_net_capacitance")
                    try:
                        t = liberty.table(tab)
                    except liberty.LibertyError as e:
                        raise ChainCheckError(f"{path}: {e}") from None
                    s_last.append(t["index_1"][-1])
                    l_last.append(t["index_2"][-1])
    if not s_last:
        raise ChainCheckError(f"{path}: cell {full_name(cellname)} has no timing tables")
    return min(s_last), min(l_last)


# ------------------------------------------------------------------ listed misses
LISTING_KEYS = ("kind", "depth", "output", "edge", "corner", "ratio")


def read_listing(path: Path) -> list[dict]:
    """The listed misses: a YAML list of {kind, depth, output, edge, corner, ratio}."""
    path = Path(path)
    where = _rel(path)
    if not path.is_file():
        raise ChainCheckError(f"{where} is missing: expected a YAML list of listed misses ([] for none)")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise ChainCheckError(f"{where}: not readable YAML ({str(e).splitlines()[0]})") from None
    if data is None:
        data = []
    if not isinstance(data, list):
        raise ChainCheckError(f"{where}: expected a list of entries at the top, got {type(data).__name__}")
    out = []
    for k, e in enumerate(data):
        if not isinstance(e, dict) or set(e) != set(LISTING_KEYS):
            raise ChainCheckError(f"{where}: entry [{k}]: expected exactly the keys {', '.join(LISTING_KEYS)}")
        for key in ("kind", "output", "corner"):
            if not isinstance(e[key], str) or not e[key]:
                raise ChainCheckError(f"{where}: [{k}].{key}: expected a text")
        if isinstance(e["depth"], bool) or not isinstance(e["depth"], int) or e["depth"] < 1:
            raise ChainCheckError(f"{where}: [{k}].depth: expected a whole number from 1")
        if e["edge"] not in EDGES:
            raise ChainCheckError(f"{where}: [{k}].edge: expected rise or fall")
        r = e["ratio"]
        if isinstance(r, bool) or not isinstance(r, (int, float)) or not math.isfinite(r) or r <= 0:
            raise ChainCheckError(f"{where}: [{k}].ratio: expected a number above 0")
        key = (e["kind"], e["depth"], e["output"], e["edge"], e["corner"])
        if key in [x["key"] for x in out]:
            raise ChainCheckError(f"{where}: [{k}]: listed twice")
        out.append({**e, "ratio": float(r), "key": key, "index": k})
    return out


# ------------------------------------------------------------------ judgement
def judge(corner_name: str, chs: list[Chain], res: dict, paths: dict, st: dict,
          listed: dict) -> list[dict]:
    """One entry per (chain, end output, edge of that output)."""
    out = []
    for ch in chs:
        for o in ch.outs:
            for e in EDGES:
                sp = res["chains"][ch.tag]["delay_ns"][f"{o} {e}"]
                path = paths[(ch.tag, o, e)]
                ratio = path["arrival"] / sp
                judged = ch.depth <= st["max_depth"]
                key = (ch.kind.text, ch.depth, o, e, corner_name)
                lst = listed.get(key)
                if not judged:
                    verdict, ok = NOT_JUDGED, True
                elif ratio < 1:
                    verdict, ok = "optimistic", False
                elif ratio > st["ratio_max"]:
                    if lst is None:
                        verdict, ok = "too pessimistic", False
                    elif ratio <= lst["ratio"] * (1 + LISTED_SLACK):
                        verdict, ok = "listed", True
                    else:
                        verdict, ok = f"too pessimistic, past its listed {lst['ratio']:.4f} by more than " \
                                      f"{LISTED_SLACK:.0%}", False
                else:
                    verdict, ok = "ok", True
                arcs, points = path_arcs(ch, path)
                out.append({"corner": corner_name, "tag": ch.tag, "kind": ch.kind.text, "cell": ch.kind.cell,
                            "pin": ch.kind.pin, "pair_output": ch.kind.output, "when": ch.kind.when_text,
                            "depth": ch.depth, "output": o, "edge": e, "spice_ns": sp,
                            "sta_ns": path["arrival"], "ratio": ratio, "judged": judged, "verdict": verdict,
                            "ok": ok, "listed_ratio": lst["ratio"] if lst else None, "arcs": arcs,
                            "points": points})
    return out


def path_arcs(ch: Chain, path: dict) -> tuple[list[dict], list[dict]]:
    """The cell arcs of a chain's OpenSTA path - instance, cell, related pin, output pin,
    output edge, the `when` of the other pairs at that instance (the timing group it
    reads), delay (ns), the slew at its input pin (ns) and the load on its output (pF) -
    and its cell pins: instance, cell, pin, 'in' or 'out', slew (ns), load (pF, on an
    output)."""
    insts = {i.name: i for i in ch.insts}
    arcs, points = [], []
    pts = path["points"]
    for p in pts:
        if p["inst"]:
            i = insts[p["inst"]]
            d = "in" if p["pin"] in cell(i.cell)["inputs"] else "out"
            points.append({"inst": i.short, "cell": i.cell, "pin": p["pin"], "dir": d, "edge": p["edge"],
                           "slew": p["slew"], "load": p["cap"]})
    for a, b in zip(pts, pts[1:]):
        if not (a["inst"] and a["inst"] == b["inst"]):
            continue
        i = insts[a["inst"]]
        own = logic.rails(i.cell)[a["pin"]][0]
        terms = []
        for q in logic.pairs(i.cell):
            if q == own:
                continue
            net = i.conn[q]
            if net not in ch.holds:
                raise ChainCheckError(f"chain {ch.tag}: {i.short} pair {q} is not held")
            terms.append(q if ch.holds[net] else f"!{q}")
        arcs.append({"inst": i.short, "cell": i.cell, "pin": a["pin"], "output": b["pin"], "edge": b["edge"],
                     "when": "&".join(terms), "delay": b["delay"], "slew": a["slew"], "load": b["cap"]})
    return arcs, points


def slew_checks(corner_name: str, chs: list[Chain], res: dict, paths: dict, limits: dict,
                st: dict) -> tuple[list[str], list[str]]:
    """(problems, report lines): the slews OpenSTA computes at cell input pins and SPICE
    measures at the chains' inputs, and the loads on nets driven by a cell, against the
    last point of the receiving (driving) cell's index; problems at judged depths only."""
    probs, lines = [], []
    worst: dict = {}

    def note(judged, what, cellname, val, lim, where):
        k = (judged, what, cellname)
        if k not in worst or val > worst[k][0]:
            worst[k] = (val, lim, where)
        if judged and val > lim:
            probs.append(f"{corner_name} {where}: {what} {val:.6g} lies past the last point {lim:g} of "
                         f"{full_name(cellname)}'s {'load' if what.endswith('load') else 'input-transition'} index")

    by_tag = {ch.tag: ch for ch in chs}
    for (tag, o, e), path in paths.items():
        ch = by_tag[tag]
        judged = ch.depth <= st["max_depth"]
        cells = {i.name: i.cell for i in ch.insts}
        for p in path["points"]:
            if not p["inst"]:
                continue
            c = cells[p["inst"]]
            row = cell(c)
            if p["pin"] in row["inputs"]:
                note(judged, "OpenSTA slew", c, p["slew"], limits[c][0],
                     f"{ch.kind.text} depth {ch.depth} ({o} {e}) at {p['inst']}/{p['pin']}")
            elif p["pin"] in row["outputs"] and p["cap"] is not None:
                note(judged, "OpenSTA load", c, p["cap"], limits[c][1],
                     f"{ch.kind.text} depth {ch.depth} ({o} {e}) on {p['inst']}/{p['pin']}")
    for ch in chs:
        judged = ch.depth <= st["max_depth"]
        insts = {i.short: i for i in ch.insts}
        for k, v in res["chains"][ch.tag]["transition_ns"].items():
            node = k.split()[0]
            short, _, pin = node.partition("/")
            if short == "out":
                continue
            c = insts[short].cell
            note(judged, "SPICE transition", c, v, limits[c][0],
                 f"{ch.kind.text} depth {ch.depth} at {short}/{pin} ({k.split()[1]})")
    for judged in (True, False):
        for (j, what, c), (val, lim, where) in sorted(worst.items(), key=lambda x: (x[0][1], x[0][2])):
            if j != judged:
                continue
            lines.append(f"    {what:<16} {c:<10} {val:9.4f} of {lim:g} ({val / lim:5.1%}) "
                         f"{'' if judged else '[' + NOT_JUDGED + '] '}{where}")
    return probs, lines


def check(libs: dict[str, Path], rundir: Path | None = None, listing: Path | None = None,
          log=None) -> tuple[bool, list[str], list[dict]]:
    """The pass-chain check of the corners of `libs` (corner -> Liberty file): (ok, report
    lines, entries).  `rundir`: the run folder (default <runs>/chains); `listing`: the
    listed misses (default LISTING).  Never a pass on an error: any error is a report
    line 'ERROR ...' and ok False."""
    lines = ["# Pass chains: SPICE on extracted netlists against OpenSTA on the Liberty "
             "(drevslice.signoff.libcheck.chains)"]
    entries: list[dict] = []
    errors: list[str] = []
    rundir = Path(rundir) if rundir is not None else run_dir(*RUN_DIR)
    rundir.mkdir(parents=True, exist_ok=True)
    listing = Path(listing) if listing is not None else LISTING
    try:
        st = settings()
        ks = kinds()
        rname = restorer()[0]
        listed = {e["key"]: e for e in read_listing(listing)}
        if not libs:
            raise ChainCheckError("no Liberty given: expected CORNER=FILE for at least one corner")
        for n, p in libs.items():
            corner(n)
            if not Path(p).is_file():
                raise ChainCheckError(f"Liberty of corner {n}: {p} is missing")
        for t in ("ngspice", "magic", "sta"):
            need(t)
        lines += [f"kinds: {len(ks)} ({'; '.join(k.text for k in ks)})",
                  f"depths {', '.join(map(str, st['depths']))}; judged up to max_pass_depth {st['max_depth']}; "
                  f"OpenSTA/SPICE delay ratio within [1, {st['ratio_max']:g}] (chain_check.ratio_max); "
                  f"driver and end: {rname}; drive {st['slew'] * 1e9:g} ns (20-80 %), load {st['load']:g} pF",
                  f"listed misses: {_rel(listing)} ({len(listed)} entries)",
                  f"run folder: {rundir}"]
        results, ran = spice(list(libs), rundir, log)
    except (ChainCheckError, ToolError, TableError, logic.LogicError, liberty.LibertyError, OSError,
            RuntimeError) as e:
        lines.append(f"ERROR {' '.join(str(e).split())}")
        return False, lines, entries
    chs = chains()
    judged_keys = set()
    for n, lib_path in libs.items():
        lines.append(f"corner {n}: Liberty {lib_path}")
        try:
            res = results[n]
            decks = res["decks"]
            lines.append("  SPICE: " + "; ".join(
                f"depth {d}: period {decks[str(d)]['period_ns']:.2f} ns, step {decks[str(d)]['tstep_ps']:g} ps, "
                f"{decks[str(d)]['seconds']:.0f} s" for d in st["depths"])
                + (" (simulated now; " if n in ran else " (read again, same digest; ")
                + f"{_rel(rundir / n / RESULTS)})")
            lib = liberty.read(Path(lib_path))
            limits = {c: index_limits(lib, c, Path(lib_path)) for c in dict.fromkeys([rname, *[k.cell for k in ks]])}
            paths = sta(n, Path(lib_path), chs, rundir, st)
            es = judge(n, chs, res, paths, st, listed)
            sprobs, slines = slew_checks(n, chs, res, paths, limits, st)
        except (ChainCheckError, ToolError, TableError, logic.LogicError, liberty.LibertyError, OSError,
                RuntimeError, KeyError) as e:
            errors.append(f"{n}: {' '.join(str(e).split())}")
            lines.append(f"  ERROR {' '.join(str(e).split())}")
            continue
        entries += es
        lines.append(f"  {'kind':<22} {'when':<9} {'depth':>5} {'output':<6} {'edge':<4} {'SPICE ns':>9} "
                     f"{'OpenSTA ns':>10} {'ratio':>7}  verdict")
        for x in es:
            k = x["kind"].split(" when ")[0]
            lines.append(f"  {k:<22} {x['when']:<9} {x['depth']:>5} {x['output']:<6} {x['edge']:<4} "
                         f"{x['spice_ns']:9.4f} {x['sta_ns']:10.4f} {x['ratio']:7.4f}  {x['verdict']}")
            if x["judged"]:
                judged_keys.add((x["kind"], x["depth"], x["output"], x["edge"], n))
        j = [x for x in es if x["judged"]]
        lines.append(f"  entries judged: {len(j)}; passed {sum(x['ok'] for x in j)}; optimistic "
                     f"{sum(x['verdict'] == 'optimistic' for x in j)}; too pessimistic "
                     f"{sum(x['verdict'].startswith('too pessimistic') for x in j)}; listed "
                     f"{sum(x['verdict'] == 'listed' for x in j)}; not judged "
                     f"{sum(not x['judged'] for x in es)}")
        if j:
            lo = min(j, key=lambda x: x["ratio"])
            hi = max(j, key=lambda x: x["ratio"])
            lines.append(f"  judged ratios from {lo['ratio']:.4f} ({lo['kind']} depth {lo['depth']} {lo['output']} "
                         f"{lo['edge']}) to {hi['ratio']:.4f} ({hi['kind']} depth {hi['depth']} {hi['output']} "
                         f"{hi['edge']})")
        lines.append("  slowest slews and largest loads against the Liberty's indices:")
        lines += slines
        errors += sprobs
        for x in es:
            if not x["ok"]:
                errors.append(f"{n} {x['kind']} depth {x['depth']} {x['output']} {x['edge']}: ratio "
                              f"{x['ratio']:.4f} (OpenSTA {x['sta_ns']:.6f} ns, SPICE {x['spice_ns']:.6f} ns): "
                              f"{x['verdict']}")
    for key, e in listed.items():
        if e["corner"] not in libs:
            continue
        where = f"{_rel(listing)} [{e['index']}] ({e['kind']} depth {e['depth']} {e['output']} {e['edge']} " \
                f"{e['corner']})"
        if e["ratio"] <= st["ratio_max"]:
            errors.append(f"{where}: listed ratio {e['ratio']:g} is not past ratio_max {st['ratio_max']:g}")
        if key not in judged_keys:
            errors.append(f"{where}: stale listing: no such entry is judged")
            continue
        x = next(x for x in entries if (x["kind"], x["depth"], x["output"], x["edge"], x["corner"]) == key)
        if x["ratio"] <= st["ratio_max"]:
            errors.append(f"{where}: stale listing: its ratio is {x['ratio']:.4f}, within ratio_max "
                          f"{st['ratio_max']:g}")
    lines += [f"ERROR {m}" for m in errors]
    return not errors, lines, entries


def lib_args(items: list[str]) -> dict[str, Path]:
    """The committed Liberty of every corner, with --lib CORNER=FILE replacing one."""
    from ...cli import UsageError
    libs = {n: ROOT / platform()["views"]["liberty"].format(corner=n) for n in spec()["corners"]}
    for it in items:
        n, sep, f = it.partition("=")
        if not sep or not n or not f:
            raise UsageError(f"--lib {it}: expected CORNER=FILE")
        if n not in libs:
            raise UsageError(f"--lib {it}: no corner '{n}' in the specification (corners: {', '.join(libs)})")
        libs[n] = Path(f).expanduser().resolve()
    return libs


def main(argv: list[str]) -> int:
    import datetime as _dt

    from ...cli import _Parser
    from ...report import finish, report_path
    ap = _Parser(prog="python -m drevslice.signoff.libcheck.chains")
    ap.add_argument("--lib", action="append", default=[], metavar="CORNER=FILE",
                    help="judge FILE as the corner's Liberty (default: the committed one)")
    a = ap.parse_args(argv)
    libs = lib_args(a.lib)
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    t0 = time.monotonic()
    ok, lines, _ = check(libs, log=lambda s: print(s, file=sys.stderr, flush=True))
    lines.insert(1, f"# run: python -m drevslice.signoff.libcheck.chains"
                    + "".join(f" --lib {n}={p}" for n, p in libs.items()) + f"; {date}")
    lines.append(f"# wall time {time.monotonic() - t0:.0f} s")
    return finish(report_path("chains"), lines, ok)


if __name__ == "__main__":
    from ...cli import run_main
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.libcheck.chains"))
