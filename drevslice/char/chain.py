"""The slowest edge a chain of pass cells delivers to a powered cell's input pair.

A powered cell (a restorer: a schematic device with a drain, gate or source on a
power pin) stands after a chain of pass cells, and its input-transition index must
reach the slowest edge such a chain delivers (tech/specification.yaml
max_pass_depth and characterisation.powered_input_transition).  This module measures it:

- the candidates are every pass arc of every pass cell of the rule table (a logic
  cell with pass inputs and no device on a power pin), taken per dual-rail pair: an
  input pair of pass inputs, an output pair it drives, and the arc's condition on
  the other pairs (drevslice.logic.logical_arcs, from the true rails);
- a candidate is chained `stages` times: stage k's output pair (true and
  complement rail) is stage k+1's input pair, every other input of each stage held at
  the candidate's condition by an ideal DC source, the stages' other outputs open;
  stage 0's pair is driven by ideal ramps at the pass cells' input max_transition
  (liberty_limits.input_max_transition, 20-80 %), both rails together and complementary, rising and then
  falling; the last stage's pair drives the input pair of the powered cell (its
  extracted netlist; its other pairs at code 0, its outputs open);
- the slowest candidate is found in one stage: a deck per corner holds every
  candidate, one stage each, into every input pair of every powered cell (the rank
  deck), and the candidate whose end shows the largest 20-80 % transition is chained
  (the chain deck); `tran` runs once per deck.  Per chain, both rails at its end, both
  edges: the 20-80 % transition, the delay from the drive's 50 % crossing, and the
  level settled before the next edge.  The slowest edge is the largest transition.

Nothing here names a cell: the cells come from the rule table and the schematics.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..rules import cell, full_name
from .deck import instance, power_conn, pwl, subckt_ports

T0 = 1e-9             # the first edge starts (s)
TSTEP = 2e-11         # largest time step of the transient (s): the edges measured here last nanoseconds
SETTLE = 0.01         # each chain end is within this fraction of VDD of its level before the next edge
# time allowed per stage for the chain's end to settle (s): with 5 ns per stage the end of
# the slowest 8-stage chain of the rule table's pass cells stood 16 mV (1 % of VDD) from its
# level at ss_100C_1v60
STAGE_TIME = 8e-9


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    """One pass arc taken per pair: `cell`'s input pair `pin` (true rail) drives output
    pair `output` (true rail) while the other pairs hold `when`."""
    cell: str
    pin: str
    output: str
    when: tuple[tuple[str, int], ...]

    @property
    def text(self) -> str:
        dr = cell(self.cell)["dual_rail"]
        w = "&".join(p if v else f"!{p}" for p, v in self.when)
        return (f"{self.cell} {self.pin}/{dr[self.pin]} -> {self.output}/{dr[self.output]}"
                + (f" when {w}" if w else ""))


def candidates(pass_cells: list[str]) -> list[Candidate]:
    """Every pass arc of the cells, per pair (true rails of the input and the output
    pair), in cell order, then arc order."""
    out: list[Candidate] = []
    for c in pass_cells:
        row = cell(c)
        dr = row["dual_rail"]
        passing = set(row.get("pass_inputs", []))
        outs = [o for o in row["outputs"] if o in dr]
        for a in logic.logical_arcs(c):      # per pair: from the true rail, in every condition
            if a.pin not in passing or a.pin not in dr or dr[a.pin] not in passing or a.output not in outs:
                continue
            k = Candidate(c, a.pin, a.output, a.when)
            if k not in out:
                out.append(k)
    if not out:
        raise ChainError(f"no pass arc between dual-rail pairs in the cells {pass_cells}")
    return out


@dataclass
class ChainPlan:
    vdd: float
    temp: float
    models: Path
    section: str
    stages: int                       # pass cells in the chain deck (the rank deck has one)
    slew: float                       # 20-80 % transition of the drive (s)
    netlists: dict                    # cell -> extracted netlist (pass cells and powered cells)
    powered: list                     # the powered cells at the chains' ends
    pass_cells: list
    slew_lo: float = 0.2
    slew_hi: float = 0.8
    period: float = 0.0               # time between the drive's two edges (s); 0: from stages and slew
    tstep: float = TSTEP

    @property
    def ramp(self) -> float:
        return self.slew / (self.slew_hi - self.slew_lo)

    def edge_period(self, stages: int) -> float:
        """Time between the drive's edges: the whole ramp, then STAGE_TIME per stage (each
        chain end must settle within it; the measurement checks that it did)."""
        return self.period or (self.ramp + stages * STAGE_TIME)


def _ends(powered: list[str]) -> list[tuple[str, str]]:
    """(powered cell, true rail of an input pair) of every input pair of every powered cell."""
    return [(c, p) for c in powered for p in logic.pairs(c)]


def write_deck(plan: ChainPlan, rundir: Path, cands: list[Candidate], stages: int,
               name: str = "chain") -> dict:
    """<name>.spice in rundir: every candidate chained `stages` times into every input
    pair of every powered cell; the vector map of the measurement."""
    if stages < 1:
        raise ChainError(f"pass_chain stages {stages}: expected at least 1")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    power = power_conn()
    ports = {}
    for c, net in plan.netlists.items():
        ports[c] = subckt_ports(net, full_name(c))
    L = [f"* drevslice pass-chain deck: {stages} stages, {plan.section} models, "
         f"{plan.temp} C, {plan.vdd} V",
         f".lib {plan.models} {plan.section}"]
    L += [f".include {net}" for net in dict.fromkeys(plan.netlists.values())]
    L += [f".temp {plan.temp}", f"Vvdd vdd 0 {plan.vdd}"]
    T = plan.edge_period(stages)
    vmap: dict = {"chains": [], "period": T}
    vecs: list[str] = []
    n = 0
    for cand in cands:
        row = cell(cand.cell)
        dr = row["dual_rail"]
        ps = logic.pairs(cand.cell)
        code = tuple(0 if q == cand.pin else dict(cand.when)[q] for q in ps)
        held = {pin: v for pin, v in logic.pin_values(cand.cell, code).items()
                if pin not in (cand.pin, dr[cand.pin])}
        for end, end_pair in _ends(plan.powered):
            tag = f"c{n}"
            n += 1
            nodes = [(f"{tag}_n0_t", f"{tag}_n0_c")]
            L.append(f"V{tag}_drv_t {nodes[0][0]} 0 {pwl([0.0, plan.vdd, 0.0], T0, T, plan.ramp)}")
            L.append(f"V{tag}_drv_c {nodes[0][1]} 0 {pwl([plan.vdd, 0.0, plan.vdd], T0, T, plan.ramp)}")
            hold_nodes = {}
            for pin, v in held.items():
                node = f"{tag}_h_{pin.lower()}"
                L.append(f"V{node} {node} 0 {plan.vdd * v}")
                hold_nodes[pin] = node
            for k in range(stages):
                nxt = (f"{tag}_n{k + 1}_t", f"{tag}_n{k + 1}_c")
                conn = {**power, **hold_nodes, cand.pin: nodes[-1][0], dr[cand.pin]: nodes[-1][1],
                        cand.output: nxt[0], dr[cand.output]: nxt[1]}
                for o in row["outputs"]:
                    conn.setdefault(o, f"{tag}_s{k}_{o.lower()}")
                L.append(instance(f"{tag}_s{k}", ports[cand.cell], conn, full_name(cand.cell)))
                nodes.append(nxt)
            erow = cell(end)
            edr = erow["dual_rail"]
            eps = logic.pairs(end)
            evals = logic.pin_values(end, tuple(0 for _ in eps))
            conn = dict(power)
            for pin, v in evals.items():
                if pin in (end_pair, edr[end_pair]):
                    continue
                node = f"{tag}_e_{pin.lower()}"
                L.append(f"V{node} {node} 0 {plan.vdd * v}")
                conn[pin] = node
            conn[end_pair], conn[edr[end_pair]] = nodes[-1]
            for o in erow["outputs"]:
                conn[o] = f"{tag}_e_{o.lower()}"
            L.append(instance(f"{tag}_end", ports[end], conn, full_name(end)))
            t, c = nodes[-1]
            vecs += [f"v({t})", f"v({c})"]
            vmap["chains"].append({"candidate": cand, "end": end, "pair": end_pair,
                                   "true": f"v({t})", "complement": f"v({c})",
                                   "drive": f"v({nodes[0][0]})"})
            vecs.append(f"v({nodes[0][0]})")
    tstop = T0 + 2 * T
    vmap["tstop"] = tstop
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=12",
          "save " + " ".join(vecs),
          f"tran {plan.tstep:.3e} {tstop:.6e}",
          f"wrdata {name}.txt " + " ".join(vecs),
          "echo DREVSLICE_CHAR_DONE",
          "quit",
          ".endc",
          ".end"]
    (rundir / f"{name}.spice").write_text("\n".join(L) + "\n")
    vmap["deck"] = f"{name}.spice"
    vmap["data"] = f"{name}.txt"
    return vmap


def measure(data: dict, plan: ChainPlan, vmap: dict) -> list[dict]:
    """Per chain, per rail at its end and per edge: the 20-80 % transition (s) and the
    delay from the drive's 50 % crossing (s).  Each edge must cross 50 % exactly once
    and settle within SETTLE x VDD of its level before the next edge (else MeasureError)."""
    from .measure import MeasureError, edge, one_crossing, vec
    t = vec(data, "time")
    T = vmap["period"]
    out = []
    for ch in vmap["chains"]:
        vd = vec(data, ch["drive"])
        for rail in ("true", "complement"):
            v = vec(data, ch[rail])
            for k in range(2):
                w0, w1 = T0 + k * T, T0 + (k + 1) * T
                what = f"chain {ch['candidate'].text} into {ch['end']} {rail} rail edge {k}"
                # the direction from the level the rail holds when the drive starts to move
                # (an arc of negative sense turns the edge over at every stage)
                rising = float(v[_last_before(t, w0)]) < 0.5 * plan.vdd
                t50, tr = edge(t, v, plan.vdd, rising, w0, w1, plan.slew_lo, 0.5, plan.slew_hi, what)
                tin = one_crossing(t, vd, 0.5 * plan.vdd, k == 0, w0, w1, what + " drive")
                idx = int(_last_before(t, w1))
                want = plan.vdd if rising else 0.0
                if abs(float(v[idx]) - want) > SETTLE * plan.vdd:
                    raise MeasureError(f"{what}: {abs(float(v[idx]) - want):.4g} V from its level at "
                                       f"{t[idx]:.4g} s: the chain's period is too short")
                out.append({"candidate": ch["candidate"], "end": ch["end"], "pair": ch["pair"],
                            "rail": rail, "edge": "rise" if rising else "fall",
                            "transition": tr, "delay": t50 - tin})
    if not out:
        raise MeasureError("no chain measured")
    return out


def _last_before(t, tend):
    import numpy as np
    i = int(np.searchsorted(t, tend, side="left")) - 1
    if i < 0:
        raise ChainError(f"no simulation point before {tend:.4g} s")
    return i


def slowest(edges: list[dict]) -> dict:
    """The edge with the largest transition (the first in measurement order on a tie)."""
    if not edges:
        raise ChainError("no chain edges to take the slowest of")
    best = edges[0]
    for e in edges[1:]:
        if e["transition"] > best["transition"]:
            best = e
    return best


def index_problems(index: list[float], max_transition: float, slowest_ns: float) -> list[str]:
    """What is wrong with a powered cell's input-transition index (ns): its last point
    below max_transition or below the slowest edge a pass chain delivers."""
    out = []
    if not index:
        return ["the powered input-transition index is empty"]
    last = float(index[-1])
    if last < float(max_transition):
        out.append(f"last point {last:g} ns is below liberty_limits.max_transition {max_transition:g} ns")
    if last < float(slowest_ns):
        out.append(f"last point {last:g} ns is below the slowest edge a pass chain delivers, "
                   f"{slowest_ns:.4f} ns: a timing run would extrapolate there")
    return out


def pass_cells() -> list[str]:
    """The rule table's pass cells: logic cells with pass inputs and no device on a
    power pin (the schematic), in rule-table order."""
    from .characterise import supply_devices
    out = []
    for c in logic.logic_cells():
        row = cell(c)
        if row.get("role") == "logic" and row.get("pass_inputs") and not supply_devices(c):
            out.append(c)
    return out


