"""The limits a cell's Liberty pins state, from the specification and the cell's own tables.

- An input pin's max_transition (ns): the specification's
  liberty_limits.input_max_transition for the kind of cell (`pass`: no device on a
  power pin; `powered`: the restorer), which must be a point of that cell's
  input-transition index, so that no timing table is read past its last point.
- An output pin's max_capacitance (pF): the load at which the pin's worst output
  transition reaches liberty_limits.max_transition.  The worst transition at a load
  point is the largest rise_transition or fall_transition entry over every timing
  group of the pin and every input-transition point up to the related pin's
  max_transition; between load points it is read linearly, as a timing tool reads the
  table.  Rounded down to CAP_STEP, and never more than the last point of the load
  index (so that no table is read past it) or liberty_limits.max_capacitance.

Nothing here names a cell; gate 6 (drevslice.signoff.libcheck.limits) judges every
table entry of the committed Liberty against the limits its pins state.
"""
from __future__ import annotations

import math

CAP_STEP = 1e-4           # pF: max_capacitance is rounded down to this step
TRANSITION_KINDS = ("rise_transition", "fall_transition")


class LimitError(RuntimeError):
    pass


def on_index(value: float, index: list[float]) -> bool:
    return any(math.isclose(value, x, rel_tol=1e-9, abs_tol=1e-12) for x in index)


def input_max_transition(limits: dict, kind: str, index: list[float], where: str) -> float:
    """The max_transition (ns) of every input pin of a cell of `kind` ('pass' or
    'powered'), whose input-transition index is `index`."""
    imt = limits.get("input_max_transition")
    if not isinstance(imt, dict) or kind not in imt:
        raise LimitError(f"{where}: liberty_limits.input_max_transition.{kind} is missing")
    v = float(imt[kind])
    if not on_index(v, index):
        raise LimitError(f"{where}: liberty_limits.input_max_transition.{kind} {v:g} ns is not a point "
                         f"of the cell's input-transition index {[float(x) for x in index]}")
    return v


def worst_transitions(groups: list[dict], index_1: list[float], pin_limits: dict[str, float]) -> list[float]:
    """Per load point: the largest transition entry over the groups (each with
    related_pin and the TRANSITION_KINDS tables, rows by index_1) at every input
    transition up to its related pin's max_transition."""
    if not groups:
        raise LimitError("an output pin without timing groups has no worst transition")
    n = None
    worst: list[float] | None = None
    for g in groups:
        lim = pin_limits.get(g["related_pin"])
        if lim is None:
            raise LimitError(f"related pin {g['related_pin']} states no max_transition")
        rows = [i for i, x in enumerate(index_1) if x <= lim * (1 + 1e-9)]
        if not rows:
            raise LimitError(f"related pin {g['related_pin']}: max_transition {lim:g} ns lies below the index")
        for kind in TRANSITION_KINDS:
            tab = g[kind]
            n = len(tab[0]) if n is None else n
            if any(len(r) != n for r in tab) or len(tab) != len(index_1):
                raise LimitError(f"{kind} table of related pin {g['related_pin']} is not {len(index_1)} x {n}")
            col = [max(tab[i][j] for i in rows) for j in range(n)]
            worst = col if worst is None else [max(a, b) for a, b in zip(worst, col)]
    return worst


def max_capacitance(groups: list[dict], index_1: list[float], index_2: list[float],
                    pin_limits: dict[str, float], max_transition: float, ceiling: float) -> float:
    """The output pin's max_capacitance (pF), by the rule of this module's docstring."""
    worst = worst_transitions(groups, index_1, pin_limits)
    if len(worst) != len(index_2):
        raise LimitError(f"tables have {len(worst)} load points, the index {len(index_2)}")
    if worst[0] > max_transition:
        raise LimitError(f"worst output transition {worst[0]:.4g} ns at the first load point "
                         f"{index_2[0]:g} pF already exceeds max_transition {max_transition:g} ns")
    cap = float(index_2[-1])
    for j in range(1, len(index_2)):
        if worst[j] > max_transition:
            x0, x1, y0, y1 = index_2[j - 1], index_2[j], worst[j - 1], worst[j]
            cap = x0 + (max_transition - y0) * (x1 - x0) / (y1 - y0)
            break
    cap = min(cap, float(ceiling))
    return math.floor(cap / CAP_STEP + 1e-9) * CAP_STEP


def transition_at(groups: list[dict], index_1: list[float], index_2: list[float],
                  pin_limits: dict[str, float], load: float) -> float:
    """The worst output transition at `load` (linear between load points; past the
    index an error, never a figure)."""
    worst = worst_transitions(groups, index_1, pin_limits)
    if load < index_2[0] - 1e-15 or load > index_2[-1] + 1e-15:
        raise LimitError(f"load {load:g} pF lies outside the load index {index_2[0]:g} .. {index_2[-1]:g} pF")
    for j in range(1, len(index_2)):
        if load <= index_2[j] + 1e-15:
            x0, x1, y0, y1 = index_2[j - 1], index_2[j], worst[j - 1], worst[j]
            return y0 + (load - x0) * (y1 - y0) / (x1 - x0)
    return worst[-1]
