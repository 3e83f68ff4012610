"""Gate 4: function after extraction, and the CDL simulated before layout.

    python -m drevslice.signoff.func [--cdl-only] [cell ...]

For every cell with outputs (no cell named: every cell of the rule table), the
codes and expected outputs come from the cell's rule-table row through
drevslice.logic: the stimulus is the closed walk of walk_codes() (every dual-rail
input code, reached by every single-pair change in both directions), and at every
code the rule table's `logic` gives the expected outputs.  Two netlists are
simulated with ngspice at every corner of tech/specification.yaml, side by side in
one deck per corner (one `tran`; the same ideal input sources drive both, both rails
of a pair switching together as ramps with the SDC input transition; every output
of each netlist is loaded on its own node with the Liberty limit max_capacitance):

  - after extraction: the cell is rebuilt (drevslice.build.build_cell) and
    extracted flat with parasitics by Magic (drevslice.magic.extract_rc); the
    extracted subcircuit is connected BY NAME (its ports are the layout's labels);
  - the CDL before layout: cells/<cell>/<full name>.cdl (drevslice.views.cdl),
    instantiated BY POSITION in the rule table's port order (drevslice.rules.ports):
    a CDL whose .subckt line lists the ports in another order is simulated with the
    stimulus on the wrong nets and fails.

At the end of each code's period every output is read:
  - a value >= swing.high_min * VDD is 1, <= swing.low_max * VDD is 0, anything
    between is a miss (the output does not reach the stated swing);
  - the same codes go through the Verilog model in Icarus (iverilog -gspecify, vvp);
    every output must equal the model's value, and the model's value must equal the
    rule table's logic at every code.
The worst swing per netlist and corner (the lowest high level and the highest low
level of the outputs, as fractions of VDD) goes to runs/reports/func.txt.  Any miss, a
missing tool or file, or an unreadable result exits non-zero.  --cdl-only runs the
CDL simulation alone (a cell without a layout yet); the report's run line says so.

Each code is held for PERIOD (10 ns) and read at its end: "once settled" in the
specification's words.  The slowest settling seen on the library's cells is an
output reached through two transmission gates in series at the slow corner with
the max_capacitance load, 4.5 ns to 0.95 VDD; the simulator's internal step is at
most TMAX (20 ps; the values read at the period ends moved by less than 1 uV
against a 2 ps step on that cell).

A powered cell (a device of its schematic with drain or source on a power pin: a
cell driven from the rails, such as a level restorer) gets more in the same deck:

  - the short-input run: both netlists again, driven by a second set of sources
    whose high level is VDD - d and low level d, d = tech/specification.yaml
    restorer.input_shortfall (V); same ramps, loads, codes, and the same judgement
    against the stated swing at every corner (report lines "short <corner>");
  - figures of the first netlist (the extracted one; the CDL with --cdl-only),
    stated in the report and not judged:
      rest       supply current (from the supply pins, VPWR and VPB) at rest in each
                 valid input code, inputs at the rails and short by d (an `op`), and
                 the largest current into an input;
      shortfall  the largest d (DC sweep in restorer.sweep_step steps up to VDD/2)
                 at which every output of every code is still within the swing;
      equal      both rails of every pair tied together and swept from 0 to VDD
                 (the inputs mid-transition): the outputs at 0, VDD/2 and VDD, the
                 supply current at VDD/2 and its largest value;
      energy     the supply energy of each input change of the walk with the SDC
                 output load on each output and the SDC input transition, and the
                 part of it that charges the loads of the outputs that rise.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..report import finish, report_path
from ..build import layout
from ..cli import gate_args, given_text, parser, run_main
from ..magic import extract_rc
from ..pdk import kit_dir
from ..rules import ROOT, TableError, cell, cell_names, full_name, ports, rules, spec
from ..tools import ToolError, need, run, run_dir
from ..views.cdl import SchematicError, cdl_path
from ..views.verilog import powered, verilog_path

PERIOD = 10e-9       # each code is held this long and read at its end
T0 = 1e-9
TSTEP = 2e-12
TMAX = 20e-12        # largest internal time step of the transient
REPORT = report_path("func")
CDL = "CDL"          # the label of the CDL's lines in the report
SHORT = "short"      # the label of the short-input run's lines


class FuncError(RuntimeError):
    pass


# a check that cannot run: reported as an ERROR line, and the gate fails
ERRORS = (FuncError, ToolError, TableError, logic.LogicError, FileNotFoundError, SchematicError)


# ------------------------------------------------------------------ pure parts
def classify(v: float, vdd: float, high_min: float, low_max: float):
    """1 if v reaches the high end of the swing, 0 if the low end, None if neither."""
    if v >= high_min * vdd:
        return 1
    if v <= low_max * vdd:
        return 0
    return None


@dataclass
class CornerResult:
    corner: str
    ok: bool
    worst_high: tuple[float, str] | None    # (lowest fraction of VDD among 1s, where)
    worst_low: tuple[float, str] | None     # (highest fraction of VDD among 0s, where)
    misses: list[str]


def judge_corner(corner: str, vdd: float, samples: list[dict[str, float]],
                 expected: list[dict[str, int]], codes: list[tuple], swing: dict) -> CornerResult:
    """samples[k][output] (V) and expected[k][output] (Icarus) for every code k."""
    if len(samples) != len(expected) or len(samples) != len(codes) or not samples:
        raise FuncError(f"{corner}: {len(samples)} simulated codes, {len(expected)} model codes, "
                        f"{len(codes)} codes applied")
    hi, lo = float(swing["high_min"]), float(swing["low_max"])
    misses: list[str] = []
    worst_high = worst_low = None
    ends: dict[str, set] = {}
    for k, (s, e, code) in enumerate(zip(samples, expected, codes)):
        if set(s) != set(e):
            raise FuncError(f"{corner} code {k}: simulated outputs {sorted(s)} != model outputs {sorted(e)}")
        for o in sorted(s):
            frac = s[o] / vdd
            where = f"{o} at code {''.join(map(str, code))} (step {k})"
            want = e[o]
            ends.setdefault(o, set()).add(want)
            if want not in (0, 1):
                misses.append(f"{where}: the Verilog model gives '{want}'")
                continue
            if want == 1:
                if worst_high is None or frac < worst_high[0]:
                    worst_high = (frac, where)
            else:
                if worst_low is None or frac > worst_low[0]:
                    worst_low = (frac, where)
            got = classify(s[o], vdd, hi, lo)
            if got is None:
                misses.append(f"{where}: {s[o]:.4f} V = {frac:.4f} VDD reaches neither "
                              f">= {hi} nor <= {lo} of VDD")
            elif got != want:
                misses.append(f"{where}: simulated {got} ({frac:.4f} VDD), Verilog model {want}")
    for o, seen in sorted(ends.items()):
        for end in (0, 1):
            if end not in seen:
                misses.append(f"{o}: no code drives it to {end}; its swing at that end is untested")
    return CornerResult(corner, not misses, worst_high, worst_low, misses)


def model_against_table(model: list[dict], table: list[dict], codes: list[tuple]) -> list[str]:
    """Every code where the Verilog model's outputs differ from the rule table's logic."""
    if len(model) != len(table) or len(model) != len(codes):
        raise FuncError(f"{len(model)} model codes, {len(table)} table codes, {len(codes)} codes applied")
    out = []
    for k, (m, t, code) in enumerate(zip(model, table, codes)):
        if set(m) != set(t):
            raise FuncError(f"code {k}: model outputs {sorted(m)} != table outputs {sorted(t)}")
        for o in sorted(t):
            if m[o] != t[o]:
                out.append(f"{o} at code {''.join(map(str, code))} (step {k}): Verilog model "
                           f"'{m[o]}', rule table logic {t[o]}")
    return out


def verdict(results: list[CornerResult]) -> bool:
    return bool(results) and all(r.ok for r in results)


# ------------------------------------------------------------------ netlists
def subckt_ports(netlist: Path, name: str) -> list[str]:
    """The characteriser's reader of a .subckt line; its errors as FuncError."""
    from ..char.deck import DeckError, subckt_ports as ports_of
    try:
        return ports_of(netlist, name)
    except DeckError as e:
        raise FuncError(str(e)) from None


