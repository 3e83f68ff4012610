"""Measurements of the characteriser on ngspice `wrdata` output: threshold crossings
of the input and output waveforms (delay 50 % to 50 %, transition 20 % to 80 %),
input charge (pin capacitance) and static power (leakage), for any logic cell:
which events exercise which arcs comes from drevslice.logic (event_arcs), the
expected output levels from the row's `logic` (logic.evaluate).

Every failure to find what is looked for (no crossing, a waveform crossing its
50 % level more than once in an event, a missing vector, a short file, an arc
measured twice or never in one direction) raises MeasureError: nothing is ever
filled in with a default.
"""
from __future__ import annotations

import warnings
from pathlib import Path

import numpy as np

from .. import logic
from ..logic import Arc, Event
from .deck import Plan, row_of


class MeasureError(RuntimeError):
    pass


def _read_slow(path: Path, head: list[str]) -> list[list[float]]:
    rows = []
    with path.open() as f:
        f.readline()
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(head):
                raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(head)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError as e:
                raise MeasureError(f"{path}:{n}: unparsable number ({e})") from e
    return rows


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """A `wrdata` file written with wr_singlescale and wr_vecnames: a header line of
    vector names, then rows of numbers, all of the same length."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open() as f:
        head = f.readline().split()
    if not head:
        raise MeasureError(f"{path}: empty file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")        # a file without rows is reported below
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
        if data.size and data.shape[1] != len(head):
            raise ValueError("field count")
    except ValueError:
        # the fast reader refused the file: read it line by line to name the line
        data = np.array(_read_slow(path, head))
    if data.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name.lower(): data[:, k] for k, name in enumerate(head)}


def vec(data: dict[str, np.ndarray], name: str) -> np.ndarray:
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} missing from the simulation output") from None


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
              t0: float, t1: float) -> list[float]:
    """Times in [t0, t1) where v crosses `level` in the given direction (linear
    interpolation between simulation points)."""
    i0, i1 = np.searchsorted(t, t0, "left"), np.searchsorted(t, t1, "left")   # t is sorted
    if i1 - i0 < 2:
        raise MeasureError(f"no simulation points in [{t0:.4g}, {t1:.4g})")
    tt, vv = t[i0:i1], v[i0:i1]
    d = vv - level
    if rising:
        k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        k = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    out = []
    for i in k:
        f = d[i] / (d[i] - d[i + 1])
        out.append(float(tt[i] + f * (tt[i + 1] - tt[i])))
    return out


def one_crossing(t, v, level, rising, t0, t1, what: str) -> float:
    c = crossings(t, v, level, rising, t0, t1)
    if len(c) != 1:
        raise MeasureError(f"{what}: {len(c)} {'rising' if rising else 'falling'} crossings of "
                           f"{level:.4g} V in [{t0:.4g}, {t1:.4g}), expected exactly one")
    return c[0]


def edge(t, v, vdd: float, rising: bool, t0: float, t1: float, lo: float, mid: float,
         hi: float, what: str) -> tuple[float, float]:
    """(50 % crossing time, 20-80 % transition) of one edge of v in [t0, t1).

    The 50 % level must be crossed exactly once; the transition runs from the last
    crossing of the first threshold before it to the first crossing of the second
    threshold after it."""
    t50 = one_crossing(t, v, mid * vdd, rising, t0, t1, what)
    first, second = (lo, hi) if rising else (hi, lo)
    before = [x for x in crossings(t, v, first * vdd, rising, t0, t1) if x <= t50]
    after = [x for x in crossings(t, v, second * vdd, rising, t0, t1) if x >= t50]
    if not before or not after:
        raise MeasureError(f"{what}: the edge does not pass {int(lo * 100)} % and "
                           f"{int(hi * 100)} % of VDD inside its window")
    return t50, after[0] - before[-1]


def event_window(plan: Plan, ev: Event) -> tuple[float, float]:
    t0 = plan.t0 + ev.index * plan.period
    return t0, t0 + plan.period


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def arc_name(a: Arc) -> str:
    return f"{a.pin}->{a.output} when {a.when_text or '(always)'}"


def timing(data, plan: Plan, vmap: dict, events: list[Event] | None = None) -> dict[Arc, dict]:
    """Tables of every arc: result[Arc] = {kind: 2-D list over (input transition
    index, load index)} with kind in cell_rise, cell_fall, rise_transition,
    fall_transition (ns).  `events` defaults to the cell's whole walk; every arc of
    logic.arcs must get exactly one rising and one falling measurement."""
    t = vec(data, "time")
    lo, hi, mid = plan.slew_lo, plan.slew_hi, 0.5
    ni, nj = len(plan.slews), len(plan.loads)
    res: dict[Arc, dict] = {}
    for ev in (plan.events if events is None else events):
        w0, w1 = event_window(plan, ev)
        for arc, prise, orise in logic.event_arcs(plan.logic_cell, ev):
            want = logic.POS if prise == orise else logic.NEG
            if arc.sense != want:
                raise MeasureError(f"arc {arc_name(arc)}: event {ev.index} moves it {want}, "
                                   f"the logic says {arc.sense}")
            e = "rise" if orise else "fall"
            tabs = res.setdefault(arc, {})
            for kind in (f"cell_{e}", f"{e}_transition"):
                if kind in tabs:
                    raise MeasureError(f"arc {arc_name(arc)}: {kind} measured twice "
                                       f"(again on event {ev.index})")
                tabs[kind] = [[None] * nj for _ in range(ni)]
            for (i, j), names in vmap["points"].items():
                vin = vec(data, names["in"][arc.pin])
                vout = vec(data, names[arc.output])
                what = f"{arc.pin}->{arc.output} event {ev.index} point ({i},{j})"
                tin = one_crossing(t, vin, mid * plan.vdd, prise, w0, w1, what + " input")
                tout, tr = edge(t, vout, plan.vdd, orise, w0, w1, lo, mid, hi, what)
                tabs[f"cell_{e}"][i][j] = (tout - tin) * 1e9
                tabs[f"{e}_transition"][i][j] = tr * 1e9
    complete(res, logic.arcs(plan.logic_cell))
    return res


def complete(res: dict[Arc, dict], arcs: list[Arc], kinds: tuple[str, ...] = KINDS,
             what: str = "measured arc {}") -> None:
    """Every arc has its tables of `kinds` (the four timing tables unless named), each
    filled; no table of an arc that is not one (`what` names such an arc)."""
    extra = [a for a in res if a not in arcs]
    if extra:
        raise MeasureError(f"{what.format(arc_name(extra[0]))} is not an arc of the cell")
    for a in arcs:
        tabs = res.get(a, {})
        missing = [k for k in kinds if k not in tabs]
        if missing:
            raise MeasureError(f"arc {arc_name(a)}: no {' and no '.join(missing)} measured "
                               "(each arc needs one rising and one falling output edge)")
        for k in kinds:
            if any(v is None for row in tabs[k] for v in row):
                raise MeasureError(f"arc {arc_name(a)}: {k} has an unmeasured table point")


def settled(data, plan: Plan, vmap: dict, frac: float = 0.01) -> float:
    """Check that at the end of every code period of the walk each output of every
    timing point lies within frac * VDD of the level the cell's logic gives; return
    the largest distance seen (V).  The characteriser's periods must be long enough
    for this."""
    t = vec(data, "time")
    outs = row_of(plan.logic_cell)["outputs"]
    worst_d = 0.0
    for k, code in enumerate(plan.codes):
        tend = plan.t0 + k * plan.period     # the instant before the next change
        idx = int(np.searchsorted(t, tend, side="right")) - 1
        if idx < 0 or tend - t[idx] > plan.period / 4:
            raise MeasureError(f"no simulation point near {tend:.4g} s")
        want = logic.evaluate(plan.logic_cell, code)
        for (i, j), names in vmap["points"].items():
            for o in outs:
                d = abs(float(vec(data, names[o])[idx]) - want[o] * plan.vdd)
                if d > frac * plan.vdd:
                    raise MeasureError(f"point ({i},{j}) output {o} at {t[idx]:.4g} s (code {code}) "
                                       f"is {d:.4g} V from its level: the period is too short "
                                       f"or the cell does not do what the rule table says")
                worst_d = max(worst_d, d)
    return worst_d


def charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Charge delivered INTO the circuit by a voltage source over [t0, t1]: ngspice's
    source current is positive into the + node from outside, so the charge into the
    circuit is the negative integral of i(V)."""
    i0, i1 = np.searchsorted(t, t0, "left"), np.searchsorted(t, t1, "right")  # t is sorted
    if i1 - i0 < 2:
        raise MeasureError(f"no simulation points in [{t0:.4g}, {t1:.4g}]")
    return float(-np.trapezoid(i[i0:i1], t[i0:i1]))


