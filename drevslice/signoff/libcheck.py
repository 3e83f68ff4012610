"""Gate 6: the Liberty files, for every cell from its rule-table row, its platform role
and drevslice.logic.

    python -m drevslice.signoff.libcheck [cell ...]

Cells are those named, or every cell of the rule table.  A cell of role `logic`
(platform/config.yaml roles.logic) gets checks 2 to 5, the `tap` cell (roles.tap)
check 6; a cell of any other role fails (gate 6 has no check for it).

1. Regeneration: the characteriser runs again (drevslice.char.characterise on the
   logic cells named, into runs/libcheck/regen); every figure of every committed
   Liberty must lie within the specification's tolerance of the regenerated one
   (tolerances.regenerate_rel, or regenerate_abs_ns for times, whichever is larger);
   same groups, same attributes, same strings (the run's `date` and `comment` aside).
   Cell entries of rule-table cells not named are left out of this comparison (on
   both sides); any other difference is named with its cell, or with the library.
2. Timing groups = logic: per logic cell and corner, the output pins' timing groups
   are exactly drevslice.logic.arcs(cell): one group per arc (output, related_pin,
   when), with the arc's timing_sense and sdf_cond; a missing, doubled or extra group
   fails with its when and sense.  The input and output pins are the row's, each
   output's `function` gives the row's logic on every code.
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
   bench runs one ngspice deck per cell and corner (at most two at a time) at table
   points (0,3) and (3,0).  Every timing figure it measures must lie within
   tolerances.independent_rel or independent_abs_ns (whichever larger) of the table,
   the pin capacitance and the leakage within independent_rel; every arc must be
   measured on both edges at both points; the timing sense of every group must be
   the one the bench sees (from the output levels it measures) under the group's
   `when`.  For every entry type the report states which planted faults (x2, x0.5,
   swapped edge, swapped sense, min for max) the comparison would catch and, where it
   cannot, says so; x2, x0.5, swapped edge, min for max and swapped sense (by
   condition) must be caught for delay and transition of every cell.
6. Tap entry (roles.tap): area from the row's sites, dont_touch and dont_use, pg_pins
   the row's power pins, no signal pin.

Problems are named with their cell; the report ends with a verdict per cell.  Exit
non-zero on any miss, on a missing file, tool or section, or on an unreadable result.
Report: reports/libcheck.txt.
"""
from __future__ import annotations

import datetime as _dt
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from .. import logic
from ..char import liberty
from ..char.liberty import Group, LibertyError
from ..logic import LogicError
from ..pdk import kit_dir
from ..report import finish
from ..rules import ROOT, TableError, cell, cell_names, full_name, platform, rules, spec
from ..tools import ToolError, need, run, run_dir

REPORT = ROOT / "reports" / "libcheck.txt"
BENCH = ROOT / "tests" / "gate6_liberty" / "independent" / "bench.py"
SDC = ROOT / "platform" / "drevslice.sdc"
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RUN_ATTRS = ("date", "comment")     # differ from run to run by nature
BENCH_POINTS = ((0, 3), (3, 0))     # opposite corners of the table
# the kit's power and bias pin names and the level (fraction of VDD) the bench puts on them
SUPPLY_LEVEL = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
LIBRARY = "library"                 # problems of no one cell
BENCH_TIMEOUT_S = 3600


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