@dataclass(frozen=True)
class Netlist:
    """One netlist to simulate: its label in the report, its file and how its
    subcircuit is connected (by position in the rule table's port order, or by name)."""
    label: str
    path: Path
    by_position: bool


def renamed_copy(netlist: Path, name: str, new: str, dest: Path) -> Path:
    """A copy of a netlist whose .subckt <name> line says <new> (so that two netlists
    of one cell can stand in one deck); nothing else is changed."""
    text = Path(netlist).read_text()
    pat = re.compile(rf"^(\.subckt\s+){re.escape(name)}(?=\s)", re.M | re.I)
    if len(pat.findall(text)) != 1:
        raise FuncError(f"{netlist}: expected one .subckt {name}")
    dest.write_text(pat.sub(lambda m: m.group(1) + new, text))
    return dest


def _spec_file() -> str:
    return getattr(spec(), "_file", "tech/specification.yaml")


def restorer() -> dict:
    """tech/specification.yaml `restorer`: input_shortfall and sweep_step (V), checked
    against every corner's VDD; a bad or missing value is a FuncError naming the key."""
    sec = spec()["restorer"]
    vdds = {k: float(v["vdd"]) for k, v in spec()["corners"].items()}
    out = {}
    for key in ("input_shortfall", "sweep_step"):
        v = sec[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v < min(vdds.values()) / 2:
            raise FuncError(f"{_spec_file()}: restorer.{key} is {v!r}; expected a number of volts above 0 "
                            f"and below half of every corner's VDD ({', '.join(f'{k} {x:g}' for k, x in vdds.items())})")
        out[key] = float(v)
    return out


def _pwl(node: str, levels: list[float], ramp: float) -> str:
    """An input source holding levels[k] through code k, each change a linear ramp."""
    pts = [(0.0, levels[0])]
    for m in range(1, len(levels)):
        if levels[m] != levels[m - 1]:
            ts = T0 + (m - 1) * PERIOD
            pts += [(ts, levels[m - 1]), (ts + ramp, levels[m])]
    return f"V{node} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def _nodes(c: str, n: Netlist, sports: list[str], conn: dict[str, str]) -> list[str]:
    """The nodes of one instance of netlist n: by position in the rule table's port
    order, or by the names on its .subckt line."""
    order = ports(c)
    if set(conn) != set(order):
        raise FuncError(f"{full_name(c)}: the rule table's ports {order} are not the cell's pins {sorted(conn)}")
    if n.by_position:
        if len(sports) != len(order):
            raise FuncError(f"{n.path}: .subckt {full_name(c)} has {len(sports)} ports, the rule table's "
                            f"port order {order} has {len(order)}")
        return [conn[p] for p in order]
    missing = [p for p in sports if p not in conn]
    extra = [p for p in conn if p not in sports]
    if missing or extra:
        raise FuncError(f"{n.path}: ports {sports}; unconnected {missing}, not in the netlist {extra}")
    return [conn[p] for p in sports]


def deck(c: str, nets: list[Netlist], corner: str, codes: list[tuple],
         short: dict | None = None) -> tuple[str, dict]:
    """The ngspice deck of one corner: every netlist of `nets` instantiated once, all
    driven by the same input sources, each output loaded on its own node.  A netlist
    by_position is connected in the rule table's port order whatever its .subckt line
    names; else its ports are connected by name.  Each netlist's subcircuit must be
    named <full name> or, for the second and later ones, <full name>__<k>.
    With `short` (restorer(), for a powered cell) the deck also holds the short-input
    run of every netlist and the bench of the first one (the module's docstring)."""
    sp = spec()
    cs = sp["corners"][corner]
    vdd = float(cs["vdd"])
    models = kit_dir(rules()["kit"]) / cs["models"]
    if not models.is_file():
        raise FuncError(f"model file {models} is missing")
    slew = float(sp["sdc"]["input_transition"]) * 1e-9
    th = sp["characterisation"]["thresholds"]
    ramp = slew / ((th["slew_upper"] - th["slew_lower"]) / 100.0)
    load = float(sp["liberty_limits"]["max_capacitance"]) * 1e-12
    row = cell(c)
    power = {p: ("vdd" if p in ("VPWR", "VPB") else "0") for p in row.get("power_pins", rules()["power_pins"])}
    base = dict(power)
    L = [f"* gate 4 deck: {full_name(c)} at {corner}", f".lib {models} {cs['models_section']}",
         f".temp {cs['temp']}", f"Vvdd vdd 0 {vdd}"]
    values = [logic.pin_values(c, code) for code in codes]
    d = short["input_shortfall"] if short else None
    sh = {}
    for pin in row["inputs"]:
        node = f"in_{pin.lower()}"
        L.append(_pwl(node, [v[pin] * vdd for v in values], ramp))
        base[pin] = node
        if short:
            sh[pin] = f"sh_{pin.lower()}"
            L.append(_pwl(sh[pin], [d + v[pin] * (vdd - 2 * d) for v in values], ramp))
    outs: dict[str, dict[str, str]] = {}
    souts: dict[str, dict[str, str]] = {}
    first = None
    for k, n in enumerate(nets):
        sub = full_name(c) if k == 0 else f"{full_name(c)}__{k}"
        sports = subckt_ports(n.path, sub)
        if k == 0:
            first = (n, sub, sports)
        L.append(f"* {n.label}: {n.path.name} ({'by position' if n.by_position else 'by name'})")
        L.append(f".include {n.path}")
        for tag, src, store in (("", base, outs), ("s", {**power, **sh}, souts)):
            if tag and not short:
                continue
            conn = dict(src)
            store[n.label] = {}
            for o in row["outputs"]:
                node = f"{'sh' if tag else 'out'}{k}_{o.lower()}"
                conn[o] = node
                L.append(f"Cl{tag}{k}_{o.lower()} {node} 0 {load:.6e}")
                store[n.label][o] = f"v({node})"
            L.append(f"X{tag.upper()}{k} " + " ".join(_nodes(c, n, sports, conn)) + f" {sub}")
    tstop = T0 + (len(codes) - 1) * PERIOD
    tran_vecs = [v for o in outs.values() for v in o.values()] + [v for o in souts.values() for v in o.values()]
    info = {"vdd": vdd, "outs": outs}
    ctl_more: list[str] = []
    if short:
        info["short_outs"] = souts
        cards, ctl_more, bench = _bench_cards(c, first, vdd, d, short["sweep_step"], base, power)
        L += cards
        tran_vecs.append(bench["energy"]["i"])
        info["bench"] = bench
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {TSTEP:.3e} {tstop:.6e} 0 {TMAX:.3e}",
          "wrdata func.txt " + " ".join(tran_vecs)] + ctl_more + [
          "echo DREVSLICE_FUNC_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", info


def _bench_cards(c: str, first: tuple, vdd: float, d: float, step: float, base: dict,
                 power: dict) -> tuple[list[str], list[str], dict]:
    """The bench instances of the first netlist: card lines, control lines (after the
    transient) and where each figure is read."""
    n, sub, sports = first
    row = cell(c)
    L = [f"* bench of a powered cell ({n.label}): every instance on its own supply source"]
    bench: dict = {"label": n.label, "d": d, "step": step}

    def supplied(tag: str) -> dict[str, str]:
        node = f"sup_{tag}"
        L.append(f"Vsup_{tag} {node} 0 {vdd}")
        return {p: (node if v == "vdd" else v) for p, v in power.items()}

    def inst(tag: str, conn: dict[str, str]) -> dict[str, str]:
        onodes = {o: f"{tag}_{o.lower()}" for o in row["outputs"]}
        L.append(f"X{tag} " + " ".join(_nodes(c, n, sports, {**conn, **onodes})) + f" {sub}")
        return onodes

    # energy: the shared full-swing sources, the SDC output load
    cload = float(spec()["sdc"]["output_load"]) * 1e-12
    conn = {**supplied("e"), **{p: base[p] for p in row["inputs"]}}
    for o, node in inst("e", conn).items():
        L.append(f"Cle_{o.lower()} {node} 0 {cload:.6e}")
    bench["energy"] = {"i": "i(vsup_e)", "load": cload}
    # rest: every valid code, inputs at the rails and short by d, on DC sources
    rest_vecs: list[str] = []
    bench["rest"] = {}
    for code in logic.codes(c):
        bits = "".join(map(str, code))
        for kind, lo in (("full", 0.0), ("short", d)):
            tag = f"r{kind[0]}{bits}"
            conn = supplied(tag)
            pins = {}
            for pin, v in logic.pin_values(c, code).items():
                node = f"{tag}_in_{pin.lower()}"
                L.append(f"V{node} {node} 0 {lo + v * (vdd - 2 * lo):.6g}")
                conn[pin] = node
                pins[pin] = f"i(v{node})"
            inst(tag, conn)
            bench["rest"][(bits, kind)] = {"supply": f"i(vsup_{tag})", "inputs": pins}
            rest_vecs += [f"i(vsup_{tag})"] + list(pins.values())
    # equal: every input of the cell on one node, swept from 0 to VDD
    conn = {**supplied("m"), **{p: "mid" for p in row["inputs"]}}
    L.append("Vmid mid 0 0")
    mouts = inst("m", conn)
    bench["equal"] = {"outs": {o: f"v({x})" for o, x in mouts.items()}, "i": "i(vsup_m)"}
    # shortfall: each valid code with its high inputs at VDD - v(dd), low inputs at v(dd)
    L.append("Vd dd 0 0")
    bench["shortfall"] = {}
    sf_vecs: list[str] = []
    for code in logic.codes(c):
        bits = "".join(map(str, code))
        tag = f"d{bits}"
        conn = dict(power)
        for pin, v in logic.pin_values(c, code).items():
            node = f"{tag}_in_{pin.lower()}"
            L.append(f"E{node} {node} 0 vdd dd 1" if v else f"E{node} {node} 0 dd 0 1")
            conn[pin] = node
        douts = inst(tag, conn)
        bench["shortfall"][bits] = {o: f"v({x})" for o, x in douts.items()}
        sf_vecs += [f"v({x})" for x in douts.values()]
    ctl = ["op", "wrdata rest.txt " + " ".join(rest_vecs),
           f"dc Vmid 0 {vdd:.6g} {step:.6g}",
           "wrdata equal.txt " + " ".join(list(bench["equal"]["outs"].values()) + [bench["equal"]["i"]]),
           f"dc Vd 0 {vdd / 2:.6g} {step:.6g}",
           "wrdata shortfall.txt " + " ".join(sf_vecs)]
    return L, ctl, bench


# ------------------------------------------------------------------ simulation
def read_wrdata(path: Path) -> dict:
    """An ngspice `wrdata` file, read by the characteriser's reader; its errors (missing
    or empty file, a short line, an unreadable number) come back as FuncError."""
    from ..char.measure import MeasureError, read_wrdata as _read
    try:
        return _read(path)
    except MeasureError as e:
        raise FuncError(str(e)) from None


def _vec(data: dict, name: str):
    try:
        return data[name.lower()]
    except KeyError:
        raise FuncError(f"vector {name} is missing from the simulation output") from None


def simulate(c: str, nets: list[Netlist], corner: str, codes: list[tuple], rundir: Path,
             short: dict | None = None) -> dict:
    """One ngspice run of every netlist at one corner: {"samples": {label: samples per
    code}}, and with `short` also "short" (the same for the short-input run) and
    "bench" (Bench).  The second and later netlists are copied into the run folder
    with their subcircuit renamed <full name>__<k>."""
    staged = [nets[0]] + [Netlist(n.label, renamed_copy(n.path, full_name(c), f"{full_name(c)}__{k}",
                                                        rundir / f"netlist{k}.spice"), n.by_position)
                          for k, n in enumerate(nets) if k > 0]
    text, info = deck(c, staged, corner, codes, short)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (rundir / "deck.spice").write_text(text)
    for f in ("func.txt", "rest.txt", "equal.txt", "shortfall.txt"):
        (rundir / f).unlink(missing_ok=True)
    p = run(["ngspice", "-b", "deck.spice"], rundir, "ngspice.log")
    if "DREVSLICE_FUNC_DONE" not in p.stdout:
        raise FuncError(f"ngspice did not finish its control block; log {rundir / 'ngspice.log'}")
    data = read_wrdata(rundir / "func.txt")
    out = {"samples": {label: sample(data, o, len(codes)) for label, o in info["outs"].items()}}
    if short:
        out["short"] = {label: sample(data, o, len(codes)) for label, o in info["short_outs"].items()}
        out["bench"] = read_bench(c, corner, info, data, rundir)
    return out


@dataclass
class Bench:
    """Figures of a powered cell at one corner (stated in the report, not judged)."""
    corner: str
    vdd: float
    label: str                                   # the netlist they were read from
    d: float                                     # restorer.input_shortfall, V
    step: float                                  # restorer.sweep_step, V
    rest: dict[tuple[str, str], float]           # (code bits, "full"|"short") -> supply current, A
    input_current: float                         # largest |current| into an input at rest, A
    take: float | None                           # largest swept d with every output in the swing
    first_miss: tuple[float, str] | None         # (d, which output) of the first miss
    equal: list[tuple[float, dict[str, float], float]]   # (input level, {output: V}, supply A)
    peak: tuple[float, float]                    # (largest supply current, at input level)
    energy: list[tuple[str, float, float]]       # (input change, supply energy J, load part J)


def _near(x, v: float) -> int:
    import numpy as np
    return int(np.argmin(np.abs(x - v)))


def read_bench(c: str, corner: str, info: dict, tran: dict, rundir: Path) -> Bench:
    """The bench figures from the run's rest.txt, equal.txt, shortfall.txt and the
    transient's energy supply current."""
    import numpy as np
    b, vdd = info["bench"], info["vdd"]
    sw = spec()["swing"]
    hi, lo = float(sw["high_min"]), float(sw["low_max"])
    row = cell(c)
    rest_d = read_wrdata(rundir / "rest.txt")
    rest, icur = {}, 0.0
    for key, r in b["rest"].items():
        rest[key] = -float(_vec(rest_d, r["supply"])[0])
        for v in r["inputs"].values():
            icur = max(icur, abs(float(_vec(rest_d, v)[0])))
    # shortfall sweep: the first d at which an output leaves the swing
    sf = read_wrdata(rundir / "shortfall.txt")
    dd = sf[next(iter(sf))]
    if len(dd) < 2 or abs(dd[0]) > 1e-9 or dd[-1] < vdd / 2 - b["step"]:
        raise FuncError(f"{rundir / 'shortfall.txt'}: the sweep does not run from 0 to VDD/2")
    first_miss = None
    for bits, outs in b["shortfall"].items():
        want = logic.evaluate(c, tuple(int(x) for x in bits))
        for o, vname in outs.items():
            v = _vec(sf, vname)
            ok = v >= hi * vdd if want[o] else v <= lo * vdd
            bad = np.nonzero(~ok)[0]
            if len(bad) and (first_miss is None or dd[bad[0]] < first_miss[0]):
                first_miss = (float(dd[bad[0]]), f"{o} at code {bits} {v[bad[0]] / vdd:.4f} VDD")
    if first_miss is None:
        take = float(dd[-1])
    else:
        k = int(np.searchsorted(dd, first_miss[0]))
        take = float(dd[k - 1]) if k > 0 else None
    # every input on one node swept from 0 to VDD
    eq = read_wrdata(rundir / "equal.txt")
    lv = eq[next(iter(eq))]
    if len(lv) < 3 or abs(lv[0]) > 1e-9 or lv[-1] < vdd - b["step"]:
        raise FuncError(f"{rundir / 'equal.txt'}: the sweep does not run from 0 to VDD")
    isup = -_vec(eq, b["equal"]["i"])
    equal = []
    for level in (0.0, vdd / 2, vdd):
        k = _near(lv, level)
        equal.append((float(lv[k]), {o: float(_vec(eq, v)[k]) for o, v in b["equal"]["outs"].items()},
                      float(isup[k])))
    kp = int(np.argmax(isup))
    # energy per input change of the walk: the supply's energy over the change's period
    t, i = _vec(tran, "time"), -_vec(tran, b["energy"]["i"])
    energy = []
    for ev in logic.events(c):
        t0, t1 = T0 + ev.index * PERIOD, T0 + (ev.index + 1) * PERIOD
        m = (t >= t0) & (t <= t1)
        if m.sum() < 3:
            raise FuncError(f"no simulation points for input change {ev.index} ({t0:.4g} s to {t1:.4g} s)")
        e = vdd * float(np.trapezoid(i[m], t[m]))
        before, after = logic.evaluate(c, ev.before), logic.evaluate(c, ev.after)
        rises = sum(1 for o in row["outputs"] if after[o] > before[o])
        energy.append((f"{ev.pair} {'rises' if ev.rise else 'falls'}", e, rises * b["energy"]["load"] * vdd ** 2))
    return Bench(corner, vdd, b["label"], b["d"], b["step"], rest, icur, take, first_miss, equal,
                 (float(isup[kp]), float(lv[kp])), energy)


def sample(data: dict, outs: dict[str, str], ncodes: int) -> list[dict[str, float]]:
    """Each output's value at the end of each code's period (the last point before the
    next change; the last code at the end of the run)."""
    import numpy as np
    t = _vec(data, "time")
    out = []
    for k in range(ncodes):
        tend = T0 + k * PERIOD
        idx = int(np.searchsorted(t, tend, side="right")) - 1
        if idx < 0 or tend - t[idx] > PERIOD / 4:
            raise FuncError(f"no simulation point near {tend:.4g} s")
        out.append({o: float(_vec(data, name)[idx]) for o, name in outs.items()})
    return out


def icarus(c: str, codes: list[tuple], rundir: Path, vfile: Path | None = None) -> list[dict[str, int]]:
    """Run the committed Verilog model on the codes; return each output per code."""
    row = cell(c)
    vfile = vfile or verilog_path(c)
    if not vfile.is_file():
        raise FuncError(f"{vfile} is missing")
    regs = logic.pairs(c)
    conn = []
    for pin, (p, inv) in logic.rails(c).items():
        conn.append(f".{pin}({'~' if inv else ''}{p.lower()})")
    conn += [f".{o}({o.lower()})" for o in row["outputs"]]
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"  reg {p.lower()};" for p in regs]
    L += [f"  wire {o.lower()};" for o in row["outputs"]]
    L.append(f"  {full_name(c)} dut ({', '.join(conn)});")
    L.append("  initial begin")
    for k, code in enumerate(codes):
        L.append("    " + " ".join(f"{p.lower()} = 1'b{v};" for p, v in zip(regs, code)) + " #5;")
        L.append(f'    $display("CODE {k} ' + " ".join(f"{o}=%b" for o in row["outputs"]) + '", '
                 + ", ".join(o.lower() for o in row["outputs"]) + ");")
    L += ["    $display(\"TB_DONE\");", "    $finish;", "  end", "endmodule", ""]
    (rundir / "tb.v").write_text("\n".join(L))
    run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(vfile)], rundir, "iverilog.log")
    p = run(["vvp", "-n", "tb.vvp"], rundir, "vvp.log")
    return parse_icarus(p.stdout, row["outputs"], len(codes))


