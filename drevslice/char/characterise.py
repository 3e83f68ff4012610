"""Characterise every logic cell (and write the tap cell's entry) into one Liberty
file per corner.

    python -m drevslice.char.characterise [--out DIR] [--corner NAME ...] [--cell NAME ...]

writes lib/drevslice__<corner>.lib for every corner of tech/specification.yaml
(or DIR/drevslice__<corner>.lib), holding every cell of platform/config.yaml
`roles.logic` (or the cells named) and the `roles.tap` cell, in rule-table order.

A cell is given by its rule-table row and schematic, never by name in this code:
drevslice.logic reads its input pairs, codes, outputs, timing arcs and stimulus
walk from the row.  The figures are made by one procedure per figure kind, the
same for every cell:

1. The cell is rebuilt from its generator (drevslice.build.build_cell, build/gds)
   and extracted flat by Magic with coupling and ground capacitance
   (drevslice.magic.extract_rc, runs/char/<cell>/extract).
2. One ngspice deck per cell and corner (drevslice.char.deck) with the kit's
   combined models (`.lib $PDK_ROOT/<kit>/<models> <section>`), the corner's
   temperature and VDD: one cell instance per table point, every input pin driven by
   an ideal voltage ramp (the specification's `pass_input_drive: ideal_ramp`: no
   source resistance) along the walk of drevslice.logic.events, one change per period
   (PERIOD per transmission gate in series on the cell's longest pass path,
   series_depth; the settle check judges it), the output load on every output; one
   unloaded instance for the pin capacitance; one instance per input code for the
   leakage, in a deck of its own.  ngspice runs `op` once and
   `tran` once per cell and corner, at most two runs at a time (WORKERS), each cell
   and corner in its own run folder runs/char/<cell>/<corner>.
3. drevslice.char.measure reads the waveforms: per timing arc of drevslice.logic.arcs,
   delays from the related pin's 50 % crossing to the output's 50 % crossing and
   transitions 20-80 %, one rising and one falling output edge each; pin capacitance
   as input charge / VDD, the largest over the events in which the pin switches;
   leakage as the power all sources deliver at rest, per code.

A pass cell (no device of its schematic with a drain, gate or source on a power pin;
its extraction is checked too) gets no internal power: its switching energy comes
from the input drivers.  A powered cell (such a device in its schematic and its
extraction) gets, beside the above:

4. internal power: in its timing instances the supply (drevslice.char.deck.SUPPLY)
   reaches each output stage through a source of its own (deck.split_supply), and
   per event, table point and output the energy VDD x charge its stage's source
   delivers over the event window, less C_load x VDD^2 where the output rises, plus an
   equal share of what the supply delivers through capacitance to nets of no stage,
   goes into the rise_power or fall_power table of every arc the event exercises
   (measure.internal_energy; pJ);
5. its own input-transition index (specification characterisation.
   powered_input_transition: the common index and points beyond it) and a period long
   enough for its slowest ramp; the index's last point must reach the specification's
   max_transition and the slowest edge a chain of pass cells delivers to the cell,
   measured at each corner by drevslice.char.chain (characterisation.pass_chain):
   otherwise CharError.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import math
import os
import re
import shlex
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import logic
from ..build import layout
from ..magic import extract_rc
from ..pdk import kit_dir
from ..rules import ROOT, T, TableError, cell, full_name, platform, rules, spec
from ..rules import tap_cell as role_tap
from ..tools import ToolError, need, run, run_dir
from ..views.cdl import SchematicError
from ..views.cdl import load as load_schematic
from ..views.cdl import on_power
from . import chain as pass_chain
from . import liberty, limits
from .deck import SUPPLY, DeckError, Plan, write_deck
from .measure import (MeasureError, capacitance, internal_energy, leakage, mean, read_wrdata, settled,
                      timing)

TEMPLATE = "drevslice_delay_4x4"
TSTEP = 2e-12          # fixed largest time step of the transient (s)
PERIOD = 4e-9          # one input code per period (s), per transmission gate in series (series_depth)
WORKERS = 2            # ngspice runs at once
SPEC_FILE = "tech/specification.yaml"
CHAIN = "(pass chain)"  # the job key of a corner's pass-chain run


class CharError(RuntimeError):
    pass


def lib_path(corner: str, out: Path | None = None) -> Path:
    rel = platform()["views"]["liberty"].format(corner=corner)
    return (Path(out) / Path(rel).name) if out else ROOT / rel


def netlist_path(cellname: str, runs: tuple[str, ...] = ("char",)) -> Path:
    """Where the characteriser's extracted netlist of a cell is written."""
    from ..tools import RUNS
    return RUNS.joinpath(*runs, cellname, "extract", f"{full_name(cellname)}.rc.spice")


def tool_versions() -> dict:
    v = {}
    p = run(["ngspice", "-v"], run_dir("char", "versions"), "ngspice_v.log", check=False)
    m = re.search(r"ngspice-(\S+)", p.stdout + p.stderr)
    if not m:
        raise CharError("cannot read the ngspice version")
    v["ngspice"] = "ngspice-" + m.group(1)
    p = run(["magic", "--version"], run_dir("char", "versions"), "magic_v.log", check=False)
    m = re.search(r"(\d+\.\d+\.\d+)", p.stdout)
    if not m:
        raise CharError("cannot read the Magic version")
    v["magic"] = "Magic " + m.group(1)
    return v


