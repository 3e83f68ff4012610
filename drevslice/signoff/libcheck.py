"""Gate 6: the Liberty files, for every cell from its rule-table row, its platform role
and drevslice.logic.

    python -m drevslice.signoff.libcheck [cell ...]

Cells are those named, or every cell of the rule table.  A cell of role `logic`
(platform/config.yaml roles.logic) gets checks 2 to 5, the `tap` cell (roles.tap)
check 6; a cell of any other role fails (gate 6 has no check for it).

1. Regeneration: the characteriser runs again (drevslice.char.characterise on the
   logic cells named, into runs/libcheck/regen): the same deterministic
   characterisation with the same tools, so its limit is the Liberty's printed
   resolution, not a timing tolerance.  Every measured figure (timing values and pin
   capacitances printed with 7 decimals, 1e-07 ns and 1e-07 pF; leakage values and
   cell_leakage_power with 9, 1e-09 nW) of every committed Liberty must lie within one
   unit of its last printed digit of the regenerated one (a rounding flip), never
   more than the specification's tolerances.regenerate_rel (or regenerate_abs_ns for
   times); every other number (index, area, limits, ...) and every string must be
   equal; same groups, same attributes (the run's `date` and `comment` aside).  Cell
   entries of rule-table cells not named are left out of this comparison (on both
   sides).
2. Timing groups = logic: per logic cell and corner, the output pins' timing groups
   are exactly drevslice.logic.arcs(cell): one group per arc (output, related_pin,
   when), with the arc's timing_sense and sdf_cond; a missing, doubled or extra group
   fails with its when and sense.  A powered cell (a device with a drain, gate or
   source on a power pin in its schematic) has one internal_power group per arc too,
   related_pg_pin VPWR, with rise_power and fall_power tables; a pass cell has none.
   The input and output pins are the row's, each output's `function` gives the row's
   logic on every code.
3. OpenSTA reads each committed Liberty and, per logic cell, links a one-instance
   netlist built from the row's pins and, under platform/drevslice.sdc, reports
   every path of every related pin -> output pair that has an arc (in_<pin> ->
   u1/<pin> -> u1/<output> -> out_<output>, max and min, one more path asked for
   than the Liberty gives); per output edge, the cell delays it reports must equal,
   one for one, this module's own bilinear interpolation of each of the pair's
   timing groups at the SDC's input transition and load, times the SDC's late /
   early derate (to OpenSTA's printed 6 digits).
4. Verilog: every specify path of cells/<cell>/<name>.v must be one Liberty timing
   group (pin, output, when), every group one path, its delays equal to the
   Liberty's at the stated point.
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
6. Tap entry (roles.tap): area from the row's sites, dont_touch and dont_use, pg_pins
   the row's power pins, no signal pin.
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

Problems are named with their cell; the report ends with a verdict per cell.  Exit
non-zero on any miss, on a missing file, tool or section, or on an unreadable result.
Report: runs/reports/libcheck.txt (section 7 there gives each cell's count of entries and
every entry that fails; every entry's line is in runs/libcheck/entries.txt).
"""
from __future__ import annotations

import datetime as _dt
import json
import re
import sys
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .. import logic
from ..char import liberty
from ..char.liberty import Group, LibertyError
from ..logic import LogicError
from ..char.deck import SUPPLY
from ..pdk import kit_dir
from ..cli import gate_args, given_text, run_main
from ..report import finish, report_path
from ..rules import ROOT, TableError, cell, cell_names, full_name, platform, rules, spec
from ..tools import ToolError, hang_guard, need, run, run_dir

REPORT = report_path("libcheck")
BENCH = ROOT / "tests" / "gate6_liberty" / "independent" / "bench.py"
SDC = ROOT / "platform" / "drevslice.sdc"
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")      # internal_power tables of a powered cell (pJ)
TABLE_KINDS = TIME_KINDS + POWER_KINDS
RUN_ATTRS = ("date", "comment")     # differ from run to run by nature
BENCH_POINTS = ((0, 3), (3, 0))     # opposite corners of a 4 x 4 table (a pass cell's)
BENCH_SPOTS = ((0, -1), (-1, 0))    # the same corners of any table: a negative position counts from the end
# the kit's power and bias pin names and the level (fraction of VDD) the bench puts on them
SUPPLY_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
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


# ------------------------------------------------------------------ 1. regeneration
# Figures the characteriser measures: the regeneration compare allows them one unit of
# their last printed digit (the rerun is the same deterministic characterisation with
# the same tools); every other number and every string must be equal.
MEASURED = ("values", "capacitance", "rise_capacitance", "fall_capacitance", "value", "cell_leakage_power")


def _dec(t) -> Decimal | None:
    try:
        d = Decimal(str(t).strip())
    except InvalidOperation:
        return None
    return d if d.is_finite() else None


def places(t: str) -> int | None:
    """Digits printed after the decimal point ('0.0512133' -> 7, '2' -> 0); None for a
    number in exponent form or no number."""
    t = str(t).strip()
    if _dec(t) is None or "e" in t.lower():
        return None
    return len(t.split(".", 1)[1]) if "." in t else 0


def printed_limit(tok: str, ref: float, spec_tol: float) -> Decimal | None:
    """The regeneration compare's allowance for a measured figure printed as `tok`: one
    unit of its last printed digit, and never more than the specification's tolerance
    (spec_tol, for the reference value); None when the token is no plain number."""
    p = places(tok)
    if p is None:
        return None
    return min(Decimal(1).scaleb(-p), Decimal(repr(float(spec_tol))))


def figure_diff(ta: str, tb: str, spec_tol: float) -> str | None:
    """None when the committed figure `ta` lies within the printed resolution of the
    regenerated `tb`; else what differs."""
    a, b = _dec(ta), _dec(tb)
    if a is None or b is None:
        return None if str(ta).strip() == str(tb).strip() else f"committed '{ta}', regenerated '{tb}'"
    pa, pb = places(ta), places(tb)
    if pa is None or pa != pb:
        return f"committed {ta}, regenerated {tb}: printed with other digits"
    lim = printed_limit(tb, float(b), spec_tol)
    if abs(a - b) <= lim:
        return None
    unit = Decimal(1).scaleb(-pb)
    return (f"committed {ta}, regenerated {tb}: {abs(a - b) / unit:g} units of the last printed "
            f"digit ({float(unit):.0e}), allowed {lim / unit:g}")