def parse_icarus(text: str, outputs: list[str], ncodes: int) -> list[dict[str, int]]:
    if "TB_DONE" not in text:
        raise FuncError("the Icarus run did not reach its end")
    res: dict[int, dict] = {}
    for ln in text.splitlines():
        if not ln.startswith("CODE "):
            continue
        m = re.match(r"^CODE (\d+) (.*)$", ln)
        if not m:
            raise FuncError(f"unparsable Icarus line '{ln}'")
        vals = {}
        for tok in m.group(2).split():
            mm = re.match(r"^(\w+)=([01xz])$", tok)
            if not mm:
                raise FuncError(f"unparsable Icarus field '{tok}' in '{ln}'")
            vals[mm.group(1)] = int(mm.group(2)) if mm.group(2) in "01" else mm.group(2)
        if set(vals) != set(outputs):
            raise FuncError(f"Icarus line '{ln}' does not list outputs {outputs}")
        res[int(m.group(1))] = vals
    if sorted(res) != list(range(ncodes)):
        raise FuncError(f"Icarus printed codes {sorted(res)}, expected 0..{ncodes - 1}")
    return [res[k] for k in range(ncodes)]


TOOLS = ((("ngspice", "-v"), r"(ngspice-\S+)", None),
         (("iverilog", "-V"), r"(Icarus Verilog version \S+)", None),
         (("magic", "--version"), r"(\d+\.\d+\.\d+)", "Magic"))


