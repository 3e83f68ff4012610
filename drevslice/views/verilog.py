"""Verilog views: cells/<cell>/drevslice__<cell>.v.

    python -m drevslice.views.verilog [cell ...] [--out DIR] [--check]

feyn_1: a functional model (the rule table's `logic` row; both rails of each pair
must be complementary, else the outputs are X - the transmission gates would fight)
and a specify block whose delays are READ FROM the Liberty file of the first corner
of tech/specification.yaml, at one stated table point: the index_1 and index_2 entries
nearest the specification's SDC input transition and output load (the larger on a
tie).  Each Liberty timing group gives one state-dependent path:
    if (<when>) (<related pin> => <output>) = (<cell_rise>, <cell_fall>);
tap_1: power pins only.  --check exits 1 when a committed file differs.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from ..char import liberty
from ..rules import ROOT, cell, cell_names, full_name, platform, ports, rules, spec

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


def _vexpr(expr: str) -> str:
    if not re.match(r"^[A-Za-z_0-9!^&|() ]+$", expr):
        raise VerilogError(f"cannot translate '{expr}'")
    return expr.replace("!", "~")


def _cond(when: str) -> str:
    """Liberty `when` (pins, !, &) as a Verilog condition."""
    if not re.match(r"^!?[A-Za-z_][A-Za-z_0-9]*(&!?[A-Za-z_][A-Za-z_0-9]*)*$", when):
        raise VerilogError(f"cannot translate when '{when}'")
    terms = []
    for t in when.split("&"):
        terms.append(f"{t[1:]} == 1'b0" if t.startswith("!") else f"{t} == 1'b1")
    return " && ".join(terms)


def specify_paths(c: str, lib: liberty.Group, i: int, j: int) -> list[tuple]:
    """(related pin, output, when, rise text, fall text) for every timing group of the
    cell in the Liberty, read at table point (i, j)."""
    g = lib.one("cell", full_name(c))
    out = []
    for o in cell(c)["outputs"]:
        pin = g.one("pin", o)
        tgs = pin.sub("timing")
        if not tgs:
            raise VerilogError(f"{full_name(c)}/{o}: no timing group in the Liberty")
        for tg in tgs:
            vals = {}
            for kind in ("cell_rise", "cell_fall"):
                t = tg.one(kind)
                tab = liberty.table(t)
                raw = t.attr("values")
                rows = raw if isinstance(raw, list) else [raw]
                try:
                    text = [x.strip() for x in rows[i].split(",")][j]
                except IndexError:
                    raise VerilogError(f"{o} {kind}: no value at ({i}, {j})") from None
                if float(text) != tab["values"][i][j]:
                    raise VerilogError("Liberty table text and numbers disagree")
                vals[kind] = text
            out.append((tg.attr("related_pin"), o, tg.attr("when"), vals["cell_rise"], vals["cell_fall"]))
    return out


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
        pairs = row.get("dual_rail", {})
        ins = [(a, b) for a, b in pairs.items() if a in row["inputs"]]
        L.append("    // both rails of each input pair complementary, else the pass gates fight: X")
        L.append("    wire valid = " + " & ".join(f"({a} ^ {b})" for a, b in ins) + ";")
        for o in row["outputs"]:
            L.append(f"    assign {o} = valid ? ({_vexpr(row['logic'][o])}) : 1'bx;")
        L.append("    specify")
        for pin, o, when, r, f in specify_paths(c, lib, i, j):
            L.append(f"        if ({_cond(when)}) ({pin} => {o}) = ({r}, {f});")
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
        except (VerilogError, liberty.LibertyError) as e:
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
    sys.exit(main(sys.argv[1:]))