def _items(v) -> list[str]:
    """The comma-separated items of an attribute value (a complex attribute's arguments
    and a values list's rows split at their commas)."""
    out = []
    for x in (v if isinstance(v, list) else [v]):
        out += [t.strip() for t in str(x).split(",")]
    return out


def value_diff(va, vb) -> str | None:
    """None when an attribute that is no measured figure is the same on both sides:
    numbers equal (as printed decimals), everything else equal as text."""
    if isinstance(va, list) != isinstance(vb, list):
        return f"committed {va}, regenerated {vb}"
    ia, ib = _items(va), _items(vb)
    if len(ia) != len(ib):
        return f"committed {len(ia)} items, regenerated {len(ib)}"
    for x, y in zip(ia, ib):
        dx, dy = _dec(x), _dec(y)
        same = (dx == dy) if (dx is not None and dy is not None) else (x == y)
        if not same:
            return f"committed '{va if not isinstance(va, list) else ', '.join(map(str, va))}', " \
                   f"regenerated '{vb if not isinstance(vb, list) else ', '.join(map(str, vb))}'"
    return None


def grid(g: Group) -> list[list[str]]:
    """The printed values of a table group, row by row (over index_1)."""
    raw = g.attr("values")
    return [[t.strip() for t in str(r).split(",") if t.strip()] for r in (raw if isinstance(raw, list) else [raw])]


def table_diffs(a: Group, b: Group, tl: dict) -> list[str]:
    """What differs between a committed and a regenerated table group: index_1 and
    index_2 exactly, every value within its printed resolution (never more than the
    specification's regenerate_rel, or regenerate_abs_ns for a time)."""
    abs_ = tl["regenerate_abs_ns"] if a.kind in TIME_KINDS else 0.0
    out = []
    if a.args != b.args:
        out.append(f"template {a.args}, regenerated {b.args}")
    an, bn = sorted(n for n, _ in a.attrs), sorted(n for n, _ in b.attrs)
    if an != bn:
        out.append(f"attributes {sorted(set(an) ^ set(bn))} in one file only (or given a different number of times)")
        return out
    for name in ("index_1", "index_2"):
        if name in an:
            d = value_diff(a.attr(name), b.attr(name))
            if d:
                out.append(f"{name}: {d}")
    if "values" not in an:
        return out + ["no values"]
    ga, gb = grid(a), grid(b)
    if [len(r) for r in ga] != [len(r) for r in gb]:
        return out + [f"values: {[len(r) for r in ga]} numbers per row committed, {[len(r) for r in gb]} regenerated"]
    for i, (ra, rb) in enumerate(zip(ga, gb)):
        for j, (x, y) in enumerate(zip(ra, rb)):
            ref = _dec(y)
            d = figure_diff(x, y, tol(float(ref) if ref is not None else 0.0, tl["regenerate_rel"], abs_))
            if d:
                out.append(f"values[{i}][{j}]: {d}")
    return out


def _first(g: Group, name: str):
    vals = [v for n, v in g.attrs if n == name]
    return vals[0] if vals else None


def _short(full: str) -> str:
    for n in cell_names():
        if full_name(n) == full:
            return n
    return full


def _when(g: Group, who: str) -> str:
    w = _first(g, "when")
    if who in logic.logic_cells():
        try:
            return canon(w, logic.pairs(who))
        except (CheckError, LogicError):
            pass
    return "" if w is None else str(w)


def label(g: Group, who: str) -> str:
    """A group's name in an entry path; timing and leakage groups by pin and condition."""
    if g.kind == "cell":
        return f"cell({_short(g.args[0]) if g.args else ''})"
    if g.kind in TABLE_KINDS:
        return g.kind                # its template is compared with the table
    if g.kind == "timing":
        return timing_label(_first(g, "related_pin"), _when(g, who))
    if g.kind == "internal_power":
        return power_label(_first(g, "related_pin"), _when(g, who))
    if g.kind == "leakage_power":
        w = _when(g, who)
        return f"leakage_power(when {w})" if w else "leakage_power()"
    return f"{g.kind}({','.join(g.args)})"


def _join(path: str, lab: str) -> str:
    return f"{path}/{lab}" if path else lab


def regen_entries(corner: str, a: Group, b: Group, tl: dict) -> list[Entry]:
    """Every entry of committed library `a` with its regeneration comparison against
    regenerated `b`: a timing table at once (index_1, index_2 equal, every value within
    one unit of its last printed digit), each other measured figure within one unit of
    its last printed digit, each other attribute equal; a group or an attribute in one
    file only is a failing entry of its own."""
    out: list[Entry] = []

    def walk(ga: Group, gb: Group, path: str, who: str) -> None:
        if ga.kind in TABLE_KINDS:
            d = table_diffs(ga, gb, tl)
            n = sum(len(r) for r in grid(ga)) if "values" in [x for x, _ in ga.attrs] else 0
            e = Entry(corner, who, path, "table")
            e.add("regeneration", not d, "; ".join(d) if d else f"{n} values")
            out.append(e)
            return
        an = [n for n, _ in ga.attrs if n not in RUN_ATTRS]
        bn = [n for n, _ in gb.attrs if n not in RUN_ATTRS]
        for name in list(dict.fromkeys(an + bn)):
            vas = [v for n, v in ga.attrs if n == name]
            vbs = [v for n, v in gb.attrs if n == name]
            measured = name in MEASURED
            e = Entry(corner, who, f"{path or 'library'}.{name}", "figure" if measured else "attribute")
            if len(vas) != len(vbs):
                e.add("regeneration", False, f"given {len(vas)} times committed, {len(vbs)} regenerated")
            else:
                ds = []
                for va, vb in zip(vas, vbs):
                    if measured:
                        ref = _dec(vb)
                        d = figure_diff(str(va), str(vb),
                                        tol(float(ref) if ref is not None else 0.0, tl["regenerate_rel"]))
                    else:
                        d = value_diff(va, vb)
                    if d:
                        ds.append(d)
                e.add("regeneration", not ds, "; ".join(ds))
            out.append(e)
        la: dict = {}
        for g in ga.groups:
            w = _short(g.args[0]) if g.kind == "cell" and g.args else who
            la.setdefault(label(g, w), []).append((g, w))
        lb: dict = {}
        for g in gb.groups:
            w = _short(g.args[0]) if g.kind == "cell" and g.args else who
            lb.setdefault(label(g, w), []).append((g, w))
        for lab in list(dict.fromkeys(list(la) + list(lb))):
            xa, xb = la.get(lab, []), lb.get(lab, [])
            if len(xa) != len(xb):
                w = (xa or xb)[0][1]
                e = Entry(corner, w, _join(path, lab), "group")
                e.add("regeneration", False, f"{len(xa)} times committed, {len(xb)} regenerated")
                out.append(e)
                continue
            for (x, w), (y, _) in zip(xa, xb):
                walk(x, y, _join(path, lab), w)

    walk(a, b, "", LIBRARY)
    return out


