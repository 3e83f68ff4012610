"""Verilog views: cells/<cell>/drevslice__<cell>.v.

    python -m drevslice.views.verilog [cell ...] [--out DIR] [--check]

A cell with outputs gets a functional model (the rule table's `logic` row; both
rails of each input pair must be complementary, else the outputs are X - in a pass
cell the transmission gates would fight, and a cell driven from the rails gives no
valid dual-rail code there) and a specify block with one state-dependent path
per timing arc of drevslice.logic.arcs(cell), in that order:
    if (<arc.sdf_cond>) (<arc.pin> => <arc.output>) = (<cell_rise>, <cell_fall>);
The delays are READ FROM the Liberty file of the first corner of
tech/specification.yaml: the timing group of pin <arc.output> whose related_pin and
when are the arc's (a missing, doubled or extra group, or a timing_sense other than
the arc's, is an error), at one stated table point: the index_1 and index_2 entries
nearest the specification's SDC input transition and output load (the larger on a
tie).  A cell without outputs gets its power pins only.  --check exits 1 when a
committed file differs.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import logic
from ..char import liberty
from ..rules import ROOT, cell, cell_names, full_name, platform, ports, rules, spec
from .cdl import SchematicError

TIMESCALE = "`timescale 1ns / 1ps"


class VerilogError(RuntimeError):
    pass


def verilog_path(c: str, out: Path | None = None) -> Path:
    rel = platform()["views"]["verilog"].format(cell=c, name=full_name(c))
    return (Path(out) / Path(rel).name) if out else ROOT / rel


def liberty_path(corner: str) -> Path:
    return ROOT / platform()["views"]["liberty"].format(corner=corner)


def nearest(index: list[float], value: float) -> int:
    """Position of the index entry nearest value; on a tie the larger entry."""
    if not index:
        raise VerilogError("empty index")
    best = None
    for k, x in enumerate(index):
        d = abs(x - value)
        if best is None or d < best[0] - 1e-15 or (abs(d - best[0]) <= 1e-15 and x > index[best[1]]):
            best = (d, k)
    return best[1]


def stated_point() -> tuple[str, int, int]:
    sp = spec()
    corner = next(iter(sp["corners"]))
    ch = sp["characterisation"]
    i = nearest([float(x) for x in ch["input_transition"]], float(sp["sdc"]["input_transition"]))
    j = nearest([float(x) for x in ch["output_load"]], float(sp["sdc"]["output_load"]))
    return corner, i, j


def powered(c: str) -> bool:
    """Whether a device of the cell's schematic has its drain or source on one of the
    cell's power pins (a cell driven from the rails, such as a level restorer)."""
    from .cdl import load, on_power

    return bool(on_power(load(c), "ds"))


def _vexpr(expr: str) -> str:
    if not re.match(r"^[A-Za-z_0-9!^&|() ]+$", expr):
        raise VerilogError(f"cannot translate '{expr}'")
    return expr.replace("!", "~")


def _value_text(tg: liberty.Group, kind: str, i: int, j: int, where: str) -> str:
    """The table entry (i, j) of one cell_rise / cell_fall group, as the Liberty writes it."""
    t = tg.one(kind)
    tab = liberty.table(t)
    raw = t.attr("values")
    rows = raw if isinstance(raw, list) else [raw]
    try:
        text = [x.strip() for x in rows[i].split(",")][j]
    except IndexError:
        raise VerilogError(f"{where} {kind}: no value at ({i}, {j})") from None
    if float(text) != tab["values"][i][j]:
        raise VerilogError(f"{where} {kind}: Liberty table text and numbers disagree")
    return text


def specify_paths(c: str, lib: liberty.Group, i: int, j: int) -> list[tuple]:
    """(arc, rise text, fall text) for every arc of drevslice.logic.arcs(c), in that
    order, read from the Liberty's timing group of the arc at table point (i, j)."""
    g = lib.one("cell", full_name(c))
    groups: dict[tuple[str, str, str], list] = {}
    for o in cell(c)["outputs"]:
        for tg in g.one("pin", o).sub("timing"):
            key = (o, tg.attr("related_pin", None), tg.attr("when", None) or "")   # no when: no other pair
            groups.setdefault(key, []).append(tg)
    out, used = [], set()
    for arc in logic.arcs(c):
        key = (arc.output, arc.pin, arc.when_text)
        where = f"{full_name(c)}/{arc.output}: timing group related_pin {arc.pin} when {arc.when_text}"
        found = groups.get(key, [])
        if len(found) != 1:
            raise VerilogError(f"{where}: {len(found)} in the Liberty, expected one")
        tg = found[0]
        sense = tg.attr("timing_sense", None)
        if sense != arc.sense:
            raise VerilogError(f"{where}: timing_sense {sense}, the arc's is {arc.sense}")
        used.add(key)
        out.append((arc, _value_text(tg, "cell_rise", i, j, where), _value_text(tg, "cell_fall", i, j, where)))
    extra = sorted(k for k in groups if k not in used)
    if extra:
        raise VerilogError(f"{full_name(c)}: Liberty timing groups (output, related_pin, when) {extra} "
                           "are no arc of the cell's logic")
    return out


