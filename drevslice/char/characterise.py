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
   source resistance) along the walk of drevslice.logic.events, the output load on
   every output; one unloaded instance for the pin capacitance; one instance per
   input code for the leakage, in a deck of its own.  ngspice runs `op` once and
   `tran` once per cell and corner, at most two runs at a time (WORKERS), each cell
   and corner in its own run folder runs/char/<cell>/<corner>.
3. drevslice.char.measure reads the waveforms: per timing arc of drevslice.logic.arcs,
   delays from the related pin's 50 % crossing to the output's 50 % crossing and
   transitions 20-80 %, one rising and one falling output edge each; pin capacitance
   as input charge / VDD, the largest over the events in which the pin switches;
   leakage as the power all sources deliver at rest, per code.

Internal power is not written: a cell is characterised only when no device of its
schematic has a drain, gate or source on a power pin (otherwise CharError names it).
"""
from __future__ import annotations

import argparse
import datetime as _dt
import os
import re
import shlex
import sys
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
from . import liberty
from .deck import DeckError, Plan, write_deck
from .measure import MeasureError, capacitance, leakage, mean, read_wrdata, settled, timing

TEMPLATE = "drevslice_delay_4x4"
TSTEP = 2e-12          # fixed largest time step of the transient (s)
PERIOD = 4e-9          # one input code per period (s)
WORKERS = 2            # ngspice runs at once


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
        devs = load_schematic(cellname)
    except SchematicError as e:
        raise CharError(str(e)) from None
    power = set(rules()["power_pins"])
    return [f"{d['name']}.{t}={d[t]}" for d in devs for t in ("d", "g", "s") if d[t] in power]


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


def check_no_internal_power(cellname: str) -> list[dict]:
    """The schematic's devices; CharError when one touches a power pin (the Liberty
    would then need internal power, which this characteriser does not measure)."""
    bad = supply_devices(cellname)
    if bad:
        raise CharError(f"cell '{cellname}': schematic devices on a power pin ({', '.join(bad)}): "
                        "it draws supply current and needs internal power, which the "
                        "characteriser does not write")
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
    slews = [float(x) * 1e-9 for x in ch["input_transition"]]
    return Plan(vdd=float(c["vdd"]), temp=float(c["temp"]), models=models,
                section=str(c["models_section"]), netlist=Path(netlist),
                cell=full_name(cellname), logic_cell=cellname,
                slews=slews, loads=[float(x) * 1e-12 for x in ch["output_load"]],
                cap_slew=slews[0], period=PERIOD, tstep=TSTEP,
                slew_lo=th["slew_lower"] / 100.0, slew_hi=th["slew_upper"] / 100.0)


def simulate(plan: Plan, rundir: Path) -> dict:
    """Run one deck (one cell, one corner); return the measured figures."""
    start = time.monotonic()
    vmap = write_deck(plan, rundir)
    for f in ("tran.txt", "leak.txt"):
        (rundir / f).unlink(missing_ok=True)
    for deck in vmap["decks"]:
        log = Path(deck).stem + ".log"
        p = run(["ngspice", "-b", deck], rundir, log)
        if "DREVSLICE_CHAR_DONE" not in p.stdout:
            raise CharError(f"ngspice did not reach the end of the control block of {deck}; "
                            f"log {rundir / log}")
        if re.search(r"^\s*(Error|ERROR)\b", p.stdout + p.stderr, re.M):
            raise CharError(f"ngspice reported an error on {deck}; log {rundir / log}")
    t_sim = time.monotonic() - start
    tran = read_wrdata(rundir / "tran.txt")
    leak = read_wrdata(rundir / "leak.txt")
    settle = settled(tran, plan, vmap)
    res = {"timing": timing(tran, plan, vmap), "cap": capacitance(tran, plan, vmap),
           "leak": leakage(leak, vmap), "settle_V": settle}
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


def logic_cell(cellname: str, res: dict, lim: dict, devices: list[dict]) -> dict:
    """The Liberty entry of one logic cell from its measured figures."""
    row = cell(cellname)
    pins = []
    for name in row["inputs"]:
        if name not in res["cap"]:
            raise CharError(f"{cellname}: no pin capacitance measured on {name}")
        pins.append({"name": name, "direction": "input", **res["cap"][name],
                     "max_transition": lim["max_transition"]})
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
        pins.append({"name": o, "direction": "output", "function": row["logic"][o],
                     "max_transition": lim["max_transition"],
                     "max_capacitance": lim["max_capacitance"], "timing": groups})
    codes = logic.codes(cellname)
    for c in codes:
        if c not in res["leak"]:
            raise CharError(f"{cellname}: no leakage measured for code {code_when(cellname, c)}")
    nfet = sum(1 for d in devices if "nfet" in d["model"])
    pfet = sum(1 for d in devices if "pfet" in d["model"])
    pass_in, gate_in = row.get("pass_inputs", []), row.get("gate_inputs", [])
    comment = [f"{row['function']}: {len(devices)} transistors ({nfet} nfet, {pfet} pfet), "
               f"none with a drain, gate or source on {_or(rules()['power_pins'])}."]
    if pass_in:
        comment.append(f"Pass inputs {', '.join(pass_in)} reach the outputs through "
                       "transmission gates" + (f"; {', '.join(gate_in)} drive gates only."
                                               if gate_in else "."))
    comment += [f"{len(arcs)} timing groups: one per output, related pin and condition (when)",
                "on the other pairs under which the output follows that pin.",
                "Arcs from a complement rail are the same dual-rail events as those from its",
                "true rail, measured from the complement rail's own 50 % crossing."]
    return {
        "name": full_name(cellname),
        "comment": comment,
        "area": _area(cellname),
        "cell_leakage_power": mean([res["leak"][c] for c in codes]),
        "leakage": [(code_when(cellname, c), res["leak"][c]) for c in codes],
        "pg_pins": _pg_pins(),
        "pins": pins,
    }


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
           results: dict[str, dict], tap: str) -> list[str]:
    ch = spec()["characterisation"]
    cells = list(plans)
    any_plan = plans[cells[0]]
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
        "source resistance; both rails of a pair switch together, complementary.  A real",
        "driver's resistance adds to the pass path: these tables hold the cell alone.",
        "Input pairs (true/complement) and pass inputs per cell:",
    ]
    for c in cells:
        pi = cell(c).get("pass_inputs", [])
        L.append(f"  {c}: pairs {_pairs_text(c)}; pass inputs {', '.join(pi) if pi else 'none'}.")
    L += [
        "Stimulus: a walk through the input codes that makes every change of one pair, in",
        "both directions, under every code of the other pairs, exactly once, from and back to",
        "the all-zero code, one change every "
        f"{any_plan.period * 1e9:g} ns (" + ", ".join(
            f"{c} {len(plans[c].events)} changes" for c in cells) + ").",
        "Load: the tabulated capacitance on every output of the cell at once.",
        "Delay: 50 % of the related pin to 50 % of the output; transition 20-80 %.",
        "Timing: per output, one group per related pin and condition (when) on the other",
        "pairs under which the output follows the pin, with the sense it moves in; each",
        "group's rising and falling tables come from the two changes of that pair under",
        "that condition.",
        "Pin capacitance: charge from the ideal source over a whole input change divided by",
        f"VDD, outputs unloaded, input transition {any_plan.cap_slew * 1e9:g} ns, both rails of",
        "the pair switching; rise/fall_capacitance the largest over every code of the other",
        "pairs; capacitance the larger of rise and fall.  A pass input also charges, through",
        "its on transmission gate, whatever load sits on the output: not in this figure.",
        "Leakage: power delivered by all sources (every input, VPWR, VPB) at rest, per input",
        "code (ngspice op); cell_leakage_power is the mean over the cell's codes.",
        "Not written: internal power.  No device of these cells has a drain, gate or source on",
        f"{_or(rules()['power_pins'])} (each cell's schematic and extracted netlist are checked",
        "when this file is written):",
        "the switching energy comes from the input drivers (the wells carry only junction",
        "currents), and Liberty's internal_power does not describe that without an unstated",
        "split.",
        f"Transient: fixed largest step {any_plan.tstep * 1e12:g} ps.  Before each change every",
        "output was within " + ", ".join(
            f"{results[c]['settle_V'] * 1e3:.3g} mV ({c})" for c in cells) + " of its level.",
    ]
    return L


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
    tap = tap_name()
    devices = {c: check_no_internal_power(c) for c in chosen}
    for n in ("ngspice", "magic"):
        need(n)
    cmd = cmd or "python -m drevslice.char.characterise"
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    versions = tool_versions()
    netlists = {}
    for c in chosen:
        try:
            gds = layout(c, rebuild=True)
        except FileNotFoundError as e:
            raise CharError(str(e)) from None
        netlists[c] = extract_rc(gds, full_name(c), run_dir(*runs, c, "extract"))
        bad = netlist_supply_devices(netlists[c], full_name(c))
        if bad:
            raise CharError(f"cell '{c}': extracted transistors on a power pin ({', '.join(bad)}) "
                            f"in {netlists[c]}: it draws supply current and needs internal "
                            "power, which the characteriser does not write")
    plans = {(c, n): corner_plan(n, netlists[c], c) for c in chosen for n in names}
    # the longest decks first, so that the two workers finish together
    order = sorted(plans, key=lambda k: -len(plans[k].events) * len(cell(k[0])["inputs"]))

    def job(key):
        c, n = key
        r = simulate(plans[key], run_dir(*runs, c, n))
        if log:
            s = r["seconds"]
            log(f"{c} {n}: ngspice {s['ngspice']:.1f} s, with measurement {s['total']:.1f} s")
        return r

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {k: pool.submit(job, k) for k in order}
        results = {k: f.result() for k, f in futs.items()}
    lim = sp["liberty_limits"]
    ch = sp["characterisation"]
    table = list(rules()["cells"])
    written = {}
    for n in names:
        c = sp["corners"][n]
        entries = {x: logic_cell(x, results[(x, n)], lim, devices[x]) for x in chosen}
        entries[tap] = tap_cell(tap)
        lib = {
            "name": f"{rules()['library']}__{n}",
            "corner_name": n,
            "header": header(n, {x: plans[(x, n)] for x in chosen}, versions, cmd, date,
                             {x: results[(x, n)] for x in chosen}, tap),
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
            liberty.LibertyError) as e:
        print(f"characterise: could not run: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.char.characterise"))