# ------------------------------------------------------------------ which cells
def logic_cells(names: list[str] | None = None) -> list[str]:
    """The logic cells to characterise, in rule-table order: platform roles.logic, or
    the cells named (each must be a logic cell of the rule table)."""
    table = list(rules()["cells"])
    roles = platform().get("roles", {})
    if names:
        chosen = list(dict.fromkeys(names))
    else:
        if "logic" not in roles:
            raise CharError("platform/config.yaml: roles.logic is missing")
        chosen = list(roles["logic"] or [])
    if not chosen:
        raise CharError("no logic cell to characterise (platform/config.yaml roles.logic is empty)")
    known = logic.logic_cells()
    for c in chosen:
        if c not in table:
            raise CharError(f"cell '{c}' has no row in tech/rules.yaml")
        if c not in known or cell(c).get("role") != "logic":
            raise CharError(f"cell '{c}': tech/rules.yaml row is not a logic cell "
                            "(role logic with outputs)")
    return sorted(chosen, key=table.index)


def tap_name() -> str:
    try:
        return role_tap()
    except TableError as e:
        raise CharError(str(e)) from None


def supply_devices(cellname: str) -> list[str]:
    """Devices of the cell's schematic with a drain, gate or source on a power pin of
    the library ('N0.d=VPWR'); empty when the cell draws no supply current through a
    channel or gate."""
    try:
        return on_power(load_schematic(cellname), "dgs")
    except SchematicError as e:
        raise CharError(str(e)) from None


def netlist_supply_devices(netlist: Path, subckt: str) -> list[str]:
    """Transistors of `subckt` in an extracted SPICE netlist (X lines of a kit fet
    model: drain gate source body) with a drain, gate or source on a power pin."""
    lines: list[str] = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    power = set(rules()["power_pins"])
    inside, found, bad = False, False, []
    for ln in lines:
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == subckt
            found = found or inside
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][:1].upper() in "XM" and len(f) >= 6:
            model = next((x for x in f[5:] if "=" not in x), "")
            if "fet" not in model:
                continue
            for term, net in zip("dgs", f[1:4]):
                if net in power:
                    bad.append(f"{f[0]}.{term}={net}")
    if not found:
        raise CharError(f"{netlist}: no .subckt {subckt}")
    return bad


def powered(cellname: str) -> bool:
    """A cell whose schematic has a device with a drain, gate or source on a power pin."""
    return bool(supply_devices(cellname))


def powered_index() -> list[float]:
    """The input-transition index of powered cells (ns), from the specification:
    increasing positive numbers that begin with the common index (so that a table
    point's position names the same transition in every cell: the Verilog view's
    stated point and the datasheets read by position) and go on beyond it."""
    ch = spec()["characterisation"]
    key = f"{SPEC_FILE}: characterisation.powered_input_transition"
    raw = ch.get("powered_input_transition")
    common = [float(x) for x in ch["input_transition"]]
    if not isinstance(raw, list) or not raw or not all(
            isinstance(x, (int, float)) and not isinstance(x, bool) for x in raw):
        raise CharError(f"{key}: expected a list of numbers (ns), got {raw!r}")
    idx = [float(x) for x in raw]
    if any(x <= 0 for x in idx) or any(b <= a for a, b in zip(idx, idx[1:])):
        raise CharError(f"{key}: expected increasing positive numbers, got {raw}")
    if idx[:len(common)] != common or len(idx) <= len(common):
        raise CharError(f"{key}: expected the common index {common} followed by larger points, got {raw}")
    return idx


def chain_stages() -> int:
    """The specification's max_pass_depth: pass cells in series between restorers."""
    from ..passdepth import DepthError, limit
    try:
        return limit()
    except DepthError as e:
        raise CharError(str(e)) from None


def cell_index(cellname: str) -> list[float]:
    """The cell's input-transition index (ns): the powered index for a powered cell,
    the common one otherwise."""
    if powered(cellname):
        return powered_index()
    return [float(x) for x in spec()["characterisation"]["input_transition"]]


def input_limit(cellname: str) -> float:
    """max_transition (ns) of every input pin of the cell (drevslice.char.limits)."""
    kind = "powered" if powered(cellname) else "pass"
    try:
        return limits.input_max_transition(spec()["liberty_limits"], kind, cell_index(cellname), SPEC_FILE)
    except limits.LimitError as e:
        raise CharError(str(e)) from None


def behind_capacitance(pass_caps: dict[str, dict], end_caps: list[dict], depth: int,
                       guard: int = 0) -> float:
    """What a pass input charges behind its on channel in a chain of `depth` cells of its
    own cell ending in a restorer (pF): (depth - 1) times the cell's own largest
    pass-input capacitance (`pass_caps`: pin -> measured figures) and the largest input
    capacitance of the restorers (`end_caps`: their pins' measured figures), that one
    (1 + guard) times (characterisation.pass_input_guard)."""
    if not pass_caps:
        raise CharError("no pass input to take the capacitance behind the channel from")
    if not end_caps:
        raise CharError("no restorer input capacitance: a pass cell's input capacitance includes "
                        "the restorer behind its chain, so a powered cell must be characterised "
                        "in the same run")
    own = max(c["capacitance"] for c in pass_caps.values())
    end = max(c["capacitance"] for c in end_caps)
    return (depth - 1) * own + (1 + guard) * end


