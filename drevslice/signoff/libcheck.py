"""Gate 6: the Liberty files.

    python -m drevslice.signoff.libcheck [cell ...]

1. Regeneration: the characteriser runs again (drevslice.char.characterise into
   runs/libcheck/regen); every figure of every committed Liberty must lie within the
   specification's tolerance of the regenerated one (tolerances.regenerate_rel, or
   regenerate_abs_ns for times, whichever is larger); same groups, same attributes,
   same strings (the run's `date` and `comment` aside).
2. OpenSTA reads each committed Liberty, links a one-cell netlist and, under
   platform/drevslice.sdc, times the path b -> u1/B -> u1/Q -> q; the cell delay
   it reports (max and min path) must equal this module's own bilinear
   interpolation of the Liberty tables at the SDC's input transition and load,
   times the SDC's late / early derate.
3. Verilog: every specify path of cells/<cell>/<name>.v must be one Liberty timing
   group (pin, output, when), its delays equal to the Liberty's at the stated point.
4. Independent bench (tests/gate6_liberty/independent/bench.py, which shares no
   code with drevslice/char) re-simulates feyn_1 at two table points per corner;
   every timing figure it measures must lie within tolerances.independent_rel or
   independent_abs_ns (whichever larger) of the table, the pin capacitance and the
   leakage within independent_rel.  The timing sense of every group must be the one
   the bench sees under the group's `when`.  For every entry type the report states
   which planted faults (x2, x0.5, swapped edge, swapped sense, min for max) the
   comparison would catch and, where it cannot, by how little the two differ.

Exit non-zero on any miss, on a missing file, tool or section, or on an unreadable
result.  Report: reports/libcheck.txt.
"""
from __future__ import annotations

import datetime as _dt
import json
import re
import subprocess
import sys
from pathlib import Path

from ..report import finish
from ..char import liberty
from ..char.liberty import Group, LibertyError
from ..pdk import kit_dir
from ..rules import ROOT, cell, cell_names, full_name, platform, rules, spec
from ..tools import ToolError, need, run, run_dir

REPORT = ROOT / "reports" / "libcheck.txt"
BENCH = ROOT / "tests" / "gate6_liberty" / "independent" / "bench.py"
SDC = ROOT / "platform" / "drevslice.sdc"
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RUN_ATTRS = ("date", "comment")     # differ from run to run by nature
BENCH_POINTS = ((0, 3), (3, 0))     # opposite corners of the table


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


def regen_compare(committed_libs: dict, regenerated: dict, tl: dict) -> dict[str, list[str]]:
    """Per corner, the differences of the committed Liberty from the regenerated one;
    a corner missing on either side is a difference."""
    out = {}
    for c in sorted(set(committed_libs) | set(regenerated)):
        if c not in committed_libs or c not in regenerated:
            out[c] = [f"corner {c} only {'committed' if c in committed_libs else 'regenerated'}"]
            continue
        out[c] = compare_groups(committed_libs[c], regenerated[c], tl["regenerate_rel"], tl["regenerate_abs_ns"])
    return out


def regenerate() -> dict[str, Path]:
    from ..char.characterise import characterise
    out = run_dir("libcheck", "regen", "lib")
    return characterise(out, runs=("libcheck", "regen"),
                        cmd="python -m drevslice.char.characterise (regenerated by libcheck)")


# ------------------------------------------------------------------ tables
def timing_groups(lib: Group, cellname: str) -> dict[tuple, Group]:
    """(output, related pin, when) -> timing group."""
    g = lib.one("cell", full_name(cellname))
    out = {}
    for o in cell(cellname)["outputs"]:
        for tg in g.one("pin", o).sub("timing"):
            k = (o, tg.attr("related_pin"), tg.attr("when"))
            if k in out:
                raise CheckError(f"two timing groups {k}")
            out[k] = tg
    if not out:
        raise CheckError(f"{full_name(cellname)}: no timing groups")
    return out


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


# ------------------------------------------------------------------ 2. OpenSTA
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