def printed_digits(lib: Group) -> dict[str, list[int]]:
    """Per kind of measured figure (timing values, pin capacitances, leakage), the
    numbers of decimals it is printed with in a library."""
    out: dict[str, set] = {}

    def walk(g: Group) -> None:
        for name, v in g.attrs:
            if name not in MEASURED:
                continue
            what = ("internal power (pJ)" if name == "values" and g.kind in POWER_KINDS
                    else "timing values (ns)" if name == "values" else "pin capacitances (pF)"
                    if name.endswith("capacitance") else "leakage (nW)")
            for x in _items(v):
                p = places(x)
                if p is not None:
                    out.setdefault(what, set()).add(p)
        for s in g.groups:
            walk(s)
    walk(lib)
    return {k: sorted(v) for k, v in out.items()}


def compare_groups(a: Group, b: Group, tl: dict) -> list[str]:
    """The failing entries of committed `a` against regenerated `b`, as 'entry: what
    differs' (an empty list: every entry within its limit)."""
    return [f"{e.name}: {e.comps[0][2]}" for e in regen_entries("", a, b, tl) if not e.ok]


def without_cells(lib: Group, drop: set[str]) -> Group:
    """A shallow copy of a library without the cell groups named in `drop`."""
    return Group(lib.kind, list(lib.args), list(lib.attrs),
                 [g for g in lib.groups if not (g.kind == "cell" and g.args and g.args[0] in drop)],
                 lib.line)


def regen_compare(committed_libs: dict, regenerated: dict, tl: dict,
                  drop: set[str] = frozenset()) -> dict[str, list[Entry]]:
    """Per corner, every entry of the committed Liberty with its regeneration
    comparison (cell groups named in `drop` left out on both sides); a corner missing
    on either side is one failing entry."""
    out = {}
    for c in sorted(set(committed_libs) | set(regenerated)):
        if c not in committed_libs or c not in regenerated:
            e = Entry(c, LIBRARY, "library", "group")
            e.add("regeneration", False, f"corner {c} only {'committed' if c in committed_libs else 'regenerated'}")
            out[c] = [e]
            continue
        out[c] = regen_entries(c, without_cells(committed_libs[c], drop), without_cells(regenerated[c], drop), tl)
    return out


def regenerate(logic_named: list[str]) -> dict[str, Path]:
    from ..char.characterise import characterise
    out = run_dir("libcheck", "regen", "lib")
    return characterise(out, runs=("libcheck", "regen"), cells=logic_named or None,
                        cmd="python -m drevslice.char.characterise (regenerated by libcheck)")


def netlist_of(cellname: str) -> Path:
    """The extracted netlist the regeneration simulated (the bench simulates it too)."""
    from ..char.characterise import netlist_path
    p = netlist_path(cellname, ("libcheck", "regen"))
    if not p.is_file():
        raise CheckError(f"extracted netlist {p} is missing")
    return p


# ------------------------------------------------------------------ roles
def roles_of(cells: list[str]) -> dict[str, str]:
    """Cell -> its role in platform/config.yaml roles; a cell in no role, or in a
    role this gate has no check for, is an error."""
    roles = platform().get("roles")
    if not isinstance(roles, dict):
        raise CheckError("platform/config.yaml: roles is missing")
    where: dict[str, list[str]] = {}
    for r, v in roles.items():
        for n in (v if isinstance(v, list) else [v] if v else []):
            where.setdefault(n, []).append(r)
    out = {}
    for c in cells:
        cell(c)                      # a row in the rule table, or TableError
        rs = where.get(c, [])
        if len(rs) != 1:
            raise CheckError(f"platform/config.yaml roles: cell '{c}' is in {len(rs)} roles {rs}, expected one")
        if rs[0] not in ("logic", "tap"):
            raise CheckError(f"cell '{c}': gate 6 has no check for role '{rs[0]}'")
        if rs[0] == "logic" and c not in logic.logic_cells():
            raise CheckError(f"cell '{c}' of role logic has no outputs in tech/rules.yaml")
        out[c] = rs[0]
    return out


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


def arc_keys(cellname: str) -> dict[tuple, "logic.Arc"]:
    order = logic.pairs(cellname)
    return {(a.output, a.pin, canon(a.when_text, order)): a for a in logic.arcs(cellname)}


def _d(k: tuple) -> str:
    return f"{k[1]}->{k[0]} when '{k[2]}'"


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


def is_powered(cellname: str) -> bool:
    """A cell with a device on a power pin (its schematic): internal power in its Liberty."""
    from ..char.characterise import CharError, powered
    try:
        return powered(cellname)
    except CharError as e:
        raise CheckError(str(e)) from None


def bench_points(cellname: str) -> tuple[tuple[int, int], ...]:
    """The table points the bench re-simulates for a cell: (0, last) and (last, 0) of its
    tables (a powered cell's index is the specification's powered_input_transition)."""
    from ..char.characterise import CharError, powered_index
    ch = spec()["characterisation"]
    try:
        ni = len(powered_index()) if is_powered(cellname) else len(ch["input_transition"])
    except CharError as e:
        raise CheckError(str(e)) from None
    nj = len(ch["output_load"])
    return tuple((i % ni, j % nj) for i, j in BENCH_SPOTS)


def power_groups(lib: Group, cellname: str) -> dict[tuple, Group]:
    """(output, related pin, when in pair order) -> internal_power group."""
    return pin_groups(lib, cellname, "internal_power")