def pass_input_guard() -> int:
    g = spec()["characterisation"].get("pass_input_guard")
    if not isinstance(g, int) or isinstance(g, bool) or g < 0:
        raise CharError(f"{SPEC_FILE}: characterisation.pass_input_guard: expected a whole number "
                        f"of at least 0, got {g!r}")
    return g


def with_behind(caps: dict[str, dict], pins: list[str], behind: float) -> dict[str, dict]:
    """The pin capacitances with `behind` added to each of `pins` (rise, fall and the larger)."""
    out = {}
    for pin, c in caps.items():
        add = behind if pin in pins else 0.0
        out[pin] = {k: v + add for k, v in c.items()}
    return out


def check_no_internal_power(cellname: str) -> list[dict]:
    """The schematic's devices of a cell to be written as a pass cell; CharError when one
    touches a power pin (the cell draws supply current: its Liberty entry needs the
    internal power a pass cell's entry does not hold)."""
    bad = supply_devices(cellname)
    if bad:
        raise CharError(f"cell '{cellname}': schematic devices on a power pin ({', '.join(bad)}): "
                        "it draws supply current and needs internal power, which a pass cell's "
                        "entry does not hold")
    return load_schematic(cellname)


# ------------------------------------------------------------------ simulation
def corner_plan(name: str, netlist: Path, cellname: str) -> Plan:
    sp = spec()
    try:
        c = sp["corners"][name]
    except KeyError:
        raise CharError(f"corner '{name}' is not in the specification") from None
    ch = sp["characterisation"]
    if ch.get("pass_input_drive") != "ideal_ramp":
        raise CharError(f"pass_input_drive '{ch.get('pass_input_drive')}' is not what this "
                        "characteriser does (ideal_ramp)")
    if ch.get("time_unit") != "1ns" or ch.get("cap_unit") != "1pf":
        raise CharError("the characteriser writes ns and pF; the specification asks otherwise")
    th = ch["thresholds"]
    if th["input"] != 50 or th["output"] != 50:
        raise CharError("delay thresholds other than 50 % are not implemented")
    models = kit_dir(rules()["kit"]) / c["models"]
    if not models.is_file():
        raise CharError(f"model file {models} is missing")
    pw = powered(cellname)
    slews = [float(x) * 1e-9 for x in (powered_index() if pw else ch["input_transition"])]
    lo, hi = th["slew_lower"] / 100.0, th["slew_upper"] / 100.0
    return Plan(vdd=float(c["vdd"]), temp=float(c["temp"]), models=models,
                section=str(c["models_section"]), netlist=Path(netlist),
                cell=full_name(cellname), logic_cell=cellname,
                slews=slews, loads=[float(x) * 1e-12 for x in ch["output_load"]],
                cap_slew=slews[0], period=period_for(slews[-1], lo, hi) if pw else PERIOD * series_depth(cellname),
                tstep=TSTEP,
                slew_lo=lo, slew_hi=hi, powered=pw, cold_caps=bool(inner_nets(cellname)))


def inner_nets(cellname: str) -> list[str]:
    """Nets of the cell's schematic that are none of its pins (nodes that may float
    between two transmission gates), in schematic order."""
    try:
        devs = load_schematic(cellname)
    except SchematicError as e:
        raise CharError(str(e)) from None
    row = cell(cellname)
    pins = set(row["inputs"]) | set(row["outputs"]) | set(rules()["power_pins"])
    return list(dict.fromkeys(d[t] for d in devs for t in ("d", "g", "s") if d[t] not in pins))


def series_depth(cellname: str) -> int:
    """The transmission gates in series on the cell's longest pass path: over every
    output and every pass input, the fewest channel hops (net to net through a device's
    drain and source, devices in parallel one hop, power pins not passed) from the one
    to the other, the largest of these; 1 for a cell without pass inputs."""
    try:
        devs = load_schematic(cellname)
    except SchematicError as e:
        raise CharError(str(e)) from None
    power = set(rules()["power_pins"])
    nbr: dict[str, set] = {}
    for d in devs:
        a, b = d["d"], d["s"]
        if a in power or b in power or a == b:
            continue
        nbr.setdefault(a, set()).add(b)
        nbr.setdefault(b, set()).add(a)
    row = cell(cellname)
    depth = 1
    for o in row["outputs"]:
        dist, front = {o: 0}, [o]
        while front:
            nxt = []
            for n in front:
                for m in sorted(nbr.get(n, ())):
                    if m not in dist:
                        dist[m] = dist[n] + 1
                        if m not in row.get("pass_inputs", []):
                            nxt.append(m)
            front = nxt
        depth = max([depth] + [dist[p] for p in row.get("pass_inputs", []) if p in dist])
    return depth


def period_for(slew: float, lo: float, hi: float) -> float:
    """A powered cell's period (s): PERIOD plus its slowest full ramp, rounded up to
    whole nanoseconds (the settle check judges it)."""
    return PERIOD + math.ceil(round(slew / (hi - lo) * 1e9, 6)) * 1e-9


def ngspice(deck: str, rundir: Path) -> None:
    """Run one deck of a run folder; CharError unless its control block ends cleanly."""
    log = Path(deck).stem + ".log"
    p = run(["ngspice", "-b", deck], rundir, log)
    if "DREVSLICE_CHAR_DONE" not in p.stdout:
        raise CharError(f"ngspice did not reach the end of the control block of {deck}; "
                        f"log {rundir / log}")
    if re.search(r"^\s*(Error|ERROR)\b", p.stdout + p.stderr, re.M):
        raise CharError(f"ngspice reported an error on {deck}; log {rundir / log}")