def worst(values: list[float]) -> float:
    """The largest of several figures (pin capacitance over conditions and edges)."""
    if not values:
        raise MeasureError("no values to take the largest of")
    return max(values)


def capacitance(data, plan: Plan, vmap: dict, cold: dict | None = None) -> dict:
    """Pin capacitance (pF) of every input pin from the unloaded instance: the charge
    the ideal source delivers over a whole event window divided by VDD.  rise: the
    pin rises; each is the largest over every event in which the pin switches in
    that direction (one per code of the other pairs); capacitance the larger of the
    two.  `cold` (the data of cap.spice, with vmap["cold"]): each edge from rest at
    every code counts among them too."""
    t = vec(data, "time")
    rl = logic.rails(plan.logic_cell)
    n_other = 2 ** (len(logic.pairs(plan.logic_cell)) - 1)
    out = {}
    for pin, names in vmap["cap"].items():
        if pin not in rl:
            raise MeasureError(f"pin {pin} is not an input of the cell")
        pair, inv = rl[pin]
        cur = vec(data, names["i"])
        rise, fall = [], []
        for ev in plan.events:
            if ev.pair != pair:
                continue
            prise = ev.rise != inv
            w0, w1 = event_window(plan, ev)
            q = charge(t, cur, w0, w1)
            c = q / plan.vdd * 1e12
            if prise:
                if q <= 0:
                    raise MeasureError(f"pin {pin}: non-positive charge {q:.3e} C on rising event {ev.index}")
                rise.append(c)
            else:
                if q >= 0:
                    raise MeasureError(f"pin {pin}: non-negative charge {q:.3e} C on falling event {ev.index}")
                fall.append(-c)
        if len(rise) != n_other or len(fall) != n_other:
            raise MeasureError(f"pin {pin}: {len(rise)} rising and {len(fall)} falling events, "
                               f"expected {n_other} and {n_other}")
        if cold is not None:
            tc = vec(cold, "time")
            edges = vmap.get("cold", {}).get(pin, [])
            if len(edges) != 2 * n_other:
                raise MeasureError(f"pin {pin}: {len(edges)} edges from rest, expected {2 * n_other}")
            for prise, (w0, w1), name in edges:
                q = charge(tc, vec(cold, name), w0, w1)
                if (q <= 0) if prise else (q >= 0):
                    raise MeasureError(f"pin {pin}: charge {q:.3e} C against the edge from rest in [{w0:.4g}, {w1:.4g}]")
                (rise if prise else fall).append(abs(q) / plan.vdd * 1e12)
        r, f = worst(rise), worst(fall)
        out[pin] = {"rise_capacitance": r, "fall_capacitance": f, "capacitance": worst([r, f])}
    return out