# ------------------------------------------------------------------ 1. regeneration
def _num(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        return None


def _key(g: Group) -> tuple:
    if g.kind == "timing":
        return ("timing", g.attr("related_pin"), g.attr("timing_sense"), g.attr("when", None))
    if g.kind == "leakage_power":
        return ("leakage_power", g.attr("when", None))
    return (g.kind, *g.args)


def _compare_attr(here: str, name: str, va, vb, rel: float, abs_: float) -> list[str]:
    out = []
    if name in ("values", "index_1", "index_2"):
        lista, listb = liberty.numbers(va), liberty.numbers(vb)
        if len(lista) != len(listb):
            return [f"{here}.{name}: {len(lista)} numbers against {len(listb)}"]
        for k, (x, y) in enumerate(zip(lista, listb)):
            if not within(x, y, rel, abs_):
                out.append(f"{here}.{name}[{k}]: committed {x:g}, regenerated {y:g}")
        return out
    if isinstance(va, list) or isinstance(vb, list):
        return [] if va == vb else [f"{here}.{name}: committed {va}, regenerated {vb}"]
    xa, xb = _num(va), _num(vb)
    if xa is not None and xb is not None:
        if not within(xa, xb, rel, 0.0):
            out.append(f"{here}.{name}: committed {xa:g}, regenerated {xb:g}")
    elif va != vb:
        out.append(f"{here}.{name}: committed '{va}', regenerated '{vb}'")
    return out


def compare_groups(a: Group, b: Group, rel: float, abs_ns: float, path: str = "",
                   timed: bool = False) -> list[str]:
    """Differences between committed `a` and regenerated `b` beyond the tolerance."""
    out: list[str] = []
    here = f"{path}/{a.kind}({','.join(a.args)})"
    timed = timed or a.kind in TIME_KINDS
    an = [n for n, _ in a.attrs if n not in RUN_ATTRS]
    bn = [n for n, _ in b.attrs if n not in RUN_ATTRS]
    if sorted(an) != sorted(bn):
        out.append(f"{here}: attributes {sorted(set(an) ^ set(bn))} in one file only "
                   f"(or given a different number of times)")
    for name in sorted(set(an) & set(bn)):
        vas = [v for n, v in a.attrs if n == name]
        vbs = [v for n, v in b.attrs if n == name]
        if len(vas) != len(vbs):
            continue          # reported above
        for va, vb in zip(vas, vbs):
            out += _compare_attr(here, name, va, vb, rel, abs_ns if timed else 0.0)
    ka: dict = {}
    for g in a.groups:
        ka.setdefault(_key(g), []).append(g)
    kb: dict = {}
    for g in b.groups:
        kb.setdefault(_key(g), []).append(g)
    for k in sorted(set(ka) | set(kb), key=str):
        la, lb = ka.get(k, []), kb.get(k, [])
        if len(la) != len(lb):
            out.append(f"{here}: group {k} {len(la)} times committed, {len(lb)} regenerated")
            continue
        for x, y in zip(la, lb):
            out += compare_groups(x, y, rel, abs_ns, here, timed)
    return out


def without_cells(lib: Group, drop: set[str]) -> Group:
    """A shallow copy of a library without the cell groups named in `drop`."""
    return Group(lib.kind, list(lib.args), list(lib.attrs),
                 [g for g in lib.groups if not (g.kind == "cell" and g.args and g.args[0] in drop)],
                 lib.line)


def regen_compare(committed_libs: dict, regenerated: dict, tl: dict,
                  drop: set[str] = frozenset()) -> dict[str, list[str]]:
    """Per corner, the differences of the committed Liberty from the regenerated one
    (cell groups named in `drop` left out on both sides); a corner missing on either
    side is a difference."""
    out = {}
    for c in sorted(set(committed_libs) | set(regenerated)):
        if c not in committed_libs or c not in regenerated:
            out[c] = [f"corner {c} only {'committed' if c in committed_libs else 'regenerated'}"]
            continue
        out[c] = compare_groups(without_cells(committed_libs[c], drop), without_cells(regenerated[c], drop),
                                tl["regenerate_rel"], tl["regenerate_abs_ns"])
    return out


def owner(diff: str, names: list[str]) -> str:
    """The cell a regeneration difference belongs to (by its full name in the
    difference's path), or the library."""
    for n in names:
        if re.search(rf"(?<![A-Za-z0-9_]){re.escape(full_name(n))}(?![A-Za-z0-9_])", diff):
            return n
    return LIBRARY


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
def timing_groups(lib: Group, cellname: str) -> dict[tuple, Group]:
    """(output, related pin, when in pair order) -> timing group."""
    g = lib.one("cell", full_name(cellname))
    order = logic.pairs(cellname)
    out = {}
    for o in cell(cellname)["outputs"]:
        for tg in g.one("pin", o).sub("timing"):
            k = (o, tg.attr("related_pin"), canon(tg.attr("when", None), order))
            if k in out:
                raise CheckError(f"{full_name(cellname)}: two timing groups {k[1]}->{k[0]} when '{k[2]}'")
            out[k] = tg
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
    return probs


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


def verilog_check(vtext: str, lib: Group, cellname: str, i: int, j: int) -> list[str]:
    groups = timing_groups(lib, cellname)
    order = logic.pairs(cellname)
    probs = []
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
            if v != want:
                probs.append(f"Verilog {pin}->{o} if '{when}' {kind} {v} != Liberty {want}")
    for k in sorted(set(groups) - seen):
        probs.append(f"Liberty timing group {_d(k)} has no Verilog specify path")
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
    for i, j in BENCH_POINTS:
        cmd += ["--point", f"{i},{j}"]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=BENCH_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CheckError(f"independent bench did not finish within {BENCH_TIMEOUT_S} s") from None
    (rundir / "bench_run.log").write_text(p.stdout + "\n" + p.stderr)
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
    for a in logic.arcs(cellname):
        for i, j in BENCH_POINTS:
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
                   abs_ns: float) -> tuple[list[str], list[str], dict]:
    """(problems, report lines, caught[entry type][fault] -> bool) of one cell at one
    corner."""
    groups = timing_groups(lib, cellname)
    entries, probs = bench_entries(cellname, res)
    lines = []
    caught: dict = {"delay": {}, "transition": {}}
    sense_seen: dict = {}
    for e in entries:
        k = (e["output"], e["pin"], e["when"])
        if k not in groups:
            probs.append(f"bench arc {_d(k)}: no Liberty group")
            continue
        tg = groups[k]
        sense_seen.setdefault(k, set()).add(e["sense"])
        if tg.attr("timing_sense", None) != e["sense"]:
            probs.append(f"{_d(k)} {e['kind']} at ({e['i']},{e['j']}): Liberty says "
                         f"{tg.attr('timing_sense', None)}, the bench sees {e['sense']}")
        tab = liberty.table(tg.one(e["kind"]))
        t = tab["values"][e["i"]][e["j"]]
        ok = within(e["value"], t, rel, abs_ns)
        lines.append(f"    {e['pin']:>4}->{e['output']:<4} {e['when']:>10} {e['kind']:<15} ({e['i']},{e['j']}) "
                     f"table {t:.6f} bench {e['value']:.6f} ns  allowed {tol(t, rel, abs_ns):.6f}"
                     f"  {'ok' if ok else 'MISS'}")
        if not ok:
            probs.append(f"{e['pin']}->{e['output']} when {e['when']} {e['kind']} at ({e['i']},{e['j']}): "
                         f"table {t:.6f} ns, bench {e['value']:.6f} ns")
        typ = "delay" if e["kind"].startswith("cell_") else "transition"
        for fault, alt in faults_for(e, entries).items():
            if alt is None:
                continue
            c = not within(e["value"], alt, rel, abs_ns)
            caught[typ][fault] = caught[typ].get(fault, False) or c
    # the sense check above compares a group's sense with the bench under the group's
    # condition: it catches a swapped sense wherever every group met a bench entry, and
    # the bench saw one sense only there
    covered = {k for k, s in sense_seen.items() if len(s) == 1}
    for typ in caught:
        caught[typ]["swapped sense (by condition)"] = covered >= set(groups)
    return probs, lines, caught


