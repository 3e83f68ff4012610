"""Measurements of the characteriser on ngspice `wrdata` output: threshold crossings
of the input and output waveforms (delay 50 % to 50 %, transition 20 % to 80 %),
input charge (pin capacitance) and static power (leakage).

Every failure to find what is looked for (no crossing, a waveform crossing its
50 % level more than once in an event, a missing vector, a short file) raises
MeasureError: nothing is ever filled in with a default.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from ..rules import cell

from .deck import Event, Plan, events


class MeasureError(RuntimeError):
    pass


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
        rows = []
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(head):
                raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(head)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError as e:
                raise MeasureError(f"{path}:{n}: unparsable number ({e})") from e
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)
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
    m = (t >= t0) & (t < t1)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        raise MeasureError(f"no simulation points in [{t0:.4g}, {t1:.4g})")
    tt, vv = t[idx], v[idx]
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


_EXPR = re.compile(r"^[AB01!^&|() ]+$")


def logic(code: tuple[int, int], table: dict | None = None) -> dict[str, int]:
    """Output values of the cell for input code (A, B), from the rule table's
    `logic` row (Liberty/Verilog operators ! ^ & |)."""
    table = table or cell("feyn_1")["logic"]
    a, b = code
    out = {}
    for o, expr in table.items():
        if not _EXPR.match(expr):
            raise MeasureError(f"logic of {o}: cannot evaluate '{expr}'")
        out[o] = eval(expr.replace("!", "~"), {"__builtins__": {}}, {"A": a, "B": b}) & 1  # noqa: S307
    return out


def arcs_of_event(ev: Event) -> list[dict]:
    """Every (output, related pin) arc one event exercises: the two rails of the pair
    that switches, to both outputs.  Sense is positive_unate when the related pin and
    the output move the same way; `when` is the value of the other pair's true rail."""
    out = []
    before, after = logic(ev.before), logic(ev.after)
    other = "B" if ev.pair == "A" else "A"
    for o in sorted(before):
        if before[o] == after[o]:
            raise MeasureError(f"event {ev.index}: output {o} does not change")
        orise = after[o] > before[o]
        for pin, inv in ((ev.pair, False), (ev.pair + "_N", True)):
            prise = ev.rise != inv
            out.append({"output": o, "pin": pin, "pin_rise": prise, "out_rise": orise,
                        "sense": "positive_unate" if prise == orise else "negative_unate",
                        "when": (other, ev.other)})
    return out


KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing(data, plan: Plan, vmap: dict) -> dict:
    """Tables of every arc: result[(output, pin, sense)] = {"when": (pin, value),
    kind: 2-D list over (input transition index, load index)} with kind in cell_rise,
    cell_fall, rise_transition, fall_transition (ns)."""
    t = vec(data, "time")
    lo, hi, mid = plan.slew_lo, plan.slew_hi, 0.5
    ni, nj = len(plan.slews), len(plan.loads)
    res: dict = {}
    for ev in events():
        w0, w1 = event_window(plan, ev)
        for arc in arcs_of_event(ev):
            key = (arc["output"], arc["pin"], arc["sense"])
            e = "rise" if arc["out_rise"] else "fall"
            tabs = res.setdefault(key, {"when": arc["when"]})
            if tabs["when"] != arc["when"]:
                raise MeasureError(f"arc {key} seen under two conditions {tabs['when']} and {arc['when']}")
            for kind in (f"cell_{e}", f"{e}_transition"):
                if kind in tabs:
                    raise MeasureError(f"arc {key} {kind} measured twice")
                tabs[kind] = [[None] * nj for _ in range(ni)]
            for (i, j), names in vmap["points"].items():
                vin = vec(data, names["in"][arc["pin"]])
                vout = vec(data, names[arc["output"]])
                what = f"{arc['pin']}->{arc['output']} event {ev.index} point ({i},{j})"
                tin = one_crossing(t, vin, mid * plan.vdd, arc["pin_rise"], w0, w1, what + " input")
                tout, tr = edge(t, vout, plan.vdd, arc["out_rise"], w0, w1, lo, mid, hi, what)
                tabs[f"cell_{e}"][i][j] = (tout - tin) * 1e9
                tabs[f"{e}_transition"][i][j] = tr * 1e9
    for key, tabs in res.items():
        if set(tabs) != {"when", *KINDS}:
            raise MeasureError(f"arc {key}: tables {sorted(tabs)} incomplete")
    return res


def settled(data, plan: Plan, vmap: dict, frac: float = 0.01) -> float:
    """Check that at the end of every code period each output of every timing point
    lies within frac * VDD of the level the cell's logic gives; return the largest
    distance seen (V).  The characteriser's periods must be long enough for this."""
    from .deck import CODES
    t = vec(data, "time")
    worst_d = 0.0
    for k, code in enumerate(CODES):
        tend = plan.t0 + k * plan.period     # the instant before the next change
        idx = int(np.searchsorted(t, tend, side="right")) - 1
        if idx < 0 or tend - t[idx] > plan.period / 4:
            raise MeasureError(f"no simulation point near {tend:.4g} s")
        want = logic(code)
        for (i, j), names in vmap["points"].items():
            for o, val in want.items():
                d = abs(float(vec(data, names[o])[idx]) - val * plan.vdd)
                if d > frac * plan.vdd:
                    raise MeasureError(f"point ({i},{j}) output {o} at {t[idx]:.4g} s is "
                                       f"{d:.4g} V from its level: the period is too short "
                                       f"or the cell does not do what the rule table says")
                worst_d = max(worst_d, d)
    return worst_d


def charge(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """Charge delivered INTO the circuit by a voltage source over [t0, t1]: ngspice's
    source current is positive into the + node from outside, so the charge into the
    circuit is the negative integral of i(V)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"no simulation points in [{t0:.4g}, {t1:.4g}]")
    return float(-np.trapezoid(i[m], t[m]))


def worst(values: list[float]) -> float:
    """The largest of several figures (pin capacitance over conditions and edges)."""
    if not values:
        raise MeasureError("no values to take the largest of")
    return max(values)


def capacitance(data, plan: Plan, vmap: dict) -> dict:
    """Pin capacitance (pF) of A, A_N, B, B_N from the unloaded instance: the charge
    the ideal source delivers over a whole event window divided by VDD.  rise: the
    pin rises; each is the larger over the two values of the other input."""
    t = vec(data, "time")
    out = {}
    for pin, names in vmap["cap"].items():
        cur = vec(data, names["i"])
        rise, fall = [], []
        for ev in events():
            if pin not in (ev.pair, ev.pair + "_N"):
                continue
            prise = ev.rise != pin.endswith("_N")
            w0, w1 = event_window(plan, ev)
            q = charge(t, cur, w0, w1)
            c = q / plan.vdd * 1e12
            if prise:
                if q <= 0:
                    raise MeasureError(f"pin {pin}: non-positive charge {q:.3e} C on a rising event")
                rise.append(c)
            else:
                if q >= 0:
                    raise MeasureError(f"pin {pin}: non-negative charge {q:.3e} C on a falling event")
                fall.append(-c)
        if len(rise) != 2 or len(fall) != 2:
            raise MeasureError(f"pin {pin}: {len(rise)} rising and {len(fall)} falling events, expected 2 and 2")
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


def mean(values: list[float]) -> float:
    if not values:
        raise MeasureError("no values to average")
    return sum(values) / len(values)
