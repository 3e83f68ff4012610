"""ngspice decks of the characteriser: the extracted cell, ideal-ramp dual-rail
stimulus, loads, and a .control block that runs `op` once and `tran` once.

The cell is any logic cell of the rule table (drevslice.logic reads its pairs,
codes, outputs and stimulus walk from its row).  One deck per corner and cell holds:

- one cell instance per table point (input transition, output load): every input
  pin driven by an ideal voltage ramp following the walk of drevslice.logic.events
  (every single-pair change in both directions under every code of the other
  pairs, one change per period), the load on every output;
- one unloaded instance, driven at the first input transition, for the pin
  capacitance (the input charge of each source);
- in a second deck, one instance per input code (drevslice.logic.codes), every
  terminal on its own DC source, for the leakage.

ngspice runs `op` once on the leakage deck (leak.spice) and `tran` once on the
timing deck (deck.spice), which saves only the vectors the measurement reads: every
point is simulated exactly once (no `.tran` card outside .control, which would make
`ngspice -b` simulate twice).  The leakage instances have a deck of their own
because in the transient they would only add devices to every time step (about a
third of the transient's run time for a 3-pair cell); the figures are the same.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..rules import rules

# How each of the library's power pins is tied in the decks: supply (VDD) or ground.
POWER_NETS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}


class DeckError(RuntimeError):
    pass


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of `.subckt name ...` in a SPICE file (continuation lines joined)."""
    from ..netgen import subckt_ports as ports_of
    from ..tools import ToolError
    if not Path(netlist).is_file():
        raise DeckError(f"{netlist} is missing")
    try:
        ports = ports_of(Path(netlist).read_text(), name)
    except ToolError as e:
        missing = str(e).startswith("no subcircuit")
        raise DeckError(f"{netlist}: no .subckt {name}" if missing else f"{netlist}: {e}") from None
    if not ports:
        raise DeckError(f"{netlist}: .subckt {name} has no ports")
    return ports


def pwl(levels: list[float], t0: float, period: float, ramp: float) -> str:
    """PWL text: level[0] until t0; then level k reached by a linear ramp of
    `ramp` seconds starting at t0 + (k-1)*period."""
    pts = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        ts = t0 + (k - 1) * period
        if levels[k] != levels[k - 1]:
            pts.append((ts, levels[k - 1]))
            pts.append((ts + ramp, levels[k]))
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def instance(name: str, ports: list[str], conn: dict[str, str], cell: str) -> str:
    missing = [p for p in ports if p not in conn]
    if missing:
        raise DeckError(f"no connection for port(s) {missing} of {cell}")
    return f"X{name} " + " ".join(conn[p] for p in ports) + f" {cell}"


@dataclass
class Plan:
    """What one corner's deck holds and where its results go.  `logic_cell` is the
    cell's rule-table name (or a row dict with a "name"), read by drevslice.logic;
    `cell` is the subcircuit name in the netlist."""
    vdd: float
    temp: float
    models: Path
    section: str
    netlist: Path
    cell: str
    logic_cell: str | dict
    slews: list[float]        # 20-80 % input transitions, s
    loads: list[float]        # F
    cap_slew: float           # input transition of the unloaded capacitance instance, s
    t0: float = 1e-9          # first event
    period: float = 4e-9      # one code per period
    tstep: float = 1e-12
    slew_lo: float = 0.2
    slew_hi: float = 0.8

    @property
    def events(self) -> list[logic.Event]:
        return logic.events(self.logic_cell)

    @property
    def codes(self) -> list[tuple[int, ...]]:
        """The codes of the walk, one per period from t = 0 (the last one after the
        last event)."""
        return logic.walk_codes(self.logic_cell)

    @property
    def tstop(self) -> float:
        return self.t0 + (len(self.codes) - 1) * self.period

    def ramp(self, slew: float) -> float:
        """Full 0-100 % ramp time of an ideal ramp whose slew_lo..slew_hi time is `slew`."""
        return slew / (self.slew_hi - self.slew_lo)


def row_of(c: str | dict) -> dict:
    """The rule-table row of a cell given by name or as a row."""
    if isinstance(c, dict):
        return c
    from ..rules import cell
    return cell(c)


def _node(*parts) -> str:
    return "_".join(str(p) for p in parts)


def stimulus(tag: str, plan: Plan, slew: float) -> tuple[list[str], dict[str, str]]:
    """Sources of one stimulus set (every input pin, both rails of each pair) named by
    tag, following the walk; returns card lines and the pin -> node map."""
    lines, conn = [], {}
    ramp = plan.ramp(slew)
    walk = plan.codes
    values = [logic.pin_values(plan.logic_cell, c) for c in walk]
    for pin in row_of(plan.logic_cell)["inputs"]:
        lv = [plan.vdd * v[pin] for v in values]
        node = _node("in", tag, pin.lower())
        lines.append(f"V{node} {node} 0 {pwl(lv, plan.t0, plan.period, ramp)}")
        conn[pin] = node
    return lines, conn