def versions(cdl_only: bool = False) -> str:
    """The versions of the tools a run uses (Magic only where it extracts)."""
    out = []
    for cmd, pat, name in TOOLS:
        if cdl_only and cmd[0] == "magic":
            continue
        p = run(list(cmd), run_dir("func", "versions"), cmd[0] + "_v.log", check=False)
        m = re.search(pat, p.stdout + p.stderr)
        if not m:
            raise FuncError(f"cannot read the version of {cmd[0]}")
        out.append(f"{name} {m.group(1)}" if name else m.group(1))
    return ", ".join(out)


@dataclass
class CellResult:
    codes: list[tuple]
    table_misses: list[str]                      # Verilog model against the rule table
    extracted: list[CornerResult] | None         # None: not run (--cdl-only)
    cdl: list[CornerResult]
    short: dict | None = None                    # powered cell: restorer() values
    short_extracted: list[CornerResult] | None = None
    short_cdl: list[CornerResult] | None = None
    bench: list[Bench] | None = None

    @property
    def ok(self) -> bool:
        return (not self.table_misses and verdict(self.cdl)
                and (self.extracted is None or verdict(self.extracted))
                and (self.short is None or (verdict(self.short_cdl) and bool(self.bench)
                                            and (self.extracted is None or verdict(self.short_extracted)))))