def chain_run(corner: str, netlists: dict[str, Path], ends: list[str], passing: list[str],
              rundir: Path) -> dict:
    """The slowest edge a chain of pass cells delivers to the powered cells `ends` at one
    corner (drevslice.char.chain): every pass arc of the pass cells in one stage (rank
    deck), the slowest of them chained pass_chain.stages times (chain deck), both driven
    by ideal ramps at the pass cells' input max_transition."""
    start = time.monotonic()
    sp = spec()
    c = sp["corners"][corner]
    th = sp["characterisation"]["thresholds"]
    models = kit_dir(rules()["kit"]) / c["models"]
    if not models.is_file():
        raise CharError(f"model file {models} is missing")
    plan = pass_chain.ChainPlan(vdd=float(c["vdd"]), temp=float(c["temp"]), models=models,
                                section=str(c["models_section"]), stages=chain_stages(),
                                slew=input_limit(passing[0]) * 1e-9,
                                netlists={x: netlists[x] for x in passing + ends}, powered=ends,
                                pass_cells=passing, slew_lo=th["slew_lower"] / 100.0,
                                slew_hi=th["slew_upper"] / 100.0)
    cands = pass_chain.candidates(passing)
    out = {"candidates": len(cands), "stages": plan.stages, "drive_ns": plan.slew * 1e9}
    for name, chosen, stages in (("rank", cands, 1), ("chain", None, plan.stages)):
        if chosen is None:
            chosen = [out["rank"]["candidate"]]
        vm = pass_chain.write_deck(plan, rundir, chosen, stages, name)
        (rundir / vm["data"]).unlink(missing_ok=True)
        ngspice(vm["deck"], rundir)
        edges = pass_chain.measure(read_wrdata(rundir / vm["data"]), plan, vm)
        out[name] = pass_chain.slowest(edges)
    out["seconds"] = time.monotonic() - start
    return out


def simulate(plan: Plan, rundir: Path) -> dict:
    """Run one deck (one cell, one corner); return the measured figures."""
    start = time.monotonic()
    vmap = write_deck(plan, rundir)
    for f in ("tran.txt", "leak.txt", "cap.txt"):
        (rundir / f).unlink(missing_ok=True)
    for deck in vmap["decks"]:
        ngspice(deck, rundir)
    t_sim = time.monotonic() - start
    tran = read_wrdata(rundir / "tran.txt")
    leak = read_wrdata(rundir / "leak.txt")
    settle = settled(tran, plan, vmap)
    cold = read_wrdata(rundir / "cap.txt") if plan.cold_caps else None
    res = {"timing": timing(tran, plan, vmap), "cap": capacitance(tran, plan, vmap, cold),
           "leak": leakage(leak, vmap), "settle_V": settle}
    if plan.powered:
        res["power"], res["energy_notes"] = internal_energy(tran, plan, vmap)
    res["seconds"] = {"ngspice": t_sim, "total": time.monotonic() - start}
    return res


# ------------------------------------------------------------------ Liberty entries
code_when = logic.code_text          # Liberty `when` of one input code: '!C&A&!B'


def _area(cellname: str) -> float:
    t = T()["site"]
    return round(cell(cellname)["sites"] * t["width"] * t["height"], 6)


def _pg_pins() -> list:
    return [
        ("VGND", "primary_ground", [("related_bias_pin", "VNB")]),
        ("VNB", "pwell", [("physical_connection", "device_layer")]),
        ("VPB", "nwell", [("physical_connection", "device_layer")]),
        ("VPWR", "primary_power", [("related_bias_pin", "VPB")]),
    ]