def sta_expected(groups: dict, output: str, pin: str, slew: float, load: float,
                 late: float, early: float) -> tuple[float, float]:
    """(max, min) cell delay OpenSTA should give from pin to output: every group of
    the pair, both output edges, interpolated, times the derate."""
    vals = []
    for (o, p, _), tg in groups.items():
        if o == output and p == pin:
            for kind in ("cell_rise", "cell_fall"):
                vals.append(interp(liberty.table(tg.one(kind)), slew, load))
    if not vals:
        raise CheckError(f"no arc {pin} -> {output}")
    return largest(vals) * late, smallest(vals) * early


def sta_delay(report: str) -> float:
    """The delay column of the u1/Q line of a report_checks text report."""
    hits = [ln for ln in report.splitlines() if re.search(r"\su1/Q\s+\(", ln)]
    if len(hits) != 1:
        raise CheckError(f"OpenSTA report: {len(hits)} lines for u1/Q, expected one")
    m = re.match(r"^\s*([-\d.]+)\s+([-\d.]+)\s+([\^v])\s+u1/Q\s+\(", hits[0])
    if not m:
        raise CheckError(f"OpenSTA report: cannot read '{hits[0].strip()}'")
    return float(m.group(1))


def sta_check(lib_path: Path, lib: Group, corner: str, rundir: Path) -> list[str]:
    """Problems found timing b -> q through feyn_1 with OpenSTA."""
    if not SDC.is_file():
        raise CheckError(f"{SDC} is missing")
    sdc = SDC.read_text()
    sv = sdc_values(sdc)
    (rundir / "top.v").write_text(
        "module top (a, a_n, b, b_n, q, q_n);\n  input a, a_n, b, b_n;\n  output q, q_n;\n"
        f"  {full_name('feyn_1')} u1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Q(q), .Q_N(q_n));\n"
        "endmodule\n")
    tcl = (f"read_liberty {lib_path}\nread_verilog top.v\nlink_design top\nsource {SDC}\n"
           "puts DREVSLICE_MAX\n"
           "report_checks -from [get_ports b] -to [get_ports q] -path_delay max -digits 6 -fields {input_pins}\n"
           "puts DREVSLICE_MIN\n"
           "report_checks -from [get_ports b] -to [get_ports q] -path_delay min -digits 6 -fields {input_pins}\n"
           "puts DREVSLICE_END\nexit\n")
    (rundir / "run.tcl").write_text(tcl)
    p = run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], rundir, "sta.log")
    out = p.stdout + p.stderr
    if "DREVSLICE_END" not in out:
        raise CheckError(f"OpenSTA did not reach the end of its script; log {rundir / 'sta.log'}")
    errs = [ln for ln in out.splitlines() if re.match(r"^\s*(Error|\[ERROR)", ln)]
    if errs:
        raise CheckError(f"OpenSTA: {errs[0]}")
    warns = [ln for ln in out.splitlines() if "Warning" in ln]
    mx = out.split("DREVSLICE_MAX", 1)[1].split("DREVSLICE_MIN", 1)[0]
    mn = out.split("DREVSLICE_MIN", 1)[1].split("DREVSLICE_END", 1)[0]
    if "No paths found" in mx or "No paths found" in mn:
        raise CheckError("OpenSTA found no path b -> q")
    got_max, got_min = sta_delay(mx), sta_delay(mn)
    groups = timing_groups(lib, "feyn_1")
    want_max, want_min = sta_expected(groups, "Q", "B", sv["input_transition"], sv["load"],
                                      sv["late"], sv["early"])
    probs = [f"OpenSTA warning: {w.strip()}" for w in warns]
    t = spec()["tolerances"]
    for what, got, want in (("max", got_max, want_max), ("min", got_min, want_min)):
        # OpenSTA prints 6 digits: allow that rounding on top of nothing else
        if abs(got - want) > 1e-6 + 1e-6 * abs(want):
            probs.append(f"{corner}: OpenSTA {what} delay b->q through u1 {got:.6f} ns, the "
                         f"Liberty interpolated x derate gives {want:.6f} ns")
    return probs, (got_max, got_min)


# ------------------------------------------------------------------ 3. Verilog
_SPEC_RE = re.compile(r"^\s*if\s*\((.*?)\)\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)\s*\)\s*;\s*$")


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
        terms = []
        for t in m.group(1).split("&&"):
            mm = re.match(r"^\s*(\w+)\s*==\s*1'b([01])\s*$", t)
            if not mm:
                raise CheckError(f"unreadable condition '{m.group(1)}'")
            terms.append(mm.group(1) if mm.group(2) == "1" else "!" + mm.group(1))
        out.append((m.group(2), m.group(3), "&".join(terms), float(m.group(4)), float(m.group(5))))
    return out


