"""Gate 6, checks 2 and 6: a logic cell's pins and groups against its row and the logic,
the tap entry.

2. Timing groups = logic: per logic cell and corner, the output pins' timing groups
   are exactly drevslice.logic.arcs(cell): one group per arc (output, related_pin,
   when), with the arc's timing_sense and sdf_cond; a missing, doubled or extra group
   fails with its when and sense.  A powered cell (a device with a drain, gate or
   source on a power pin in its schematic) has one internal_power group per arc too,
   related_pg_pin VPWR, with rise_power and fall_power tables; a pass cell has none.
   The input and output pins are the row's, each output's `function` gives the row's
   logic on every code.
6. Tap entry (roles.tap): area from the row's sites, dont_touch and dont_use, pg_pins
   the row's power pins, no signal pin.
"""
from __future__ import annotations

from ... import logic
from ...char import liberty
from ...char.deck import SUPPLY
from ...char.liberty import Group, LibertyError
from ...logic import LogicError
from ...rules import cell, full_name, rules
from .common import POWER_KINDS, TIME_KINDS, _d, canon, is_powered, sdf_terms


# ------------------------------------------------------------------ 2. timing groups = logic
def arc_keys(cellname: str) -> dict[tuple, "logic.Arc"]:
    order = logic.pairs(cellname)
    return {(a.output, a.pin, canon(a.when_text, order)): a for a in logic.arcs(cellname)}


def arcs_check(lib: Group, cellname: str) -> list[str]:
    """The cell's Liberty pins and timing groups against its row and drevslice.logic."""
    row = cell(cellname)
    g = lib.one("cell", full_name(cellname))
    probs = []
    pins = {p.args[0]: p.attr("direction", None) for p in g.sub("pin") if p.args}
    want = {**{p: "input" for p in row["inputs"]}, **{o: "output" for o in row["outputs"]}}
    if pins != want:
        probs.append(f"pins {sorted(pins.items())}, the row has {sorted(want.items())}")
    for o in row["outputs"]:
        if o not in pins:
            continue
        f = g.one("pin", o).attr("function", None)
        if f is None:
            probs.append(f"output {o} has no function")
            continue
        alt = dict(row, logic={**row["logic"], o: str(f)}, name=cellname)
        try:
            bad = [c for c in logic.codes(cellname)
                   if logic.evaluate(alt, c)[o] != logic.evaluate(cellname, c)[o]]
        except LogicError as e:
            probs.append(f"output {o} function '{f}' is unreadable ({e})")
            continue
        if bad:
            probs.append(f"output {o} function '{f}' differs from the row's logic on codes {bad}")
    groups: dict[tuple, list] = {}
    order = logic.pairs(cellname)
    for o in row["outputs"]:
        if o not in pins:
            continue
        for tg in g.one("pin", o).sub("timing"):
            k = (o, tg.attr("related_pin", None), canon(tg.attr("when", None), order))
            groups.setdefault(k, []).append(tg)
    arcs = arc_keys(cellname)
    for k, a in arcs.items():
        n = len(groups.get(k, []))
        if n == 0:
            probs.append(f"no timing group for arc {_d(k)} ({a.sense})")
        elif n > 1:
            probs.append(f"{n} timing groups for arc {_d(k)} ({a.sense}), expected one")
        else:
            tg = groups[k][0]
            s = tg.attr("timing_sense", None)
            if s != a.sense:
                probs.append(f"timing group {_d(k)}: timing_sense {s}, the logic gives {a.sense}")
            sc = canon(sdf_terms(tg.attr("sdf_cond", None)), order)
            if sc != canon(a.when_text, order):
                probs.append(f"timing group {_d(k)}: sdf_cond '{tg.attr('sdf_cond', None)}', "
                             f"expected '{a.sdf_cond}'")
            for kind in TIME_KINDS:
                try:
                    liberty.table(tg.one(kind))
                except LibertyError as e:
                    probs.append(f"timing group {_d(k)}: {e}")
    for k in sorted(set(groups) - set(arcs), key=str):
        for tg in groups[k]:
            probs.append(f"timing group {_d(k)} ({tg.attr('timing_sense', None)}) is no arc of the logic")
    # internal power: one group per arc in a powered cell, none in a pass cell
    pgroups: dict[tuple, list] = {}
    for p in g.sub("pin"):
        for ig in p.sub("internal_power"):
            k = (p.args[0] if p.args else "?", ig.attr("related_pin", None), canon(ig.attr("when", None), order))
            pgroups.setdefault(k, []).append(ig)
    if not is_powered(cellname):
        for k in sorted(pgroups, key=str):
            probs.append(f"internal_power group {_d(k)}: no device of the cell has a drain, gate or source "
                         "on a power pin (a pass cell has no internal power)")
        return probs
    for k, a in arcs.items():
        n = len(pgroups.get(k, []))
        if n != 1:
            probs.append(f"{n} internal_power groups for arc {_d(k)} ({a.sense}), expected one")
            continue
        ig = pgroups[k][0]
        if ig.attr("related_pg_pin", None) != SUPPLY:
            probs.append(f"internal_power group {_d(k)}: related_pg_pin {ig.attr('related_pg_pin', None)}, "
                         f"expected {SUPPLY}")
        for kind in POWER_KINDS:
            try:
                liberty.table(ig.one(kind))
            except LibertyError as e:
                probs.append(f"internal_power group {_d(k)}: {e}")
    for k in sorted(set(pgroups) - set(arcs), key=str):
        probs.append(f"internal_power group {_d(k)} is no arc of the logic")
    return probs


# ------------------------------------------------------------------ 6. tap
def tap_check(lib: Group, cellname: str) -> list[str]:
    probs = []
    g = lib.one("cell", full_name(cellname))
    row = cell(cellname)
    t = rules()["template"]["site"]
    area = row["sites"] * t["width"] * t["height"]
    if abs(float(g.attr("area")) - area) > 1e-6:
        probs.append(f"area {g.attr('area')} != {area} ({row['sites']} sites)")
    for k in ("dont_touch", "dont_use"):
        if g.attr(k, None) != "true":
            probs.append(f"{k} is not true")
    pg = sorted(x.args[0] for x in g.sub("pg_pin"))
    if pg != sorted(row.get("power_pins", [])):
        probs.append(f"pg_pins {pg}, the row has {sorted(row.get('power_pins', []))}")
    if g.sub("pin"):
        probs.append("has signal pins")
    return probs
