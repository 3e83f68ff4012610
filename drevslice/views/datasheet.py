"""One-page datasheets: cells/<cell>/datasheet.md.

    python -m drevslice.views.datasheet [cell ...] [--check]

Every figure is read at run time from where it was made, and the page names that
run: size from tech/rules.yaml; the kit cells' SIZE from the kit's LEF and their
transistor count from the kit's CDL (read where they lie under $PDK_ROOT); pin
capacitance, delays and leakage from the committed Liberty files (their header names
the characterisation run); the measured swing from reports/func.txt (gate 4's run).
Cells without signal pins (tap_1) get no datasheet.  --check exits 1 when a
committed datasheet differs from the regenerated one.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..char import liberty
from ..pdk import kit_dir
from ..rules import ROOT, T, cell, cell_names, full_name, platform, rules, spec

KIT_LIB = "sky130_fd_sc_hd"
KIT_TWIN = {"feyn_1": ["xor2_1", "xnor2_1"]}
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


def func_swing(text: str) -> dict:
    """Per corner: (worst high, worst low, verdict) and the run line of gate 4's report."""
    run = re.findall(r"^# run: (.*)$", text, re.M)
    tools = re.findall(r"^# tools: (.*)$", text, re.M)
    res = re.findall(r"^RESULT: (PASS|FAIL)$", text, re.M)
    if len(run) != 1 or len(tools) != 1 or len(res) != 1:
        raise DatasheetError(f"{FUNC_REPORT}: run, tools or RESULT line missing")
    out = {"run": run[0], "tools": tools[0], "result": res[0], "corners": {}}
    for m in re.finditer(r"^  (\S+): (PASS|FAIL)  worst high ([\d.]+) VDD .*?worst low ([-\d.e]+) VDD", text, re.M):
        out["corners"][m.group(1)] = (float(m.group(3)), float(m.group(4)), m.group(2))
    return out


def _tabval(tg, kind, i, j):
    return liberty.table(tg.one(kind))["values"][i][j]


def delays(lib: liberty.Group, c: str, i: int, j: int) -> dict:
    """Worst (largest) cell_rise and cell_fall per input pair at point (i, j) and over
    the whole table, with where they occur."""
    g = lib.one("cell", full_name(c))
    row = cell(c)
    pairs = {a: (a, b) for a, b in row.get("dual_rail", {}).items() if a in row["inputs"]}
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


