"""ngspice decks of the characteriser: the extracted cell, ideal-ramp dual-rail
stimulus, loads, and a .control block that runs `op` once and `tran` once.

One deck per corner holds every table point as its own instance of the cell (one
instance per (input transition, output load) pair, each with its own load), one
unloaded instance for the input pin capacitance, and one instance per input code
for the leakage.  ngspice then runs one `op` and one `tran` in one session: every
point is simulated exactly once (no `.tran` card outside .control, which would make
`ngspice -b` simulate twice).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# The order of the input codes (A, B): a closed walk over the four dual-rail codes
# in which each of the eight single-input changes happens once:
#   B rises (A=0), A rises (B=1), B falls (A=1), A falls (B=0),
#   A rises (B=0), B rises (A=1), A falls (B=1), B falls (A=0).
CODES = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0)]

RAIL_PAIRS = {"A": "A_N", "B": "B_N"}


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Event:
    """One change of the input code: `pair` (A or B) switches, `rise` is the
    direction of the true rail, `other` is the value of the other pair's true rail."""
    index: int
    pair: str
    rise: bool
    other: int
    before: tuple[int, int]
    after: tuple[int, int]


def events(codes=CODES) -> list[Event]:
    out = []
    for k, (c0, c1) in enumerate(zip(codes, codes[1:])):
        da, db = c1[0] - c0[0], c1[1] - c0[1]
        if abs(da) + abs(db) != 1:
            raise DeckError(f"code step {c0} -> {c1} does not change exactly one input")
        if da:
            out.append(Event(k, "A", da > 0, c0[1], c0, c1))
        else:
            out.append(Event(k, "B", db > 0, c0[0], c0, c1))
    return out


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port names of `.subckt name ...` in a SPICE file (continuation lines joined)."""
    text = Path(netlist).read_text()
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            ports = [p for p in f[2:] if "=" not in p]
            if not ports:
                raise DeckError(f"{netlist}: .subckt {name} has no ports")
            return ports
    raise DeckError(f"{netlist}: no .subckt {name}")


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
    """What one corner's deck holds and where its results go."""
    vdd: float
    temp: float
    models: Path
    section: str
    netlist: Path
    cell: str
    slews: list[float]        # 20-80 % input transitions, s
    loads: list[float]        # F
    cap_slew: float           # input transition of the unloaded capacitance instance, s
    t0: float = 1e-9          # first event
    period: float = 4e-9      # one code per period
    tstep: float = 1e-12
    slew_lo: float = 0.2
    slew_hi: float = 0.8

    @property
    def tstop(self) -> float:
        return self.t0 + (len(CODES) - 1) * self.period

    def ramp(self, slew: float) -> float:
        """Full 0-100 % ramp time of an ideal ramp whose slew_lo..slew_hi time is `slew`."""
        return slew / (self.slew_hi - self.slew_lo)


def _node(*parts) -> str:
    return "_".join(str(p) for p in parts)


def stimulus(tag: str, plan: Plan, slew: float) -> tuple[list[str], dict[str, str]]:
    """Sources of one stimulus set (A, A_N, B, B_N) named by tag; returns card lines and
    the pin -> node map."""
    lines, conn = [], {}
    ramp = plan.ramp(slew)
    for pin, idx, inv in (("A", 0, False), ("A_N", 0, True), ("B", 1, False), ("B_N", 1, True)):
        lv = [plan.vdd * ((1 - c[idx]) if inv else c[idx]) for c in CODES]
        node = _node("in", tag, pin.lower())
        lines.append(f"V{node} {node} 0 {pwl(lv, plan.t0, plan.period, ramp)}")
        conn[pin] = node
    return lines, conn


def write_deck(plan: Plan, rundir: Path) -> dict:
    """Write deck.spice and .spiceinit into rundir; return the vector map used by the
    measurement (names as ngspice writes them)."""
    ports = subckt_ports(plan.netlist, plan.cell)
    for p in ("A", "A_N", "B", "B_N", "Q", "Q_N", "VPWR", "VGND", "VPB", "VNB"):
        if p not in ports:
            raise DeckError(f"{plan.netlist}: port {p} missing from .subckt {plan.cell}")
    rundir = Path(rundir)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    L = [f"* drevslice characterisation deck: {plan.cell}, {plan.section} models, "
         f"{plan.temp} C, {plan.vdd} V",
         f".lib {plan.models} {plan.section}",
         f".include {plan.netlist}",
         f".temp {plan.temp}",
         f"Vvdd vdd 0 {plan.vdd}"]
    power = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    vmap: dict = {"points": {}, "cap": {}, "leak": {}}
    tran_vecs: list[str] = []

    # timing points: one stimulus set per input transition, one instance per load
    for i, s in enumerate(plan.slews):
        src, conn = stimulus(f"s{i}", plan, s)
        L += src
        for pin in ("A", "A_N", "B", "B_N"):
            tran_vecs.append(f"v({conn[pin]})")
        for j, c in enumerate(plan.loads):
            tag = f"p{i}_{j}"
            q, qn = _node("q", tag), _node("qn", tag)
            L.append(instance(tag, ports, {**conn, **power, "Q": q, "Q_N": qn}, plan.cell))
            L.append(f"Cl{tag}q {q} 0 {c:.6e}")
            L.append(f"Cl{tag}qn {qn} 0 {c:.6e}")
            tran_vecs += [f"v({q})", f"v({qn})"]
            vmap["points"][(i, j)] = {"in": {p: f"v({conn[p]})" for p in conn},
                                      "Q": f"v({q})", "Q_N": f"v({qn})"}

    # unloaded instance: input charge for the pin capacitance
    src, conn = stimulus("cap", plan, plan.cap_slew)
    L += src
    L.append(instance("cap", ports, {**conn, **power, "Q": "q_cap", "Q_N": "qn_cap"}, plan.cell))
    for pin in ("A", "A_N", "B", "B_N"):
        tran_vecs += [f"v({conn[pin]})", f"i(v{conn[pin]})"]
        vmap["cap"][pin] = {"v": f"v({conn[pin]})", "i": f"i(v{conn[pin]})"}

    # leakage: one instance per input code, every terminal on its own source
    leak_vecs: list[str] = []
    for a in (0, 1):
        for b in (0, 1):
            tag = f"lk{a}{b}"
            lv = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b, "VPWR": 1, "VPB": 1}
            conn = {}
            for pin, val in lv.items():
                node = _node(tag, pin.lower())
                L.append(f"V{node} {node} 0 {plan.vdd * val}")
                conn[pin] = node
                leak_vecs.append(f"i(v{node})")
            conn.update({"VGND": "0", "VNB": "0", "Q": f"{tag}_q", "Q_N": f"{tag}_qn"})
            L.append(instance(tag, ports, conn, plan.cell))
            vmap["leak"][(a, b)] = {pin: (plan.vdd * val, f"i(v{_node(tag, pin.lower())})")
                                     for pin, val in lv.items()}

    L += [".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "option numdgt=12",
          "op",
          "wrdata leak.txt " + " ".join(leak_vecs),
          f"tran {plan.tstep:.3e} {plan.tstop:.6e}",
          "wrdata tran.txt " + " ".join(tran_vecs),
          "echo DREVSLICE_CHAR_DONE",
          "quit",
          ".endc",
          ".end"]
    (rundir / "deck.spice").write_text("\n".join(L) + "\n")
    vmap["tran_vecs"] = tran_vecs
    vmap["leak_vecs"] = leak_vecs
    return vmap