def interp(tab: dict, x: float, y: float) -> float:
    """Bilinear interpolation (linear extrapolation outside) of a Liberty table."""
    def seg(idx, v):
        if len(idx) < 2:
            raise CheckError("index with fewer than two points")
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k
    i1, i2, vals = tab["index_1"], tab["index_2"], tab["values"]
    i, j = seg(i1, x), seg(i2, y)
    tx = (x - i1[i]) / (i1[i + 1] - i1[i])
    ty = (y - i2[j]) / (i2[j + 1] - i2[j])
    v00, v01 = vals[i][j], vals[i][j + 1]
    v10, v11 = vals[i + 1][j], vals[i + 1][j + 1]
    return (v00 * (1 - tx) * (1 - ty) + v01 * (1 - tx) * ty + v10 * tx * (1 - ty) + v11 * tx * ty)


# ------------------------------------------------------------------ 3. OpenSTA
def sdc_values(text: str) -> dict:
    def one(pat):
        m = re.findall(pat, text, re.M)
        if len(m) != 1:
            raise CheckError(f"SDC: {len(m)} lines match '{pat}', expected one")
        return float(m[0])
    return {"input_transition": one(r"^set_input_transition\s+([-\d.eE+]+)"),
            "load": one(r"^set_load\s+([-\d.eE+]+)"),
            "late": one(r"^set_timing_derate\s+-late\s+([-\d.eE+]+)"),
            "early": one(r"^set_timing_derate\s+-early\s+([-\d.eE+]+)")}


def sta_delay(report: str, output: str = "Q") -> float:
    """The delay column of the one u1/<output> line of a report_checks text report."""
    hits = sta_delays(report, output)
    if len(hits) != 1:
        raise CheckError(f"OpenSTA report: {len(hits)} lines for u1/{output}, expected one")
    return hits[0][1]


def sta_delays(report: str, output: str) -> list[tuple[str, float]]:
    """(output edge 'rise' or 'fall', delay column) of every u1/<output> line of a
    report_checks text report (one per path); a line it cannot read is an error."""
    o = re.escape(output)
    out = []
    for ln in report.splitlines():
        if not re.search(rf"\su1/{o}\s+\(", ln):
            continue
        m = re.match(rf"^\s*([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+u1/{o}\s+\(", ln)
        if not m:
            raise CheckError(f"OpenSTA report: cannot read '{ln.strip()}'")
        out.append(("rise" if m.group(3) == "^" else "fall", float(m.group(1))))
    return out


def sta_every_path(groups: dict, output: str, pin: str, slew: float, load: float,
                   derate: float) -> dict[str, list[float]]:
    """Per output edge, the sorted cell delays OpenSTA should give on the paths from
    pin to output: one per timing group of the pair (cell_rise for 'rise', cell_fall
    for 'fall'), interpolated, times the derate."""
    out: dict[str, list[float]] = {"rise": [], "fall": []}
    for (o, p, _), tg in groups.items():
        if o == output and p == pin:
            for e in out:
                out[e].append(interp(liberty.table(tg.one(f"cell_{e}")), slew, load) * derate)
    if not out["rise"]:
        raise CheckError(f"no arc {pin} -> {output}")
    return {e: sorted(v) for e, v in out.items()}


def sta_pairs(cellname: str) -> list[tuple[str, str]]:
    """(related pin, output) of every arc, once each, in arc order."""
    return list(dict.fromkeys((a.pin, a.output) for a in logic.arcs(cellname)))


def sta_netlist(cellname: str) -> str:
    """A one-instance Verilog netlist of the cell: top port in_<pin> / out_<pin> on each
    of the row's signal pins."""
    row = cell(cellname)
    ins = [f"in_{p}" for p in row["inputs"]]
    outs = [f"out_{o}" for o in row["outputs"]]
    conns = [f".{p}(in_{p})" for p in row["inputs"]] + [f".{o}(out_{o})" for o in row["outputs"]]
    return (f"module top ({', '.join(ins + outs)});\n  input {', '.join(ins)};\n"
            f"  output {', '.join(outs)};\n  {full_name(cellname)} u1 ({', '.join(conns)});\nendmodule\n")


def sta_check(lib_path: Path, lib: Group, cellname: str, corner: str,
              rundir: Path) -> tuple[list[str], list[str]]:
    """Problems and report lines of timing every related pin -> output pair of the
    cell with OpenSTA: every path (each timing group, each output edge) of the pair,
    max and min, against the Liberty interpolated x derate."""
    if not SDC.is_file():
        raise CheckError(f"{SDC} is missing")
    sv = sdc_values(SDC.read_text())
    groups = timing_groups(lib, cellname)
    pairs = sta_pairs(cellname)
    want = {}
    for pin, o in pairs:
        for d, derate in (("max", sv["late"]), ("min", sv["early"])):
            want[(pin, o, d)] = sta_every_path(groups, o, pin, sv["input_transition"], sv["load"], derate)
    (rundir / "top.v").write_text(sta_netlist(cellname))
    tcl = [f"read_liberty {lib_path}", "read_verilog top.v", "link_design top", f"source {SDC}"]
    for (pin, o, d), w in want.items():
        # one more path than the Liberty gives, so that an extra path shows
        n = len(w["rise"]) + len(w["fall"]) + 1
        tcl += [f"puts \"DREVSLICE_BEGIN {pin} {o} {d}\"",
                f"report_checks -from [get_ports in_{pin}] -to [get_ports out_{o}] -path_delay {d} "
                f"-group_path_count {n} -endpoint_path_count {n} -digits 6 -fields {{input_pins}}"]
    tcl += ["puts DREVSLICE_END", "exit"]
    (rundir / "run.tcl").write_text("\n".join(tcl) + "\n")
    p = run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], rundir, "sta.log")
    out = p.stdout + p.stderr
    if "DREVSLICE_END" not in out:
        raise CheckError(f"OpenSTA did not reach the end of its script; log {rundir / 'sta.log'}")
    errs = [ln for ln in out.splitlines() if re.match(r"^\s*(Error|\[ERROR)", ln)]
    if errs:
        raise CheckError(f"OpenSTA: {errs[0].strip()}; log {rundir / 'sta.log'}")
    probs = [f"{corner}: OpenSTA warning: {w.strip()}" for w in out.splitlines() if "Warning" in w]
    sections = re.split(r"^DREVSLICE_(?:BEGIN|END)\b", out, flags=re.M)
    heads = re.findall(r"^DREVSLICE_BEGIN (\S+) (\S+) (max|min)\s*$", out, re.M)
    if heads != list(want) or len(sections) != len(heads) + 2:
        raise CheckError(f"OpenSTA log: {len(heads)} report sections, expected {len(want)}; "
                         f"log {rundir / 'sta.log'}")
    lines = []
    for (pin, o, d), body in zip(heads, sections[1:-1]):
        if "No paths found" in body:
            raise CheckError(f"OpenSTA found no {d} path in_{pin} -> out_{o}")
        got = sta_delays(body, o)
        for e in ("rise", "fall"):
            g = sorted(x for edge, x in got if edge == e)
            w = want[(pin, o, d)][e]
            # OpenSTA prints 6 digits: allow that rounding on top of nothing else
            ok = len(g) == len(w) and all(abs(x - y) <= 1e-6 + 1e-6 * abs(y) for x, y in zip(g, w))
            lines.append(f"    {pin:>4}->{o:<4} {d} {e}: OpenSTA {', '.join(f'{x:.6f}' for x in g)} ns; "
                         f"Liberty x derate {', '.join(f'{x:.6f}' for x in w)}  {'ok' if ok else 'MISS'}")
            if not ok:
                probs.append(f"{corner}: OpenSTA {d} paths {pin}->{o} (output {e}): "
                             f"{', '.join(f'{x:.6f}' for x in g) or 'none'} ns, the Liberty interpolated x "
                             f"derate gives {', '.join(f'{x:.6f}' for x in w)} ns")
    return probs, lines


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