def check_cell(c: str, cdl_only: bool = False) -> CellResult:
    """Both netlists of one cell (the CDL alone with cdl_only) at every corner, two
    corners at a time; a powered cell with its short-input run and bench."""
    codes = logic.walk_codes(c)
    corners = list(spec()["corners"])
    cdl = cdl_path(c)
    if not cdl.is_file():
        raise FuncError(f"{cdl} is missing (python -m drevslice.views.cdl {c})")
    short = restorer() if powered(c) else None
    expected = icarus(c, codes, run_dir("func", c, "icarus"))
    table = [logic.evaluate(c, code) for code in codes]
    table_misses = model_against_table(expected, table, codes)

    cdl_net = Netlist(CDL, cdl, True)
    if cdl_only:
        ext_net = None
    else:
        ext_net = Netlist("extracted", extract_rc(layout(c, rebuild=True), full_name(c), run_dir("func", c, "extract")), False)
    nets = [cdl_net] if ext_net is None else [ext_net, cdl_net]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(simulate, c, nets, k, codes, run_dir("func", c, k), short) for k in corners}
        got = {k: f.result() for k, f in futs.items()}
    sw = spec()["swing"]
    vdd = {k: float(spec()["corners"][k]["vdd"]) for k in corners}

    def judged(run: str, label: str) -> list[CornerResult]:
        return [judge_corner(k, vdd[k], got[k][run][label], expected, codes, sw) for k in corners]

    res = CellResult(codes, table_misses, None if cdl_only else judged("samples", "extracted"),
                     judged("samples", CDL))
    if short:
        res.short = short
        res.short_extracted = None if cdl_only else judged("short", "extracted")
        res.short_cdl = judged("short", CDL)
        res.bench = [got[k]["bench"] for k in corners]
    return res