def power_conn() -> dict[str, str]:
    """Power pins of the library tied to the supply node `vdd` or to ground."""
    out = {}
    for p in rules()["power_pins"]:
        if p not in POWER_NETS:
            raise DeckError(f"power pin {p} of the rule table: the characteriser knows only "
                            f"{sorted(POWER_NETS)} (supply or ground)")
        out[p] = "vdd" if POWER_NETS[p] == "supply" else "0"
    return out


def write_deck(plan: Plan, rundir: Path) -> dict:
    """Write deck.spice (transient), leak.spice (operating point) and .spiceinit into
    rundir; return the vector map used by the measurement (names as ngspice writes
    them), with "decks" the files to run in order."""
    row = row_of(plan.logic_cell)
    ins, outs = list(row["inputs"]), list(row["outputs"])
    ports = subckt_ports(plan.netlist, plan.cell)
    power = power_conn()
    for p in ins + outs + list(power):
        if p not in ports:
            raise DeckError(f"{plan.netlist}: port {p} missing from .subckt {plan.cell}")
    rundir = Path(rundir)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    head = [f"* drevslice characterisation deck: {plan.cell}, {plan.section} models, "
            f"{plan.temp} C, {plan.vdd} V",
            f".lib {plan.models} {plan.section}",
            f".include {plan.netlist}",
            f".temp {plan.temp}"]
    L = head + [f"Vvdd vdd 0 {plan.vdd}"]
    vmap: dict = {"points": {}, "cap": {}, "leak": {}}
    tran_vecs: list[str] = []

    # timing points: one stimulus set per input transition, one instance per load
    for i, s in enumerate(plan.slews):
        src, conn = stimulus(f"s{i}", plan, s)
        L += src
        for pin in ins:
            tran_vecs.append(f"v({conn[pin]})")
        for j, c in enumerate(plan.loads):
            tag = f"p{i}_{j}"
            onodes = {o: _node("o", tag, o.lower()) for o in outs}
            L.append(instance(tag, ports, {**conn, **power, **onodes}, plan.cell))
            for o, node in onodes.items():
                L.append(f"Cl{tag}_{o.lower()} {node} 0 {c:.6e}")
                tran_vecs.append(f"v({node})")
            vmap["points"][(i, j)] = {"in": {p: f"v({conn[p]})" for p in conn},
                                      **{o: f"v({n})" for o, n in onodes.items()}}

    # unloaded instance: input charge for the pin capacitance
    src, conn = stimulus("cap", plan, plan.cap_slew)
    L += src
    L.append(instance("cap", ports, {**conn, **power, **{o: _node("cap", o.lower()) for o in outs}},
                      plan.cell))
    for pin in ins:
        tran_vecs += [f"v({conn[pin]})", f"i(v{conn[pin]})"]
        vmap["cap"][pin] = {"v": f"v({conn[pin]})", "i": f"i(v{conn[pin]})"}

    tran_deck = L + [".control",
                     "set wr_singlescale",
                     "set wr_vecnames",
                     "option numdgt=12",
                     "save " + " ".join(tran_vecs),
                     f"tran {plan.tstep:.3e} {plan.tstop:.6e}",
                     "wrdata tran.txt " + " ".join(tran_vecs),
                     "echo DREVSLICE_CHAR_DONE",
                     "quit",
                     ".endc",
                     ".end"]

    # leakage, in a deck of its own (its instances would only slow the transient):
    # one instance per input code, every input and supply terminal on its own source
    L = list(head)
    leak_vecs: list[str] = []
    for code in logic.codes(plan.logic_cell):
        tag = "lk" + "".join(str(b) for b in code)
        lv = {**logic.pin_values(plan.logic_cell, code),
              **{p: 1 for p, n in power.items() if n == "vdd"}}
        conn = {}
        for pin, val in lv.items():
            node = _node(tag, pin.lower())
            L.append(f"V{node} {node} 0 {plan.vdd * val}")
            conn[pin] = node
            leak_vecs.append(f"i(v{node})")
        conn.update({p: "0" for p, n in power.items() if n == "0"})
        conn.update({o: _node(tag, o.lower()) for o in outs})
        L.append(instance(tag, ports, conn, plan.cell))
        vmap["leak"][code] = {pin: (plan.vdd * val, f"i(v{_node(tag, pin.lower())})")
                              for pin, val in lv.items()}
    leak_deck = L + [".control",
                     "set wr_singlescale",
                     "set wr_vecnames",
                     "option numdgt=12",
                     "op",
                     "wrdata leak.txt " + " ".join(leak_vecs),
                     "echo DREVSLICE_CHAR_DONE",
                     "quit",
                     ".endc",
                     ".end"]
    (rundir / "deck.spice").write_text("\n".join(tran_deck) + "\n")
    (rundir / "leak.spice").write_text("\n".join(leak_deck) + "\n")
    vmap["decks"] = ["leak.spice", "deck.spice"]
    vmap["tran_vecs"] = tran_vecs
    vmap["leak_vecs"] = leak_vecs
    return vmap
