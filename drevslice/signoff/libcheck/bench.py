"""Gate 6, check 5: the independent bench.

5. Independent bench (tests/gate6_liberty/independent/bench.py, which imports
   nothing from drevslice/): this gate hands it, as a JSON file, every logic cell's
   ports, input pairs, codes (pin values) and arcs (drevslice.logic.arcs: pin,
   output, when, the pair that switches and the pin values held) - no timing sense
   and no output edge - and the characteriser's extracted netlist of the cell.  The
   bench runs one ngspice deck per cell and corner (at most two at a time) at each
   table's opposite corners (0, last) and (last, 0): (0,3) and (3,0) of a pass cell's
   4 x 4 tables, the same corners of a powered cell's tables over its own index.
   Every timing figure it measures must lie within tolerances.independent_rel or
   independent_abs_ns (whichever larger) of the table, the pin capacitance, the
   leakage and a powered cell's internal power within independent_rel; every arc must
   be measured on both edges at both points; the timing sense of every group must be
   the one the bench sees (from the output levels it measures) under the group's
   `when`.  Internal power: the bench measures the energy the supply and each output
   stage's share of it deliver per edge (its own split of the extracted netlist), and
   this gate turns them into each output's figure by the convention the Liberty
   header states (bench_power).
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from ... import logic
from ...char import liberty
from ...char.deck import SUPPLY
from ...char.liberty import Group
from ...pdk import kit_dir
from ...rules import ROOT, cell, full_name, rules, spec
from ...tools import hang_guard, run
from .common import (POWER_KINDS, CheckError, _d, canon, is_powered, largest, leakage_name, pin_name,
                     power_groups, smallest, timing_groups, tol, within)

BENCH = ROOT / "tests" / "gate6_liberty" / "independent" / "bench.py"
BENCH_POINTS = ((0, 3), (3, 0))     # opposite corners of a 4 x 4 table (a pass cell's)
BENCH_SPOTS = ((0, -1), (-1, 0))    # the same corners of any table: a negative position counts from the end
# the kit's power and bias pin names and the level (fraction of VDD) the bench puts on them
SUPPLY_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


# ------------------------------------------------------------------ 5. independent bench
code_label = logic.code_text         # a code as a `when` text over every pair: '!C&A&!B'


def bench_points(cellname: str) -> tuple[tuple[int, int], ...]:
    """The table points the bench re-simulates for a cell: (0, last) and (last, 0) of its
    tables (a powered cell's index is the specification's powered_input_transition)."""
    from ...char.characterise import CharError, powered_index
    ch = spec()["characterisation"]
    try:
        ni = len(powered_index()) if is_powered(cellname) else len(ch["input_transition"])
    except CharError as e:
        raise CheckError(str(e)) from None
    nj = len(ch["output_load"])
    return tuple((i % ni, j % nj) for i, j in BENCH_SPOTS)


def bench_cell(cellname: str, netlist: Path) -> dict:
    """What the bench is told about one logic cell: ports, pairs, codes and arcs
    (drevslice.logic.arcs), never a timing sense or an output edge."""
    row = cell(cellname)
    dr = row["dual_rail"]
    ps = logic.pairs(cellname)
    rl = logic.rails(cellname)
    power = list(row.get("power_pins", rules()["power_pins"]))
    unknown = [p for p in power if p not in SUPPLY_LEVEL]
    if unknown:
        raise CheckError(f"{cellname}: power pins {unknown} have no level for the bench")
    arcs = []
    for a in logic.arcs(cellname):
        p, _ = rl[a.pin]
        held = dict(a.when)
        code = tuple(0 if q == p else held[q] for q in ps)
        hold = {pin: v for pin, v in logic.pin_values(cellname, code).items() if pin not in (p, dr[p])}
        arcs.append({"output": a.output, "pin": a.pin, "when": a.when_text,
                     "switch": [p, dr[p]], "hold": hold})
    return {"name": full_name(cellname), "netlist": str(netlist),
            "ports": list(row["inputs"]) + power + list(row["outputs"]),
            "supplies": {p: SUPPLY_LEVEL[p] for p in power},
            "outputs": list(row["outputs"]),
            "pairs": [[p, dr[p]] for p in ps],
            "codes": [{"label": code_label(cellname, c), "pins": logic.pin_values(cellname, c)}
                      for c in logic.codes(cellname)],
            "arcs": arcs}


def run_bench(cells: dict[str, Path], corners: list[str], rundir: Path) -> dict:
    """Run the bench once on every logic cell (cell -> extracted netlist) at every
    corner; its JSON result."""
    if not BENCH.is_file():
        raise CheckError(f"{BENCH} is missing")
    arcs = rundir / "arcs.json"
    arcs.write_text(json.dumps({"cells": [bench_cell(c, n) for c, n in cells.items()]}, indent=1))
    out = rundir / "bench.json"
    out.unlink(missing_ok=True)
    cmd = [sys.executable, str(BENCH), "--arcs", str(arcs),
           "--spec", str(ROOT / "tech" / "specification.yaml"),
           "--kit", str(kit_dir(rules()["kit"])), "--rundir", str(rundir), "--out", str(out)]
    for c in corners:
        cmd += ["--corner", c]
    for i, j in BENCH_SPOTS:
        cmd.append(f"--point={i},{j}")
    # the bench runs each ngspice deck under the hang guard itself (and names ngspice when
    # one hangs); this run's own guard outlasts that, and kills the bench with its children
    p = run(cmd, rundir, "bench_run.log", check=False, name="independent bench",
            guard=2 * hang_guard() + 60)
    if p.returncode != 0 or not out.is_file():
        raise CheckError(f"independent bench failed: {p.stderr.strip()[-400:]}")
    try:
        return json.loads(out.read_text())
    except json.JSONDecodeError as e:
        raise CheckError(f"{out}: unreadable ({e})") from None


def _flip(e: str) -> str:
    return "fall" if e == "rise" else "rise"


def bench_entries(cellname: str, res: dict) -> tuple[list[dict], list[str]]:
    """The bench's timing measurements of one cell at one corner as entries keyed like
    the Liberty (output, related pin, when, kind, point) with the sense the bench saw,
    and the problems of the measurements themselves: a figure not measured, an
    output that does not move, a transition against the levels, an arc or edge the
    bench did not run."""
    order = logic.pairs(cellname)
    out, probs = [], []
    seen = set()
    for m in res.get("timing", []):
        when = canon(m["when"], order)
        where = f"{m['pin']}->{m['output']} when '{m['when']}' pin {m['pin_edge']} at ({m['i']},{m['j']})"
        seen.add((m["output"], m["pin"], when, m["pin_edge"], m["i"], m["j"]))
        if m.get("out_edge") not in ("rise", "fall"):
            probs.append(f"{where}: the output does not move (levels {m.get('v_before')} -> {m.get('v_after')} V)")
            continue
        if m.get("delay_ns") is None or m.get("transition_ns") is None:
            probs.append(f"{where}: the bench measured no {'delay' if m.get('delay_ns') is None else 'transition'}")
            continue
        if m["transition_sign"] != (1 if m["out_edge"] == "rise" else -1):
            probs.append(f"{where}: the output crosses its thresholds against its levels' direction")
            continue
        sense = "positive_unate" if m["pin_edge"] == m["out_edge"] else "negative_unate"
        base = {"output": m["output"], "pin": m["pin"], "when": when, "sense": sense,
                "i": m["i"], "j": m["j"], "out_edge": m["out_edge"]}
        out.append(dict(base, kind=f"cell_{m['out_edge']}", value=m["delay_ns"]))
        out.append(dict(base, kind=f"{m['out_edge']}_transition", value=m["transition_ns"]))
    if [tuple(p) for p in res.get("points", [list(p) for p in bench_points(cellname)])] != list(bench_points(cellname)):
        probs.append(f"the bench ran points {res.get('points')}, the table's corners are {list(bench_points(cellname))}")
    for a in logic.arcs(cellname):
        for i, j in bench_points(cellname):
            for e in ("rise", "fall"):
                if (a.output, a.pin, canon(a.when_text, order), e, i, j) not in seen:
                    probs.append(f"{a.pin}->{a.output} when '{a.when_text}' pin {e} at ({i},{j}): "
                                 "not in the bench's result")
    return out, probs


def faults_for(e: dict, entries: list[dict]) -> dict[str, float | None]:
    """What a planted fault would put in the table in place of entry e, from the
    bench's own numbers (None where the bench has no counterpart).  Where several
    entries could stand in (a swapped sense), the nearest to e's value."""
    def find(**kw):
        hits = [x for x in entries if all(x[k] == v for k, v in kw.items())]
        return hits[0]["value"] if hits else None
    other_edge = e["kind"].replace(e["out_edge"], _flip(e["out_edge"]))
    senses = [x["value"] for x in entries if x["kind"] == e["kind"] and x["output"] == e["output"]
              and x["pin"] == e["pin"] and x["sense"] != e["sense"] and (x["i"], x["j"]) == (e["i"], e["j"])]
    others = [x["value"] for x in entries if x["kind"] == e["kind"] and x["output"] == e["output"]
              and x["pin"] == e["pin"] and x["when"] == e["when"] and (x["i"], x["j"]) != (e["i"], e["j"])]
    return {"x2": 2 * e["value"], "x0.5": 0.5 * e["value"],
            "swapped edge": find(output=e["output"], pin=e["pin"], when=e["when"], kind=other_edge,
                                 i=e["i"], j=e["j"]),
            "swapped sense (by value)": min(senses, key=lambda v: abs(v - e["value"])) if senses else None,
            "min for max (opposite table corner)": (smallest(others) if e["value"] >= largest(others) else largest(others)) if others else None}


