"""Gate 6, limits: every pin's limits in the committed Liberty, and every timing table
entry against them, per logic cell and corner, each pin judged on its own.

- An input pin's max_transition is the specification's
  liberty_limits.input_max_transition for the cell's kind (`powered`: a device of its
  schematic on a power pin; `pass` otherwise) and a point of the cell's
  input-transition index (index_1 of its timing tables): no timing run reads a table
  past its last point.
- An output pin's max_transition is liberty_limits.max_transition.
- An output pin's max_capacitance lies inside the load index (at most its last point)
  and at most liberty_limits.max_capacitance, and it is where the pin's worst output
  transition reaches max_transition (drevslice.char.limits.max_capacitance, read from
  the committed tables and the related pins' committed max_transition), to the
  printed resolution.  Both sides are judged: the worst transition at the stated
  max_capacitance must not exceed max_transition (too large), and unless the value
  stands at the end of the index or at the ceiling, one CAP_STEP more must exceed it
  (too small).
- Every rise_transition and fall_transition entry of every timing group of the pin
  at an input transition up to the related pin's max_transition and a load up to the
  pin's max_capacitance is at most max_transition.

Nothing here names a cell.
"""
from __future__ import annotations

import math

from ...char import limits as L
from ...char.liberty import Group, LibertyError, table
from ...rules import cell, full_name, spec

CAP_PRINT = 1e-7          # pF: max_capacitance is printed with 7 significant digits


def _kind(cellname: str) -> str:
    from ...char.characterise import powered
    return "powered" if powered(cellname) else "pass"


def _num(g: Group, name: str, where: str) -> float:
    try:
        return float(g.attr(name))
    except (LibertyError, TypeError, ValueError):
        raise L.LimitError(f"{where}: no readable {name}") from None


def pin_groups(g: Group, out: str) -> list[dict]:
    """The timing groups of output pin `out` as {related_pin, rise_transition,
    fall_transition, index_1, index_2} (the tables' rows over index_1)."""
    res = []
    for t in g.one("pin", out).sub("timing"):
        d = {"related_pin": str(t.attr("related_pin"))}
        for k in L.TRANSITION_KINDS:
            tab = table(t.one(k))
            d[k] = tab["values"]
            for x in ("index_1", "index_2"):
                if x in d and d[x] != tab[x]:
                    raise L.LimitError(f"pin {out}: timing from {d['related_pin']}: the tables' {x} differ")
                d[x] = tab[x]
        res.append(d)
    if not res:
        raise L.LimitError(f"pin {out}: no timing group")
    return res


def check_cell(lib: Group, cellname: str, where: str) -> tuple[list[str], list[str]]:
    """(problems, report lines) of one logic cell of one Liberty."""
    lim = spec()["liberty_limits"]
    row = cell(cellname)
    probs, lines = [], []
    try:
        g = lib.one("cell", full_name(cellname))
    except LibertyError as e:
        return [f"{where}: {e}"], []
    kind = _kind(cellname)
    want_in = float(lim["input_max_transition"][kind])
    pin_lim: dict[str, float] = {}
    index_1 = index_2 = None
    for o in row["outputs"]:
        try:
            gs = pin_groups(g, o)
        except (LibertyError, L.LimitError) as e:
            probs.append(f"{where}: {cellname}/{o}: {e}")
            continue
        index_1, index_2 = gs[0]["index_1"], gs[0]["index_2"]
    if index_1 is None:
        return probs or [f"{where}: {cellname}: no readable timing table"], lines
    for p in row["inputs"]:
        w = f"{where}: {cellname}/{p}"
        try:
            v = _num(g.one("pin", p), "max_transition", w)
        except (LibertyError, L.LimitError) as e:
            probs.append(f"{w}: {e}")
            continue
        pin_lim[p] = v
        if not math.isclose(v, want_in, rel_tol=1e-9):
            probs.append(f"{w}: max_transition {v:g} ns, the specification's input_max_transition.{kind} "
                         f"is {want_in:g} ns")
        if not L.on_index(v, index_1):
            probs.append(f"{w}: max_transition {v:g} ns is not a point of the cell's index {index_1}")
        lines.append(f"  {cellname}/{p}: max_transition {v:g} ns ({kind} input)")
    mt = float(lim["max_transition"])
    ceiling = float(lim["max_capacitance"])
    for o in row["outputs"]:
        w = f"{where}: {cellname}/{o}"
        try:
            pg = g.one("pin", o)
            vt = _num(pg, "max_transition", w)
            mc = _num(pg, "max_capacitance", w)
            gs = pin_groups(g, o)
        except (LibertyError, L.LimitError) as e:
            probs.append(f"{w}: {e}")
            continue
        bad = []
        if not math.isclose(vt, mt, rel_tol=1e-9):
            bad.append(f"max_transition {vt:g} ns, the specification's max_transition is {mt:g} ns")
        if mc <= 0 or mc > index_2[-1] * (1 + 1e-9):
            bad.append(f"max_capacitance {mc:g} pF lies outside the load index (last point {index_2[-1]:g} pF)")
        if mc > ceiling * (1 + 1e-9):
            bad.append(f"max_capacitance {mc:g} pF is above liberty_limits.max_capacitance {ceiling:g} pF")
        try:
            derived = L.max_capacitance(gs, index_1, index_2, pin_lim, mt, ceiling)
            at = L.transition_at(gs, index_1, index_2, pin_lim, min(mc, index_2[-1]))
        except L.LimitError as e:
            probs.append(f"{w}: {e}")
            continue
        if abs(derived - mc) > CAP_PRINT:
            bad.append(f"max_capacitance {mc:g} pF, but the worst output transition reaches "
                       f"{mt:g} ns at {derived:g} pF (drevslice.char.limits)")
        if at > mt * (1 + 1e-9):
            bad.append(f"worst output transition {at:.6g} ns at max_capacitance {mc:g} pF exceeds "
                       f"max_transition {mt:g} ns")
        nxt = mc + L.CAP_STEP
        if mc < index_2[-1] - 1e-12 and mc < ceiling - 1e-12 and nxt <= index_2[-1] + 1e-12:
            if L.transition_at(gs, index_1, index_2, pin_lim, nxt) <= mt:
                bad.append(f"max_capacitance {mc:g} pF is short of where the worst transition reaches "
                           f"{mt:g} ns (still within at {nxt:g} pF)")
        over = []
        for t in gs:
            rl = pin_lim.get(t["related_pin"])
            if rl is None:
                continue
            for k in L.TRANSITION_KINDS:
                for i, x in enumerate(index_1):
                    if x > rl * (1 + 1e-9):
                        continue
                    for j, y in enumerate(index_2):
                        if y <= mc * (1 + 1e-9) and t[k][i][j] > mt:
                            over.append(f"{k} from {t['related_pin']} at ({x:g} ns, {y:g} pF) "
                                        f"{t[k][i][j]:.6g} ns")
        if over:
            bad.append(f"{len(over)} table entries inside the pin's limits exceed max_transition "
                       f"{mt:g} ns: {'; '.join(over[:3])}")
        for b in bad:
            probs.append(f"{w}: {b}")
        lines.append(f"  {cellname}/{o}: max_transition {vt:g} ns, max_capacitance {mc:g} pF "
                     f"(derived {derived:g} pF; worst transition there {at:.4g} ns) "
                     f"{'FAIL' if bad else 'ok'}")
    return probs, lines