# ------------------------------------------------------------------ 5. independent bench
code_label = logic.code_text         # a code as a `when` text over every pair: '!C&A&!B'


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


def compare_static(lib: Group, cellname: str, res: dict, rel: float) -> tuple[list[str], list[dict]]:
    """(problems of the bench's measurements, one record per pin capacitance, leakage
    value and cell_leakage_power of one cell at one corner): its entry name, type,
    table and bench value, whether within, and per planted fault whether this figure's
    comparison would catch it."""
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
    for pin in row["inputs"]:
        meas = [c for c in caps if c["pin"] == pin]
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
            pin_alt = [c["cap_pf"] for c in caps if c["pin"] == other_pin]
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
    delivered; both rails of the pair that switches are related pins of the same
    figure.  And the problems of the figures themselves."""
    order = logic.pairs(cellname)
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


# ------------------------------------------------------------------ planted faults, entry by entry
def _caught_in_print(alt: float | None, tok: str, spec_tol: float) -> bool | None:
    """Whether a committed figure holding `alt` in place of the regenerated `tok`
    (printed with the same digits) would fail the regeneration compare."""
    if alt is None:
        return None
    p = places(tok)
    b = _dec(tok)
    if p is None or b is None:
        return None
    a = Decimal(repr(float(alt))).quantize(Decimal(1).scaleb(-p))
    return abs(a - b) > printed_limit(tok, float(b), spec_tol)


def regen_timing_faults(regen: Group, cellname: str, tl: dict) -> dict[tuple, dict]:
    """Per table entry and bench point ((output, pin, when, kind, i, j)), per planted
    fault: would the regeneration compare catch it, the fault's value taken from the
    regenerated tables themselves (as faults_for does from the bench's)."""
    groups = timing_groups(regen, cellname)
    figs, toks = [], {}
    for (o, p, w), tg in groups.items():
        sense = tg.attr("timing_sense", None)
        for kind in TIME_KINDS:
            gr = grid(tg.one(kind))
            edge = "rise" if "rise" in kind else "fall"
            for i, j in bench_points(cellname):
                toks[(o, p, w, kind, i, j)] = gr[i][j]
                figs.append({"output": o, "pin": p, "when": w, "sense": sense, "kind": kind, "out_edge": edge,
                             "i": i, "j": j, "value": float(gr[i][j])})
    out = {}
    for e in figs:
        k = (e["output"], e["pin"], e["when"], e["kind"], e["i"], e["j"])
        st = tol(e["value"], tl["regenerate_rel"], tl["regenerate_abs_ns"])
        out[k] = {f: _caught_in_print(a, toks[k], st) for f, a in faults_for(e, figs).items()}
    return out


def regen_power_faults(regen: Group, cellname: str, tl: dict) -> dict[tuple, dict]:
    """Per internal power table entry and bench point ((output, pin, when, kind, i, j)),
    per planted fault: would the regeneration compare catch it, the fault's value taken
    from the regenerated tables themselves (as power_faults does from the bench's)."""
    figs, toks = [], {}
    for (o, p, w), g in power_groups(regen, cellname).items():
        for kind in POWER_KINDS:
            gr = grid(g.one(kind))
            for i, j in bench_points(cellname):
                toks[(o, p, w, kind, i, j)] = gr[i][j]
                figs.append({"output": o, "pin": p, "when": w, "kind": kind, "i": i, "j": j, "value": float(gr[i][j])})
    out = {}
    for e in figs:
        k = (e["output"], e["pin"], e["when"], e["kind"], e["i"], e["j"])
        out[k] = {f: _caught_in_print(a, toks[k], tol(e["value"], tl["regenerate_rel"]))
                  for f, a in power_faults(e, figs).items()}
    return out


def regen_static_faults(regen: Group, cellname: str, tl: dict, bench_records: list[dict]) -> dict[str, dict]:
    """Per pin capacitance and leakage entry (by entry name), per planted fault: would
    the regeneration compare catch it, the fault's value taken from the regenerated
    figures (min for max over conditions: the regenerated figure times the bench's
    smallest-to-largest ratio, the Liberty holding the largest only)."""
    g = regen.one("cell", full_name(cellname))
    row = cell(cellname)
    rl = logic.rails(cellname)
    dr = row["dual_rail"]
    order = logic.pairs(cellname)
    rel = tl["regenerate_rel"]
    out: dict[str, dict] = {}
    ratio = {r["name"]: r.get("least_ratio") for r in bench_records if r["type"] == "pin capacitance"}
    for pin in row["inputs"]:
        p = g.one("pin", pin)
        pair, inv = rl[pin]
        other = g.one("pin", pair if inv else dr[pair])
        for k in ("rise_capacitance", "fall_capacitance", "capacitance"):
            tok = str(p.attr(k))
            v = float(tok)
            edge = {"rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance"}.get(k)
            name = f"{pin_name(cellname, pin)}.{k}"
            alts = {"x2": 2 * v, "x0.5": v / 2, "swapped edge": float(p.attr(edge)) if edge else None,
                    "min for max (over conditions)": v * ratio[name] if ratio.get(name) is not None else None,
                    "swapped pin of the pair": float(other.attr(k))}
            out[name] = {f: _caught_in_print(a, tok, tol(v, rel)) for f, a in alts.items()}
    leaks = {canon(lk.attr("when", None), order): str(lk.attr("value")) for lk in g.sub("leakage_power")}
    for w, tok in leaks.items():
        v = float(tok)
        others = [float(x) for k, x in leaks.items() if k != w]
        alts = {"x2": 2 * v, "x0.5": v / 2,
                "swapped state": min(others, key=lambda x: abs(x - v)) if others else None}
        out[f"{leakage_name(cellname, w)}.value"] = {f: _caught_in_print(a, tok, tol(v, rel)) for f, a in alts.items()}
    tok = str(g.attr("cell_leakage_power"))
    v = float(tok)
    alts = {"x2": 2 * v, "x0.5": v / 2, "max for mean": max(float(x) for x in leaks.values()) if leaks else None}
    out[f"cell({cellname}).cell_leakage_power"] = {f: _caught_in_print(a, tok, tol(v, rel)) for f, a in alts.items()}
    return out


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


# ------------------------------------------------------------------ main
def committed(corner: str) -> Path:
    return ROOT / platform()["views"]["liberty"].format(corner=corner)


ENTRIES = "entries.txt"      # section 7 in full, in the run folder (runs/libcheck/)
REQUIRED_CAUGHT = {"delay": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                             "swapped sense (by condition)"),
                   "transition": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                                  "swapped sense (by condition)"),
                   "pin capacitance": ("x2", "x0.5"),
                   "leakage": ("x2", "x0.5"),
                   "internal power": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)")}
