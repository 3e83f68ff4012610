"""Gate 6, check 4: the Verilog specify paths.

4. Verilog: every specify path of cells/<cell>/<name>.v must be one Liberty timing
   group (pin, output, when), every group one path, its delays equal to the
   Liberty's at the stated point.
"""
from __future__ import annotations

import re

from ... import logic
from ...char import liberty
from ...char.liberty import Group
from .common import CheckError, _d, canon, sdf_terms, timing_groups


# ------------------------------------------------------------------ 4. Verilog
_SPEC_RE = re.compile(r"^\s*(?:if\s*\((.*?)\)\s*)?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-\d.eE+]+)\s*,"
                      r"\s*([-\d.eE+]+)\s*\)\s*;\s*$")


def verilog_paths(text: str) -> list[tuple]:
    """(pin, output, when, rise, fall) of every specify line; any other line inside
    the specify block is an error."""
    lines = [ln.split("//")[0].rstrip() for ln in text.splitlines()]
    starts = [k for k, ln in enumerate(lines) if ln.strip() == "specify"]
    ends = [k for k, ln in enumerate(lines) if ln.strip() == "endspecify"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{len(starts)} specify and {len(ends)} endspecify lines, expected one block")
    out = []
    for ln in lines[starts[0] + 1:ends[0]]:
        if not ln.strip():
            continue
        m = _SPEC_RE.match(ln)
        if not m:
            raise CheckError(f"unreadable specify line '{ln.strip()}'")
        when = sdf_terms(m.group(1)) if m.group(1) is not None else ""
        out.append((m.group(2), m.group(3), when, float(m.group(4)), float(m.group(5))))
    return out


def verilog_records(vtext: str, lib: Group, cellname: str, i: int,
                    j: int) -> tuple[list[str], dict[tuple, tuple[bool, str]]]:
    """(problems of the specify block as a whole, and per Liberty timing table
    (output, pin, when, cell_rise or cell_fall) whether its specify delay equals the
    table's value at (i, j))."""
    groups = timing_groups(lib, cellname)
    order = logic.pairs(cellname)
    probs = []
    recs: dict[tuple, tuple[bool, str]] = {}
    seen = set()
    for pin, o, when, r, f in verilog_paths(vtext):
        k = (o, pin, canon(when, order))
        if k in seen:
            probs.append(f"Verilog path {pin}->{o} if '{when}' given twice")
            continue
        if k not in groups:
            probs.append(f"Verilog path {pin}->{o} if '{when}': no such Liberty timing group")
            continue
        seen.add(k)
        tg = groups[k]
        for kind, v in (("cell_rise", r), ("cell_fall", f)):
            want = liberty.table(tg.one(kind))["values"][i][j]
            recs[(*k, kind)] = (v == want, f"specify {v:g}, Liberty ({i},{j}) {want:g}")
    for k in sorted(set(groups) - seen):
        probs.append(f"Liberty timing group {_d(k)} has no Verilog specify path")
    return probs, recs


def verilog_check(vtext: str, lib: Group, cellname: str, i: int, j: int) -> list[str]:
    probs, recs = verilog_records(vtext, lib, cellname, i, j)
    for (o, pin, when, kind), (ok, detail) in recs.items():
        if not ok:
            probs.append(f"Verilog {pin}->{o} if '{when}' {kind}: {detail}")
    return probs