def verilog_check(vtext: str, lib: Group, cellname: str, i: int, j: int) -> list[str]:
    groups = timing_groups(lib, cellname)
    paths = verilog_paths(vtext)
    probs = []
    seen = set()
    for pin, o, when, r, f in paths:
        k = (o, pin, when)
        if k not in groups:
            probs.append(f"Verilog path {pin}->{o} if {when}: no such Liberty timing group")
            continue
        seen.add(k)
        tg = groups[k]
        for kind, v in (("cell_rise", r), ("cell_fall", f)):
            want = liberty.table(tg.one(kind))["values"][i][j]
            if v != want:
                probs.append(f"Verilog {pin}->{o} if {when} {kind} {v} != Liberty {want}")
    for k in sorted(set(groups) - seen):
        probs.append(f"Liberty timing group {k} has no Verilog specify path")
    return probs


# ------------------------------------------------------------------ 4. independent bench
def run_bench(netlist: Path, corner: str, rundir: Path) -> dict:
    if not BENCH.is_file():
        raise CheckError(f"{BENCH} is missing")
    out = rundir / "bench.json"
    out.unlink(missing_ok=True)
    cmd = [sys.executable, str(BENCH), "--netlist", str(netlist), "--cell", full_name("feyn_1"),
           "--corner", corner, "--spec", str(ROOT / "tech" / "specification.yaml"),
           "--kit", str(kit_dir(rules()["kit"])), "--rundir", str(rundir), "--out", str(out)]
    for i, j in BENCH_POINTS:
        cmd += ["--point", f"{i},{j}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=1800)
    (rundir / "bench_run.log").write_text(p.stdout + "\n" + p.stderr)
    if p.returncode != 0 or not out.is_file():
        raise CheckError(f"independent bench failed: {p.stderr.strip()[-400:]}")
    return json.loads(out.read_text())


def _flip(e: str) -> str:
    return "fall" if e == "rise" else "rise"


def bench_entries(bench: dict) -> list[dict]:
    """Bench timing measurements as entries keyed like the Liberty: one per
    (output, related pin, when, kind, point).  Arcs from A_N and B_N are the bench's
    A and B events seen from the complementary rail (which crosses 50 % at the same
    instant and moves the other way)."""
    out = []
    for pt in bench["points"]:
        for a in pt["arcs"]:
            (cp, cv), = a["cond"].items()
            when = cp if cv else f"!{cp}"
            for pin, pedge in ((a["pin"], a["pin_edge"]), (a["pin"] + "_N", _flip(a["pin_edge"]))):
                sense = "positive_unate" if pedge == a["out_edge"] else "negative_unate"
                base = {"output": a["output"], "pin": pin, "when": when, "sense": sense,
                        "i": pt["i"], "j": pt["j"], "out_edge": a["out_edge"]}
                out.append(dict(base, kind=f"cell_{a['out_edge']}", value=a["delay_ns"]))
                out.append(dict(base, kind=f"{a['out_edge']}_transition", value=a["transition_ns"]))
    return out


def faults_for(e: dict, entries: list[dict]) -> dict[str, float | None]:
    """What a planted fault would put in the table in place of entry e, from the
    bench's own numbers (None where the bench has no counterpart)."""
    def find(**kw):
        hits = [x for x in entries if all(x[k] == v for k, v in kw.items())]
        return hits[0]["value"] if hits else None
    other_edge = e["kind"].replace(e["out_edge"], _flip(e["out_edge"]))
    other_when = e["when"][1:] if e["when"].startswith("!") else "!" + e["when"]
    others = [x["value"] for x in entries if x["kind"] == e["kind"] and x["output"] == e["output"]
              and x["pin"] == e["pin"] and x["when"] == e["when"] and (x["i"], x["j"]) != (e["i"], e["j"])]
    return {"x2": 2 * e["value"], "x0.5": 0.5 * e["value"],
            "swapped edge": find(output=e["output"], pin=e["pin"], when=e["when"], kind=other_edge,
                                 i=e["i"], j=e["j"]),
            "swapped sense (by value)": find(output=e["output"], pin=e["pin"], when=other_when,
                                             kind=e["kind"], i=e["i"], j=e["j"]),
            "min for max (opposite table corner)": (smallest(others) if e["value"] >= largest(others) else largest(others)) if others else None}


def compare_timing(lib: Group, bench: dict, rel: float, abs_ns: float) -> tuple[list[str], list[str], dict]:
    """(problems, report lines, caught[entry type][fault] -> bool)."""
    groups = timing_groups(lib, "feyn_1")
    entries = bench_entries(bench)
    probs, lines = [], []
    caught: dict = {"delay": {}, "transition": {}}
    for e in entries:
        k = (e["output"], e["pin"], e["when"])
        if k not in groups:
            probs.append(f"bench arc {e['pin']}->{e['output']} when {e['when']}: no Liberty group")
            continue
        tg = groups[k]
        if tg.attr("timing_sense") != e["sense"]:
            probs.append(f"{e['pin']}->{e['output']} when {e['when']}: Liberty says "
                         f"{tg.attr('timing_sense')}, the bench sees {e['sense']}")
        tab = liberty.table(tg.one(e["kind"]))
        t = tab["values"][e["i"]][e["j"]]
        ok = within(e["value"], t, rel, abs_ns)
        lines.append(f"    {e['pin']:>3}->{e['output']:<3} {e['when']:>2} {e['kind']:<15} ({e['i']},{e['j']}) "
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
    # condition: it catches a swapped sense wherever every group met a bench entry
    covered = {(e["output"], e["pin"], e["when"]) for e in entries}
    for typ in caught:
        caught[typ]["swapped sense (by condition)"] = covered >= set(groups)
    return probs, lines, caught


def compare_static(lib: Group, bench: dict, rel: float) -> tuple[list[str], list[str], dict]:
    g = lib.one("cell", full_name("feyn_1"))
    probs, lines = [], []
    caught: dict = {"pin capacitance": {}, "leakage": {}}
    for pin in cell("feyn_1")["inputs"]:
        meas = [c for c in bench["cap"] if c["pin"] == pin]
        if not meas:
            probs.append(f"bench measured no charge on {pin}")
            continue
        for c in meas:
            want_sign = 1 if c["edge"] == "rise" else -1
            if c["charge_sign"] != want_sign:
                probs.append(f"{pin} {c['edge']} when {c['cond']}: the bench's charge has the wrong sign")
        p = g.one("pin", pin)
        want = {"rise_capacitance": largest(c["cap_pf"] for c in meas if c["edge"] == "rise"),
                "fall_capacitance": largest(c["cap_pf"] for c in meas if c["edge"] == "fall")}
        want["capacitance"] = largest(want.values())
        least = {"rise_capacitance": smallest(c["cap_pf"] for c in meas if c["edge"] == "rise"),
                 "fall_capacitance": smallest(c["cap_pf"] for c in meas if c["edge"] == "fall")}
        least["capacitance"] = smallest(least.values())
        other_pin = pin[:-2] if pin.endswith("_N") else pin + "_N"
        for k, w in want.items():
            t = float(p.attr(k))
            ok = within(w, t, rel)
            lines.append(f"    {pin:<4} {k:<17} table {t:.7f} bench {w:.7f} pF  {'ok' if ok else 'MISS'}")
            if not ok:
                probs.append(f"{pin} {k}: table {t:.7f} pF, bench {w:.7f} pF")
            edge_alt = {"rise_capacitance": want["fall_capacitance"],
                        "fall_capacitance": want["rise_capacitance"]}.get(k)
            pin_alt = [c["cap_pf"] for c in bench["cap"] if c["pin"] == other_pin]
            alts = {"x2": 2 * w, "x0.5": w / 2, "swapped edge": edge_alt, "min for max (over conditions)": least[k],
                    "swapped pin of the pair": largest(pin_alt) if pin_alt else None}
            for fault, alt in alts.items():
                if alt is not None:
                    c = not within(w, alt, rel)
                    caught["pin capacitance"][fault] = caught["pin capacitance"].get(fault, False) or c
    leaks = {}
    for lk in g.sub("leakage_power"):
        leaks[lk.attr("when")] = float(lk.attr("value"))
    bench_l = {}
    for x in bench["leak"]:
        a, b = x["code"]["A"], x["code"]["B"]
        bench_l[f"{'' if a else '!'}A&{'' if b else '!'}B"] = x["power_nw"]
    if set(leaks) != set(bench_l):
        probs.append(f"leakage states: Liberty {sorted(leaks)}, bench {sorted(bench_l)}")
    for w, v in sorted(bench_l.items()):
        if w not in leaks:
            continue
        ok = within(v, leaks[w], rel)
        lines.append(f"    leakage {w:<6} table {leaks[w]:.6g} bench {v:.6g} nW  {'ok' if ok else 'MISS'}")
        if not ok:
            probs.append(f"leakage {w}: table {leaks[w]:.6g} nW, bench {v:.6g} nW")
        others = [x for k, x in bench_l.items() if k != w]
        for fault, alt in (("x2", 2 * v), ("x0.5", v / 2), ("swapped state", others[0] if others else None)):
            if alt is not None:
                caught["leakage"][fault] = caught["leakage"].get(fault, False) or not within(v, alt, rel)
    mean = sum(bench_l.values()) / len(bench_l) if bench_l else None
    if mean is not None:
        t = float(g.attr("cell_leakage_power"))
        ok = within(mean, t, rel)
        lines.append(f"    cell_leakage_power table {t:.6g} bench mean {mean:.6g} nW  {'ok' if ok else 'MISS'}")
        if not ok:
            probs.append(f"cell_leakage_power: table {t:.6g} nW, bench mean {mean:.6g} nW")
        caught["leakage"]["max for mean"] = (caught["leakage"].get("max for mean", False)
                                             or not within(mean, largest(bench_l.values()), rel))
    return probs, lines, caught


# ------------------------------------------------------------------ tap_1
def tap_check(lib: Group) -> list[str]:
    probs = []
    g = lib.one("cell", full_name("tap_1"))
    t = rules()["template"]["site"]
    area = cell("tap_1")["sites"] * t["width"] * t["height"]
    if abs(float(g.attr("area")) - area) > 1e-6:
        probs.append(f"tap_1 area {g.attr('area')} != {area}")
    for k in ("dont_touch", "dont_use"):
        if g.attr(k, None) != "true":
            probs.append(f"tap_1: {k} is not true")
    pg = sorted(x.args[0] for x in g.sub("pg_pin"))
    if pg != sorted(cell("tap_1")["power_pins"]):
        probs.append(f"tap_1 pg_pins {pg}")
    if g.sub("pin"):
        probs.append("tap_1 has signal pins")
    return probs


# ------------------------------------------------------------------ main
def committed(corner: str) -> Path:
    return ROOT / platform()["views"]["liberty"].format(corner=corner)


def check(cells: list[str]) -> tuple[bool, list[str]]:
    sp = spec()
    tl = sp["tolerances"]
    corners = list(sp["corners"])
    lines: list[str] = []
    probs: list[str] = []
    for t in ("ngspice", "magic", "sta"):
        need(t)
    # every input is looked for before the long runs start
    from ..views.verilog import verilog_path
    needed = [committed(c) for c in corners]
    if "feyn_1" in cells:
        needed += [BENCH, SDC, verilog_path("feyn_1")]
    for f in needed:
        if not Path(f).is_file():
            raise CheckError(f"{f} is missing")
    libs = {}
    for c in corners:
        libs[c] = liberty.read(committed(c))
        cm = libs[c].attr("comment", "")
        drive = sp["characterisation"]["pass_input_drive"]
        if f"drive {drive}" not in cm:
            probs.append(f"{committed(c).name}: the comment does not state the input drive '{drive}'")
    # 1. regeneration
    regen = regenerate()
    lines.append(f"1. regeneration (tolerance {tl['regenerate_rel'] * 100:g} % or "
                 f"{tl['regenerate_abs_ns'] * 1000:g} ps for times):")
    diffs = regen_compare(libs, {c: liberty.read(regen[c]) for c in corners}, tl)
    for c, d in diffs.items():
        lines.append(f"  {c}: {'ok' if not d else f'{len(d)} differences'}")
        lines += [f"    DIFF {x}" for x in d[:40]]
        probs += [f"{c} regeneration: {x}" for x in d]
    if "feyn_1" in cells:
        # 2. OpenSTA
        lines.append("2. OpenSTA: b -> u1/B -> u1/Q -> q under platform/drevslice.sdc")
        for c in corners:
            p, (mx, mn) = sta_check(committed(c), libs[c], c, run_dir("libcheck", "sta", c))
            lines.append(f"  {c}: max {mx:.6f} ns, min {mn:.6f} ns (cell arc, derated) "
                         f"{'ok' if not p else 'MISS'}")
            probs += p
        # 3. Verilog
        from ..views.verilog import stated_point, verilog_path
        corner, i, j = stated_point()
        vp = verilog_path("feyn_1")
        if not vp.is_file():
            raise CheckError(f"{vp} is missing")
        p = verilog_check(vp.read_text(), libs[corner], "feyn_1", i, j)
        lines.append(f"3. Verilog specify = Liberty {corner} at ({i},{j}): {'ok' if not p else 'MISS'}")
        probs += p
        # 4. independent bench
        from ..tools import RUNS
        netlist = RUNS / "libcheck" / "regen" / "feyn_1" / "extract" / f"{full_name('feyn_1')}.rc.spice"
        if not netlist.is_file():
            raise CheckError(f"extracted netlist {netlist} is missing")
        lines.append(f"4. independent bench at points {list(BENCH_POINTS)} (timing within "
                     f"{tl['independent_rel'] * 100:g} % or {tl['independent_abs_ns'] * 1000:g} ps, "
                     f"capacitance and leakage within {tl['independent_rel'] * 100:g} %):")
        caught_all: dict = {}
        for c in corners:
            bench = run_bench(netlist, c, run_dir("libcheck", "bench", c))
            p1, l1, c1 = compare_timing(libs[c], bench, tl["independent_rel"], tl["independent_abs_ns"])
            p2, l2, c2 = compare_static(libs[c], bench, tl["independent_rel"])
            detail = l1 + l2
            (run_dir("libcheck", "bench", c) / "compare.txt").write_text("\n".join(detail) + "\n")
            n_ok = sum(1 for x in detail if x.endswith("ok"))
            lines.append(f"  {c}: {'ok' if not (p1 or p2) else 'MISS'} - {n_ok} of {len(detail)} figures "
                         f"within tolerance (each figure: runs/libcheck/bench/{c}/compare.txt)")
            lines += [x for x in detail if not x.endswith("ok")]
            probs += [f"{c} bench: {x}" for x in p1 + p2]
            for typ, d in {**c1, **c2}.items():
                for f, v in d.items():
                    caught_all.setdefault(typ, {})
                    caught_all[typ][f] = caught_all[typ].get(f, False) or v
        lines.append("  planted faults the comparison would catch (True) or cannot tell apart (False):")
        for typ, d in caught_all.items():
            lines.append(f"    {typ}: " + ", ".join(f"{f} {v}" for f, v in d.items()))
        for typ in ("delay", "transition"):
            for f in ("x2", "x0.5", "swapped edge", "min for max (opposite table corner)",
                      "swapped sense (by condition)"):
                if not caught_all.get(typ, {}).get(f):
                    probs.append(f"the bench comparison could not catch '{f}' for {typ} at the points checked")
        for typ in ("pin capacitance", "leakage"):
            for f in ("x2", "x0.5"):
                if not caught_all.get(typ, {}).get(f):
                    probs.append(f"the bench comparison could not catch '{f}' for {typ}")
    if "tap_1" in cells:
        for c in corners:
            p = tap_check(libs[c])
            lines.append(f"tap_1 entry ({c}): {'ok' if not p else 'MISS'}")
            probs += p
    return not probs, lines + [f"PROBLEM {x}" for x in probs]


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 6: Liberty (drevslice.signoff.libcheck)",
             f"# run: python -m drevslice.signoff.libcheck {' '.join(cells)}; {date}"]
    try:
        ok, body = check(cells)
        lines += body
    except (CheckError, LibertyError, ToolError, KeyError, OSError) as e:
        lines.append(f"ERROR {type(e).__name__}: {e}")
        ok = False
    except Exception as e:  # noqa: BLE001 - any crash of the characteriser is a failure too
        lines.append(f"ERROR {type(e).__name__}: {e}")
        ok = False
    return finish(REPORT, lines, ok)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
