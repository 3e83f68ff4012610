"""Gate 6, check 3: OpenSTA.

3. OpenSTA reads each committed Liberty and, per logic cell, links a one-instance
   netlist built from the row's pins and, under platform/drevslice.sdc, reports
   every path of every related pin -> output pair that has an arc (in_<pin> ->
   u1/<pin> -> u1/<output> -> out_<output>, max and min, one more path asked for
   than the Liberty gives); per output edge, the cell delays it reports must equal,
   one for one, this module's own bilinear interpolation of each of the pair's
   timing groups at the SDC's input transition and load, times the SDC's late /
   early derate (to OpenSTA's printed 6 digits).
"""
from __future__ import annotations

import re
from pathlib import Path

from ... import logic
from ...char import liberty
from ...char.liberty import Group
from ...rules import ROOT, cell, full_name
from ...tools import run
from .common import CheckError, timing_groups

SDC = ROOT / "platform" / "drevslice.sdc"


# ------------------------------------------------------------------ 3. OpenSTA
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