def _corner_line(prefix: str, r: CornerResult) -> list[str]:
    wh = f"{r.worst_high[0]:.5f} VDD ({r.worst_high[1]})" if r.worst_high else "none"
    wl = f"{r.worst_low[0]:.5f} VDD ({r.worst_low[1]})" if r.worst_low else "none"
    L = [f"  {prefix}{r.corner}: {'PASS' if r.ok else 'FAIL'}  worst high {wh}  worst low {wl}"]
    L += [f"    MISS {m}" for m in r.misses]
    return L


def bench_lines(c: str, b: Bench) -> list[str]:
    """The report lines of one corner's bench figures (read back by the datasheet)."""
    codes = sorted({bits for bits, _ in b.rest})
    rest = "; ".join(f"{'inputs at the rails' if kind == 'full' else f'inputs short by {b.d:g} V'}: "
                     + ", ".join(f"code {bits} {b.rest[(bits, kind)]:.3e} A" for bits in codes)
                     for kind in ("full", "short"))
    take = (f"up to {b.take:.3g} V" if b.take is not None else "at no swept value")
    miss = (f"first miss at {b.first_miss[0]:.3g} V: {b.first_miss[1]}" if b.first_miss
            else f"no miss up to VDD/2 = {b.vdd / 2:g} V")
    outs = cell(c)["outputs"]
    eq = "; ".join(f"at {lv:.4g} V: " + ", ".join(f"{o} {v[o] / b.vdd:.5f} VDD" for o in outs)
                   + f", supply {i:.3e} A" for lv, v, i in b.equal)
    en = ", ".join(f"{what} {e:.4e} J (load {ld:.4e} J)" for what, e, ld in b.energy)
    sp = spec()
    return [f"  rest {b.corner}: supply current per valid code, {rest}; largest input current {b.input_current:.3e} A",
            f"  shortfall {b.corner}: every output within the stated swing for inputs short of the rails by "
            f"{take} (DC sweep in {b.step:g} V steps to VDD/2; {miss})",
            f"  equal {b.corner}: every input on one node, {eq}; largest supply current {b.peak[0]:.3e} A "
            f"at {b.peak[1]:.4g} V",
            f"  energy {b.corner}: supply energy per input change, {sp['sdc']['output_load']} pF on each output, "
            f"{sp['sdc']['input_transition']} ns ramps: {en}"]