def compare_timing(lib: Group, cellname: str, res: dict, rel: float,
                   abs_ns: float) -> tuple[list[str], list[dict], dict]:
    """(problems of the bench's measurements, one record per bench figure, the senses
    the bench saw per timing group) of one cell at one corner.  A record holds the
    table entry (output, pin, when, kind, i, j), the table's and the bench's value,
    the allowance, whether it is within, and per planted fault whether this figure's
    comparison would catch it (None where the bench has no counterpart)."""
    groups = timing_groups(lib, cellname)
    entries, probs = bench_entries(cellname, res)
    records = []
    seen: dict = {}
    for e in entries:
        k = (e["output"], e["pin"], e["when"])
        if k not in groups:
            probs.append(f"bench arc {_d(k)}: no Liberty group")
            continue
        seen.setdefault(k, set()).add(e["sense"])
        t = liberty.table(groups[k].one(e["kind"]))["values"][e["i"]][e["j"]]
        faults = {f: (None if alt is None else not within(e["value"], alt, rel, abs_ns))
                  for f, alt in faults_for(e, entries).items()}
        records.append({"output": e["output"], "pin": e["pin"], "when": e["when"], "kind": e["kind"],
                        "i": e["i"], "j": e["j"], "table": t, "bench": e["value"],
                        "allowed": tol(t, rel, abs_ns), "ok": within(e["value"], t, rel, abs_ns),
                        "faults": faults})
    senses = {k: {"liberty": groups[k].attr("timing_sense", None), "bench": sorted(s)} for k, s in seen.items()}
    return probs, records, senses