def render(c: str) -> str:
    row = cell(c)
    name = full_name(c)
    t = T()["site"]
    sp = spec()
    w, h = row["sites"] * t["width"], t["height"]
    area = w * h
    lef_text = kit_lef().read_text()
    cdl_text = kit_cdl().read_text()
    twins = [(k, *lef_size(lef_text, f"{KIT_LIB}__{k}"), cdl_devices(cdl_text, f"{KIT_LIB}__{k}"),
              *kit_site_width(lef_text, f"{KIT_LIB}__{k}"))
             for k in KIT_TWIN.get(c, [])]
    libs = {}
    for corner in sp["corners"]:
        p = ROOT / platform()["views"]["liberty"].format(corner=corner)
        libs[corner] = (p, liberty.read(p))
    from .verilog import stated_point
    _, i, j = stated_point()
    ch = sp["characterisation"]
    dev = row["devices"]
    own_cdl = ROOT / platform()["views"]["cdl"].format(cell=c, name=name)
    if not own_cdl.is_file():
        raise DatasheetError(f"{own_cdl} is missing (python -m drevslice.views.cdl)")
    ndev = cdl_devices(own_cdl.read_text(), name)
    L = [f"# {name}", "",
         f"{row['function']}.  Generated by `python -m drevslice.views.datasheet`; do not edit.", "",
         "## Function", "",
         "Q = A xor B, Q_N = !(A xor B).  A, A_N is the control pair: it drives transistor gates only",
         "and passes straight through (the gate's P output is the net A itself, no separate pin).",
         "B, B_N pass through four transmission gates (Thomsen, \"Design of Reversible Logic Circuits",
         "using Standard Cells\", sections 2.3 and 3.2): no device connects to VPWR or VGND.", "",
         "| A | B | A_N | B_N | Q | Q_N |", "|---|---|---|---|---|---|"]
    for a in (0, 1):
        for b in (0, 1):
            L.append(f"| {a} | {b} | {1 - a} | {1 - b} | {a ^ b} | {1 - (a ^ b)} |")
    L += ["", "## Pins", "",
          "| pin | direction | role | capacitance " + " | ".join(f"{k} (pF)" for k in libs) + " |",
          "|---|---|---|" + "---|" * len(libs)]
    for p in row["inputs"]:
        role = "pass input" if p in row.get("pass_inputs", []) else "gate input"
        caps = [liberty.numbers(lb.one("cell", name).one("pin", p).attr("capacitance"))[0] for _, lb in libs.values()]
        L.append(f"| {p} | input | {role} | " + " | ".join(f"{x:.5f}" for x in caps) + " |")
    for p in row["outputs"]:
        L.append(f"| {p} | output | pass output | " + " | ".join("-" for _ in libs) + " |")
    L.append("| VPWR, VGND, VPB, VNB | power | rails and bodies (kit names) | " + " | ".join("-" for _ in libs) + " |")
    L += ["", "## Size", "",
          "| cell | sites | width (um) | height (um) | area (um2) | transistors |",
          "|---|---|---|---|---|---|",
          f"| {name} | {row['sites']} x {t['width']} um ({t['name']}) | {w:.2f} | {h:.2f} | {area:.4f} | {ndev} |"]
    tw_area = 0.0
    for k, kw, kh, kn, site, sw_ in twins:
        L.append(f"| {KIT_LIB}__{k} | {round(kw / sw_, 3):g} x {sw_:g} um ({site}) | {kw:.2f} | {kh:.2f} | "
                 f"{kw * kh:.4f} | {kn} |")
        tw_area += kw * kh
    if twins:
        L += [f"| xor2_1 + xnor2_1 (the kit's dual-rail equivalent) | | {sum(x[1] for x in twins):.2f} | | "
              f"{tw_area:.4f} | {sum(x[3] for x in twins)} |", "",
              f"feyn_1's area is {area / tw_area:.3f} of the pair's (rows of different height: "
              f"{h:.2f} um against {twins[0][2]:.2f} um).  Sizes: tech/rules.yaml; kit SIZE from "
              f"$PDK_ROOT/{rules()['kit']}/libs.ref/{KIT_LIB}/lef/{KIT_LIB}.lef, transistor counts "
              f"from .../cdl/{KIT_LIB}.cdl (feyn_1's from its CDL), site widths from .../techlef/{KIT_LIB}__nom.tlef, read by this command.",
              f"Devices: nfet {dev['nfet']['model']} W {dev['nfet']['w']} L {dev['nfet']['l']}, "
              f"pfet {dev['pfet']['model']} W {dev['pfet']['w']} L {dev['pfet']['l']} (tech/rules.yaml)."]
    sw = sp["swing"]
    L += ["", "## Swing", "",
          f"Stated: each pass output (Q, Q_N) reaches >= {sw['high_min']} VDD high and <= {sw['low_max']} VDD "
          "low once settled (tech/specification.yaml), driven by ideal inputs.", ""]
    if not FUNC_REPORT.is_file():
        raise DatasheetError(f"{FUNC_REPORT} is missing: run gate 4 (python -m drevslice.signoff.func)")
    fs = func_swing(FUNC_REPORT.read_text())
    L += ["| corner | worst high (VDD) | worst low (VDD) | gate 4 |", "|---|---|---|---|"]
    for corner in libs:
        if corner not in fs["corners"]:
            raise DatasheetError(f"{FUNC_REPORT}: no line for {corner}")
        hi, lo, v = fs["corners"][corner]
        L.append(f"| {corner} | {hi:.5f} | {lo:.5f} | {v} |")
    L += ["", f"Measured by gate 4: `{fs['run']}` ({fs['tools']}); Magic-extracted netlist with "
          f"parasitics, {sp['liberty_limits']['max_capacitance']} pF on each output, "
          f"{sp['sdc']['input_transition']} ns input ramps."]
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
            L.append(f"| {corner} | {a}, {a}_N | {kind.replace('cell_', 'output ')} | {at[0]:.4f} | "
                     f"{anywhere[0]:.4f} ({anywhere[1]}) |")
        wv, wa = worst_delay(d)
        worst.append(f"- {corner}: worst delay at the point {wv:.4f} ns ({wa}).")
        runs.append(f"- {corner}: {p.relative_to(ROOT)}, written by `{lb.attr('comment').split(';')[0]}` "
                    f"on {lb.attr('date')} ({'; '.join(x.strip() for x in lb.attr('comment').split(';')[1:3])}).")
    L += [""] + worst
    L += ["", "Delays, transitions, pin capacitance and leakage come from the Liberty files; the run that made each:"]
    L += runs
    L += ["", "Not characterised: internal power (the cell draws no supply current; see the Liberty header).", ""]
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
        except (DatasheetError, liberty.LibertyError, KeyError) as e:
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