def logic_cell(cellname: str, res: dict, lim: dict, devices: list[dict], behind: float = 0.0) -> dict:
    """The Liberty entry of one logic cell from its measured figures; `behind` (pF) is
    added to the capacitance of each pass input (behind_capacitance)."""
    row = cell(cellname)
    pins = []
    in_lim = input_limit(cellname)
    caps = with_behind(res["cap"], row.get("pass_inputs", []), behind)
    for name in row["inputs"]:
        if name not in caps:
            raise CharError(f"{cellname}: no pin capacitance measured on {name}")
        pins.append({"name": name, "direction": "input", **caps[name],
                     "max_transition": in_lim})
    arcs = logic.arcs(cellname)
    for o in row["outputs"]:
        groups = []
        for a in (a for a in arcs if a.output == o):
            if a not in res["timing"]:
                raise CharError(f"{cellname}: no measured arc {a.pin} -> {o} when {a.when_text}")
            tabs = res["timing"][a]
            groups.append({"related_pin": a.pin, "timing_sense": a.sense,
                           "when": a.when_text, "sdf_cond": a.sdf_cond,
                           **{k: tabs[k] for k in ("cell_rise", "cell_fall",
                                                   "rise_transition", "fall_transition")}})
        # from the tables as they are printed (7 decimals), so that gate 6 derives the same
        printed = [{**g, **{k: [[round(v, 7) for v in r] for r in g[k]] for k in limits.TRANSITION_KINDS}}
                   for g in groups]
        try:
            mc = limits.max_capacitance(printed, cell_index(cellname),
                                        [float(x) for x in spec()["characterisation"]["output_load"]],
                                        {p: in_lim for p in row["inputs"]}, float(lim["max_transition"]),
                                        float(lim["max_capacitance"]))
        except limits.LimitError as e:
            raise CharError(f"{cellname} output {o}: {e}") from None
        pins.append({"name": o, "direction": "output", "function": row["logic"][o],
                     "max_transition": lim["max_transition"],
                     "max_capacitance": mc, "timing": groups})
    pw = "power" in res
    if pw:
        for p in pins:
            if p["direction"] != "output":
                continue
            p["internal_power"] = []
            for a in (a for a in arcs if a.output == p["name"]):
                if a not in res["power"]:
                    raise CharError(f"{cellname}: no internal energy measured for arc {a.pin} -> {a.output} "
                                    f"when {a.when_text}")
                p["internal_power"].append({"related_pin": a.pin, "related_pg_pin": SUPPLY,
                                            "when": a.when_text, **res["power"][a]})
    codes = logic.codes(cellname)
    for c in codes:
        if c not in res["leak"]:
            raise CharError(f"{cellname}: no leakage measured for code {code_when(cellname, c)}")
    nfet = sum(1 for d in devices if "nfet" in d["model"])
    pfet = sum(1 for d in devices if "pfet" in d["model"])
    pass_in, gate_in = row.get("pass_inputs", []), row.get("gate_inputs", [])
    power = set(rules()["power_pins"])
    on_power = [d for d in devices if any(d[t] in power for t in ("d", "g", "s"))]
    if pw:
        nets = [p for p in rules()["power_pins"] if any(p in (d["d"], d["g"], d["s"]) for d in on_power)]
        comment = [f"{row['function']}: {len(devices)} transistors ({nfet} nfet, {pfet} pfet), "
                   f"{len(on_power)} with a drain, gate or source on {_or(nets)}."]
    else:
        comment = [f"{row['function']}: {len(devices)} transistors ({nfet} nfet, {pfet} pfet), "
                   f"none with a drain, gate or source on {_or(rules()['power_pins'])}."]
    if pass_in:
        comment.append(f"Pass inputs {', '.join(pass_in)} reach the outputs through "
                       "transmission gates" + (f"; {', '.join(gate_in)} drive gates only."
                                               if gate_in else "."))
    elif gate_in and pw:
        comment.append(f"Inputs {', '.join(gate_in)} drive transistor gates only.")
    comment += [f"{len(arcs)} timing groups: one per output, related pin and condition (when)",
                "on the other pairs under which the output follows that pin.",
                "Arcs from a complement rail are the same dual-rail events as those from its",
                "true rail, measured from the complement rail's own 50 % crossing."]
    if pw:
        comment += [f"{len(arcs)} internal_power groups, one per timing group: the {SUPPLY} energy of the",
                    "output's stage per event (see the library header); tables over the powered",
                    "input-transition index."]
    out = {
        "name": full_name(cellname),
        "comment": comment,
        "area": _area(cellname),
        "cell_leakage_power": mean([res["leak"][c] for c in codes]),
        "leakage": [(code_when(cellname, c), res["leak"][c]) for c in codes],
        "pg_pins": _pg_pins(),
        "pins": pins,
    }
    if pw:
        idx = powered_index()
        out.update({"index_1": idx, "template": template_name("delay", idx),
                    "power_template": template_name("power", idx)})
    return out


def template_name(kind: str, index_1: list[float]) -> str:
    """A powered cell's table template: drevslice_<delay|power>_<n>x<m>."""
    return f"drevslice_{kind}_{len(index_1)}x{len(spec()['characterisation']['output_load'])}"


def tap_cell(name: str) -> dict:
    row = cell(name)
    pg = {"VPWR": "primary_power", "VGND": "primary_ground"}
    pins = row.get("power_pins", [])
    if sorted(pins) != sorted(pg):
        raise CharError(f"tech/rules.yaml: cells.{name}.power_pins {pins}, expected VGND and VPWR")
    return {
        "name": full_name(name),
        "comment": ["Well and substrate tap: VPB tied to VPWR and VNB to VGND inside the cell;",
                    "no signal pin, no timing, no leakage figure (no device in its extraction)."],
        "area": _area(name),
        "dont_touch": True,
        "dont_use": True,
        "pg_pins": [(p, pg[p], []) for p in pins],
    }


def _or(names: list[str]) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " or " + names[-1]


def _pairs_text(c: str) -> str:
    dr = cell(c)["dual_rail"]
    return ", ".join(f"{p}/{dr[p]}" for p in logic.pairs(c))