def timing_misses(records: list[dict], senses: dict) -> list[str]:
    """The bench figures outside their tolerance and the groups whose sense the bench
    does not see, as problems."""
    out = []
    for r in records:
        if not r["ok"]:
            out.append(f"{r['pin']}->{r['output']} when {r['when']} {r['kind']} at ({r['i']},{r['j']}): "
                       f"table {r['table']:.6f} ns, bench {r['bench']:.6f} ns")
    for k, s in senses.items():
        if s["bench"] != [s["liberty"]]:
            out.append(f"{_d(k)}: Liberty says {s['liberty']}, the bench sees {' and '.join(s['bench'])}")
    return out


def behind_capacitance(cells: dict, cellname: str, depth: int, guard: int | None = None) -> float:
    """What the Liberty adds behind the channel to each pass input of `cellname`
    (pF), by the convention its header states (drevslice.char.characterise
    behind_capacitance), from the bench's own figures: (depth - 1) times the largest
    charge-capacitance the bench measured on the cell's pass inputs, plus (1 + guard)
    times the largest it measured on any input of a powered cell (the restorer; guard:
    the specification's characterisation.pass_input_guard).  `cells`: the bench's
    results of one corner, full name -> result.  0 for a cell without pass inputs."""
    passing = set(cell(cellname).get("pass_inputs", []))
    if not passing:
        return 0.0

    def caps(res: dict, pins: set | None) -> list[float]:
        return [c["cap_pf"] for c in res.get("cap", []) if c.get("cap_pf") is not None
                and (pins is None or c["pin"] in pins)]
    own = caps(cells.get(full_name(cellname), {}), passing)
    ends = [x for n in cells for x in caps(cells[n], None) if is_powered(_short(n))]
    if not own:
        raise CheckError(f"{cellname}: the bench measured no pass-input capacitance")
    if not ends:
        raise CheckError(f"{cellname}: the bench measured no powered cell's input capacitance (a pass "
                         "input's capacitance includes the restorer behind its chain: run the gate with it)")
    if guard is None:
        guard = int(spec()["characterisation"]["pass_input_guard"])
    return (depth - 1) * largest(own) + (1 + guard) * largest(ends)


