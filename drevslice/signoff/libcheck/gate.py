"""Gate 6 as one command: each named cell's role (roles_of), check(cells) running
checks 1 to 7 in that order and judging every entry, and main(argv), which writes
the report.
"""
from __future__ import annotations

import datetime as _dt
import time
from pathlib import Path

from ... import logic
from ...char import liberty
from ...char.deck import SUPPLY
from ...char.liberty import LibertyError
from ...cli import gate_args, given_text
from ...logic import LogicError
from ...report import finish, report_path
from ...rules import ROOT, TableError, cell, cell_names, full_name, platform, spec
from ...tools import ToolError, need, run_dir
from .arcs import arcs_check, tap_check
from ...passdepth import DepthError, limit
from . import limits as pin_limits
from .bench import (BENCH, BENCH_POINTS, behind_capacitance, bench_points, compare_power, compare_static,
                    compare_timing, run_bench)
from .common import LIBRARY, CheckError, Entry, is_powered, power_name, table_name, timing_name
from .entries import ENTRIES, REQUIRED_CAUGHT, SHORT, entry_lines, entry_type, uncaught
from .regen import (netlist_of, printed_digits, regen_compare, regen_power_faults, regen_static_faults,
                    regen_timing_faults, regenerate)
from .sta import SDC, sta_check, sta_pairs
from .verilog import verilog_records

REPORT = report_path("libcheck")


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


# ------------------------------------------------------------------ main
def committed(corner: str) -> Path:
    return ROOT / platform()["views"]["liberty"].format(corner=corner)


CHECK_ERRORS = (CheckError, LibertyError, LogicError, ToolError, TableError, KeyError, ValueError,
                DepthError, pin_limits.L.LimitError)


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
    from ...views.verilog import stated_point, verilog_path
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
        # the pass inputs' capacitance includes the restorer's input (bench.behind_capacitance):
        # the bench measures the restorer beside pass cells named without it
        measured = dict(netlists)
        rest = platform().get("restorer")
        if (rest and rest not in measured and any(cell(n).get("pass_inputs") for n in netlists)
                and not any(is_powered(n) for n in netlists)):
            try:
                measured[rest] = netlist_of(rest)
            except CheckError as e:
                for n in netlists:
                    add(n, f"bench: the restorer {rest}: {e}")
        if netlists:
            rd = run_dir("libcheck", "bench")
            t0 = time.monotonic()
            try:
                bench = run_bench(measured, corners, rd)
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
                    behind = behind_capacitance(bench["corners"][c]["cells"], n, limit())
                    p2, srecs = compare_static(libs[c], n, res, tl["independent_rel"], behind)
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
    # 8. every pin's limits and every table entry against them
    if logic_named:
        lines.append("8. limits: each input's max_transition (liberty_limits.input_max_transition by the kind of "
                     "cell, a point of its index), each output's max_transition and max_capacitance (where its "
                     "worst transition reaches max_transition, inside the load index: both sides), every "
                     "transition entry inside the pin's limits at most max_transition (drevslice.char.limits):")
    for n in logic_named:
        for c in corners:
            try:
                p, ls = pin_limits.check_cell(libs[c], n, committed(c).name)
            except CHECK_ERRORS as e:
                p, ls = [_err(e)], []
            lines.append(f"  {n} {c}: {'ok' if not p else 'MISS'}")
            lines += ls
            for x in p:
                add(n, f"{c} limits: {x}")
    # 9. pass chains: SPICE on the extracted cells against OpenSTA on the committed Liberty
    if logic_named:
        from ...char.chain import pass_cells
        need_cells = set(pass_cells()) | {platform().get("restorer")}
        if need_cells <= set(logic_named):
            from . import chains as chain_check       # here: `python -m ...libcheck.chains` runs it as __main__
            try:
                ok9, ls, _ = chain_check.check({c: committed(c) for c in corners})
            except CHECK_ERRORS as e:
                ok9, ls = False, [f"9. pass chains: {_err(e)}"]
            lines += ls
            if not ok9:
                bad9 = [x for x in ls if x.lstrip().startswith(("FAIL", "ERROR"))] or ["the chain check failed"]
                for x in bad9:
                    add(LIBRARY, f"pass chains: {x.strip()}")
        else:
            lines.append(f"9. pass chains: not run: the chains need {sorted(need_cells)}, of which "
                         f"{sorted(need_cells - set(logic_named))} are not named")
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