def header(corner: str, plans: dict[str, Plan], versions: dict, cmd: str, date: str,
           results: dict[str, dict], tap: str, chain: dict | None = None,
           behind: dict[str, float] | None = None) -> list[str]:
    ch = spec()["characterisation"]
    cells = list(plans)
    pw = [c for c in cells if plans[c].powered]
    passing = [c for c in cells if not plans[c].powered]
    any_plan = plans[(passing or cells)[0]]
    rel_models = os.path.relpath(any_plan.models, kit_dir(rules()["kit"]).parent)
    written = ", ".join(cells + [tap])
    L = [
        f"drevslice__{corner}: Liberty of the drevslice library ({written}).",
        f"Written by `{cmd}` on {date} ({versions['ngspice']}, {versions['magic']}).",
        "Do not edit: regenerate; gate 6 (drevslice.signoff.libcheck) compares this file",
        "with a regenerated one and with an independent bench.",
        "",
        f"Corner {corner}: models $PDK_ROOT/{rel_models} section {any_plan.section}, "
        f"{any_plan.temp:g} C, VDD {any_plan.vdd:g} V.",
        "Netlists: each logic cell rebuilt from cells/<cell>/generator.py and extracted flat",
        "by Magic with coupling and ground capacitance (ext2spice cthresh 0); the kit's Magic",
        "tech file gives one set of cell parasitics for every corner (the corner's RC set",
        "applies to routed wiring).",
        "",
        f"Input drive: {ch['pass_input_drive']} - every input pin of every cell, pass inputs and gate",
        "inputs alike, is an ideal voltage ramp with the tabulated 20-80 % transition and no",
        "source resistance; both rails of a pair switch together, complementary.",
        "",
        *method_paragraph(behind or {}),
        "",
        "Input pairs (true/complement) and pass inputs per cell:",
    ]
    for c in cells:
        pi = cell(c).get("pass_inputs", [])
        L.append(f"  {c}: pairs {_pairs_text(c)}; pass inputs {', '.join(pi) if pi else 'none'}.")
    L += [
        "Stimulus: a walk through the input codes that makes every change of one pair, in",
        "both directions, under every code of the other pairs, exactly once, from and back to",
        f"the all-zero code, one change per period: {PERIOD * 1e9:g} ns per transmission gate in series on",
        "the cell's longest pass path" + (" (a powered cell's: below)" if pw else "") + ".",
        *textwrap.wrap("Changes and period: " + ", ".join(
            f"{c} {len(plans[c].events)} changes, {plans[c].period * 1e9:g} ns" for c in cells) + ".", 88),
        "Load: the tabulated capacitance on every output of the cell at once.",
        "Delay: 50 % of the related pin to 50 % of the output; transition 20-80 %.",
        "Timing: per output, one group per related pin and condition (when) on the other",
        "pairs under which the output follows the pin, with the sense it moves in; each",
        "group's rising and falling tables come from the two changes of that pair under",
        "that condition.",
        "Pin capacitance: charge from the ideal source over a whole input change divided by",
        f"VDD, outputs unloaded, input transition {any_plan.cap_slew * 1e9:g} ns, both rails of",
        "the pair switching; rise/fall_capacitance the largest over every code of the other",
        "pairs; capacitance the larger of rise and fall.  A pass input's figures then take",
        "the capacitance behind its channel in a chain of max_pass_depth (above).",
        *([f"Cells with nets of their own ({', '.join(c for c in cells if plans[c].cold_caps)}), which may "
           "float between",
           "transmission gates so that an input's charge depends on what came before: each edge",
           "also from rest (the operating point) at every code, in a deck of its own; the largest",
           "of all."] if any(plans[c].cold_caps for c in cells) else []),
        "Leakage: power delivered by all sources (every input, VPWR, VPB) at rest, per input",
        "code (ngspice op); cell_leakage_power is the mean over the cell's codes.",
    ]
    if passing:
        L += [
            ("Not written: internal power.  No device of these cells has a drain, gate or source on"
             if not pw else f"Pass cells ({', '.join(passing)}): no internal power.  No device of these "
             "cells has a drain, gate or source on"),
            f"{_or(rules()['power_pins'])} (each cell's schematic and extracted netlist are checked",
            "when this file is written):",
            "the switching energy comes from the input drivers (the wells carry only junction",
            "currents), and Liberty's internal_power does not describe that without an unstated",
            "split.",
        ]
    if pw:
        idx = powered_index()
        L += [
            f"Powered cells ({', '.join(pw)}): a device with a drain, gate or source on a power pin",
            "(schematic and extraction).  Their timing and internal-power tables run over the",
            f"powered input-transition index ({', '.join(f'{x:g}' for x in idx)} ns, specification",
            "characterisation.powered_input_transition: the common index and points beyond it), one",
            "change every " + ", ".join(f"{plans[c].period * 1e9:g} ns ({c})" for c in pw) + ".",
            f"Internal power (related_pg_pin {SUPPLY}): energy per event, in pJ (capacitive_load_unit x",
            f"voltage_unit^2).  In the timing instances {SUPPLY} reaches each output stage through a",
            "source of its own (the transistors with a drain or source on it, and the extracted",
            "capacitance between it and the stage's nets); an output's energy in an event is VDD x",
            "the charge its stage's source delivers over the event's period, less C_load x VDD^2",
            "where the output rises (the load's switching energy, which a tool adds as 1/2 C VDD^2",
            f"per edge), plus an equal share, among the outputs that switch, of what {SUPPLY} delivers",
            "through capacitance to the inputs.  It goes into rise_power where the output rises and",
            "fall_power where it falls, under every related pin and condition of the event; a tool",
            "that adds the internal power of every output that switches gets the event's energy.",
            f"Not in it: VPB (the n-well's junction charge, returned over each rise and fall).  Largest",
            "share of the inputs' capacitance per output and event: " + ", ".join(
                f"{results[c]['energy_notes']['shared_pj'] * 1e3:.3g} fJ ({c})" for c in pw) + "; largest",
            "energy of a stage whose output does not switch in an event (in no table): " + ", ".join(
                f"{results[c]['energy_notes']['idle_stage_pj'] * 1e3:.3g} fJ ({c})" for c in pw) + ".",
        ]
        if chain:
            r, e = chain["rank"], chain["chain"]
            L += [
                f"Pass chain (max_pass_depth, {chain['stages']} stages): each of the "
                f"{chain['candidates']} pass arcs of the pass",
                "cells (per pair and condition) in one stage, driven by ideal ramps at the pass inputs' max_transition",
                f"({chain['drive_ns']:g} ns) into the powered cell's input pair; the slowest, "
                f"{r['candidate'].text}",
                f"({r['transition'] * 1e9:.4f} ns), chained {chain['stages']} times: the slowest edge it "
                f"delivers to {e['end']} is {e['transition'] * 1e9:.4f} ns",
                f"(20-80 %, {e['rail']} rail {e['edge']}, {e['delay'] * 1e9:.4f} ns after the drive).  "
                f"The powered index ends at {idx[-1]:g} ns.",
            ]
    L += [f"Transient: fixed largest step {any_plan.tstep * 1e12:g} ps.  Before each change every"]
    L += textwrap.wrap("output was within " + ", ".join(
        f"{results[c]['settle_V'] * 1e3:.3g} mV ({c})" for c in cells) + " of its level.", 88)
    return L