def _short(full: str) -> str:
    pre = rules()["cell_prefix"]
    return full[len(pre):] if full.startswith(pre) else full


def compare_static(lib: Group, cellname: str, res: dict, rel: float,
                   behind: float = 0.0) -> tuple[list[str], list[dict]]:
    """(problems of the bench's measurements, one record per pin capacitance, leakage
    value and cell_leakage_power of one cell at one corner): its entry name, type,
    table and bench value, whether within, and per planted fault whether this figure's
    comparison would catch it.  `behind` (pF, behind_capacitance) is added to the
    bench's figures of each pass input before the comparison."""
    g = lib.one("cell", full_name(cellname))
    row = cell(cellname)
    rl = logic.rails(cellname)
    dr = row["dual_rail"]
    order = logic.pairs(cellname)
    probs, records = [], []
    caps = res.get("cap", [])
    for c in caps:
        if c.get("cap_pf") is None:
            probs.append(f"{c['pin']} {c['edge']} from {c['from_code']}: the bench measured no charge")
    caps = [c for c in caps if c.get("cap_pf") is not None]
    passing = set(row.get("pass_inputs", []))
    for pin in row["inputs"]:
        add = behind if pin in passing else 0.0
        meas = [{**c, "cap_pf": c["cap_pf"] + add} for c in caps if c["pin"] == pin]
        if {c["edge"] for c in meas} != {"rise", "fall"}:
            probs.append(f"the bench measured no charge on {pin} for both edges")
            continue
        for c in meas:
            want_sign = 1 if c["edge"] == "rise" else -1
            if c["charge_sign"] != want_sign:
                probs.append(f"{pin} {c['edge']} from {c['from_code']}: the bench's charge has the wrong sign")
        p = g.one("pin", pin)
        want = {"rise_capacitance": largest(c["cap_pf"] for c in meas if c["edge"] == "rise"),
                "fall_capacitance": largest(c["cap_pf"] for c in meas if c["edge"] == "fall")}
        want["capacitance"] = largest(want.values())
        least = {"rise_capacitance": smallest(c["cap_pf"] for c in meas if c["edge"] == "rise"),
                 "fall_capacitance": smallest(c["cap_pf"] for c in meas if c["edge"] == "fall")}
        least["capacitance"] = smallest(least.values())
        pair, inv = rl[pin]
        other_pin = pair if inv else dr[pair]
        for k, w in want.items():
            t = float(p.attr(k))
            edge_alt = {"rise_capacitance": want["fall_capacitance"],
                        "fall_capacitance": want["rise_capacitance"]}.get(k)
            pin_alt = [c["cap_pf"] + (behind if other_pin in passing else 0.0) for c in caps
                       if c["pin"] == other_pin]
            alts = {"x2": 2 * w, "x0.5": w / 2, "swapped edge": edge_alt, "min for max (over conditions)": least[k],
                    "swapped pin of the pair": largest(pin_alt) if pin_alt else None}
            records.append({"name": f"{pin_name(cellname, pin)}.{k}", "type": "pin capacitance", "unit": "pF",
                            "table": t, "bench": w, "ok": within(w, t, rel), "allowed": tol(t, rel),
                            "least_ratio": least[k] / w if w else None,
                            "faults": {f: (None if a is None else not within(w, a, rel)) for f, a in alts.items()}})
    leaks = {}
    for lk in g.sub("leakage_power"):
        w = canon(lk.attr("when", None), order)
        if w in leaks:
            probs.append(f"two leakage_power groups when '{w}'")
        leaks[w] = float(lk.attr("value"))
    bench_l = {}
    for x in res.get("leak", []):
        if x.get("power_nw") is None:
            probs.append(f"leakage {x['code']}: the bench measured no current")
            continue
        bench_l[canon(x["code"], order)] = x["power_nw"]
    codes = {canon(code_label(cellname, c), order) for c in logic.codes(cellname)}
    if set(leaks) != codes:
        probs.append(f"leakage states: Liberty {sorted(leaks)}, the codes {sorted(codes)}")
    if set(bench_l) != codes:
        probs.append(f"leakage states: bench {sorted(bench_l)}, the codes {sorted(codes)}")
    for w, v in sorted(bench_l.items()):
        if w not in leaks:
            continue
        others = [x for k, x in bench_l.items() if k != w]
        nearest = min(others, key=lambda x: abs(x - v)) if others else None
        alts = {"x2": 2 * v, "x0.5": v / 2, "swapped state": nearest}
        records.append({"name": f"{leakage_name(cellname, w)}.value", "type": "leakage", "unit": "nW",
                        "table": leaks[w], "bench": v, "ok": within(v, leaks[w], rel), "allowed": tol(leaks[w], rel),
                        "faults": {f: (None if a is None else not within(v, a, rel)) for f, a in alts.items()}})
    if bench_l:
        mean = sum(bench_l.values()) / len(bench_l)
        t = float(g.attr("cell_leakage_power"))
        alts = {"x2": 2 * mean, "x0.5": mean / 2, "max for mean": largest(bench_l.values())}
        records.append({"name": f"cell({cellname}).cell_leakage_power", "type": "leakage", "unit": "nW",
                        "table": t, "bench": mean, "ok": within(mean, t, rel), "allowed": tol(t, rel),
                        "faults": {f: not within(mean, a, rel) for f, a in alts.items()}})
    return probs, records


