"""Gate 6, check 7: every entry on its own.

7. Every entry on its own: each Liberty entry - each timing table of each timing
   group (index and 16 values), each pin capacitance, each leakage value,
   cell_leakage_power and each other attribute - has its own comparisons (the
   regeneration compare; the bench at its two points; the Verilog delay at the
   stated point; the bench's sense for a group's timing_sense) and its own verdict,
   one line per entry in the report (attributes that only the regeneration compares
   and that pass: one line per group, each named).  For every entry the bench checks, and every
   bench point of it, the report states which of the entry's own comparisons would
   catch each planted fault (x2, x0.5, swapped edge, swapped sense, min for max, ...:
   faults_for, the fault's value taken from the bench's figures for the bench and
   from the regenerated figures for the regeneration compare); a required fault
   (REQUIRED_CAUGHT) that none of the entry's own comparisons catches fails that
   entry.  Nothing is pooled over entries: a fault one entry's comparisons cannot see
   is not counted as caught because another entry's would see it.  Section 5 counts,
   per cell, entry type and fault, the entry points at which the bench, the
   regeneration compare alone, or neither would catch it.
"""
from __future__ import annotations

from .common import POWER_KINDS, Entry

ENTRIES = "entries.txt"      # section 7 in full, in the run folder (runs/libcheck/)
REQUIRED_CAUGHT = {"delay": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                             "swapped sense (by condition)"),
                   "transition": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                                  "swapped sense (by condition)"),
                   "pin capacitance": ("x2", "x0.5"),
                   "leakage": ("x2", "x0.5"),
                   "internal power": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)")}

SHORT = {"x2": "x2", "x0.5": "x0.5", "swapped edge": "edge", "swapped sense (by value)": "sense-by-value",
         "min for max (opposite table corner)": "min-for-max", "swapped sense (by condition)": "sense",
         "min for max (over conditions)": "min-for-max", "swapped pin of the pair": "pair-pin",
         "swapped state": "state", "max for mean": "max-for-mean"}


def entry_type(e: Entry) -> str | None:
    """The entry type whose planted faults REQUIRED_CAUGHT names, or None."""
    last = e.name.rsplit("/", 1)[-1]
    if e.kind == "table":
        return ("internal power" if last in POWER_KINDS else "delay" if last.startswith("cell_")
                else "transition")
    if e.name.endswith("capacitance") and "/pin(" in e.name:
        return "pin capacitance"
    if e.name.endswith(".cell_leakage_power") or ("/leakage_power(" in e.name and e.name.endswith(".value")):
        return "leakage"
    if e.name.endswith(".timing_sense"):
        return "sense"
    return None


def required_faults(e: Entry) -> list[str]:
    t = entry_type(e)
    if t == "sense":
        return ["swapped sense (by condition)"]
    if t in ("delay", "transition", "internal power"):
        return [f for f in REQUIRED_CAUGHT[t] if f != "swapped sense (by condition)"]
    return list(REQUIRED_CAUGHT.get(t, ()))


def uncaught(e: Entry) -> list[str]:
    """The required planted faults that no comparison of this entry would catch (at a
    point the bench checks)."""
    out = []
    req = required_faults(e)
    if not e.faults:
        return out
    points = sorted({p for _, p in e.faults}, key=str)
    for f in req:
        for p in points:
            got = e.faults.get((f, p))
            if not got or not any(v for v in got.values()):
                out.append(f"a planted '{f}'" + (f" at {p}" if p is not None else "")
                           + " would be caught by no comparison of this entry")
    return out


def _fault_text(e: Entry) -> str:
    if not e.faults:
        return ""
    points = sorted({p for _, p in e.faults}, key=lambda p: (p[0], -p[1]) if p is not None else (-1, 0))
    parts = []
    for f in dict.fromkeys(f for f, _ in e.faults):
        codes = []
        for p in points:
            got = e.faults.get((f, p), {})
            codes.append(("B" if got.get("bench") else "") + ("R" if got.get("regeneration") else "") or "-")
        parts.append(f"{SHORT.get(f, f)} {'/'.join(codes)}")
    return "; planted faults " + ", ".join(parts)


def entry_line(e: Entry) -> str:
    comps = []
    for name, ok, detail in e.comps:
        if ok:
            comps.append(f"{name} ok" + (f" ({detail})" if detail and e.kind == "table" and name == "regeneration"
                                          else ""))
        else:
            comps.append(f"{name} MISS ({detail})")
    return f"    {'ok  ' if e.ok and not uncaught(e) else 'FAIL'} {e.name}: {'; '.join(comps)}{_fault_text(e)}"


def entry_lines(es: list[Entry]) -> list[str]:
    """One line per entry; passing attributes that have only the regeneration
    comparison are named together on one line per group (where the group's first
    such attribute comes)."""
    out: list = []
    groups: dict[str, list[str]] = {}
    for e in es:
        simple = (e.kind == "attribute" and e.ok and not e.faults and [c for c, _, _ in e.comps] == ["regeneration"])
        if simple:
            par, _, attr = e.name.rpartition(".")
            if par not in groups:
                groups[par] = []
                out.append(par)
            groups[par].append(attr)
        else:
            out.append(e)
    return [entry_line(x) if isinstance(x, Entry) else f"    ok   {x}: {', '.join(groups[x])} (regeneration: equal)"
            for x in out]