def report_lines(c: str, res: CellResult) -> list[str]:
    sw = spec()["swing"]
    sp = spec()
    L = [f"{full_name(c)}: {len(res.codes) - 1} single-pair changes over all {2 ** len(logic.pairs(c))} "
         f"dual-rail input codes (drevslice.logic.walk_codes), ideal ramps of "
         f"{sp['sdc']['input_transition']} ns on both rails, {sp['liberty_limits']['max_capacitance']} pF on each output, "
         f"each code read at the end of its {PERIOD * 1e9:g} ns;",
         f"  swing limits: high >= {sw['high_min']} VDD, low <= {sw['low_max']} VDD (tech/specification.yaml)",
         f"  Verilog model (Icarus) against the rule table's logic at every code: "
         f"{'FAIL' if res.table_misses else 'PASS'}"]
    L += [f"    MISS {m}" for m in res.table_misses]
    if res.extracted is None:
        L.append("  after extraction: not run (--cdl-only)")
    else:
        L.append("  after extraction (Magic, with parasitics; ports by name):")
        for r in res.extracted:
            L += _corner_line("", r)
    L.append(f"  {CDL} before layout ({cdl_path(c).relative_to(ROOT) if cdl_path(c).is_relative_to(ROOT) else cdl_path(c)}; "
             f"instantiated by position in the rule table's port order {' '.join(ports(c))}):")
    for r in res.cdl:
        L += _corner_line(f"{CDL} ", r)
    if res.short is not None:
        d = res.short["input_shortfall"]
        L.append(f"  powered cell (a device's drain or source on a power pin, cells/{c}/schematic.yaml): "
                 f"inputs short of the rails by {d:g} V ({_spec_file()} restorer.input_shortfall), high inputs at "
                 f"VDD - {d:g} V, low inputs at {d:g} V, the same ramps, loads and codes:")
        for r in res.short_extracted or []:
            L += _corner_line(f"{SHORT} ", r)
        for r in res.short_cdl:
            L += _corner_line(f"{CDL} {SHORT} ", r)
        L.append(f"  figures of the {res.bench[0].label} netlist (stated, not judged), each supply current "
                 f"drawn from the supply pins of its own instance:")
        for b in res.bench:
            L += bench_lines(c, b)
    return L