CHECK_ERRORS = (CheckError, LibertyError, LogicError, ToolError, TableError, KeyError, ValueError)


def shown(path: Path) -> str:
    """A run file's path as the report gives it: relative to the project where it lies in it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _err(e: Exception) -> str:
    return f"{type(e).__name__}: {e}" if isinstance(e, (KeyError, ValueError)) else str(e)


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


def check(cells: list[str]) -> tuple[bool, list[str]]:
    sp = spec()
    tl = sp["tolerances"]
    corners = list(sp["corners"])
    roles = roles_of(cells)
    logic_named = [c for c in cells if roles[c] == "logic"]
    taps = [c for c in cells if roles[c] == "tap"]
    for t in ("ngspice", "magic", "sta"):
        need(t)
    # every input is looked for before the long runs start
    from ..views.verilog import stated_point, verilog_path
    needed = [committed(c) for c in corners]
    if logic_named:
        needed += [BENCH, SDC] + [verilog_path(c) for c in logic_named]
    for f in needed:
        if not Path(f).is_file():
            raise CheckError(f"{f} is missing")
    lines: list[str] = []
    probs: dict[str, list[str]] = {c: [] for c in cells}
    entries: dict[tuple[str, str], Entry] = {}

    def add(who: str, msg: str) -> None:
        probs.setdefault(who, []).append(msg)

    def entry(corner: str, who: str, name: str, kind: str) -> Entry:
        if (corner, name) not in entries:
            entries[(corner, name)] = Entry(corner, who, name, kind)
        return entries[(corner, name)]

    libs = {}
    for c in corners:
        libs[c] = liberty.read(committed(c))
        cm = libs[c].attr("comment", "")
        drive = sp["characterisation"]["pass_input_drive"]
        if f"drive {drive}" not in cm:
            add(LIBRARY, f"{committed(c).name}: the comment does not state the input drive '{drive}'")
    # 1. regeneration
    regen = {c: liberty.read(p) for c, p in regenerate(logic_named).items()}
    drop = {full_name(n) for n in cell_names() if n not in cells}
    digits: dict[str, set] = {}
    for lib in libs.values():
        for k, v in printed_digits(lib).items():
            digits.setdefault(k, set()).update(v)
    shown_digits = "; ".join(f"{k} {', '.join(f'{p} decimals (1e-{p:02d})' for p in sorted(v))}"
                             for k, v in digits.items())
    lines.append(f"1. regeneration (the same characterisation rerun): every measured figure within one unit of "
                 f"its last printed digit (committed: {shown_digits}), never more than the specification's "
                 f"{tl['regenerate_rel'] * 100:g} % or {tl['regenerate_abs_ns'] * 1000:g} ps; every other "
                 f"number and string equal"
                 + (f"; entries of cells not named left out: {sorted(drop)}" if drop else "") + ":")
    for c, es in regen_compare(libs, regen, tl, drop).items():
        for e in es:
            name, k = e.name, 2
            while (c, name) in entries:
                name, k = f"{e.name} #{k}", k + 1
            e.name = name
            entries[(c, name)] = e
        bad = [e for e in es if not e.ok]
        lines.append(f"  {c}: {len(es)} entries compared, "
                     f"{'every one within its limit' if not bad else f'{len(bad)} outside their limit'}")
    # 2. timing groups against the logic
    lines.append("2. timing groups = drevslice.logic.arcs (related_pin, when, timing_sense, sdf_cond), "
                 "internal_power groups = the same arcs in a powered cell (related_pg_pin, both tables) and none "
                 "in a pass cell, pins and functions = the rule-table row:")
    for n in logic_named:
        for c in corners:
            try:
                p = arcs_check(libs[c], n)
                what = f"{len(logic.arcs(n))} arcs"
            except CHECK_ERRORS as e:
                p, what = [_err(e)], "unreadable"
            lines.append(f"  {n} {c}: {what} {'ok' if not p else 'MISS'}")
            for x in p:
                add(n, f"{c} timing groups: {x}")
    # 3. OpenSTA
    lines.append("3. OpenSTA: in_<pin> -> u1 -> out_<output> for every related pin -> output pair "
                 "of each logic cell, under platform/drevslice.sdc:")
    for n in logic_named:
        for c in corners:
            rd = run_dir("libcheck", "sta", n, c)
            try:
                p, detail = sta_check(committed(c), libs[c], n, c, rd)
            except CHECK_ERRORS as e:
                p, detail = [f"{c}: {_err(e)}"], []
            (rd / "compare.txt").write_text("\n".join(detail) + "\n")
            lines.append(f"  {n} {c}: {len(sta_pairs(n))} pairs, every path max and min, "
                         f"{'ok' if not p else 'MISS'} (each: {shown(rd / 'compare.txt')})")
            lines += [x for x in detail if not x.endswith("ok")]
            for x in p:
                add(n, x)
    # 4. Verilog
    corner, i, j = stated_point()
    lines.append(f"4. Verilog specify = Liberty {corner} at ({i},{j}) (each table's delay: its entry in 7.):")
    for n in logic_named:
        try:
            p, recs = verilog_records(verilog_path(n).read_text(), libs[corner], n, i, j)
        except CHECK_ERRORS as e:
            p, recs = [_err(e)], {}
        for (o, pin, when, kind), (ok, detail) in recs.items():
            entry(corner, n, table_name(n, o, pin, when, kind), "table").add(f"Verilog ({i},{j})", ok, detail)
        nbad = sum(1 for ok, _ in recs.values() if not ok)
        lines.append(f"  {n}: {len(recs)} delays, {'ok' if not (p or nbad) else 'MISS'}")
        for x in p:
            add(n, f"Verilog: {x}")
    # 5. independent bench
    if logic_named:
        lines.append(f"5. independent bench at points {list(BENCH_POINTS)} of the pass cells' tables and the "
                     f"same corners of the powered cells' ({', '.join(f'{n} {list(bench_points(n))}' for n in logic_named if is_powered(n)) or 'none'}) "
                     f"(timing within {tl['independent_rel'] * 100:g} % or {tl['independent_abs_ns'] * 1000:g} ps, "
                     f"capacitance, leakage and internal power (each output's share of an edge's {SUPPLY} energy, "
                     f"by the Liberty header's convention) within {tl['independent_rel'] * 100:g} %; each figure's result "
                     f"and the planted faults it would catch: its entry in 7.):")
        netlists = {}
        for n in logic_named:
            try:
                netlists[n] = netlist_of(n)
            except CheckError as e:
                add(n, f"bench: {e}")
        bench = None
        if netlists:
            rd = run_dir("libcheck", "bench")
            t0 = time.monotonic()
            try:
                bench = run_bench(netlists, corners, rd)
            except CHECK_ERRORS as e:
                for n in netlists:
                    add(n, f"bench: {_err(e)}")
            wall = time.monotonic() - t0
            if bench is not None:
                decks = []
                for c, co in bench.get("corners", {}).items():
                    for name, r in co.get("cells", {}).items():
                        decks.append(f"{name} {c} {r.get('ngspice_s')} s")
                lines.append(f"  bench wall time {wall:.0f} s, one ngspice deck per cell and corner, two at "
                             f"a time: {'; '.join(decks)}")
        for n in netlists if bench is not None else []:
            tally: dict = {}
            for c in corners:
                try:
                    res = bench["corners"][c]["cells"][full_name(n)]
                except (KeyError, TypeError):
                    add(n, f"{c} bench: no result for {full_name(n)}")
                    continue
                try:
                    p1, recs, senses = compare_timing(libs[c], n, res, tl["independent_rel"], tl["independent_abs_ns"])
                    p2, srecs = compare_static(libs[c], n, res, tl["independent_rel"])
                    p3, precs = compare_power(libs[c], n, res, tl["independent_rel"])
                    if is_powered(n) and not precs:
                        p3.append("no internal power figure compared (the cell is powered)")
                    rt = regen_timing_faults(regen[c], n, tl) if c in regen else {}
                    rs = regen_static_faults(regen[c], n, tl, srecs) if c in regen else {}
                    rp = regen_power_faults(regen[c], n, tl) if c in regen else {}
                except CHECK_ERRORS as e:
                    add(n, f"{c} bench: {_err(e)}")
                    continue
                detail = []
                for r in recs:
                    pt = (r["i"], r["j"])
                    e = entry(c, n, table_name(n, r["output"], r["pin"], r["when"], r["kind"]), "table")
                    d = f"table {r['table']:.7f} bench {r['bench']:.7f} ns, allowed {r['allowed']:.7f}"
                    e.add(f"bench ({r['i']},{r['j']})", r["ok"], d)
                    rk = (r["output"], r["pin"], r["when"], r["kind"], r["i"], r["j"])
                    for f, caught in r["faults"].items():
                        got = {"bench": caught, "regeneration": rt.get(rk, {}).get(f)}
                        if any(v is not None for v in got.values()):     # else the fault has no value here
                            e.faults[(f, pt)] = got
                    detail.append(f"    {e.name} at {pt}: {d}  {'ok' if r['ok'] else 'MISS'}")
                for (o, pin, when), s in senses.items():
                    e = entry(c, n, timing_name(n, o, pin, when) + ".timing_sense", "attribute")
                    ok = s["bench"] == [s["liberty"]]
                    e.add("bench sense", ok, f"Liberty {s['liberty']}, the bench sees {' and '.join(s['bench'])}")
                    has_regen = any(x == "regeneration" for x, _, _ in e.comps)
                    e.faults[("swapped sense (by condition)", None)] = {"bench": len(s["bench"]) == 1,
                                                                         "regeneration": has_regen}
                    detail.append(f"    {e.name}: Liberty {s['liberty']}, bench {' and '.join(s['bench'])}  "
                                  f"{'ok' if ok else 'MISS'}")
                for r in precs:
                    pt = (r["i"], r["j"])
                    e = entry(c, n, power_name(n, r["output"], r["pin"], r["when"], r["kind"]), "table")
                    d = f"table {r['table']:.7f} bench {r['bench']:.7f} pJ, allowed {r['allowed']:.7f}"
                    e.add(f"bench ({r['i']},{r['j']})", r["ok"], d)
                    rk = (r["output"], r["pin"], r["when"], r["kind"], r["i"], r["j"])
                    for f, caught in r["faults"].items():
                        got = {"bench": caught, "regeneration": rp.get(rk, {}).get(f)}
                        if any(v is not None for v in got.values()):     # else the fault has no value here
                            e.faults[(f, pt)] = got
                    detail.append(f"    {e.name} at {pt}: {d}  {'ok' if r['ok'] else 'MISS'}")
                for r in srecs:
                    e = entry(c, n, r["name"], "figure")
                    d = f"table {r['table']:.7g} bench {r['bench']:.7g} {r['unit']}, allowed {r['allowed']:.3g}"
                    e.add("bench", r["ok"], d)
                    for f, caught in r["faults"].items():
                        got = {"bench": caught, "regeneration": rs.get(r["name"], {}).get(f)}
                        if any(v is not None for v in got.values()):     # else the fault has no value here
                            e.faults[(f, None)] = got
                    detail.append(f"    {e.name}: {d}  {'ok' if r['ok'] else 'MISS'}")
                rd = run_dir("libcheck", "bench", full_name(n), c)
                (rd / "compare.txt").write_text("\n".join(detail) + "\n")
                n_ok = sum(1 for x in detail if x.endswith("ok"))
                lines.append(f"  {n} {c}: {'ok' if n_ok == len(detail) and not (p1 or p2 or p3) else 'MISS'} - "
                             f"{n_ok} of {len(detail)} figures within tolerance (each figure: "
                             f"{shown(rd / 'compare.txt')})")
                for x in p1 + p2 + p3:
                    add(n, f"{c} bench: {x}")
                for e in entries.values():
                    if e.corner != c or e.who != n or not e.faults:
                        continue
                    t = entry_type(e)
                    for (f, _), got in e.faults.items():
                        s = tally.setdefault((t, f), [0, 0, 0, 0])
                        s[0] += 1
                        s[1] += bool(got.get("bench"))
                        s[2] += bool(got.get("regeneration")) and not got.get("bench")
                        s[3] += not any(got.values())
            lines.append(f"  {n}: planted faults, entry by entry and point by point over both corners - caught by the "
                         "bench / by the regeneration compare only / by neither:")
            for (t, f), (m, b, r, z) in tally.items():
                lines.append(f"    {t} {f}: {b} / {r} / {z} of {m}")
            # the specification asks each entry type to be compared with the bench tightly
            # enough to catch these faults (a floor on the bench itself, beside each
            # entry's own verdict in 7.); the sense of every group, as seen by the bench
            floors = {("sense" if f == "swapped sense (by condition)" else t, f): t
                      for t, fs in REQUIRED_CAUGHT.items() for f in fs}
            for (typ, f), t in floors.items():
                m, b, _, _ = tally.get((typ, f), (0, 0, 0, 0))
                if typ == "sense" and (m == 0 or b < m):
                    add(n, f"the bench sees the sense of {b} of {m} timing groups: a swapped sense "
                           f"(by condition) would pass it elsewhere")
                elif typ != "sense" and b == 0 and (m > 0 or typ != "internal power" or is_powered(n)):
                    add(n, f"the bench comparison catches '{f}' for {t} at none of {m} entry points")
    # 6. tap
    if taps:
        lines.append("6. tap entry (platform roles.tap):")
    for n in taps:
        for c in corners:
            try:
                p = tap_check(libs[c], n)
            except CHECK_ERRORS as e:
                p = [_err(e)]
            lines.append(f"  {n} {c}: {'ok' if not p else 'MISS'}")
            for x in p:
                add(n, f"{c} tap entry: {x}")
    # 7. every entry on its own: every entry's line goes to the run folder (ENTRIES);
    # the report keeps each cell's count and the line of every entry that fails
    head7 = ("7. every entry, judged on its own comparisons: regeneration (1.), bench at its points (5.), "
             "Verilog (4.); planted faults per fault and bench point ((0, last)/(last, 0)): the comparisons of "
             "this entry that would catch it (B bench, R regeneration, - neither); a required fault "
             f"({'; '.join(f'{t}: ' + ', '.join(SHORT[f] for f in fs) for t, fs in REQUIRED_CAUGHT.items())}) "
             "that no comparison of the entry catches fails the entry:")
    entries_file = run_dir("libcheck") / ENTRIES
    lines.append(head7.rstrip(":") + f"; every entry's line: {shown(entries_file)}; below, each cell's "
                 "count and every entry that fails:")
    all7 = [head7]
    for e in entries.values():
        if not any(x == "regeneration" for x, _, _ in e.comps):
            e.add("regeneration", False, "no such entry in the committed and the regenerated Liberty")
    whos = list(cells) + [LIBRARY] + sorted({e.who for e in entries.values()} - set(cells) - {LIBRARY})
    for c in corners:
        for who in whos:
            es = [e for (cc, _), e in entries.items() if cc == c and e.who == who]
            if not es:
                continue
            nbad = sum(1 for e in es if not e.ok or uncaught(e))
            summary = f"  {c} {who}: {len(es)} entries, {'every one ok' if not nbad else f'{nbad} FAIL'}"
            lines.append(summary)
            all7.append(summary)
            el = entry_lines(es)
            all7 += el
            lines += [x for x in el if x.startswith("    FAIL ")]
            for e in es:
                for comp, ok, detail in e.comps:
                    if not ok:
                        add(e.who, f"{c} {e.name}: {comp}: {detail}")
                for x in uncaught(e):
                    add(e.who, f"{c} {e.name}: {x}")
    entries_file.write_text("\n".join(all7) + "\n")
    lines.append("verdict per cell:")
    for who in list(cells) + sorted(k for k in probs if k not in cells):
        ps = probs.get(who, [])
        if ps or who != LIBRARY:
            lines.append(f"  {who}: {'ok' if not ps else f'FAIL ({len(ps)} problems)'}")
    bad = [f"PROBLEM {who}: {x}" for who in list(cells) + sorted(k for k in probs if k not in cells)
           for x in probs.get(who, [])]
    return not bad, lines + bad


def main(argv: list[str]) -> int:
    cells = gate_args(argv, "python -m drevslice.signoff.libcheck").cells
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 6: Liberty (drevslice.signoff.libcheck)",
             f"# run: python -m drevslice.signoff.libcheck {' '.join(cells)}{given_text()}; {date}"]
    t0 = time.monotonic()
    try:
        ok, body = check(cells)
        lines += body
    except Exception as e:  # noqa: BLE001 - any crash, of this gate or of the characteriser, is a failure
        lines.append(f"ERROR {type(e).__name__}: {e}")
        ok = False
    lines.append(f"# wall time {time.monotonic() - t0:.0f} s")
    return finish(REPORT, lines, ok)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.libcheck"))
