"""Gate 6, check 1: the regeneration compare.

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

And, for the entries of check 7 (drevslice.signoff.libcheck.entries), per entry and
bench point whether the regeneration compare would catch each planted fault, the
fault's value taken from the regenerated figures (regen_timing_faults,
regen_power_faults, regen_static_faults).
"""
from __future__ import annotations

from decimal import Decimal, InvalidOperation
from pathlib import Path

from ... import logic
from ...char.liberty import Group
from ...logic import LogicError
from ...rules import cell, cell_names, full_name
from ...tools import run_dir
from .bench import bench_points, faults_for, power_faults
from .common import (LIBRARY, POWER_KINDS, TABLE_KINDS, TIME_KINDS, CheckError, Entry, canon, leakage_name,
                     pin_name, power_groups, power_label, timing_groups, timing_label, tol)

RUN_ATTRS = ("date", "comment")     # differ from run to run by nature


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
    from ...char.characterise import characterise
    out = run_dir("libcheck", "regen", "lib")
    return characterise(out, runs=("libcheck", "regen"), cells=logic_named or None,
                        cmd="python -m drevslice.char.characterise (regenerated by libcheck)")


def netlist_of(cellname: str) -> Path:
    """The extracted netlist the regeneration simulated (the bench simulates it too)."""
    from ...char.characterise import netlist_path
    p = netlist_path(cellname, ("libcheck", "regen"))
    if not p.is_file():
        raise CheckError(f"extracted netlist {p} is missing")
    return p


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
