"""Gate 6's shared pieces: the error the checks raise, the tolerance helpers, the
entry (one Liberty entry with its own comparisons and its own verdict) and the names
of entries, the `when` texts and the readers of a cell's timing and internal_power
groups.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from ... import logic
from ...char.liberty import Group
from ...rules import cell, full_name

TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")      # internal_power tables of a powered cell (pJ)
TABLE_KINDS = TIME_KINDS + POWER_KINDS
LIBRARY = "library"                 # problems of no one cell


class CheckError(RuntimeError):
    pass


# ------------------------------------------------------------------ tolerances
def tol(ref: float, rel: float, abs_: float = 0.0) -> float:
    """Allowed difference from the reference value: rel of it, or abs_, whichever is
    larger."""
    return max(rel * abs(ref), abs_)


def within(x: float, ref: float, rel: float, abs_: float = 0.0) -> bool:
    """x lies within the tolerance of the reference ref (the regenerated figure, or the
    table for the independent bench)."""
    return abs(x - ref) <= tol(ref, rel, abs_)


def largest(values):
    vals = list(values)
    if not vals:
        raise CheckError("no values")
    return max(vals)


def smallest(values):
    vals = list(values)
    if not vals:
        raise CheckError("no values")
    return min(vals)


# ------------------------------------------------------------------ entries
@dataclass
class Entry:
    """One Liberty entry of one corner - a timing table (its index and its 16 values), a
    measured figure (a pin capacitance, a leakage value, cell_leakage_power) or any
    other attribute - with its own comparisons and its own verdict."""
    corner: str
    who: str                  # the rule-table cell it belongs to, or LIBRARY
    name: str                 # its path in the library: cell(x)/pin(Q)/timing(A when !B)/cell_rise
    kind: str                 # table, figure, attribute or group
    comps: list = field(default_factory=list)     # (comparison, ok, detail)
    faults: dict = field(default_factory=dict)    # (planted fault, point) -> {comparison: caught}

    @property
    def ok(self) -> bool:
        return all(ok for _, ok, _ in self.comps)

    def add(self, comparison: str, ok: bool, detail: str = "") -> None:
        self.comps.append((comparison, bool(ok), detail))


def timing_label(pin: str | None, when: str | None) -> str:
    return f"timing({pin}" + (f" when {when}" if when else "") + ")"


def table_name(cellname: str, output: str, pin: str, when: str, kind: str) -> str:
    """The entry name of a timing table (when in pair order)."""
    return f"cell({cellname})/pin({output})/{timing_label(pin, when)}/{kind}"


def power_label(pin: str | None, when: str | None) -> str:
    return f"internal_power({pin}" + (f" when {when}" if when else "") + ")"


def power_name(cellname: str, output: str, pin: str, when: str, kind: str) -> str:
    """The entry name of an internal power table (when in pair order)."""
    return f"cell({cellname})/pin({output})/{power_label(pin, when)}/{kind}"


def timing_name(cellname: str, output: str, pin: str, when: str) -> str:
    return f"cell({cellname})/pin({output})/{timing_label(pin, when)}"


def pin_name(cellname: str, pin: str) -> str:
    return f"cell({cellname})/pin({pin})"


def leakage_name(cellname: str, when: str) -> str:
    return f"cell({cellname})/leakage_power(when {when})" if when else f"cell({cellname})/leakage_power()"


# ------------------------------------------------------------------ when texts
def terms(when: str | None) -> list[str]:
    """The terms of a Liberty `when` ('!C&B' -> ['!C', 'B']); '' or None: none."""
    if when is None or not str(when).strip():
        return []
    out = [t.strip() for t in str(when).split("&")]
    for t in out:
        if not re.match(r"^!?[A-Za-z_][A-Za-z_0-9]*$", t):
            raise CheckError(f"unreadable when '{when}'")
    return out


def canon(when: str | None, order: list[str]) -> str:
    """A `when` with its terms in the pair order (unknown names after, by name)."""
    def k(t):
        n = t.lstrip("!")
        return (order.index(n) if n in order else len(order), n)
    return "&".join(sorted(terms(when), key=k))


def sdf_terms(cond: str | None) -> str:
    """An sdf_cond ("C == 1'b0 && B == 1'b1") as a `when` text ('!C&B')."""
    if cond is None or not str(cond).strip():
        return ""
    out = []
    for t in str(cond).split("&&"):
        m = re.match(r"^\s*(\w+)\s*==\s*1'b([01])\s*$", t)
        if not m:
            raise CheckError(f"unreadable condition '{cond}'")
        out.append(m.group(1) if m.group(2) == "1" else "!" + m.group(1))
    return "&".join(out)


# ------------------------------------------------------------------ tables
def pin_groups(lib: Group, cellname: str, kind: str) -> dict[tuple, Group]:
    """(output, related pin, when in pair order) -> the output pins' groups of `kind`
    (timing, internal_power); two groups under one key are an error."""
    g = lib.one("cell", full_name(cellname))
    order = logic.pairs(cellname)
    out = {}
    for o in cell(cellname)["outputs"]:
        for tg in g.one("pin", o).sub(kind):
            k = (o, tg.attr("related_pin"), canon(tg.attr("when", None), order))
            if k in out:
                raise CheckError(f"{full_name(cellname)}: two {kind} groups {k[1]}->{k[0]} when '{k[2]}'")
            out[k] = tg
    return out


def timing_groups(lib: Group, cellname: str) -> dict[tuple, Group]:
    """(output, related pin, when in pair order) -> timing group; at least one."""
    out = pin_groups(lib, cellname, "timing")
    if not out:
        raise CheckError(f"{full_name(cellname)}: no timing groups")
    return out


def _d(k: tuple) -> str:
    return f"{k[1]}->{k[0]} when '{k[2]}'"


def is_powered(cellname: str) -> bool:
    """A cell with a device on a power pin (its schematic): internal power in its Liberty."""
    from ...char.characterise import CharError, powered
    try:
        return powered(cellname)
    except CharError as e:
        raise CheckError(str(e)) from None


def power_groups(lib: Group, cellname: str) -> dict[tuple, Group]:
    """(output, related pin, when in pair order) -> internal_power group."""
    return pin_groups(lib, cellname, "internal_power")