def method_paragraph(behind: dict[str, float]) -> list[str]:
    """The header's statement of how pass chains time, and its limits (one paragraph)."""
    sp = spec()
    d = sp["max_pass_depth"]
    g = pass_input_guard()
    lim = sp["liberty_limits"]
    text = (
        f"Pass chains (the method and its limits): a netlist holds at most max_pass_depth = {d} pass "
        "cells in series between a primary input or a restorer and the next restorer (gate 7 "
        "and any macro refuse a longer pass path).  A pass input drives, through its on "
        "channel, the nodes behind it, so each pass input's capacitance adds what a chain of "
        f"{d} of its own cell ending in the restorer puts behind the channel: "
        + (f"the cell's largest own pass-input capacitance {d - 1} times and " if d > 1 else "")
        + f"the restorer's largest input capacitance, that {1 + g} times (characterisation."
        "pass_input_guard: the restorer's ideal-ramp tables give it less delay than SPICE on "
        "the slow top of a pass output's rising edge) ("
        + (", ".join(f"{c} +{b * 1e3:.4f} fF" for c, b in behind.items()) or "none here")
        + ").  A driver then sees the whole chain's load, and each stage the load of a "
        "longest chain behind it, so a chain up to max_pass_depth times no faster than SPICE "
        "on the extracted cells (gate 6's chain check judges it per arc kind, condition, "
        "depth, edge and corner), and slower where it is shorter than the longest "
        "(tech/chain_pessimism.yaml lists every entry past chain_check.ratio_max).  Only "
        "physical arcs are written: an output is timed from the rail whose channel reaches it "
        "or whose gate drives its stage, never from the other rail of the pair.  OpenSTA "
        "3.1.0 takes the largest output slew of an output's groups whatever their when, "
        "which adds pessimism where one arm is slower than another (a series arm).  Limits: inputs "
        f"of pass cells take at most {lim['input_max_transition']['pass']:g} ns, the "
        f"restorer's {lim['input_max_transition']['powered']:g} ns (each a point of the "
        "cell's index); each output's max_capacitance is where its worst transition reaches "
        f"{lim['max_transition']:g} ns, inside the load index.  Deeper chains, wire "
        "resistance between cells and drivers other than the restorer are not covered.")
    return textwrap.wrap(text, 88, break_on_hyphens=False)


