"""Characterise feyn_1 (and write tap_1's entry) into one Liberty file per corner.

    python -m drevslice.char.characterise [--out DIR] [--corner NAME ...]

writes lib/drevslice__<corner>.lib for every corner of tech/specification.yaml
(or DIR/drevslice__<corner>.lib).  The steps:

1. feyn_1 is rebuilt from its generator (drevslice.build.build_cell, build/gds) and
   extracted flat by Magic with coupling and ground capacitance
   (drevslice.magic.extract_rc, runs/char/feyn_1/extract).
2. One ngspice deck per corner (drevslice.char.deck) with the kit's combined models
   (`.lib $PDK_ROOT/<kit>/<models> <section>`), the corner's temperature and VDD:
   one cell instance per table point, driven by ideal voltage ramps on both rails of
   each pair (the specification's `pass_input_drive: ideal_ramp`: no source
   resistance on A, A_N, B or B_N), the output load on both Q and Q_N; one unloaded
   instance for the pin capacitance; one instance per input code for leakage.
   ngspice runs `op` once and `tran` once per corner, the two corners on two
   workers, each in its own run folder runs/char/feyn_1/<corner>.
3. drevslice.char.measure reads the waveforms: delays from the related pin's 50 %
   crossing to the output's 50 % crossing, transitions 20-80 %, pin capacitance as
   input charge / VDD, leakage as the power all sources deliver at rest.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import os
import re
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..build import build_cell
from ..magic import extract_rc
from ..pdk import kit_dir
from ..rules import ROOT, T, cell, full_name, platform, rules, spec
from ..tools import ToolError, need, run, run_dir
from . import liberty
from .deck import DeckError, Plan, write_deck
from .measure import MeasureError, capacitance, leakage, mean, read_wrdata, settled, timing

CELL = "feyn_1"
TAP = "tap_1"
TEMPLATE = "drevslice_delay_4x4"
TSTEP = 2e-12          # fixed largest time step of the transient (s)
PERIOD = 4e-9          # one input code per period (s)
WORKERS = 2


class CharError(RuntimeError):
    pass


def lib_path(corner: str, out: Path | None = None) -> Path:
    rel = platform()["views"]["liberty"].format(corner=corner)
    return (Path(out) / Path(rel).name) if out else ROOT / rel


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


def corner_plan(name: str, netlist: Path) -> Plan:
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
                section=str(c["models_section"]), netlist=Path(netlist), cell=full_name(CELL),
                slews=slews, loads=[float(x) * 1e-12 for x in ch["output_load"]],
                cap_slew=slews[0], period=PERIOD, tstep=TSTEP,
                slew_lo=th["slew_lower"] / 100.0, slew_hi=th["slew_upper"] / 100.0)


def simulate(plan: Plan, rundir: Path) -> dict:
    """Run one corner's deck; return the measured figures."""
    vmap = write_deck(plan, rundir)
    for f in ("tran.txt", "leak.txt"):
        (rundir / f).unlink(missing_ok=True)
    p = run(["ngspice", "-b", "deck.spice"], rundir, "ngspice.log")
    if "DREVSLICE_CHAR_DONE" not in p.stdout:
        raise CharError(f"ngspice did not reach the end of its control block; log {rundir / 'ngspice.log'}")
    if re.search(r"^\s*(Error|ERROR)\b", p.stdout + p.stderr, re.M):
        raise CharError(f"ngspice reported an error; log {rundir / 'ngspice.log'}")
    tran = read_wrdata(rundir / "tran.txt")
    leak = read_wrdata(rundir / "leak.txt")
    settle = settled(tran, plan, vmap)
    return {"timing": timing(tran, plan, vmap), "cap": capacitance(tran, plan, vmap),
            "leak": leakage(leak, vmap), "settle_V": settle}


def _when(code: tuple[int, int]) -> str:
    a, b = code
    return f"{'' if a else '!'}A&{'' if b else '!'}B"


def _area(cellname: str) -> float:
    t = T()["site"]
    return round(cell(cellname)["sites"] * t["width"] * t["height"], 6)