def compare_static(lib: Group, cellname: str, res: dict, rel: float) -> tuple[list[str], list[str], dict]:
    g = lib.one("cell", full_name(cellname))
    row = cell(cellname)
    rl = logic.rails(cellname)
    dr = row["dual_rail"]
    order = logic.pairs(cellname)
    probs, lines = [], []
    caps = res.get("cap", [])
    for c in caps:
        if c.get("cap_pf") is None:
            probs.append(f"{c['pin']} {c['edge']} from {c['from_code']}: the bench measured no charge")
    caps = [c for c in caps if c.get("cap_pf") is not None]
    caught: dict = {"pin capacitance": {}, "leakage": {}}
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
            ok = within(w, t, rel)
            lines.append(f"    {pin:<4} {k:<17} table {t:.7f} bench {w:.7f} pF  {'ok' if ok else 'MISS'}")
            if not ok:
                probs.append(f"{pin} {k}: table {t:.7f} pF, bench {w:.7f} pF")
            edge_alt = {"rise_capacitance": want["fall_capacitance"],
                        "fall_capacitance": want["rise_capacitance"]}.get(k)
            pin_alt = [c["cap_pf"] for c in caps if c["pin"] == other_pin]
            alts = {"x2": 2 * w, "x0.5": w / 2, "swapped edge": edge_alt, "min for max (over conditions)": least[k],
                    "swapped pin of the pair": largest(pin_alt) if pin_alt else None}
            for fault, alt in alts.items():
                if alt is not None:
                    c = not within(w, alt, rel)
                    caught["pin capacitance"][fault] = caught["pin capacitance"].get(fault, False) or c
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
        ok = within(v, leaks[w], rel)
        lines.append(f"    leakage {w:<12} table {leaks[w]:.6g} bench {v:.6g} nW  {'ok' if ok else 'MISS'}")
        if not ok:
            probs.append(f"leakage {w}: table {leaks[w]:.6g} nW, bench {v:.6g} nW")
        others = [x for k, x in bench_l.items() if k != w]
        nearest = min(others, key=lambda x: abs(x - v)) if others else None
        for fault, alt in (("x2", 2 * v), ("x0.5", v / 2), ("swapped state", nearest)):
            if alt is not None:
                caught["leakage"][fault] = caught["leakage"].get(fault, False) or not within(v, alt, rel)
    if bench_l:
        mean = sum(bench_l.values()) / len(bench_l)
        t = float(g.attr("cell_leakage_power"))
        ok = within(mean, t, rel)
        lines.append(f"    cell_leakage_power table {t:.6g} bench mean {mean:.6g} nW  {'ok' if ok else 'MISS'}")
        if not ok:
            probs.append(f"cell_leakage_power: table {t:.6g} nW, bench mean {mean:.6g} nW")
        caught["leakage"]["max for mean"] = (caught["leakage"].get("max for mean", False)
                                             or not within(mean, largest(bench_l.values()), rel))
    return probs, lines, caught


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


