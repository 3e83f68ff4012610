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

A powered cell (Plan.powered: a device with a drain or source on a supply pin) is
simulated in its timing instances as a copy of its extracted subcircuit in which the
supply (SUPPLY, VPWR) reaches each output stage through a port of its own
(split_supply: the devices and the capacitances between the supply and the nets of
one channel-connected stage that holds one output), and every timing instance has
its own sources on the supply and on each stage's port, whose currents the
measurement integrates into the supply energy per event and output.  The unloaded
instance and the leakage instances use the extracted subcircuit itself.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..rules import rules

# How each of the library's power pins is tied in the decks: supply (VDD) or ground.
POWER_NETS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
# The supply whose energy a powered cell's internal power holds (Liberty related_pg_pin).
SUPPLY = "VPWR"
SPLIT_SUFFIX = "__split"     # name of the split copy of a powered cell's subcircuit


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
    powered: bool = False     # supply current measured per output stage (split_supply)
    split: Path | None = None  # the split subcircuit's file (written by write_deck when powered)
    cold_caps: bool = False   # pin capacitance also from a rest start at every code (cap.spice)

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


def _logical(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def stage_port(output: str) -> str:
    """The split subcircuit's supply port of the stage that holds `output`."""
    return f"{SUPPLY}_{output}"


def split_supply(netlist: Path, name: str, outputs: list[str], out: Path) -> dict[str, str]:
    """Write to `out` a copy of subcircuit `name` of the extracted `netlist`, named
    name + SPLIT_SUFFIX, in which the supply reaches each output stage through a port of
    its own, appended to the port list; return output -> port.

    A stage is a channel-connected set of nets: nets joined by a transistor's drain and
    source, the power pins not counted.  Every transistor with its drain or source on
    the supply, and every two-terminal element between the supply and a net of that
    transistor's stage, is moved to the port of the stage's output; each such stage must
    hold exactly one output of the cell (else DeckError: its supply current could not
    be given to one output).  Everything else stays as extracted."""
    power = set(rules()["power_pins"])
    lines = _logical(Path(netlist).read_text())
    start = [k for k, ln in enumerate(lines)
             if len(ln.split()) > 1 and ln.split()[0].lower() == ".subckt" and ln.split()[1] == name]
    if len(start) != 1:
        raise DeckError(f"{netlist}: {len(start)} subcircuits {name}, expected one")
    end = next((k for k in range(start[0] + 1, len(lines)) if lines[k].split()[:1]
                and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise DeckError(f"{netlist}: subcircuit {name} has no .ends")
    head = lines[start[0]].split()
    body = lines[start[0] + 1:end]
    fets = []
    for k, ln in enumerate(body):
        f = ln.split()
        if f and f[0][:1].upper() in "XM" and len(f) >= 6:
            model = next((x for x in f[5:] if "=" not in x), "")
            if "fet" in model:
                fets.append((k, f))
    parent: dict[str, str] = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for _, f in fets:
        d, s_ = f[1], f[3]
        for n in (d, s_):
            find(n)
        if d not in power and s_ not in power:
            parent[find(d)] = find(s_)
    stage_out: dict[str, str] = {}
    moved: dict[int, str] = {}
    for k, f in fets:
        d, s_ = f[1], f[3]
        if SUPPLY not in (d, s_):
            continue
        if d == SUPPLY and s_ == SUPPLY:
            raise DeckError(f"{netlist}: {f[0]} has drain and source on {SUPPLY}")
        other = s_ if d == SUPPLY else d
        if other in power:
            raise DeckError(f"{netlist}: {f[0]} joins {SUPPLY} and {other}")
        root = find(other)
        outs = sorted({o for o in outputs if o in parent and find(o) == root})
        if len(outs) != 1:
            raise DeckError(f"{netlist}: {f[0]} on {SUPPLY} feeds a stage with outputs {outs}, "
                            "expected exactly one (its supply current would have no one output)")
        stage_out[root] = outs[0]
        moved[k] = outs[0]
    if not moved:
        raise DeckError(f"{netlist}: no transistor of {name} has its drain or source on {SUPPLY}")
    ports = [t for t in head[2:] if "=" not in t]
    for o in set(moved.values()):
        if stage_port(o) in ports or stage_port(o) in parent:
            raise DeckError(f"{netlist}: net {stage_port(o)} exists already")
    for k, ln in enumerate(body):
        f = ln.split()
        if k in moved or not f or f[0][:1].upper() not in "CR" or len(f) < 4:
            continue
        a, b = f[1], f[2]
        if SUPPLY in (a, b) and a != b:
            other = b if a == SUPPLY else a
            if other in parent and find(other) in stage_out:
                moved[k] = stage_out[find(other)]
    new_body = []
    for k, ln in enumerate(body):
        if k in moved:
            f = ln.split()
            n_terms = 4 if f[0][:1].upper() in "XM" else 2
            f = [f[0]] + [stage_port(moved[k]) if t == SUPPLY else t for t in f[1:1 + n_terms]] + f[1 + n_terms:]
            ln = " ".join(f)
        new_body.append(ln)
    order = [o for o in outputs if o in set(moved.values())]
    text = [f"* {name}{SPLIT_SUFFIX}: {name} of {netlist} with {SUPPLY} split per output stage "
            "(drevslice.char.deck.split_supply)",
            " ".join([head[0], name + SPLIT_SUFFIX] + head[2:] + [stage_port(o) for o in order])]
    text += new_body + [lines[end], ""]
    Path(out).write_text("\n".join(text))
    return {o: stage_port(o) for o in order}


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
    L = list(head)
    stages: dict[str, str] = {}
    if plan.powered:
        if power.get(SUPPLY) != "vdd":
            raise DeckError(f"the supply {SUPPLY} is no power pin tied to VDD")
        plan.split = rundir / f"{plan.cell}{SPLIT_SUFFIX}.spice"
        stages = split_supply(plan.netlist, plan.cell, outs, plan.split)
        L.append(f".include {plan.split}")
    L.append(f"Vvdd vdd 0 {plan.vdd}")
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
            supply = {}
            if plan.powered:
                # the supply and each stage's port on sources of this instance's own
                snodes = {SUPPLY: _node("sup", tag, "main"),
                          **{port: _node("sup", tag, o.lower()) for o, port in stages.items()}}
                for node in snodes.values():
                    L.append(f"V{node} {node} 0 {plan.vdd}")
                    tran_vecs.append(f"i(v{node})")
                L.append(instance(tag, ports + list(stages.values()), {**conn, **power, **onodes, **snodes},
                                  plan.cell + SPLIT_SUFFIX))
                supply = {"main": f"i(v{snodes[SUPPLY]})",
                          **{o: f"i(v{snodes[port]})" for o, port in stages.items()}}
            else:
                L.append(instance(tag, ports, {**conn, **power, **onodes}, plan.cell))
            for o, node in onodes.items():
                L.append(f"Cl{tag}_{o.lower()} {node} 0 {c:.6e}")
                tran_vecs.append(f"v({node})")
            vmap["points"][(i, j)] = {"in": {p: f"v({conn[p]})" for p in conn},
                                      **{o: f"v({n})" for o, n in onodes.items()}}
            if plan.powered:
                vmap["points"][(i, j)]["supply"] = supply
                vmap["points"][(i, j)]["load"] = c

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
    (rundir / "cap.spice").unlink(missing_ok=True)
    if plan.cold_caps:
        cold_deck(plan, rundir, ports, power, vmap)
        vmap["decks"].append("cap.spice")
    return vmap


def cold_deck(plan: Plan, rundir: Path, ports: list[str], power: dict, vmap: dict) -> None:
    """cap.spice: for a cell with nets of its own (which may float, so that an input's
    charge depends on what came before), one unloaded instance per pair and per code in
    which the pair is 0, starting at rest (the operating point of that code): the pair
    rises at t0 and falls one period later, the other inputs held; the charge of each
    rail's source over each of the two periods.  vmap["cold"]: pin -> list of (pin
    rises, (t0, t1), current vector)."""
    row = row_of(plan.logic_cell)
    dr = row["dual_rail"]
    ps = logic.pairs(plan.logic_cell)
    ramp = plan.ramp(plan.cap_slew)
    L = [f"* drevslice characterisation deck: {plan.cell}, pin charge from rest at every code",
         f".lib {plan.models} {plan.section}", f".include {plan.netlist}", f".temp {plan.temp}",
         f"Vvdd vdd 0 {plan.vdd}"]
    vecs: list[str] = []
    cold: dict[str, list] = {}
    windows = ((plan.t0, plan.t0 + plan.period), (plan.t0 + plan.period, plan.t0 + 2 * plan.period))
    for k, pair in enumerate(ps):
        for code in logic.codes(plan.logic_cell):
            if code[k]:
                continue
            tag = "ck" + pair.lower() + "".join(str(b) for b in code)
            conn = dict(power)
            hi = tuple(b if q != k else 1 for q, b in enumerate(code))
            for pin, v in logic.pin_values(plan.logic_cell, code).items():
                node = _node(tag, pin.lower())
                if pin in (pair, dr[pair]):
                    lv = [plan.vdd * v, plan.vdd * logic.pin_values(plan.logic_cell, hi)[pin], plan.vdd * v]
                    L.append(f"V{node} {node} 0 {pwl(lv, plan.t0, plan.period, ramp)}")
                    vecs.append(f"i(v{node})")
                    rises = lv[1] > lv[0]
                    for w, r in zip(windows, (rises, not rises)):
                        cold.setdefault(pin, []).append((r, w, f"i(v{node})"))
                else:
                    L.append(f"V{node} {node} 0 {plan.vdd * v}")
                conn[pin] = node
            conn.update({o: _node(tag, o.lower()) for o in row["outputs"]})
            L.append(instance(tag, ports, conn, plan.cell))
    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=12",
          "save " + " ".join(vecs),
          f"tran {plan.tstep:.3e} {plan.t0 + 2 * plan.period:.6e}",
          "wrdata cap.txt " + " ".join(vecs),
          "echo DREVSLICE_CHAR_DONE",
          "quit",
          ".endc",
          ".end"]
    (rundir / "cap.spice").write_text("\n".join(L) + "\n")
    vmap["cold"] = cold