def feyn_cell(res: dict, lim: dict) -> dict:
    row = cell(CELL)
    pins = []
    for name in row["inputs"]:
        c = res["cap"][name]
        pins.append({"name": name, "direction": "input", **c,
                     "max_transition": lim["max_transition"]})
    for o in row["outputs"]:
        groups = []
        for pin in row["inputs"]:
            for sense in ("positive_unate", "negative_unate"):
                key = (o, pin, sense)
                if key not in res["timing"]:
                    raise CharError(f"no measured arc {pin} -> {o} {sense}")
                tabs = res["timing"][key]
                wp, wv = tabs["when"]
                groups.append({"related_pin": pin, "timing_sense": sense,
                               "when": wp if wv else f"!{wp}",
                               "sdf_cond": f"{wp} == 1'b{wv}",
                               **{k: tabs[k] for k in ("cell_rise", "cell_fall",
                                                       "rise_transition", "fall_transition")}})
        pins.append({"name": o, "direction": "output", "function": row["logic"][o],
                     "max_transition": lim["max_transition"],
                     "max_capacitance": lim["max_capacitance"], "timing": groups})
    states = sorted(res["leak"])
    return {
        "name": full_name(CELL),
        "comment": [
            "Dual-rail R-CPL Feynman gate: four transmission gates, no device on VPWR or VGND.",
            "Pass inputs B, B_N drive Q, Q_N through the transmission gates; A, A_N drive gates only.",
            "Each timing group holds one condition (when): the value of the other pair.",
            "Arcs from A_N and B_N are the same dual-rail events as those from A and B,",
            "measured from the complementary rail's own 50 % crossing.",
        ],
        "area": _area(CELL),
        "cell_leakage_power": mean([res["leak"][s] for s in states]),
        "leakage": [(_when(s), res["leak"][s]) for s in states],
        "pg_pins": [
            ("VGND", "primary_ground", [("related_bias_pin", "VNB")]),
            ("VNB", "pwell", [("physical_connection", "device_layer")]),
            ("VPB", "nwell", [("physical_connection", "device_layer")]),
            ("VPWR", "primary_power", [("related_bias_pin", "VPB")]),
        ],
        "pins": pins,
    }


def tap_cell() -> dict:
    row = cell(TAP)
    pg = {"VPWR": "primary_power", "VGND": "primary_ground"}
    return {
        "name": full_name(TAP),
        "comment": ["Well and substrate tap: VPB tied to VPWR and VNB to VGND inside the cell;",
                    "no signal pin, no timing, no leakage figure (no device in its extraction)."],
        "area": _area(TAP),
        "dont_touch": True,
        "dont_use": True,
        "pg_pins": [(p, pg[p], []) for p in row["power_pins"]],
    }