REQUIRED_CAUGHT = {"delay": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                             "swapped sense (by condition)"),
                   "transition": ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                                  "swapped sense (by condition)"),
                   "pin capacitance": ("x2", "x0.5"),
                   "leakage": ("x2", "x0.5")}
CHECK_ERRORS = (CheckError, LibertyError, LogicError, ToolError, TableError, KeyError, ValueError)


def shown(path: Path) -> str:
    """A run file's path as the report gives it: relative to the project where it lies in it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def _err(e: Exception) -> str:
    return f"{type(e).__name__}: {e}" if isinstance(e, (KeyError, ValueError)) else str(e)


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

    def add(who: str, msg: str) -> None:
        probs.setdefault(who, []).append(msg)

    libs = {}
    for c in corners:
        libs[c] = liberty.read(committed(c))
        cm = libs[c].attr("comment", "")
        drive = sp["characterisation"]["pass_input_drive"]
        if f"drive {drive}" not in cm:
            add(LIBRARY, f"{committed(c).name}: the comment does not state the input drive '{drive}'")
    # 1. regeneration
    regen = regenerate(logic_named)
    drop = {full_name(n) for n in cell_names() if n not in cells}
    lines.append(f"1. regeneration (tolerance {tl['regenerate_rel'] * 100:g} % or "
                 f"{tl['regenerate_abs_ns'] * 1000:g} ps for times)"
                 + (f"; entries of cells not named left out: {sorted(drop)}" if drop else "") + ":")
    diffs = regen_compare(libs, {c: liberty.read(regen[c]) for c in corners}, tl, drop)
    for c, d in diffs.items():
        lines.append(f"  {c}: {'ok' if not d else f'{len(d)} differences'}")
        lines += [f"    DIFF {x}" for x in d[:40]]
        for x in d:
            add(owner(x, cell_names()), f"{c} regeneration: {x}")
    # 2. timing groups against the logic
    lines.append("2. timing groups = drevslice.logic.arcs (related_pin, when, timing_sense, sdf_cond), "
                 "pins and functions = the rule-table row:")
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
    lines.append(f"4. Verilog specify = Liberty {corner} at ({i},{j}):")
    for n in logic_named:
        try:
            p = verilog_check(verilog_path(n).read_text(), libs[corner], n, i, j)
        except CHECK_ERRORS as e:
            p = [_err(e)]
        lines.append(f"  {n}: {'ok' if not p else 'MISS'}")
        for x in p:
            add(n, f"Verilog: {x}")
    # 5. independent bench
    if logic_named:
        lines.append(f"5. independent bench at points {list(BENCH_POINTS)} (timing within "
                     f"{tl['independent_rel'] * 100:g} % or {tl['independent_abs_ns'] * 1000:g} ps, "
                     f"capacitance and leakage within {tl['independent_rel'] * 100:g} %):")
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
            caught_all: dict = {}
            for c in corners:
                try:
                    res = bench["corners"][c]["cells"][full_name(n)]
                except (KeyError, TypeError):
                    add(n, f"{c} bench: no result for {full_name(n)}")
                    continue
                try:
                    p1, l1, c1 = compare_timing(libs[c], n, res, tl["independent_rel"], tl["independent_abs_ns"])
                    p2, l2, c2 = compare_static(libs[c], n, res, tl["independent_rel"])
                except CHECK_ERRORS as e:
                    add(n, f"{c} bench: {_err(e)}")
                    continue
                detail = l1 + l2
                rd = run_dir("libcheck", "bench", full_name(n), c)
                (rd / "compare.txt").write_text("\n".join(detail) + "\n")
                n_ok = sum(1 for x in detail if x.endswith("ok"))
                lines.append(f"  {n} {c}: {'ok' if not (p1 or p2) else 'MISS'} - {n_ok} of {len(detail)} "
                             f"figures within tolerance (each figure: {shown(rd / 'compare.txt')})")
                lines += [x for x in detail if not x.endswith("ok")]
                for x in p1 + p2:
                    add(n, f"{c} bench: {x}")
                for typ, d in {**c1, **c2}.items():
                    for f, v in d.items():
                        caught_all.setdefault(typ, {})
                        caught_all[typ][f] = caught_all[typ].get(f, False) or v
            lines.append(f"  {n}: planted faults the comparison would catch (True) or cannot tell apart (False):")
            for typ, d in caught_all.items():
                lines.append(f"    {typ}: " + ", ".join(f"{f} {v}" for f, v in d.items()))
            for typ, fs in REQUIRED_CAUGHT.items():
                for f in fs:
                    if not caught_all.get(typ, {}).get(f):
                        add(n, f"the bench comparison could not catch '{f}' for {typ} at the points checked")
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
    lines.append("verdict per cell:")
    for who in list(cells) + sorted(k for k in probs if k not in cells):
        ps = probs.get(who, [])
        if ps or who != LIBRARY:
            lines.append(f"  {who}: {'ok' if not ps else f'FAIL ({len(ps)} problems)'}")
    bad = [f"PROBLEM {who}: {x}" for who in list(cells) + sorted(k for k in probs if k not in cells)
           for x in probs.get(who, [])]
    return not bad, lines + bad


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 6: Liberty (drevslice.signoff.libcheck)",
             f"# run: python -m drevslice.signoff.libcheck {' '.join(cells)}; {date}"]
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
    sys.exit(main(sys.argv[1:]))