def bench_power(cellname: str, res: dict) -> tuple[list[dict], list[str]]:
    """The bench's energy figures of one powered cell at one corner as internal power
    figures keyed like the Liberty (output, related pin, when, kind, i, j; pJ), by the
    convention the Liberty header states: per edge, an output's figure is what its
    stage's supply port delivered, less C_load x VDD^2 where the output rises, plus an
    equal share, among the outputs that switch, of what the supply port itself
    delivered; the figure goes to the output's physical arc (drevslice.logic.arcs: the
    rail of the pair that switches which drives the output).  And the problems of the
    figures themselves."""
    order = logic.pairs(cellname)
    physical = {(a.output, a.pin, canon(a.when_text, order)) for a in logic.arcs(cellname)}
    out, probs = [], []
    edges: dict[tuple, dict] = {}
    for m in res.get("energy", []):
        if m.get("supply") != SUPPLY:
            continue
        k = (tuple(m["switch"]), canon(m["when"], order), m["true_edge"], m["i"], m["j"])
        edges.setdefault(k, {})[m.get("stage")] = m
    for (sw, when, te, i, j), figs in edges.items():
        where = f"{'/'.join(sw)} when '{when}' true rail {te} at ({i},{j})"
        if None not in figs:
            probs.append(f"{where}: the bench measured no energy of {SUPPLY} itself")
            continue
        bad = [o or SUPPLY for o, m in figs.items() if m.get("energy_fj") is None]
        if bad:
            probs.append(f"{where}: the bench measured no energy of {', '.join(bad)}")
            continue
        main = figs[None]
        moving = {o: e for o, e in main["outputs"].items() if e is not None}
        if not moving:
            probs.append(f"{where}: no output moves")
            continue
        share = main["energy_fj"] * 1e-3 / len(moving)
        for o, e in sorted(moving.items()):
            if o not in figs:
                probs.append(f"{where}: no energy of the stage of {o}")
                continue
            m = figs[o]
            v = m["energy_fj"] * 1e-3 - (m["load_pf"] * m["vdd"] ** 2 if e == "rise" else 0.0) + share
            for pin in sw:
                if (o, pin, when) not in physical:     # the other rail's view of the event
                    continue
                out.append({"output": o, "pin": pin, "when": when, "kind": f"{e}_power", "i": i, "j": j,
                            "value": v})
    return out, probs


