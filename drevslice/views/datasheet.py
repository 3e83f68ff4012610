"""One-page datasheets: cells/<cell>/datasheet.md.

    python -m drevslice.views.datasheet [cell ...] [--check]

Every figure is read at run time from where it was made, and the page names that
run: size from tech/rules.yaml; the kit cells' SIZE from the kit's LEF and their
transistor count from the kit's CDL (read where they lie under $PDK_ROOT); pin
capacitance, delays and leakage from the committed Liberty files (their header names
the characterisation run); the measured swing from reports/func.txt (gate 4's run,
the cell's lines after extraction); the function table from the row's `logic`
(drevslice.logic).  The kit cells a cell is compared with are the row's `kit_twin`
(names in sky130_fd_sc_hd, one entry per kit cell used).  Cells without signal
outputs get no datasheet.  --check exits 1 when a committed datasheet differs from
the regenerated one.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import logic
from ..char import liberty
from ..pdk import kit_dir
from ..rules import ROOT, T, cell, cell_names, full_name, platform, rules, spec

KIT_LIB = "sky130_fd_sc_hd"
FUNC_REPORT = ROOT / "reports" / "func.txt"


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
    body = text
    if name is not None:
        m = re.search(rf"^{re.escape(name)}: (.*?)(?=^\S|\Z)", text, re.M | re.S)
        if not m:
            raise DatasheetError(f"{FUNC_REPORT}: no section for {name}")
        body = m.group(0)
    out = {"run": run[0], "tools": tools[0], "result": res[0], "corners": {}}
    for m in re.finditer(r"^  (\S+): (PASS|FAIL)  worst high ([\d.]+) VDD .*?worst low ([-\d.e]+) VDD", body, re.M):
        if m.group(1) in out["corners"]:
            raise DatasheetError(f"{FUNC_REPORT}: corner {m.group(1)} found twice")
        out["corners"][m.group(1)] = (float(m.group(3)), float(m.group(4)), m.group(2))
    return out


def delays(lib: liberty.Group, c: str, i: int, j: int) -> dict:
    """Worst (largest) cell_rise and cell_fall per input pair at point (i, j) and over
    the whole table, with where they occur."""
    g = lib.one("cell", full_name(c))
    row = cell(c)
    pairs = {a: (a, row["dual_rail"][a]) for a in logic.pairs(c)}
    out = {}
    for a, pins in pairs.items():
        for kind in ("cell_rise", "cell_fall"):
            at, anywhere = [], []
            for o in row["outputs"]:
                for tg in g.one("pin", o).sub("timing"):
                    if tg.attr("related_pin") not in pins:
                        continue
                    tab = liberty.table(tg.one(kind))
                    at.append((tab["values"][i][j], f"{tg.attr('related_pin')}->{o} when {tg.attr('when')}"))
                    for ii, r in enumerate(tab["values"]):
                        for jj, v in enumerate(r):
                            anywhere.append((v, f"{tg.attr('related_pin')}->{o} when {tg.attr('when')} "
                                                f"at {tab['index_1'][ii]:g} ns, {tab['index_2'][jj]:g} pF"))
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


def _twins(row: dict, lef_text: str, cdl_text: str) -> list[tuple]:
    """(name, count, width, height, transistors, site, site width) per distinct kit cell
    of the row's kit_twin, in the row's order."""
    names = row.get("kit_twin", [])
    if not isinstance(names, list) or not all(isinstance(k, str) and k for k in names):
        raise DatasheetError(f"kit_twin {names!r} is not a list of {KIT_LIB} cell names")
    out = []
    for k in dict.fromkeys(names):
        full = f"{KIT_LIB}__{k}"
        out.append((k, names.count(k), *lef_size(lef_text, full), cdl_devices(cdl_text, full),
                    *kit_site_width(lef_text, full)))
    return out


def render(c: str) -> str:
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
    if gate_in:
        L.append(f"Gate inputs {', '.join(gate_in)} drive transistor gates only; the cell has no output pins "
                 "of their own for them (where the reversible function passes them on unchanged, the input "
                 "nets themselves carry them on).")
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
    L += ["", "## Pins", "",
          "| pin | direction | role | capacitance " + " | ".join(f"{k} (pF)" for k in libs) + " |",
          "|---|---|---|" + "---|" * len(libs)]
    for p in row["inputs"]:
        role = "pass input" if p in row.get("pass_inputs", []) else "gate input"
        caps = [liberty.numbers(lb.one("cell", name).one("pin", p).attr("capacitance"))[0] for _, lb in libs.values()]
        L.append(f"| {p} | input | {role} | " + " | ".join(f"{x:.5f}" for x in caps) + " |")
    for p in row["outputs"]:
        L.append(f"| {p} | output | {'pass output' if pass_only else 'output'} | "
                 + " | ".join("-" for _ in libs) + " |")
    L.append("| VPWR, VGND, VPB, VNB | power | rails and bodies (kit names) | " + " | ".join("-" for _ in libs) + " |")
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
          "together; a real driver's resistance adds to the pass path.  Worst (largest) cell delay per",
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
    L.append("")
    return "\n".join(L)


def datasheet_path(c: str) -> Path:
    return ROOT / platform()["views"]["datasheet"].format(cell=c, name=full_name(c))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m drevslice.views.datasheet")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    bad = 0
    for c in a.cells or cell_names():
        if not cell(c)["outputs"]:
            print(f"{full_name(c)}: no signal pins, no datasheet")
            continue
        try:
            text = render(c)
        except (DatasheetError, liberty.LibertyError, logic.LogicError, KeyError) as e:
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