def leakage(data, vmap: dict) -> dict:
    """Static power (nW) per input code: the sum over every terminal's source of the
    power it delivers (-V * I), i.e. what the cell dissipates in that state."""
    out = {}
    for code, terms in vmap["leak"].items():
        p = 0.0
        for pin, (v, name) in terms.items():
            x = vec(data, name)
            if len(x) != 1:
                raise MeasureError(f"leakage vector {name}: {len(x)} values, expected one operating point")
            p += -v * float(x[0])
        out[code] = p * 1e9
    return out


POWER_KINDS = ("rise_power", "fall_power")


def internal_energy(data, plan: Plan, vmap: dict) -> tuple[dict[Arc, dict], dict]:
    """Internal energy tables of a powered cell (pJ): result[Arc] = {rise_power,
    fall_power: 2-D list over (input transition index, load index)}, and notes.

    Per event and timing point: the energy each source on the supply delivers over the
    event window, VDD x the charge into the cell (the supply's port of each output
    stage, and the supply itself for what flows through capacitance to nets of no
    stage).  An output's energy in an event is its stage's, less the load's C x VDD^2
    where the output rises (Liberty's convention: the tool adds the load's switching
    energy, 1/2 C VDD^2 per edge), plus an equal share of the supply's own among the
    outputs that switch.  Each arc the event exercises (logic.event_arcs) gets its
    output's energy, rise_power where the output rises, fall_power where it falls;
    every arc must get exactly one of each.  notes: the largest energy of a stage whose
    output does not switch in an event (in no table), and the largest share of the
    supply's own energy given to an output (pJ)."""
    t = vec(data, "time")
    ni, nj = len(plan.slews), len(plan.loads)
    res: dict[Arc, dict] = {}
    notes = {"idle_stage_pj": 0.0, "shared_pj": 0.0}
    outs = row_of(plan.logic_cell)["outputs"]
    for ev in plan.events:
        w0, w1 = event_window(plan, ev)
        before, after = logic.evaluate(plan.logic_cell, ev.before), logic.evaluate(plan.logic_cell, ev.after)
        moving = [o for o in outs if before[o] != after[o]]
        arcs = logic.event_arcs(plan.logic_cell, ev)
        for arc, _, orise in arcs:
            kind = "rise_power" if orise else "fall_power"
            tabs = res.setdefault(arc, {})
            if kind in tabs:
                raise MeasureError(f"arc {arc_name(arc)}: {kind} measured twice (again on event {ev.index})")
            tabs[kind] = [[None] * nj for _ in range(ni)]
        for (i, j), names in vmap["points"].items():
            sup = names.get("supply")
            if not sup:
                raise MeasureError(f"point ({i},{j}): no supply currents in the deck (not a powered cell's deck)")
            e = {k: plan.vdd * charge(t, vec(data, v), w0, w1) for k, v in sup.items()}
            share = e["main"] / len(moving) if moving else 0.0
            if moving:
                notes["shared_pj"] = max(notes["shared_pj"], abs(share) * 1e12)
            per_out = {}
            for o in outs:
                if o not in e:
                    raise MeasureError(f"output {o}: no supply port of its stage in the deck")
                if o not in moving:
                    notes["idle_stage_pj"] = max(notes["idle_stage_pj"], abs(e[o]) * 1e12)
                    continue
                load = names["load"] * plan.vdd ** 2 if after[o] > before[o] else 0.0
                per_out[o] = (e[o] - load + share) * 1e12
            for arc, _, orise in arcs:
                kind = "rise_power" if orise else "fall_power"
                res[arc][kind][i][j] = per_out[arc.output]
    complete(res, logic.arcs(plan.logic_cell), POWER_KINDS, "energy of arc {}, which")
    return res, notes


def mean(values: list[float]) -> float:
    if not values:
        raise MeasureError("no values to average")
    return sum(values) / len(values)