def specify_line(arc, rise: str, fall: str) -> str:
    path = f"({arc.pin} => {arc.output}) = ({rise}, {fall});"
    return f"        if ({arc.sdf_cond}) {path}" if arc.when else f"        {path}"


def render(c: str, lib: liberty.Group | None = None, point: tuple | None = None) -> str:
    row = cell(c)
    name = full_name(c)
    pw = row.get("power_pins", rules()["power_pins"])
    sig = list(row["inputs"]) + list(row["outputs"])
    L = [f"// {name}: {row['function']}.",
         "// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)"]
    if row["outputs"]:
        corner, i, j = point or stated_point()
        lp = liberty_path(corner)
        lib = lib or liberty.read(lp)
        ch = spec()["characterisation"]
        L += [f"// and {lp.relative_to(ROOT) if lp.is_relative_to(ROOT) else lp} (specify delays).",
              f"// Specify delays: the Liberty's cell_rise / cell_fall at index_1 = "
              f"{ch['input_transition'][i]} ns (input transition), index_2 = {ch['output_load'][j]} pF",
              "// (output load), the table point nearest the specification's SDC input transition",
              f"// ({spec()['sdc']['input_transition']} ns) and output load ({spec()['sdc']['output_load']} pF); "
              f"corner {corner}, driven by ideal ramps (see the Liberty header).",
              "// Do not edit: regenerate."]
    else:
        L.append("// Do not edit: regenerate.")
    L += [TIMESCALE, "`celldefine"]
    if sig:
        L.append(f"module {name} ({', '.join(ports_order(c, sig, pw))}")
    else:
        L.append(f"module {name} (")
    L.append("`ifdef USE_POWER_PINS")
    L.append(("    , " if sig else "    ") + ", ".join(pw))
    L.append("`endif")
    L.append(");")
    if row["inputs"]:
        L.append(f"    input {', '.join(row['inputs'])};")
    if row["outputs"]:
        L.append(f"    output {', '.join(row['outputs'])};")
    L += ["`ifdef USE_POWER_PINS", f"    inout {', '.join(pw)};", "`else"]
    L += [f"    supply1 {p};" if p in ("VPWR", "VPB") else f"    supply0 {p};" for p in pw]
    L.append("`endif")
    if row["outputs"]:
        dr = row["dual_rail"]
        if powered(c):
            L.append("    // both rails of each input pair complementary, else no valid dual-rail code: X")
            L.append("    // (the outputs' levels there are in the cell's datasheet)")
        else:
            L.append("    // both rails of each input pair complementary, else the pass gates fight: X")
        L.append("    wire valid = " + " & ".join(f"({a} ^ {dr[a]})" for a in logic.pairs(c)) + ";")
        for o in row["outputs"]:
            L.append(f"    assign {o} = valid ? ({_vexpr(row['logic'][o])}) : 1'bx;")
        L.append("    specify")
        for arc, r, f in specify_paths(c, lib, i, j):
            L.append(specify_line(arc, r, f))
        L.append("    endspecify")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)


def ports_order(c: str, sig: list[str], pw: list[str]) -> list[str]:
    """Signal ports in the subcircuit's order (power pins follow under USE_POWER_PINS)."""
    return [p for p in ports(c) if p in sig]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m drevslice.views.verilog")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    bad = 0
    for c in a.cells or cell_names():
        try:
            text = render(c)
        except (VerilogError, liberty.LibertyError, logic.LogicError, SchematicError) as e:
            print(f"verilog {c}: {e}", file=sys.stderr)
            return 1
        p = verilog_path(c, a.out)
        if a.check:
            if not p.is_file() or p.read_text() != text:
                print(f"{p} differs from the regenerated view")
                bad += 1
            continue
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        print(p)
    return 1 if bad else 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.views.verilog"))