def main(argv: list[str]) -> int:
    ap = parser("python -m drevslice.signoff.func")
    ap.add_argument("--cdl-only", action="store_true",
                    help="simulate the CDL only (before layout); no build, no extraction")
    a = gate_args(argv, ap.prog, ap)
    cells = a.cells
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 4: function after extraction and the CDL before layout (drevslice.signoff.func)",
             f"# run: python -m drevslice.signoff.func {'--cdl-only ' if a.cdl_only else ''}{' '.join(cells)}{given_text()}; {date}"]
    ok = True
    try:
        for t in ("ngspice", "iverilog", "vvp") + (() if a.cdl_only else ("magic",)):
            need(t)
        ver = versions(a.cdl_only)
        first = spec()['corners'][next(iter(spec()['corners']))]
        lines.append(f"# tools: {ver}; "
                     + ("" if a.cdl_only else "Magic extraction with parasitics (extract_rc), ")
                     + f"models {first['models']}")
        for c in cells:
            if not cell(c)["outputs"]:
                lines.append(f"{full_name(c)}: no signal outputs - nothing to simulate (gate 4 applies to logic cells)")
                continue
            try:
                res = check_cell(c, a.cdl_only)
            except ERRORS as e:          # this cell fails; the others still run
                lines.append(f"{full_name(c)}: ERROR {e}")
                ok = False
                continue
            lines += report_lines(c, res)
            ok = ok and res.ok
    except ERRORS as e:
        lines.append(f"ERROR {e}")
        ok = False
    return finish(REPORT, lines, ok)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.func"))