def header(corner: str, plan: Plan, versions: dict, cmd: str, date: str, res: dict) -> list[str]:
    ch = spec()["characterisation"]
    rel_models = os.path.relpath(plan.models, kit_dir(rules()["kit"]).parent)
    return [
        f"drevslice__{corner}: Liberty of the drevslice library (feyn_1, tap_1).",
        f"Written by `{cmd}` on {date} ({versions['ngspice']}, {versions['magic']}).",
        "Do not edit: regenerate; gate 6 (drevslice.signoff.libcheck) compares this file",
        "with a regenerated one and with an independent bench.",
        "",
        f"Corner {corner}: models $PDK_ROOT/{rel_models} section {plan.section}, "
        f"{plan.temp:g} C, VDD {plan.vdd:g} V.",
        "Netlist: feyn_1 rebuilt from cells/feyn_1/generator.py and extracted flat by Magic",
        "with coupling and ground capacitance (ext2spice cthresh 0); the kit's Magic tech",
        "file gives one set of cell parasitics for every corner (the corner's RC set applies",
        "to routed wiring).",
        "",
        f"Input drive: {ch['pass_input_drive']} - every input (pass inputs B, B_N and gate",
        "inputs A, A_N) is an ideal voltage ramp with the tabulated 20-80 % transition and no",
        "source resistance; both rails of a pair switch together, complementary.  A real",
        "driver's resistance adds to the pass path: these tables hold the cell alone.",
        "Load: the tabulated capacitance on Q and on Q_N together.",
        "Delay: 50 % of the related pin to 50 % of the output; transition 20-80 %.",
        "Timing: per output and related pin, a positive_unate and a negative_unate group,",
        "each under its own condition (when) on the other pair.",
        "Pin capacitance: charge from the ideal source over a whole input change divided by",
        f"VDD, outputs unloaded, input transition {plan.cap_slew * 1e9:g} ns, both rails of",
        "the pair switching; rise/fall_capacitance the larger over the two values of the other",
        "pair; capacitance the larger of rise and fall.  A pass input also charges, through",
        "its on transmission gate, whatever load sits on the output: not in this figure.",
        "Leakage: power delivered by all sources (inputs, VPWR, VPB) at rest, per input code",
        "(ngspice op); cell_leakage_power is the mean over the four codes.",
        "Not written: internal power (the cell has no supply current; energy comes from the",
        "input drivers, which Liberty's internal_power does not describe without an",
        "unstated split).",
        f"Transient: fixed largest step {plan.tstep * 1e12:g} ps, one code every "
        f"{plan.period * 1e9:g} ns; outputs settled within {res['settle_V'] * 1e3:.3g} mV "
        "of their levels before each change.",
    ]


def characterise(out: Path | None = None, corners: list[str] | None = None,
                 runs: tuple[str, ...] = ("char",), cmd: str | None = None) -> dict[str, Path]:
    """Characterise every corner (or those named); write the Liberty files into `out`
    (default lib/).  Returns corner -> written path."""
    sp = spec()
    names = corners or list(sp["corners"])
    for n in ("ngspice", "magic"):
        need(n)
    cmd = cmd or "python -m drevslice.char.characterise"
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    versions = tool_versions()
    gds = build_cell(CELL)
    ext = run_dir(*runs, CELL, "extract")
    netlist = extract_rc(gds, full_name(CELL), ext)
    plans = {n: corner_plan(n, netlist) for n in names}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = {n: pool.submit(simulate, plans[n], run_dir(*runs, CELL, n)) for n in names}
        results = {n: f.result() for n, f in futs.items()}
    lim = sp["liberty_limits"]
    ch = sp["characterisation"]
    written = {}
    for n in names:
        c = sp["corners"][n]
        lib = {
            "name": f"{rules()['library']}__{n}",
            "corner_name": n,
            "header": header(n, plans[n], versions, cmd, date, results[n]),
            "attrs": [("date", date),
                      ("comment", f"{cmd}; {versions['ngspice']}; {versions['magic']}; "
                                  f"drive {ch['pass_input_drive']}")],
            "corner": {"temp": float(c["temp"]), "vdd": float(c["vdd"])},
            "thresholds": ch["thresholds"],
            "limits": lim,
            "template": TEMPLATE,
            "index_1": [float(x) for x in ch["input_transition"]],
            "index_2": [float(x) for x in ch["output_load"]],
            "cells": [feyn_cell(results[n], lim), tap_cell()],
        }
        p = lib_path(n, out)
        p.parent.mkdir(parents=True, exist_ok=True)
        liberty.write(p, lib)
        liberty.read(p)          # what was written must read back
        written[n] = p
    return written


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m drevslice.char.characterise")
    ap.add_argument("--out", type=Path, help="folder for the Liberty files (default: lib/)")
    ap.add_argument("--corner", action="append", help="only this corner (repeatable)")
    a = ap.parse_args(argv)
    cmd = "python -m drevslice.char.characterise" + ("" if not argv else " " + shlex.join(argv))
    try:
        for n, p in characterise(a.out, a.corner, cmd=cmd).items():
            print(f"{n}: {p}")
    except (CharError, DeckError, MeasureError, ToolError, liberty.LibertyError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