# ------------------------------------------------------------------ the run
def characterise(out: Path | None = None, corners: list[str] | None = None,
                 runs: tuple[str, ...] = ("char",), cmd: str | None = None,
                 cells: list[str] | None = None, log=None) -> dict[str, Path]:
    """Characterise every logic cell (platform roles.logic, or `cells`) at every corner
    (or those named); write one Liberty per corner into `out` (default lib/).
    Returns corner -> written path.  `log`, when given, is called with one line per
    finished deck (cell, corner, seconds)."""
    sp = spec()
    names = corners or list(sp["corners"])
    for n in names:
        if n not in sp["corners"]:
            raise CharError(f"corner '{n}' is not in the specification")
    chosen = logic_cells(cells)
    # a pass input's capacitance includes the restorer's input (behind_capacitance): the
    # restorer is characterised beside pass cells named without it (its entry written too)
    rest = platform().get("restorer")
    if (rest and any(cell(c).get("pass_inputs") for c in chosen) and not any(powered(c) for c in chosen)):
        chosen = logic_cells(chosen + [rest])
    tap = tap_name()
    ends = [c for c in chosen if powered(c)]
    devices = {c: (load_schematic(c) if c in ends else check_no_internal_power(c)) for c in chosen}
    passing = pass_chain.pass_cells() if ends else []
    if ends:
        chain_stages()                    # read before the long runs: a bad key stops here
        idx = powered_index()
        if not passing:
            raise CharError("powered cells to characterise but no pass cell in tech/rules.yaml to chain "
                            "in front of them")
    for n in ("ngspice", "magic"):
        need(n)
    cmd = cmd or "python -m drevslice.char.characterise"
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    versions = tool_versions()
    netlists = {}
    for c in chosen + [x for x in passing if x not in chosen]:
        try:
            gds = layout(c, rebuild=True)
        except FileNotFoundError as e:
            raise CharError(str(e)) from None
        netlists[c] = extract_rc(gds, full_name(c), run_dir(*runs, c, "extract"))
        bad = netlist_supply_devices(netlists[c], full_name(c))
        if bad and c not in ends:
            raise CharError(f"cell '{c}': extracted transistors on a power pin ({', '.join(bad)}) "
                            f"in {netlists[c]}, none in its schematic: the characteriser would "
                            "give it no internal power")
        if c in ends and not bad:
            raise CharError(f"cell '{c}': its schematic has devices on a power pin "
                            f"({', '.join(supply_devices(c))}), its extraction {netlists[c]} none")
    plans = {(c, n): corner_plan(n, netlists[c], c) for c in chosen for n in names}
    # the longest decks first, so that the two workers finish together; the pass chains last
    order = sorted(plans, key=lambda k: -len(plans[k].events) * len(cell(k[0])["inputs"]) * plans[k].period)
    order += [(CHAIN, n) for n in names] if ends else []

    def job(key):
        c, n = key
        if c == CHAIN:
            r = chain_run(n, netlists, ends, passing, run_dir(*runs, "pass_chain", n))
            if log:
                log(f"pass chain {n}: ngspice and measurement {r['seconds']:.1f} s")
            return r
        r = simulate(plans[key], run_dir(*runs, c, n))
        if log:
            s = r["seconds"]
            log(f"{c} {n}: ngspice {s['ngspice']:.1f} s, with measurement {s['total']:.1f} s")
        return r

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {k: pool.submit(job, k) for k in order}
        try:
            results = {k: f.result() for k, f in futs.items()}
        except BaseException:
            for f in futs.values():        # a run that failed stops the decks not yet started
                f.cancel()
            raise
    lim = sp["liberty_limits"]
    ch = sp["characterisation"]
    for n in names if ends else []:
        slow = results[(CHAIN, n)]["chain"]["transition"] * 1e9
        probs = pass_chain.index_problems(idx, lim["max_transition"], slow)
        for e in ends:
            if slow > input_limit(e):
                probs.append(f"the slowest edge a pass chain delivers, {slow:.4f} ns, exceeds {e}'s input "
                             f"max_transition {input_limit(e):g} ns (liberty_limits.input_max_transition.powered)")
        if probs:
            raise CharError(f"{SPEC_FILE}: characterisation.powered_input_transition at {n}: {probs[0]}")
    behind = {}
    for n in names:
        end_caps = [results[(e, n)]["cap"][p] for e in ends for p in cell(e)["inputs"]]
        for x in chosen:
            pi = cell(x).get("pass_inputs", [])
            if x in ends or not pi:
                continue
            behind[(x, n)] = behind_capacitance({p: results[(x, n)]["cap"][p] for p in pi},
                                                end_caps, chain_stages(), pass_input_guard())
    table = list(rules()["cells"])
    written = {}
    for n in names:
        c = sp["corners"][n]
        entries = {x: logic_cell(x, results[(x, n)], lim, devices[x], behind.get((x, n), 0.0))
                   for x in chosen}
        entries[tap] = tap_cell(tap)
        extra = []
        if ends:
            for kind, group, var1 in (("delay", "lu_table_template", "input_net_transition"),
                                      ("power", "power_lut_template", "input_transition_time")):
                extra.append({"group": group, "name": template_name(kind, idx), "variable_1": var1,
                              "variable_2": "total_output_net_capacitance", "index_1": idx,
                              "index_2": [float(x) for x in ch["output_load"]]})
        lib = {
            "name": f"{rules()['library']}__{n}",
            "corner_name": n,
            "extra_templates": extra,
            "header": header(n, {x: plans[(x, n)] for x in chosen}, versions, cmd, date,
                             {x: results[(x, n)] for x in chosen}, tap,
                             results.get((CHAIN, n)), {x: b for (x, m), b in behind.items() if m == n}),
            "attrs": [("date", date),
                      ("comment", f"{cmd}; {versions['ngspice']}; {versions['magic']}; "
                                  f"drive {ch['pass_input_drive']}")],
            "corner": {"temp": float(c["temp"]), "vdd": float(c["vdd"])},
            "thresholds": ch["thresholds"],
            "limits": lim,
            "template": TEMPLATE,
            "index_1": [float(x) for x in ch["input_transition"]],
            "index_2": [float(x) for x in ch["output_load"]],
            "cells": [entries[x] for x in sorted(entries, key=table.index)],
        }
        p = lib_path(n, out)
        p.parent.mkdir(parents=True, exist_ok=True)
        liberty.write(p, lib)
        liberty.read(p)          # what was written must read back
        written[n] = p
    return written


def main(argv: list[str]) -> int:
    from ..cli import _Parser

    ap = _Parser(prog="python -m drevslice.char.characterise")
    ap.add_argument("--out", type=Path, help="folder for the Liberty files (default: lib/)")
    ap.add_argument("--corner", action="extend", nargs="+", metavar="NAME",
                    help="only these corners (default: every corner of the specification)")
    ap.add_argument("--cell", action="extend", nargs="+", metavar="NAME",
                    help="only these logic cells (default: platform roles.logic)")
    a = ap.parse_args(argv)
    cmd = "python -m drevslice.char.characterise" + ("" if not argv else " " + shlex.join(argv))
    try:
        for n, p in characterise(a.out, a.corner, cmd=cmd, cells=a.cell,
                                 log=lambda s: print(s, file=sys.stderr, flush=True)).items():
            print(f"{n}: {p}")
    except (CharError, DeckError, MeasureError, ToolError, TableError, logic.LogicError,
            liberty.LibertyError, pass_chain.ChainError) as e:
        print(f"characterise: could not run: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.char.characterise"))