def power_faults(e: dict, figs: list[dict]) -> dict[str, float | None]:
    """What a planted fault would put in an internal power table in place of entry e,
    from the same figures: doubled, halved, the other edge's figure at the same point
    (rise_power and fall_power swapped), the same table's figure at the other bench
    point (min for max)."""
    def find(**kw):
        hits = [x for x in figs if all(x[k] == v for k, v in kw.items())]
        return hits[0]["value"] if hits else None
    other = "fall_power" if e["kind"] == "rise_power" else "rise_power"
    opp = [x["value"] for x in figs if (x["output"], x["pin"], x["when"], x["kind"]) ==
           (e["output"], e["pin"], e["when"], e["kind"]) and (x["i"], x["j"]) != (e["i"], e["j"])]
    return {"x2": 2 * e["value"], "x0.5": 0.5 * e["value"],
            "swapped edge": find(output=e["output"], pin=e["pin"], when=e["when"], kind=other, i=e["i"], j=e["j"]),
            "min for max (opposite table corner)": opp[0] if opp else None}


def compare_power(lib: Group, cellname: str, res: dict, rel: float) -> tuple[list[str], list[dict]]:
    """(problems of the bench's energy figures, one record per internal power figure)
    of one cell at one corner: each table entry at each bench point against the bench's
    own figure for it (bench_power), within `rel` of the table, and per planted fault
    whether this figure's comparison would catch it."""
    groups = power_groups(lib, cellname)
    if not groups:
        return [], []
    figs, probs = bench_power(cellname, res)
    records = []
    seen = set()
    for e in figs:
        k = (e["output"], e["pin"], e["when"])
        if k not in groups:
            probs.append(f"bench energy {_d(k)}: no internal_power group")
            continue
        seen.add((*k, e["kind"], e["i"], e["j"]))
        t = liberty.table(groups[k].one(e["kind"]))["values"][e["i"]][e["j"]]
        records.append({**{x: e[x] for x in ("output", "pin", "when", "kind", "i", "j")},
                        "table": t, "bench": e["value"], "allowed": tol(t, rel), "ok": within(e["value"], t, rel),
                        "faults": {f: (None if a is None else not within(e["value"], a, rel))
                                   for f, a in power_faults(e, figs).items()}})
    for (o, pin, when) in groups:
        for kind in POWER_KINDS:
            for i, j in bench_points(cellname):
                if (o, pin, when, kind, i, j) not in seen:
                    probs.append(f"internal power {pin}->{o} when '{when}' {kind} at ({i},{j}): "
                                 "not in the bench's result")
    return probs, records


def power_misses(records: list[dict]) -> list[str]:
    return [f"internal power {r['pin']}->{r['output']} when {r['when']} {r['kind']} at ({r['i']},{r['j']}): "
            f"table {r['table']:.7f} pJ, bench {r['bench']:.7f} pJ" for r in records if not r["ok"]]


def static_misses(records: list[dict]) -> list[str]:
    return [f"{r['name']}: table {r['table']:.7g} {r['unit']}, bench {r['bench']:.7g} {r['unit']}"
            for r in records if not r["ok"]]
