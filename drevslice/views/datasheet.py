"""One-page datasheets: cells/<cell>/datasheet.md, one for every cell of the rule table.

    python -m drevslice.views.datasheet [cell ...] [--check]

Every figure is read at run time from where it was made, and the page names that
run.  A logic cell's page: size from tech/rules.yaml; the kit cells' SIZE from the
kit's LEF and their transistor count from the kit's CDL (read where they lie under
$PDK_ROOT); pin capacitance, delays and leakage from the committed Liberty files
(their header names the characterisation run); the measured swing from
reports/func.txt (gate 4's run, the cell's lines after extraction); the function
table from the row's `logic` (drevslice.logic).  The kit cells a cell is compared
with are the row's `kit_twin` (names in sky130_fd_sc_hd, one entry per kit cell used).

The tap cell's page (platform/config.yaml roles.tap): pins, class and size from its
committed LEF (the size checked against the row's `sites`); its taps, their
contacts and the rail each is tied to (followed through licon, li1, mcon and met1
to the met1 pin labels) and the n-well from its GDS (drevslice.build.layout: the
build/gds layout, refused when older than its sources); the tap pitch and its
derivation from the rule table's `latchup` section, each step recomputed from the
values before it; its Liberty entries; and the lines of the committed reports of
gate 2 (reports/drc.txt) and gate 3 (reports/lvs.txt) that name the cell, with
each report's command, run line and verdict.  A row naming `kit_twin` adds the kit
cells' size.

A cell of any other role has no page layout yet: the writer stops on it.  --check
exits 1 when a committed datasheet differs from the regenerated one.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from importlib import metadata
from pathlib import Path

from .. import logic
from ..char import liberty
from ..gdsread import klayout_db, read_layout
from ..pdk import KitError, kit_dir, layers
from ..rules import ROOT, R, T, TableError, cell, cell_names, full_name, platform, rules, spec, tap_cell

KIT_LIB = "sky130_fd_sc_hd"
FUNC_REPORT = ROOT / "reports" / "func.txt"
DRC_REPORT = ROOT / "reports" / "drc.txt"
LVS_REPORT = ROOT / "reports" / "lvs.txt"


class DatasheetError(RuntimeError):
    pass


def kit_lef() -> Path:
    p = kit_dir(rules()["kit"]) / "libs.ref" / KIT_LIB / "lef" / f"{KIT_LIB}.lef"
    if not p.is_file():
        raise DatasheetError(f"kit LEF {p} is missing")
    return p


def kit_cdl() -> Path:
    p = kit_dir(rules()["kit"]) / "libs.ref" / KIT_LIB / "cdl" / f"{KIT_LIB}.cdl"
    if not p.is_file():
        raise DatasheetError(f"kit CDL {p} is missing")
    return p


def lef_size(text: str, macro: str) -> tuple[float, float]:
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"no MACRO {macro} in the kit LEF")
    s = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    if len(s) != 1:
        raise DatasheetError(f"MACRO {macro}: {len(s)} SIZE lines")
    return float(s[0][0]), float(s[0][1])


def kit_site_width(macro_text: str, macro: str) -> tuple[str, float]:
    """The SITE a kit macro stands on and that site's width, from the kit's tech LEF."""
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", macro_text, re.M | re.S)
    if not m:
        raise DatasheetError(f"no MACRO {macro} in the kit LEF")
    site = re.findall(r"^\s*SITE\s+(\S+)\s*;", m.group(1), re.M)
    if len(site) != 1:
        raise DatasheetError(f"MACRO {macro}: {len(site)} SITE lines")
    tl = kit_dir(rules()["kit"]) / "libs.ref" / KIT_LIB / "techlef" / f"{KIT_LIB}__nom.tlef"
    if not tl.is_file():
        raise DatasheetError(f"kit tech LEF {tl} is missing")
    mm = re.search(rf"^SITE {re.escape(site[0])}\s*$(.*?)^END {re.escape(site[0])}", tl.read_text(), re.M | re.S)
    sz = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY", mm.group(1), re.M) if mm else []
    if len(sz) != 1:
        raise DatasheetError(f"{tl}: no SIZE for SITE {site[0]}")
    return site[0], float(sz[0])


def cdl_devices(text: str, subckt: str) -> int:
    m = re.search(rf"^\.subckt {re.escape(subckt)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise DatasheetError(f"no .subckt {subckt} in the kit CDL")
    n = sum(1 for ln in m.group(1).splitlines() if re.match(r"^[MX]", ln, re.I))
    if n == 0:
        raise DatasheetError(f".subckt {subckt}: no devices")
    return n


def func_swing(text: str, name: str | None = None) -> dict:
    """Per corner: (worst high, worst low, verdict) after extraction, and the run line
    of gate 4's report.  With a name, only that cell's section of the report is read
    (from its line '<name>: ...' to the next cell's); a corner found twice is an error."""
    run = re.findall(r"^# run: (.*)$", text, re.M)
    tools = re.findall(r"^# tools: (.*)$", text, re.M)
    res = re.findall(r"^RESULT: (PASS|FAIL)$", text, re.M)
    if len(run) != 1 or len(tools) != 1 or len(res) != 1:
        raise DatasheetError(f"{FUNC_REPORT}: run, tools or RESULT line missing")
    body = text if name is None else func_section(text, name)
    out = {"run": run[0], "tools": tools[0], "result": res[0], "corners": {}}
    for m in re.finditer(r"^  (\S+): (PASS|FAIL)  worst high ([\d.]+) VDD .*?worst low ([-\d.e]+) VDD", body, re.M):
        if m.group(1) in out["corners"]:
            raise DatasheetError(f"{FUNC_REPORT}: corner {m.group(1)} found twice")
        out["corners"][m.group(1)] = (float(m.group(3)), float(m.group(4)), m.group(2))
    return out


def delays(lib: liberty.Group, c: str, i: int, j: int) -> dict:
    """Worst (largest) cell_rise and cell_fall per input pair at point (i, j) of the
    specification's index (each table read at its entry nearest that point's values)
    and over the whole table, with where they occur."""
    g = lib.one("cell", full_name(c))
    row = cell(c)
    pairs = {a: (a, row["dual_rail"][a]) for a in logic.pairs(c)}
    from .verilog import nearest
    ch = spec()["characterisation"]
    x1, x2 = float(ch["input_transition"][i]), float(ch["output_load"][j])
    out = {}
    for a, pins in pairs.items():
        for kind in ("cell_rise", "cell_fall"):
            at, anywhere = [], []
            for o in row["outputs"]:
                for tg in g.one("pin", o).sub("timing"):
                    if tg.attr("related_pin") not in pins:
                        continue
                    tab = liberty.table(tg.one(kind))
                    arc = f"{tg.attr('related_pin')}->{o}" + (f" when {tg.attr('when')}" if tg.attr("when", None) else "")
                    # the entry at the stated point in the table's own index (a powered cell's runs further)
                    at.append((tab["values"][nearest(tab["index_1"], x1)][nearest(tab["index_2"], x2)], arc))
                    for ii, r in enumerate(tab["values"]):
                        for jj, v in enumerate(r):
                            anywhere.append((v, f"{arc} at {tab['index_1'][ii]:g} ns, {tab['index_2'][jj]:g} pF"))
            if not at:
                raise DatasheetError(f"{full_name(c)}: no arcs from {pins}")
            out[(a, kind)] = (max(at), max(anywhere))
    return out


def worst_delay(d: dict) -> tuple[float, str]:
    """The largest delay (value, arc) at the stated point over every pair and edge."""
    if not d:
        raise DatasheetError("no delays")
    return max((v[0] for v in d.values()), key=lambda x: x[0])


def cdl_terminals(text: str, subckt: str) -> list[list[str]]:
    """The d g s b nets of every device of one subcircuit of a CDL."""
    m = re.search(rf"^\.subckt {re.escape(subckt)}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise DatasheetError(f"no .subckt {subckt} in its CDL")
    out = []
    for ln in m.group(1).splitlines():
        if re.match(r"^[MX]", ln, re.I):
            f = ln.split()
            if len(f) < 6:
                raise DatasheetError(f".subckt {subckt}: unreadable device line '{ln.strip()}'")
            out.append(f[1:5])
    return out


def _twin_names(row: dict) -> list[str]:
    """The row's kit_twin: a list of the kit library's cell names (may be empty)."""
    names = row.get("kit_twin", [])
    if not isinstance(names, list) or not all(isinstance(k, str) and k for k in names):
        raise DatasheetError(f"kit_twin {names!r} is not a list of {KIT_LIB} cell names")
    return names


def _twins(row: dict, lef_text: str, cdl_text: str) -> list[tuple]:
    """(name, count, width, height, transistors, site, site width) per distinct kit cell
    of the row's kit_twin, in the row's order."""
    names = _twin_names(row)
    out = []
    for k in dict.fromkeys(names):
        full = f"{KIT_LIB}__{k}"
        out.append((k, names.count(k), *lef_size(lef_text, full), cdl_devices(cdl_text, full),
                    *kit_site_width(lef_text, full)))
    return out


def render_logic(c: str) -> str:
    row = cell(c)
    name = full_name(c)
    t = T()["site"]
    sp = spec()
    w, h = row["sites"] * t["width"], t["height"]
    area = w * h
    lef_text = kit_lef().read_text()
    cdl_text = kit_cdl().read_text()
    twins = _twins(row, lef_text, cdl_text)
    libs = {}
    for corner in sp["corners"]:
        p = ROOT / platform()["views"]["liberty"].format(corner=corner)
        libs[corner] = (p, liberty.read(p))
    from .verilog import stated_point
    _, i, j = stated_point()
    ch = sp["characterisation"]
    own_cdl = ROOT / platform()["views"]["cdl"].format(cell=c, name=name)
    if not own_cdl.is_file():
        raise DatasheetError(f"{own_cdl} is missing (python -m drevslice.views.cdl)")
    terms = cdl_terminals(own_cdl.read_text(), name)
    ndev = len(terms)
    rails = [p for p in ("VPWR", "VGND") if any(p in tt[:3] for tt in terms)]
    pass_only = not rails
    dr = row["dual_rail"]
    pairs = logic.pairs(c)
    gate_in = [p for p in row["inputs"] if p in row.get("gate_inputs", [])]
    pass_in = [p for p in row["inputs"] if p in row.get("pass_inputs", [])]
    L = [f"# {name}", "",
         f"{row['function']}.  Generated by `python -m drevslice.views.datasheet`; do not edit.", "",
         "## Function", ""]
    L.append(", ".join(f"{o} = {row['logic'][o]}" for o in row["outputs"])
             + " (tech/rules.yaml `logic`; Liberty operators: ! not, & and, | or, ^ xor).")
    L.append("Dual-rail pairs: " + ", ".join(f"{p}/{dr[p]}" for p in pairs + [o for o in row["outputs"] if o in dr])
             + "; the two rails of a pair are complementary.")
    if gate_in and pass_only:
        L.append(f"Gate inputs {', '.join(gate_in)} drive transistor gates only; the cell has no output pins "
                 "of their own for them (where the reversible function passes them on unchanged, the input "
                 "nets themselves carry them on).")
    elif gate_in:
        L.append(f"Inputs {', '.join(gate_in)} drive transistor gates only; the outputs are driven from "
                 f"{' and '.join(rails)} (Level restoring, below).")
    if pass_in:
        L.append(f"Pass inputs {', '.join(pass_in)} reach the outputs through transmission gates "
                 "(R-CPL: Thomsen, \"Design of Reversible Logic Circuits using Standard Cells\", section 2.3).")
    L.append(f"{ndev} transistors; " + ("no device connects to VPWR or VGND (read from the CDL)."
                                        if pass_only else f"devices connect to {' and '.join(rails)} (read from the CDL)."))
    cols = pairs + [dr[p] for p in pairs]
    L += ["", "| " + " | ".join(cols + list(row["outputs"])) + " |",
          "|" + "---|" * (len(cols) + len(row["outputs"]))]
    for code in logic.codes(c):
        v, o = logic.pin_values(c, code), logic.evaluate(c, code)
        L.append("| " + " | ".join(str(v[p]) for p in cols) + " | "
                 + " | ".join(str(o[x]) for x in row["outputs"]) + " |")
    def pin_attr(lb, p, k):
        return liberty.numbers(lb.one("cell", name).one("pin", p).attr(k))[0]

    L += ["", "## Pins", "",
          "| pin | direction | role | capacitance " + " | ".join(f"{k} (pF)" for k in libs)
          + " | max_transition (ns) | max_capacitance " + " | ".join(f"{k} (pF)" for k in libs) + " |",
          "|---|---|---|" + "---|" * (2 * len(libs) + 1)]
    for p in row["inputs"]:
        role = "pass input" if p in row.get("pass_inputs", []) else "gate input"
        caps = [pin_attr(lb, p, "capacitance") for _, lb in libs.values()]
        mts = {pin_attr(lb, p, "max_transition") for _, lb in libs.values()}
        L.append(f"| {p} | input | {role} | " + " | ".join(f"{x:.5f}" for x in caps) + " | "
                 + "/".join(f"{x:g}" for x in sorted(mts)) + " | " + " | ".join("-" for _ in libs) + " |")
    for p in row["outputs"]:
        mts = {pin_attr(lb, p, "max_transition") for _, lb in libs.values()}
        L.append(f"| {p} | output | {'pass output' if pass_only else 'output'} | "
                 + " | ".join("-" for _ in libs) + " | " + "/".join(f"{x:g}" for x in sorted(mts)) + " | "
                 + " | ".join(f"{pin_attr(lb, p, 'max_capacitance'):g}" for _, lb in libs.values()) + " |")
    L.append("| VPWR, VGND, VPB, VNB | power | rails and bodies (kit names) | "
             + " | ".join("-" for _ in range(2 * len(libs) + 1)) + " |")
    L += ["", "Limits from the Liberty files: each input's max_transition by the kind of cell "
          "(tech/specification.yaml liberty_limits.input_max_transition), each output's max_capacitance "
          "where its worst output transition reaches max_transition (inside the load index)."]
    L += ["", "## Pass chains", "", method_text(libs)]
    L += ["", "## Size", "",
          "| cell | sites | width (um) | height (um) | area (um2) | transistors |",
          "|---|---|---|---|---|---|",
          f"| {name} | {row['sites']} x {t['width']} um ({t['name']}) | {w:.2f} | {h:.2f} | {area:.4f} | {ndev} |"]
    tw_area = tw_w = 0.0
    tw_n = 0
    for k, n, kw, kh, kn, site, sw_ in twins:
        L.append(f"| {KIT_LIB}__{k} | {round(kw / sw_, 3):g} x {sw_:g} um ({site}) | {kw:.2f} | {kh:.2f} | "
                 f"{kw * kh:.4f} | {kn} |")
        tw_area += n * kw * kh
        tw_w += n * kw
        tw_n += n * kn
    if twins:
        group = " + ".join(f"{n} x {k}" if n > 1 else k for k, n, *_ in twins)
        L.append(f"| {group} (the kit's dual-rail equivalent, tech/rules.yaml `kit_twin`) | | "
                 f"{tw_w:.2f} | | {tw_area:.4f} | {tw_n} |")
    L += ["", f"{name} is {row['sites']} sites wide ({w:.2f} um, tech/rules.yaml `sites`)."]
    if twins:
        L[-1] += (f"  Its area is {area / tw_area:.3f} of {group}'s ({area:.4f} um2 against {tw_area:.4f} um2; "
                  f"rows of different height: {h:.2f} um against {twins[0][3]:.2f} um).")
        L.append(f"Kit SIZE from $PDK_ROOT/{rules()['kit']}/libs.ref/{KIT_LIB}/lef/{KIT_LIB}.lef, transistor counts "
                 f"from .../cdl/{KIT_LIB}.cdl ({name}'s from its own CDL), site widths from "
                 f".../techlef/{KIT_LIB}__nom.tlef, read by this command.")
    L.append("Devices: " + ", ".join(f"{k} {d['model']} W {d['w']} L {d['l']}" for k, d in row["devices"].items())
             + " (tech/rules.yaml).")
    sw = sp["swing"]
    L += ["", "## Swing", "",
          f"Stated: each output ({', '.join(row['outputs'])}) reaches >= {sw['high_min']} VDD high and "
          f"<= {sw['low_max']} VDD low once settled (tech/specification.yaml), driven by ideal inputs.", ""]
    if not FUNC_REPORT.is_file():
        raise DatasheetError(f"{FUNC_REPORT} is missing: run gate 4 (python -m drevslice.signoff.func)")
    fs = func_swing(FUNC_REPORT.read_text(), name)
    L += ["| corner | worst high (VDD) | worst low (VDD) | gate 4 |", "|---|---|---|---|"]
    for corner in libs:
        if corner not in fs["corners"]:
            raise DatasheetError(f"{FUNC_REPORT}: no line for {name} after extraction at {corner}")
        hi, lo, v = fs["corners"][corner]
        L.append(f"| {corner} | {hi:.5f} | {lo:.5f} | {v} |")
    L += ["", f"Measured by gate 4: `{fs['run']}` ({fs['tools']}); Magic-extracted netlist with "
          f"parasitics, {sp['liberty_limits']['max_capacitance']} pF on each output, "
          f"{sp['sdc']['input_transition']} ns input ramps, every dual-rail input code."]
    L += ["", "## Delays", "",
          f"Input drive: {ch['pass_input_drive']} - ideal voltage ramps on every input, both rails of a pair "
          + ("together (a chain's timing: Pass chains, above).  Worst (largest) cell delay per" if pass_only
             else "together; a slow driving edge is a point of the input-transition index.  Worst (largest) cell "
                  "delay per"),
          f"input pair, at the table point {ch['input_transition'][i]} ns input transition / "
          f"{ch['output_load'][j]} pF load, and over the whole table:", "",
          "| corner | pair | edge | at the point (ns) | largest in the table (ns) |", "|---|---|---|---|---|"]
    runs, worst = [], []
    for corner, (p, lb) in libs.items():
        d = delays(lb, c, i, j)
        for (a, kind), (at, anywhere) in d.items():
            L.append(f"| {corner} | {a}, {dr[a]} | {kind.replace('cell_', 'output ')} | {at[0]:.4f} | "
                     f"{anywhere[0]:.4f} ({anywhere[1]}) |")
        wv, wa = worst_delay(d)
        worst.append(f"- {corner}: worst delay at the point {wv:.4f} ns ({wa}).")
        runs.append(f"- {corner}: {p.relative_to(ROOT)}, written by `{lb.attr('comment').split(';')[0]}` "
                    f"on {lb.attr('date')} ({'; '.join(x.strip() for x in lb.attr('comment').split(';')[1:3])}).")
    L += [""] + worst
    L += ["", "Delays, transitions, pin capacitance and leakage come from the Liberty files; the run that made each:"]
    L += runs
    if pass_only:
        L += ["", "Not characterised: internal power (the cell draws no supply current; see the Liberty header)."]
    else:
        L += render_powered(c, FUNC_REPORT.read_text(), list(libs), libs)
    L.append("")
    return "\n".join(L)


def method_text(libs: dict) -> str:
    """The Liberty header's paragraph on pass chains (the method and its limits), the
    same in every corner's file but for its figures: the first corner's, named."""
    key = "Pass chains (the method and its limits):"
    corner, (p, _) = next(iter(libs.items()))
    text = p.read_text()
    head = text[:text.find("*/")] if "*/" in text else ""
    lines = [ln.strip().lstrip("*").strip() for ln in head.splitlines()]
    try:
        k = next(n for n, ln in enumerate(lines) if ln.startswith(key))
    except StopIteration:
        raise DatasheetError(f"{p}: its header has no paragraph '{key}'") from None
    para = []
    for ln in lines[k:]:
        if not ln:
            break
        para.append(ln)
    text = ""
    for ln in para:          # a line the header wrapped after a hyphen joins without a space
        text += ln if (not text or text.endswith("-")) else " " + ln
    return text + f"  (From the header of {p.relative_to(ROOT)}; the {corner} figures.)"


# ------------------------------------------------------------------ a powered cell
def func_section(text: str, name: str) -> str:
    """A cell's section of gate 4's report (from its line '<name>: ...' to the next cell's)."""
    m = re.search(rf"^{re.escape(name)}: (.*?)(?=^\S|\Z)", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"{FUNC_REPORT}: no section for {name}")
    return m.group(0)


_NUM = r"[-+\d.e]+"


def _one_line(body: str, key: str, corner: str) -> str:
    v = re.findall(rf"^  {re.escape(key)} {re.escape(corner)}: (.*)$", body, re.M)
    if len(v) != 1:
        raise DatasheetError(f"{FUNC_REPORT}: {len(v)} '{key} {corner}' lines, expected one")
    return v[0]


def func_powered(text: str, name: str, corners: list[str], outputs: list[str]) -> dict:
    """A powered cell's lines of gate 4's report: the input shortfall, the short-input
    run after extraction per corner, and the bench figures per corner."""
    body = func_section(text, name)
    m = re.search(rf"inputs short of the rails by ({_NUM}) V \((\S+) restorer\.input_shortfall\)", body)
    lab = re.findall(r"^  figures of the (\S+) netlist", body, re.M)
    if not m or len(lab) != 1:
        raise DatasheetError(f"{FUNC_REPORT}: {name} has no powered-cell lines (the shortfall and the "
                             "figures' netlist): run gate 4 on it")
    out = {"d": float(m.group(1)), "spec": m.group(2), "label": lab[0], "corners": {}}
    for corner in corners:
        r: dict = {}
        s = re.findall(rf"^  short {re.escape(corner)}: (PASS|FAIL)  worst high ({_NUM}) VDD .*?worst low "
                       rf"({_NUM}) VDD", body, re.M)
        if len(s) != 1:
            raise DatasheetError(f"{FUNC_REPORT}: {len(s)} lines 'short {corner}' after extraction for {name}, "
                                 "expected one")
        r["short"] = (float(s[0][1]), float(s[0][2]), s[0][0])
        ln = _one_line(body, "rest", corner)
        parts = re.fullmatch(rf"supply current per valid code, inputs at the rails: (.*?); inputs short by "
                             rf"{_NUM} V: (.*?); largest input current ({_NUM}) A", ln)
        if not parts:
            raise DatasheetError(f"{FUNC_REPORT}: unreadable line 'rest {corner}' for {name}")
        r["rest"] = {kind: [(c, float(v)) for c, v in re.findall(rf"code (\d+) ({_NUM}) A", parts.group(k))]
                     for k, kind in ((1, "full"), (2, "short"))}
        r["input_current"] = float(parts.group(3))
        ln = _one_line(body, "shortfall", corner)
        t = re.match(rf"every output within the stated swing for inputs short of the rails by "
                     rf"(?:up to ({_NUM}) V|at no swept value) \(DC sweep in ({_NUM}) V steps to VDD/2; (.*)\)$", ln)
        if not t:
            raise DatasheetError(f"{FUNC_REPORT}: unreadable line 'shortfall {corner}' for {name}")
        r["take"] = float(t.group(1)) if t.group(1) else None
        r["step"] = float(t.group(2))
        r["miss"] = t.group(3)
        ln = _one_line(body, "equal", corner)
        levels = []
        for lv, rest in re.findall(rf"at ({_NUM}) V: ((?:\w+ {_NUM} VDD, )+supply {_NUM} A)", ln):
            vals = dict(re.findall(rf"(\w+) ({_NUM}) VDD", rest))
            if set(vals) != set(outputs):
                raise DatasheetError(f"{FUNC_REPORT}: line 'equal {corner}' for {name} names outputs "
                                     f"{sorted(vals)}, the cell's are {sorted(outputs)}")
            levels.append((float(lv), {o: float(x) for o, x in vals.items()},
                           float(re.search(rf"supply ({_NUM}) A", rest).group(1))))
        pk = re.search(rf"largest supply current ({_NUM}) A at ({_NUM}) V$", ln)
        if len(levels) != 3 or not pk:
            raise DatasheetError(f"{FUNC_REPORT}: unreadable line 'equal {corner}' for {name}")
        r["equal"], r["peak"] = levels, (float(pk.group(1)), float(pk.group(2)))
        ln = _one_line(body, "energy", corner)
        e = re.match(rf"supply energy per input change, ({_NUM}) pF on each output, ({_NUM}) ns ramps: (.*)$", ln)
        ev = re.findall(rf"(\w+ (?:rises|falls)) ({_NUM}) J \(load ({_NUM}) J\)", e.group(3)) if e else []
        if not ev:
            raise DatasheetError(f"{FUNC_REPORT}: unreadable line 'energy {corner}' for {name}")
        r["energy"] = {"load_pf": float(e.group(1)), "ramp_ns": float(e.group(2)),
                       "changes": [(w, float(a), float(b)) for w, a, b in ev]}
        out["corners"][corner] = r
    return out


def topology(c: str) -> list[str]:
    """Each output's drivers, read from the schematic: 'a static inverter of <input>'
    where one pfet from a supply pin and one nfet from a ground pin share the output
    and their gate; else the devices on the output, listed."""
    from ..char.deck import POWER_NETS
    from ..views.cdl import SchematicError, load

    try:
        devs = load(c)
    except SchematicError as e:
        raise DatasheetError(str(e)) from None
    out = []
    for o in cell(c)["outputs"]:
        on = [d for d in devs if o in (d["d"], d["s"])]
        other = [(d, d["s"] if d["d"] == o else d["d"]) for d in on]
        up = [d for d, n in other if POWER_NETS.get(n) == "supply" and "pfet" in d["model"]]
        down = [d for d, n in other if POWER_NETS.get(n) == "ground" and "nfet" in d["model"]]
        if len(on) == 2 and len(up) == 1 and len(down) == 1 and up[0]["g"] == down[0]["g"]:
            g = up[0]["g"]
            out.append(f"{o} = not {g}: a static inverter of {g} (pfet {up[0]['name']} from "
                       f"{up[0]['s'] if up[0]['d'] == o else up[0]['d']}, nfet {down[0]['name']} from "
                       f"{down[0]['s'] if down[0]['d'] == o else down[0]['d']}, both gates on {g})")
        else:
            out.append(f"{o}: " + ", ".join(f"{d['name']} ({d['model']}, d {d['d']} g {d['g']} s {d['s']})"
                                            for d in on))
    return out


def _fj(x: float) -> str:
    return f"{x * 1e15:.2f} fJ"


def _amp(x: float) -> str:
    for unit, f in (("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if abs(x) >= f:
            return f"{x / f:.3g} {unit}"
    return f"{x / 1e-12:.3g} pA"


def _level_words(v: dict[str, float], hi: float, lo: float) -> str:
    """'both high' / 'both low' / the values, for the outputs at one input level."""
    if all(x >= hi for x in v.values()):
        return "all high" if len(v) > 2 else "both high"
    if all(x <= lo for x in v.values()):
        return "all low" if len(v) > 2 else "both low"
    return ", ".join(f"{o} at {x:.3f} VDD" for o, x in v.items())


def liberty_energy(lb: liberty.Group, c: str, slew: float, load: float) -> list[tuple[str, float, list[str]]] | None:
    """Per input change of the walk (drevslice.logic.events): the Liberty's internal
    power summed over the outputs that switch (rise_power where an output rises,
    fall_power where it falls, the group of the rail of the pair that drives the output
    (drevslice.logic.arcs: physical arcs) and the change's condition), each table read at its entry nearest (slew ns, load pF); in joules,
    with the terms.  None when the cell's Liberty entry holds no internal_power."""
    from .verilog import nearest

    g = lb.one("cell", full_name(c))
    row = cell(c)
    if not any(g.one("pin", o).sub("internal_power") for o in row["outputs"]):
        return None
    unit = (lb.attr("capacitive_load_unit", None), lb.attr("voltage_unit", None))
    if unit != (["1", "pf"], "1V"):
        raise DatasheetError(f"{full_name(c)}: internal power in units of {unit}; this writer reads "
                             "capacitive_load_unit (1, pf) and voltage_unit 1V (pJ)")
    out = []
    for ev in logic.events(c):
        before, after = logic.evaluate(c, ev.before), logic.evaluate(c, ev.after)
        total, terms, seen = 0.0, [], set()
        for arc, _, rises in logic.event_arcs(c, ev):
            if arc.output in seen:          # one group per output that switches (its driving rail's)
                continue
            seen.add(arc.output)
            found = [pw for pw in g.one("pin", arc.output).sub("internal_power")
                     if pw.attr("related_pin", None) == arc.pin and (pw.attr("when", None) or "") == arc.when_text]
            if len(found) != 1:
                raise DatasheetError(f"{full_name(c)}/{arc.output}: {len(found)} internal_power groups for related_pin "
                                     f"{arc.pin} when '{arc.when_text}', expected one")
            kind = "rise_power" if rises else "fall_power"
            tab = liberty.table(found[0].one(kind))
            v = tab["values"][nearest(tab["index_1"], slew)][nearest(tab["index_2"], load)] * 1e-12
            total += v
            terms.append(f"{arc.output} {kind} {_fj(v)}")
        if before == after or not terms:
            continue
        out.append((f"{ev.pair} {'rises' if ev.rise else 'falls'}", total, terms))
    return out


def render_powered(c: str, report: str, corners: list[str], libs: dict) -> list[str]:
    """The powered cell's section: topology from the schematic, the figures of gate 4's
    report (inputs short of the rails, the inputs mid-transition, current at rest,
    energy per transition) and what they say about the choice."""
    row = cell(c)
    name = full_name(c)
    sp = spec()
    sw = sp["swing"]
    hi, lo = float(sw["high_min"]), float(sw["low_max"])
    outs = list(row["outputs"])
    f = func_powered(report, name, corners, outs)
    fs = func_swing(report, name)
    run = f"`{fs['run']}` ({fs['tools']})"
    from ..views.cdl import load
    devs = load(c)
    gate_only = [p for p in row["inputs"] if all(p == d["g"] or p not in (d["d"], d["s"], d["b"]) for d in devs)]
    L = ["", "## Level restoring", "",
         "Topology (read from the schematic, cells/" + c + "/schematic.yaml):", ""]
    L += [f"- {t}" for t in topology(c)]
    L += ["", (f"Inputs {', '.join(gate_only)} drive transistor gates only" if gate_only == list(row["inputs"])
               else f"Inputs driving transistor gates only: {', '.join(gate_only) or 'none'}")
          + "; the outputs are driven from the rails.  Every figure below but the Liberty's internal power is "
          f"gate 4's (drevslice.signoff.func) on the {f['label']} netlist: {run}.", ""]
    d = f["d"]
    L += ["### Inputs short of the rails", "",
          f"Allowed: inputs that stop short of the rails by up to {d:g} V (high inputs at VDD - {d:g} V, low "
          f"inputs at {d:g} V; {f['spec']} `restorer.input_shortfall`).  Gate 4 simulates the extracted cell with "
          f"every input so, on every dual-rail code, {sp['liberty_limits']['max_capacitance']} pF on each output, "
          f"and judges its outputs against the stated swing (>= {sw['high_min']} VDD high, <= {sw['low_max']} VDD "
          "low).  The DC sweep gives the shortfall the cell takes before an output leaves that swing:", "",
          "| corner | worst high (VDD) | worst low (VDD) | gate 4 | shortfall taken (DC sweep) | margin over the allowed |",
          "|---|---|---|---|---|---|"]
    for corner in corners:
        r = f["corners"][corner]
        h, l_, v = r["short"]
        take = f"{r['take']:g} V" if r["take"] is not None else "none"
        margin = f"{r['take'] - d:.2f} V" if r["take"] is not None else "-"
        L.append(f"| {corner} | {h:.5f} | {l_:.5f} | {v} | {take} ({r['step']:g} V steps; {r['miss']}) | {margin} |")
    L += ["", "### Both inputs at one level (mid-transition)", "",
          "Every input of the cell tied to one node and swept from 0 to VDD (DC): the outputs, as fractions of "
          "VDD, and the supply current.", "",
          "| corner | inputs | " + " | ".join(f"{o} (VDD)" for o in outs) + " | supply current |",
          "|---|---|" + "---|" * len(outs) + "---|"]
    for corner in corners:
        r = f["corners"][corner]
        for k, (lv, v, i) in enumerate(r["equal"]):
            what = ("", "VDD/2 = ", "VDD = ")[k]
            L.append(f"| {corner} | {what}{lv:g} V | " + " | ".join(f"{v[o]:.5f}" for o in outs)
                     + f" | {_amp(i)} |")
    words = []
    for corner in corners:
        r = f["corners"][corner]
        (l0, v0, _), (lm, vm, im), (l1, v1, _) = r["equal"]
        words.append(f"at {corner}, {_level_words(v0, hi, lo)} while the inputs are both at 0 V and "
                     f"{_level_words(v1, hi, lo)} while they are both at VDD; with both at VDD/2 "
                     f"{_level_words(vm, hi, lo)}, and the cell draws {_amp(im)} (the largest, {_amp(r['peak'][0])}, "
                     f"with the inputs at {r['peak'][1]:g} V)")
    L += ["", "While both inputs of the pair sit at the same level the outputs are no valid dual-rail code: "
          + "; ".join(words) + ".  The Verilog model gives X for such an input (an invalid code).", "",
          "### Current at rest", "",
          "Supply current (VPWR and VPB of the cell's own instance, DC operating point) in each valid input code:",
          "", "| corner | inputs | " + " | ".join(f"code {code}" for code, _ in f["corners"][corners[0]]["rest"]["full"])
          + " |", "|---|---|" + "---|" * len(f["corners"][corners[0]]["rest"]["full"])]
    for corner in corners:
        r = f["corners"][corner]
        for kind, what in (("full", "at the rails"), ("short", f"short by {d:g} V")):
            L.append(f"| {corner} | {what} | " + " | ".join(_amp(v) for _, v in r["rest"][kind]) + " |")
    icur = max(r["input_current"] for r in f["corners"].values())
    inverters = all("a static inverter of" in t for t in topology(c))
    L += ["", ("Each output is driven by a static inverter, so in either valid code one of its two devices is off "
               "and the current at the rails is leakage.  " if inverters else "")
          + f"The largest current into an input at rest is {_amp(icur) if icur else '0 A'}.", "",
          "### Energy per transition", ""]
    for corner in corners:
        e = f["corners"][corner]["energy"]
        ch = "; ".join(f"{w}: {_fj(a)} from the supply, of which {_fj(b)} charges the load of the rising output "
                       f"and {_fj(a - b)} is the cell's own" for w, a, b in e["changes"])
        L.append(f"- {corner}: {e['load_pf']:g} pF on each output, {e['ramp_ns']:g} ns input ramps; {ch}.")
    L += ["", "Measured by gate 4's bench: the energy its instance's supply source delivers over each input "
          "change of its walk."]
    from .verilog import stated_point
    _, i, j = stated_point()
    ch = sp["characterisation"]
    slew, load = float(ch["input_transition"][i]), float(ch["output_load"][j])
    lib_lines = []
    for corner, (p, lb) in libs.items():
        le = liberty_energy(lb, c, slew, load)
        if le is None:
            lib_lines.append(f"- {corner}: {p.relative_to(ROOT)} holds no internal_power for {name}.")
            continue
        lib_lines.append(f"- {corner}: " + "; ".join(f"{w}: {_fj(e)} ({', '.join(t)})" for w, e, t in le) + ".")
    L += ["", f"The Liberty's internal power (the cell's own energy, without the load's C x VDD^2) at the table "
          f"point {slew:g} ns / {load:g} pF, summed over the outputs that switch:", ""] + lib_lines + [""]
    worst = min(f["corners"], key=lambda k: (f["corners"][k]["take"] if f["corners"][k]["take"] is not None else -1))
    wt = f["corners"][worst]["take"]
    L += ["### Why this topology, by the figures", "",
          f"- It restores: from inputs {d:g} V short of the rails its outputs reach the stated swing at every "
          "corner (gate 4, after extraction: "
          + ", ".join(f"{k} {f['corners'][k]['short'][2]}" for k in corners) + "), and the DC sweep shows it takes "
          + (f"{wt:g} V at {worst}, {wt - d:.2f} V more than allowed" if wt is not None else "no shortfall at " + worst)
          + ".  So no feedback onto the inputs is built (a cross-coupled pMOS pair that pulls the high input to "
          "VDD drives the input nets, which the pass chain then has to overpower on every change; it was neither "
          "drawn nor simulated here).",
          f"- Its inputs drive gates only: {_amp(icur) if icur else '0 A'} into an input at rest (ngspice with the "
          "kit's models), so the pass chain that drives it carries no current at rest.",
          "- Its current at rest in either valid code, with the inputs at the rails (leakage): "
          + ", ".join(f"{k} at most {_amp(max(v for _, v in f['corners'][k]['rest']['full']))}" for k in corners)
          + f"; with the inputs short by {d:g} V (the device meant to be off conducts a little): "
          + ", ".join(f"{k} at most {_amp(max(v for _, v in f['corners'][k]['rest']['short']))}" for k in corners)
          + ".",
          "- Energy per transition: " + ", ".join(
              f"{k} {_fj(max(a - b for _, a, b in f['corners'][k]['energy']['changes']))} of its own at most"
              for k in corners) + " (above)."]
    return L


# ------------------------------------------------------------------ the tap cell
def _um(v: float) -> str:
    """A length in um on the 0.005 um grid: as many decimals as it needs, at least two."""
    t = f"{v:.3f}".rstrip("0")
    return t + "0" * max(0, 2 - len(t.split(".")[1]))


def lef_macro(text: str, macro: str, path: Path | str) -> dict:
    """CLASS, SIZE, SITE, SYMMETRY and per pin its DIRECTION, USE and (layer, rect)
    port shapes, from one MACRO of a LEF."""
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"{path}: no MACRO {macro}")
    body = m.group(1)

    def one(key: str) -> str:
        v = re.findall(rf"^  {key}\s+(.*?)\s*;\s*$", body, re.M)
        if len(v) != 1:
            raise DatasheetError(f"{path}: MACRO {macro}: {len(v)} {key} lines, expected one")
        return v[0]

    size = re.fullmatch(r"([\d.]+)\s+BY\s+([\d.]+)", one("SIZE"))
    if not size:
        raise DatasheetError(f"{path}: MACRO {macro}: unreadable SIZE '{one('SIZE')}'")
    out = {"class": one("CLASS"), "size": (float(size.group(1)), float(size.group(2))),
           "site": one("SITE"), "symmetry": one("SYMMETRY"), "pins": {}}
    for pm in re.finditer(r"^  PIN (\S+)\s*$(.*?)^  END \1\s*$", body, re.M | re.S):
        pin, pb = pm.group(1), pm.group(2)
        d = re.findall(r"^\s+DIRECTION\s+(\S+)\s*;", pb, re.M)
        u = re.findall(r"^\s+USE\s+(\S+)\s*;", pb, re.M)
        shapes, layer = [], None
        for ln in pb.splitlines():
            lm = re.match(r"^\s+LAYER\s+(\S+)\s*;", ln)
            rm = re.match(r"^\s+RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", ln)
            if lm:
                layer = lm.group(1)
            elif rm:
                if layer is None:
                    raise DatasheetError(f"{path}: MACRO {macro} PIN {pin}: RECT before any LAYER")
                shapes.append((layer, tuple(float(x) for x in rm.groups())))
        if len(d) != 1 or len(u) != 1 or not shapes:
            raise DatasheetError(f"{path}: MACRO {macro} PIN {pin}: expected one DIRECTION, one USE "
                                 "and at least one RECT")
        out["pins"][pin] = {"direction": d[0], "use": u[0], "shapes": shapes}
    if not out["pins"]:
        raise DatasheetError(f"{path}: MACRO {macro}: no PIN")
    return out


def tap_geometry(gds: Path, c: str) -> dict:
    """From a cell's GDS: its n-well boxes, and per tap shape (bottom first) whether it
    lies in the n-well, its implant, size, area, contact centres and the met1 pin
    labels its contacts reach through li1, mcon and met1."""
    db = klayout_db(DatasheetError)
    gds = Path(gds)
    ly = read_layout(gds, DatasheetError, f" (python -m drevslice.build {c})")
    top = ly.cell(full_name(c))
    if top is None:
        raise DatasheetError(f"{gds}: no cell {full_name(c)}")
    L = layers()
    um = ly.dbu

    def reg(key: str):
        idx = ly.find_layer(*L[key])
        return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx)).merged()

    labels = []
    idx = ly.find_layer(*L["met1_label"])
    if idx is not None:
        it = top.begin_shapes_rec(idx)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.append((t.string, db.Point(t.x, t.y)))
            it.next()
    nwell, tap, licon = reg("nwell"), reg("tap"), reg("licon")
    li1, mcon, met1 = reg("li1"), reg("mcon"), reg("met1")
    implants = {k: reg(k) for k in ("nsdm", "psdm")}
    taps = []
    for poly in sorted(tap.each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        b = poly.bbox()
        where = f"{gds}: tap shape at ({b.left * um:.3f}, {b.bottom * um:.3f})"
        tr = db.Region(poly)
        inside, outside = (tr - nwell).is_empty(), (tr & nwell).is_empty()
        if inside == outside:
            raise DatasheetError(f"{where} lies partly in the n-well")
        imp = [k for k, r in implants.items() if (tr - r).is_empty()]
        if len(imp) != 1:
            raise DatasheetError(f"{where}: covered by {len(imp)} of {sorted(implants)}, expected one")
        cons = licon.interacting(tr)
        if cons.is_empty():
            raise DatasheetError(f"{where} has no contact")
        m1 = met1.interacting(mcon.interacting(li1.interacting(cons)))
        pins = sorted({s for s, pt in labels if any(q.inside(pt) for q in m1.each())})
        if len(pins) != 1:
            raise DatasheetError(f"{where}: its contacts reach met1 pin labels {pins}, expected one")
        centres = sorted(((q.bbox().center().x * um, q.bbox().center().y * um) for q in cons.each()),
                         key=lambda xy: (xy[1], xy[0]))
        taps.append({"in_nwell": inside, "implant": imp[0], "w": b.width() * um, "h": b.height() * um,
                     "area": poly.area() * um * um, "contacts": centres, "pin": pins[0]})
    if not taps:
        raise DatasheetError(f"{gds}: {full_name(c)} holds no {L.kit_names['tap']} shape")
    wells = [tuple(v * um for v in (q.bbox().left, q.bbox().bottom, q.bbox().right, q.bbox().top))
             for q in nwell.each()]
    return {"taps": taps, "nwell": sorted(wells, key=lambda r: (r[1], r[0]))}


def pitch_derivation(site_w: float) -> list[str]:
    """The rule table's tap pitch, each step recomputed from the values before it;
    DatasheetError naming the key where the table differs."""
    lu = rules()["latchup"]
    s = R("licon_size")
    f = "tech/rules.yaml"

    def same(key: str, got: float) -> None:
        if abs(float(lu[key]) - got) > 1e-6:
            raise DatasheetError(f"{f}: latchup.{key} is {lu[key]}, its derivation gives {got:g}")

    if not float(lu["deck_reach"]) < float(lu["rule_distance"]):
        raise DatasheetError(f"{f}: latchup.deck_reach {lu['deck_reach']} is not below "
                             f"latchup.rule_distance {lu['rule_distance']}")
    mp = 2 * (float(lu["deck_reach"]) + s / 2)
    same("max_pitch", mp)
    n = math.floor((float(lu["max_pitch"]) - site_w) / site_w + 1e-9)
    same("tap_pitch_sites", n)
    same("tap_pitch", n * site_w)
    same("tapcell_distance", float(lu["tap_pitch"]) / 2)
    return [
        f"- LU.2 (N-diff to P-tap) and LU.3 (P-diff to N-tap) of the kit's Magic deck: the distance must "
        f"be below {lu['rule_distance']} um (`rule_distance`).",
        f"- The deck grows each tap contact by {lu['deck_reach']} um in all (`deck_reach`, the sum of its "
        "grow steps).",
        f"- With taps at pitch P, the diffusion farthest from a tap lies P/2 - {s:g}/2 um from the nearer "
        f"contact's edge, so P <= 2 x ({lu['deck_reach']} + {s / 2:g}) = {lu['max_pitch']} um (`max_pitch`).",
        f"- In whole sites, one site kept for a placer that shifts a tap by a site: "
        f"floor(({lu['max_pitch']} - {site_w:g}) / {site_w:g}) = {lu['tap_pitch_sites']} sites = "
        f"{lu['tap_pitch']} um (`tap_pitch_sites`, `tap_pitch`).",
        f"- OpenROAD `tapcell -distance {lu['tapcell_distance']}` (`tapcell_distance`, half the pitch): "
        "tapcell puts taps every D in the top and bottom rows and every 2 x D in the inner rows.",
    ]


def _names(text: str, c: str) -> bool:
    """Whether text names the cell (short or full name, as a whole word)."""
    return re.search(rf"(?<!\w)(?:{re.escape(c)}|{re.escape(full_name(c))})(?!\w)", text) is not None


def report_head(text: str, path: Path) -> dict:
    """A gate report's Command and Run lines and its verdict (each exactly once)."""
    out = {}
    for key, label, pat in (("command", "Command:", r"^Command: (.*)$"), ("run", "Run:", r"^Run: (.*)$"),
                            ("result", "RESULT: PASS|FAIL", r"^RESULT: (PASS|FAIL)$")):
        v = re.findall(pat, text, re.M)
        if len(v) != 1:
            raise DatasheetError(f"{path}: {len(v)} '{label}' lines, expected one")
        out[key] = v[0].strip()
    return out


def drc_lines(text: str, c: str, path: Path = DRC_REPORT) -> list[str]:
    """Gate 2's layout tables (each from a header line 'layout  ...' to the next blank
    line): per table its header and every entry (a line and its indented continuation
    lines) that names the cell; each table must hold the cell's own entry."""
    lines = text.splitlines()
    heads = [k for k, ln in enumerate(lines) if re.match(r"^layout\s{2,}\S", ln)]
    if not heads:
        raise DatasheetError(f"{path}: no layout table (a header line 'layout  ...')")
    out: list[str] = []
    for h in heads:
        entries: list[list[str]] = []
        for ln in lines[h + 1:]:
            if not ln.strip():
                break
            if ln[0].isspace():
                if not entries:
                    raise DatasheetError(f"{path}:{h + 2}: indented line before the first layout: '{ln.strip()}'")
                entries[-1].append(ln)
            else:
                entries.append([ln])
        own = [e for e in entries if e[0].split()[0] == c]
        if len(own) != 1:
            raise DatasheetError(f"{path}:{h + 1}: {len(own)} lines for layout {c} alone in the table, expected one")
        out += ([""] if out else []) + [lines[h]] + [ln for e in entries if any(_names(x, c) for x in e) for ln in e]
    return out


def lvs_lines(text: str, c: str, path: Path = LVS_REPORT) -> list[str]:
    """Gate 3's sections ('[name] verdict' and the lines under it) that name the cell;
    the cell's own section must be there."""
    out: list[list[str]] = []
    cur = None
    for ln in text.splitlines():
        if re.match(r"^\[\S+\] \S", ln):
            cur = [ln]
            out.append(cur)
        elif not ln.strip() or re.match(r"^RESULT:", ln):
            cur = None
        elif cur is not None:
            cur.append(ln)
    own = [s for s in out if s[0].startswith(f"[{c}] ")]
    if len(own) != 1:
        raise DatasheetError(f"{path}: {len(own)} sections [{c}], expected one")
    return [ln for s in out if any(_names(x, c) for x in s) for ln in s]


def _kit_taps(row: dict, lef_text: str) -> list[tuple]:
    """(name, sites, site, width, height) per kit cell of the row's kit_twin."""
    names = _twin_names(row)
    out = []
    for k in dict.fromkeys(names):
        full = f"{KIT_LIB}__{k}"
        kw, kh = lef_size(lef_text, full)
        site, sw = kit_site_width(lef_text, full)
        out.append((k, round(kw / sw, 3), site, sw, kw, kh))
    return out


def render_tap(c: str, gds: Path | None = None) -> str:
    """The tap cell's page; gds: the layout to read (default: drevslice.build.layout)."""
    from ..build import layout

    row = cell(c)
    name = full_name(c)
    t = T()["site"]
    w, h = row["sites"] * t["width"], t["height"]
    lef_p = ROOT / platform()["views"]["lef"].format(cell=c, name=name)
    if not lef_p.is_file():
        raise DatasheetError(f"{lef_p} is missing (python -m drevslice.views.lef)")
    lef_rel = lef_p.relative_to(ROOT)
    mac = lef_macro(lef_p.read_text(), name, lef_rel)
    if abs(mac["size"][0] - w) > 1e-6 or abs(mac["size"][1] - h) > 1e-6:
        raise DatasheetError(f"{lef_rel}: SIZE {mac['size'][0]:g} BY {mac['size'][1]:g}, the rule table gives "
                             f"{row['sites']} sites x {t['width']} = {w:g} BY {h:g}")
    power = list(row.get("power_pins", rules()["power_pins"]))
    if sorted(mac["pins"]) != sorted(power + list(row["inputs"]) + list(row["outputs"])):
        raise DatasheetError(f"{lef_rel}: pins {sorted(mac['pins'])}, the rule table gives "
                             f"{power + list(row['inputs']) + list(row['outputs'])}")
    gds_file = Path(gds) if gds is not None else layout(c)
    geo = tap_geometry(gds_file, c)
    own_cdl = ROOT / platform()["views"]["cdl"].format(cell=c, name=name)
    if not own_cdl.is_file():
        raise DatasheetError(f"{own_cdl} is missing (python -m drevslice.views.cdl)")
    ndev = len(cdl_terminals(own_cdl.read_text(), name))
    gds_rel = platform()["views"]["gds"].format(cell=c, name=name)
    kit_rows = _kit_taps(row, kit_lef().read_text())
    lu = rules()["latchup"]

    ties = " and ".join(f"the {'n-well' if tp['in_nwell'] else 'substrate'} to {tp['pin']} through "
                        f"{'an n-tap' if tp['in_nwell'] else 'a p-tap'}" for tp in geo["taps"])
    L = [f"# {name}", "",
         f"{row['function'][:1].upper()}{row['function'][1:]}.  Generated by `python -m drevslice.views.datasheet`; "
         "do not edit.", "",
         "## Function", "",
         f"The library's tap cell (platform/config.yaml `roles.tap`): it ties {ties} (read from the GDS: "
         f"Taps, below).  Logic cells hold no taps: their n-well and substrate reach the rails "
         f"only through tap cells in the row, at most {lu['tap_pitch_sites']} sites apart (tap pitch, below).",
         f"Pins: {', '.join(power)} (tech/rules.yaml `power_pins`); "
         + ("no signal pins" if not row["inputs"] and not row["outputs"] else
            f"signal pins {', '.join(list(row['inputs']) + list(row['outputs']))}")
         + f"; {ndev or 'no'} transistor{'s' if ndev != 1 else ''} (read from its CDL, "
         f"{own_cdl.relative_to(ROOT)}).", "",
         "## Pins", "",
         "| pin | direction | use | layer | rectangle (um) |", "|---|---|---|---|---|"]
    for pin in power + [p for p in mac["pins"] if p not in power]:
        pd = mac["pins"][pin]
        for layer, r in pd["shapes"]:
            L.append(f"| {pin} | {pd['direction'].lower()} | {pd['use'].lower()} | {layer} | "
                     f"{' '.join(f'{v:.3f}' for v in r)} |")
    L += ["", f"From {lef_rel} (written by `python -m drevslice.views.lef` from the GDS): CLASS {mac['class']}, "
          f"SITE {mac['site']}, SYMMETRY {mac['symmetry']}.", "",
          "## Size", "",
          "| cell | sites | width (um) | height (um) | area (um2) |", "|---|---|---|---|---|",
          f"| {name} | {row['sites']} x {t['width']} um ({t['name']}) | {w:.2f} | {h:.2f} | {w * h:.4f} |"]
    for k, n, site, sw, kw, kh in kit_rows:
        L.append(f"| {KIT_LIB}__{k} (tech/rules.yaml `kit_twin`) | {n:g} x {sw:g} um ({site}) | {kw:.2f} | "
                 f"{kh:.2f} | {kw * kh:.4f} |")
    L += ["", f"{name} is {row['sites']} site{'s' if row['sites'] != 1 else ''} wide ({w:.2f} um, tech/rules.yaml "
          f"`sites`; the LEF's SIZE is {mac['size'][0]:.3f} BY {mac['size'][1]:.3f})."]
    if not kit_rows:
        L.append("The row names no `kit_twin`: no kit cell is compared.")
    else:
        L.append(f"Kit SIZE from $PDK_ROOT/{rules()['kit']}/libs.ref/{KIT_LIB}/lef/{KIT_LIB}.lef, site widths from "
                 f".../techlef/{KIT_LIB}__nom.tlef, read by this command; the kit's rows are "
                 f"{kit_rows[0][5]:.2f} um high, these {h:.2f} um.")
        L.append("Its area is " + ", ".join(f"{w * h / (kw * kh):.3f} of {k}'s" for k, _, _, _, kw, kh in kit_rows) + ".")
    L += ["", "## Taps", "",
          "| tap | in | implant | size (um) | area (um2) | contact centres x, y (um) | tied to |",
          "|---|---|---|---|---|---|---|"]
    for tp in geo["taps"]:
        L.append(f"| {'n-tap' if tp['in_nwell'] else 'p-tap'} | {'n-well' if tp['in_nwell'] else 'substrate'} | "
                 f"{tp['implant']} | {_um(tp['w'])} x {_um(tp['h'])} | {tp['area']:.4f} | "
                 + "; ".join(f"{_um(x)}, {_um(y)}" for x, y in tp["contacts"]) + f" | {tp['pin']} |")
    L.append("")
    L.append("N-well: " + "; ".join(f"x {_um(a)} to {_um(b2)}, y {_um(b)} to {_um(d)} um" for a, b, b2, d in geo["nwell"])
             + f" (the outline is x 0 to {_um(w)}, y 0 to {_um(h)} um)." if geo["nwell"] else "N-well: none.")
    xs = sorted({round(x, 6) for tp in geo["taps"] for x, _ in tp["contacts"]})
    if len(xs) == 1 and abs(xs[0] - w / 2) < 1e-6:
        L.append(f"Every tap contact stands at x = {_um(xs[0])} um, the middle of the cell: tap cells placed a pitch "
                 "apart, mirrored or not, have their contacts that pitch apart.")
    else:
        L.append("Tap contacts at x = " + ", ".join(f"{_um(x)}" for x in xs) + f" um (the middle is {_um(w / 2)} um): "
                 "a tap cell mirrored about the y axis moves its contacts, and the pitch between contacts differs "
                 "from the pitch between cells by that much.")
    try:
        import klayout
        kv = getattr(klayout, "__version__", None) or metadata.version("klayout")
        gv = metadata.version("gdsfactory")
    except metadata.PackageNotFoundError as e:
        raise DatasheetError(f"no version of the Python package {e}") from None
    L.append(f"Read from {gds_rel} (written by `python -m drevslice.build` with gdsfactory {gv} from "
             f"cells/{c}/generator.py) by this command with the klayout Python module {kv}; each tap's rail is "
             "the met1 pin label reached from its contacts through li1, mcon and met1.")
    L += ["", "## Tap pitch", "",
          f"Tap cells in a row stand at most {lu['tap_pitch_sites']} sites ({lu['tap_pitch']} um) apart.  "
          "The rule table (tech/rules.yaml `latchup`) derives it; this command recomputes each step from the "
          "values before it and stops if the table differs:", ""]
    L += pitch_derivation(t["width"])
    L += ["", "## Liberty", ""]
    for corner in spec()["corners"]:
        p = ROOT / platform()["views"]["liberty"].format(corner=corner)
        lb = liberty.read(p)
        g = lb.one("cell", name)
        pg = ", ".join(f"{x.args[0]} ({x.attr('pg_type')})" for x in g.sub("pg_pin"))
        kinds = sorted({x.kind for x in g.groups} - {"pg_pin"})
        flags = ", ".join(f"{k} {g.attr(k)}" for k in ("dont_use", "dont_touch") if g.attr(k, None) is not None)
        L.append(f"- {corner}: {p.relative_to(ROOT)}, area {g.attr('area')} um2"
                 + (f", {flags}" if flags else "") + f"; pg_pin {pg or 'none'}; "
                 + (f"other groups: {', '.join(kinds)}" if kinds else "no pin, timing or power group")
                 + f"; written by `{lb.attr('comment').split(';')[0]}` on {lb.attr('date')} "
                 f"({'; '.join(x.strip() for x in lb.attr('comment').split(';')[1:3])}).")
    L += ["", "## Sign-off runs on the cell", ""]
    for gate, path, pick, what in (
            ("Gate 2 (DRC)", DRC_REPORT, drc_lines, f"its layout table's lines for {c} alone and for every "
                                                    f"array and row that holds it"),
            ("Gate 3 (LVS)", LVS_REPORT, lvs_lines, f"its sections that name {c}")):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run the gate, then make reports")
        text = path.read_text()
        hd = report_head(text, path)
        L += [f"{gate}, {path.relative_to(ROOT)}: `{hd['command']}`; run {hd['run']}; RESULT: {hd['result']}.  "
              f"From the report, {what}:", "", "```text"] + pick(text, c, path) + ["```", ""]
    return "\n".join(L).rstrip("\n") + "\n"


def render(c: str, gds: Path | None = None) -> str:
    """The datasheet of any cell of the rule table, by its role; gds: the layout the
    tap cell's page reads (default: drevslice.build.layout)."""
    if c == tap_cell():
        return render_tap(c, gds)
    role = cell(c)["role"]
    if role == "logic" and cell(c)["outputs"]:
        return render_logic(c)
    raise DatasheetError(f"tech/rules.yaml cells.{c}: role '{role}' has no datasheet layout in "
                         "drevslice/views/datasheet.py")


def datasheet_path(c: str) -> Path:
    return ROOT / platform()["views"]["datasheet"].format(cell=c, name=full_name(c))


def main(argv: list[str]) -> int:
    from ..build import LayoutError

    ap = argparse.ArgumentParser(prog="python -m drevslice.views.datasheet")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    bad = 0
    for c in a.cells or cell_names():
        try:
            text = render(c)
        except (DatasheetError, liberty.LibertyError, logic.LogicError, TableError, LayoutError, KitError,
                KeyError) as e:
            print(f"datasheet {c}: {e}", file=sys.stderr)
            return 1
        p = datasheet_path(c)
        if a.check:
            if not p.is_file() or p.read_text() != text:
                print(f"{p} differs from the regenerated datasheet")
                bad += 1
            continue
        p.write_text(text)
        print(p)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
