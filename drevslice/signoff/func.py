"""Gate 4: function after extraction, and the CDL simulated before layout.

    python -m drevslice.signoff.func [--cdl-only] [cell ...]

For every cell with outputs (no cell named: every cell of the rule table), the
codes and expected outputs come from the cell's rule-table row through
drevslice.logic: the stimulus is the closed walk of walk_codes() (every dual-rail
input code, reached by every single-pair change in both directions), and at every
code the rule table's `logic` gives the expected outputs.  Two netlists are
simulated with ngspice at every corner of tech/specification.yaml, side by side in
one deck per corner (one `tran`; the same ideal input sources drive both, both rails
of a pair switching together as ramps with the SDC input transition; every output
of each netlist is loaded on its own node with the Liberty limit max_capacitance):

  - after extraction: the cell is rebuilt (drevslice.build.build_cell) and
    extracted flat with parasitics by Magic (drevslice.magic.extract_rc); the
    extracted subcircuit is connected BY NAME (its ports are the layout's labels);
  - the CDL before layout: cells/<cell>/<full name>.cdl (drevslice.views.cdl),
    instantiated BY POSITION in the rule table's port order (drevslice.rules.ports):
    a CDL whose .subckt line lists the ports in another order is simulated with the
    stimulus on the wrong nets and fails.

At the end of each code's period every output is read:
  - a value >= swing.high_min * VDD is 1, <= swing.low_max * VDD is 0, anything
    between is a miss (the output does not reach the stated swing);
  - the same codes go through the Verilog model in Icarus (iverilog -gspecify, vvp);
    every output must equal the model's value, and the model's value must equal the
    rule table's logic at every code.
The worst swing per netlist and corner (the lowest high level and the highest low
level of the outputs, as fractions of VDD) goes to runs/reports/func.txt.  Any miss, a
missing tool or file, or an unreadable result exits non-zero.  --cdl-only runs the
CDL simulation alone (a cell without a layout yet); the report's run line says so.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..report import finish, report_path
from ..build import layout
from ..cli import gate_args, given_text, parser, run_main
from ..magic import extract_rc
from ..pdk import kit_dir
from ..rules import ROOT, TableError, cell, cell_names, full_name, ports, rules, spec
from ..tools import ToolError, need, run, run_dir
from ..views.cdl import cdl_path
from ..views.verilog import verilog_path

PERIOD = 4e-9
T0 = 1e-9
TSTEP = 2e-12
REPORT = report_path("func")
CDL = "CDL"          # the label of the CDL's lines in the report


class FuncError(RuntimeError):
    pass


# a check that cannot run: reported as an ERROR line, and the gate fails
ERRORS = (FuncError, ToolError, TableError, logic.LogicError, FileNotFoundError)


# ------------------------------------------------------------------ pure parts
def classify(v: float, vdd: float, high_min: float, low_max: float):
    """1 if v reaches the high end of the swing, 0 if the low end, None if neither."""
    if v >= high_min * vdd:
        return 1
    if v <= low_max * vdd:
        return 0
    return None


@dataclass
class CornerResult:
    corner: str
    ok: bool
    worst_high: tuple[float, str] | None    # (lowest fraction of VDD among 1s, where)
    worst_low: tuple[float, str] | None     # (highest fraction of VDD among 0s, where)
    misses: list[str]


def judge_corner(corner: str, vdd: float, samples: list[dict[str, float]],
                 expected: list[dict[str, int]], codes: list[tuple], swing: dict) -> CornerResult:
    """samples[k][output] (V) and expected[k][output] (Icarus) for every code k."""
    if len(samples) != len(expected) or len(samples) != len(codes) or not samples:
        raise FuncError(f"{corner}: {len(samples)} simulated codes, {len(expected)} model codes, "
                        f"{len(codes)} codes applied")
    hi, lo = float(swing["high_min"]), float(swing["low_max"])
    misses: list[str] = []
    worst_high = worst_low = None
    ends: dict[str, set] = {}
    for k, (s, e, code) in enumerate(zip(samples, expected, codes)):
        if set(s) != set(e):
            raise FuncError(f"{corner} code {k}: simulated outputs {sorted(s)} != model outputs {sorted(e)}")
        for o in sorted(s):
            frac = s[o] / vdd
            where = f"{o} at code {''.join(map(str, code))} (step {k})"
            want = e[o]
            ends.setdefault(o, set()).add(want)
            if want not in (0, 1):
                misses.append(f"{where}: the Verilog model gives '{want}'")
                continue
            if want == 1:
                if worst_high is None or frac < worst_high[0]:
                    worst_high = (frac, where)
            else:
                if worst_low is None or frac > worst_low[0]:
                    worst_low = (frac, where)
            got = classify(s[o], vdd, hi, lo)
            if got is None:
                misses.append(f"{where}: {s[o]:.4f} V = {frac:.4f} VDD reaches neither "
                              f">= {hi} nor <= {lo} of VDD")
            elif got != want:
                misses.append(f"{where}: simulated {got} ({frac:.4f} VDD), Verilog model {want}")
    for o, seen in sorted(ends.items()):
        for end in (0, 1):
            if end not in seen:
                misses.append(f"{o}: no code drives it to {end}; its swing at that end is untested")
    return CornerResult(corner, not misses, worst_high, worst_low, misses)


def model_against_table(model: list[dict], table: list[dict], codes: list[tuple]) -> list[str]:
    """Every code where the Verilog model's outputs differ from the rule table's logic."""
    if len(model) != len(table) or len(model) != len(codes):
        raise FuncError(f"{len(model)} model codes, {len(table)} table codes, {len(codes)} codes applied")
    out = []
    for k, (m, t, code) in enumerate(zip(model, table, codes)):
        if set(m) != set(t):
            raise FuncError(f"code {k}: model outputs {sorted(m)} != table outputs {sorted(t)}")
        for o in sorted(t):
            if m[o] != t[o]:
                out.append(f"{o} at code {''.join(map(str, code))} (step {k}): Verilog model "
                           f"'{m[o]}', rule table logic {t[o]}")
    return out


def verdict(results: list[CornerResult]) -> bool:
    return bool(results) and all(r.ok for r in results)


# ------------------------------------------------------------------ netlists
def subckt_ports(netlist: Path, name: str) -> list[str]:
    """The characteriser's reader of a .subckt line; its errors as FuncError."""
    from ..char.deck import DeckError, subckt_ports as ports_of
    try:
        return ports_of(netlist, name)
    except DeckError as e:
        raise FuncError(str(e)) from None


@dataclass(frozen=True)
class Netlist:
    """One netlist to simulate: its label in the report, its file and how its
    subcircuit is connected (by position in the rule table's port order, or by name)."""
    label: str
    path: Path
    by_position: bool


def renamed_copy(netlist: Path, name: str, new: str, dest: Path) -> Path:
    """A copy of a netlist whose .subckt <name> line says <new> (so that two netlists
    of one cell can stand in one deck); nothing else is changed."""
    text = Path(netlist).read_text()
    pat = re.compile(rf"^(\.subckt\s+){re.escape(name)}(?=\s)", re.M | re.I)
    if len(pat.findall(text)) != 1:
        raise FuncError(f"{netlist}: expected one .subckt {name}")
    dest.write_text(pat.sub(lambda m: m.group(1) + new, text))
    return dest


def deck(c: str, nets: list[Netlist], corner: str, codes: list[tuple]) -> tuple[str, dict]:
    """The ngspice deck of one corner: every netlist of `nets` instantiated once, all
    driven by the same input sources, each output loaded on its own node.  A netlist
    by_position is connected in the rule table's port order whatever its .subckt line
    names; else its ports are connected by name.  Each netlist's subcircuit must be
    named <full name> or, for the second and later ones, <full name>__<k>."""
    sp = spec()
    cs = sp["corners"][corner]
    vdd = float(cs["vdd"])
    models = kit_dir(rules()["kit"]) / cs["models"]
    if not models.is_file():
        raise FuncError(f"model file {models} is missing")
    slew = float(sp["sdc"]["input_transition"]) * 1e-9
    th = sp["characterisation"]["thresholds"]
    ramp = slew / ((th["slew_upper"] - th["slew_lower"]) / 100.0)
    load = float(sp["liberty_limits"]["max_capacitance"]) * 1e-12
    row = cell(c)
    order = ports(c)
    base = {p: ("vdd" if p in ("VPWR", "VPB") else "0") for p in row.get("power_pins", rules()["power_pins"])}
    L = [f"* gate 4 deck: {full_name(c)} at {corner}", f".lib {models} {cs['models_section']}",
         f".temp {cs['temp']}", f"Vvdd vdd 0 {vdd}"]
    for pin in row["inputs"]:
        lv = [logic.pin_values(c, code)[pin] * vdd for code in codes]
        pts = [(0.0, lv[0])]
        for m in range(1, len(lv)):
            if lv[m] != lv[m - 1]:
                ts = T0 + (m - 1) * PERIOD
                pts += [(ts, lv[m - 1]), (ts + ramp, lv[m])]
        node = f"in_{pin.lower()}"
        L.append(f"V{node} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
        base[pin] = node
    outs: dict[str, dict[str, str]] = {}
    for k, n in enumerate(nets):
        sub = full_name(c) if k == 0 else f"{full_name(c)}__{k}"
        sports = subckt_ports(n.path, sub)
        conn = dict(base)
        outs[n.label] = {}
        for o in row["outputs"]:
            node = f"out{k}_{o.lower()}"
            conn[o] = node
            L.append(f"Cl{k}_{o.lower()} {node} 0 {load:.6e}")
            outs[n.label][o] = f"v({node})"
        if set(conn) != set(order):
            raise FuncError(f"{full_name(c)}: the rule table's ports {order} are not the cell's pins {sorted(conn)}")
        if n.by_position:
            if len(sports) != len(order):
                raise FuncError(f"{n.path}: .subckt {full_name(c)} has {len(sports)} ports, the rule table's "
                                f"port order {order} has {len(order)}")
            nodes = [conn[p] for p in order]
        else:
            missing = [p for p in sports if p not in conn]
            extra = [p for p in conn if p not in sports]
            if missing or extra:
                raise FuncError(f"{n.path}: ports {sports}; unconnected {missing}, not in the netlist {extra}")
            nodes = [conn[p] for p in sports]
        L.append(f"* {n.label}: {n.path.name} ({'by position' if n.by_position else 'by name'})")
        L.append(f".include {n.path}")
        L.append(f"X{k} " + " ".join(nodes) + f" {sub}")
    tstop = T0 + (len(codes) - 1) * PERIOD
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {TSTEP:.3e} {tstop:.6e}",
          "wrdata func.txt " + " ".join(v for o in outs.values() for v in o.values()),
          "echo DREVSLICE_FUNC_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", {"vdd": vdd, "outs": outs}


# ------------------------------------------------------------------ simulation
def read_wrdata(path: Path) -> dict:
    """An ngspice `wrdata` file, read by the characteriser's reader; its errors (missing
    or empty file, a short line, an unreadable number) come back as FuncError."""
    from ..char.measure import MeasureError, read_wrdata as _read
    try:
        return _read(path)
    except MeasureError as e:
        raise FuncError(str(e)) from None


def _vec(data: dict, name: str):
    try:
        return data[name.lower()]
    except KeyError:
        raise FuncError(f"vector {name} is missing from the simulation output") from None


def simulate(c: str, nets: list[Netlist], corner: str, codes: list[tuple], rundir: Path) -> dict[str, list[dict]]:
    """One ngspice run of every netlist at one corner: {label: samples per code}.
    The second and later netlists are copied into the run folder with their
    subcircuit renamed <full name>__<k>."""
    staged = [nets[0]] + [Netlist(n.label, renamed_copy(n.path, full_name(c), f"{full_name(c)}__{k}",
                                                        rundir / f"netlist{k}.spice"), n.by_position)
                          for k, n in enumerate(nets) if k > 0]
    text, info = deck(c, staged, corner, codes)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (rundir / "deck.spice").write_text(text)
    (rundir / "func.txt").unlink(missing_ok=True)
    p = run(["ngspice", "-b", "deck.spice"], rundir, "ngspice.log")
    if "DREVSLICE_FUNC_DONE" not in p.stdout:
        raise FuncError(f"ngspice did not finish its control block; log {rundir / 'ngspice.log'}")
    data = read_wrdata(rundir / "func.txt")
    return {label: sample(data, o, len(codes)) for label, o in info["outs"].items()}


def sample(data: dict, outs: dict[str, str], ncodes: int) -> list[dict[str, float]]:
    """Each output's value at the end of each code's period (the last point before the
    next change; the last code at the end of the run)."""
    import numpy as np
    t = _vec(data, "time")
    out = []
    for k in range(ncodes):
        tend = T0 + k * PERIOD
        idx = int(np.searchsorted(t, tend, side="right")) - 1
        if idx < 0 or tend - t[idx] > PERIOD / 4:
            raise FuncError(f"no simulation point near {tend:.4g} s")
        out.append({o: float(_vec(data, name)[idx]) for o, name in outs.items()})
    return out


def icarus(c: str, codes: list[tuple], rundir: Path, vfile: Path | None = None) -> list[dict[str, int]]:
    """Run the committed Verilog model on the codes; return each output per code."""
    row = cell(c)
    vfile = vfile or verilog_path(c)
    if not vfile.is_file():
        raise FuncError(f"{vfile} is missing")
    regs = logic.pairs(c)
    conn = []
    for pin, (p, inv) in logic.rails(c).items():
        conn.append(f".{pin}({'~' if inv else ''}{p.lower()})")
    conn += [f".{o}({o.lower()})" for o in row["outputs"]]
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"  reg {p.lower()};" for p in regs]
    L += [f"  wire {o.lower()};" for o in row["outputs"]]
    L.append(f"  {full_name(c)} dut ({', '.join(conn)});")
    L.append("  initial begin")
    for k, code in enumerate(codes):
        L.append("    " + " ".join(f"{p.lower()} = 1'b{v};" for p, v in zip(regs, code)) + " #5;")
        L.append(f'    $display("CODE {k} ' + " ".join(f"{o}=%b" for o in row["outputs"]) + '", '
                 + ", ".join(o.lower() for o in row["outputs"]) + ");")
    L += ["    $display(\"TB_DONE\");", "    $finish;", "  end", "endmodule", ""]
    (rundir / "tb.v").write_text("\n".join(L))
    run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(vfile)], rundir, "iverilog.log")
    p = run(["vvp", "-n", "tb.vvp"], rundir, "vvp.log")
    return parse_icarus(p.stdout, row["outputs"], len(codes))


def parse_icarus(text: str, outputs: list[str], ncodes: int) -> list[dict[str, int]]:
    if "TB_DONE" not in text:
        raise FuncError("the Icarus run did not reach its end")
    res: dict[int, dict] = {}
    for ln in text.splitlines():
        if not ln.startswith("CODE "):
            continue
        m = re.match(r"^CODE (\d+) (.*)$", ln)
        if not m:
            raise FuncError(f"unparsable Icarus line '{ln}'")
        vals = {}
        for tok in m.group(2).split():
            mm = re.match(r"^(\w+)=([01xz])$", tok)
            if not mm:
                raise FuncError(f"unparsable Icarus field '{tok}' in '{ln}'")
            vals[mm.group(1)] = int(mm.group(2)) if mm.group(2) in "01" else mm.group(2)
        if set(vals) != set(outputs):
            raise FuncError(f"Icarus line '{ln}' does not list outputs {outputs}")
        res[int(m.group(1))] = vals
    if sorted(res) != list(range(ncodes)):
        raise FuncError(f"Icarus printed codes {sorted(res)}, expected 0..{ncodes - 1}")
    return [res[k] for k in range(ncodes)]


TOOLS = ((("ngspice", "-v"), r"(ngspice-\S+)", None),
         (("iverilog", "-V"), r"(Icarus Verilog version \S+)", None),
         (("magic", "--version"), r"(\d+\.\d+\.\d+)", "Magic"))


def versions(cdl_only: bool = False) -> str:
    """The versions of the tools a run uses (Magic only where it extracts)."""
    out = []
    for cmd, pat, name in TOOLS:
        if cdl_only and cmd[0] == "magic":
            continue
        p = run(list(cmd), run_dir("func", "versions"), cmd[0] + "_v.log", check=False)
        m = re.search(pat, p.stdout + p.stderr)
        if not m:
            raise FuncError(f"cannot read the version of {cmd[0]}")
        out.append(f"{name} {m.group(1)}" if name else m.group(1))
    return ", ".join(out)


@dataclass
class CellResult:
    codes: list[tuple]
    table_misses: list[str]                      # Verilog model against the rule table
    extracted: list[CornerResult] | None         # None: not run (--cdl-only)
    cdl: list[CornerResult]

    @property
    def ok(self) -> bool:
        return (not self.table_misses and verdict(self.cdl)
                and (self.extracted is None or verdict(self.extracted)))


def check_cell(c: str, cdl_only: bool = False) -> CellResult:
    """Both netlists of one cell (the CDL alone with cdl_only) at every corner, two
    corners at a time."""
    codes = logic.walk_codes(c)
    corners = list(spec()["corners"])
    cdl = cdl_path(c)
    if not cdl.is_file():
        raise FuncError(f"{cdl} is missing (python -m drevslice.views.cdl {c})")
    expected = icarus(c, codes, run_dir("func", c, "icarus"))
    table = [logic.evaluate(c, code) for code in codes]
    table_misses = model_against_table(expected, table, codes)

    cdl_net = Netlist(CDL, cdl, True)
    if cdl_only:
        ext_net = None
    else:
        ext_net = Netlist("extracted", extract_rc(layout(c, rebuild=True), full_name(c), run_dir("func", c, "extract")), False)
    nets = [cdl_net] if ext_net is None else [ext_net, cdl_net]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(simulate, c, nets, k, codes, run_dir("func", c, k)) for k in corners}
        got = {k: f.result() for k, f in futs.items()}
    sw = spec()["swing"]
    vdd = {k: float(spec()["corners"][k]["vdd"]) for k in corners}
    return CellResult(
        codes, table_misses,
        None if cdl_only else [judge_corner(k, vdd[k], got[k]["extracted"], expected, codes, sw) for k in corners],
        [judge_corner(k, vdd[k], got[k][CDL], expected, codes, sw) for k in corners])


def _corner_line(prefix: str, r: CornerResult) -> list[str]:
    wh = f"{r.worst_high[0]:.5f} VDD ({r.worst_high[1]})" if r.worst_high else "none"
    wl = f"{r.worst_low[0]:.5f} VDD ({r.worst_low[1]})" if r.worst_low else "none"
    L = [f"  {prefix}{r.corner}: {'PASS' if r.ok else 'FAIL'}  worst high {wh}  worst low {wl}"]
    L += [f"    MISS {m}" for m in r.misses]
    return L


def report_lines(c: str, res: CellResult) -> list[str]:
    sw = spec()["swing"]
    sp = spec()
    L = [f"{full_name(c)}: {len(res.codes) - 1} single-pair changes over all {2 ** len(logic.pairs(c))} "
         f"dual-rail input codes (drevslice.logic.walk_codes), ideal ramps of "
         f"{sp['sdc']['input_transition']} ns on both rails, {sp['liberty_limits']['max_capacitance']} pF on each output;",
         f"  swing limits: high >= {sw['high_min']} VDD, low <= {sw['low_max']} VDD (tech/specification.yaml)",
         f"  Verilog model (Icarus) against the rule table's logic at every code: "
         f"{'FAIL' if res.table_misses else 'PASS'}"]
    L += [f"    MISS {m}" for m in res.table_misses]
    if res.extracted is None:
        L.append("  after extraction: not run (--cdl-only)")
    else:
        L.append("  after extraction (Magic, with parasitics; ports by name):")
        for r in res.extracted:
            L += _corner_line("", r)
    L.append(f"  {CDL} before layout ({cdl_path(c).relative_to(ROOT) if cdl_path(c).is_relative_to(ROOT) else cdl_path(c)}; "
             f"instantiated by position in the rule table's port order {' '.join(ports(c))}):")
    for r in res.cdl:
        L += _corner_line(f"{CDL} ", r)
    return L


def main(argv: list[str]) -> int:
    ap = parser("python -m drevslice.signoff.func")
    ap.add_argument("--cdl-only", action="store_true",
                    help="simulate the CDL only (before layout); no build, no extraction")
    a = gate_args(argv, ap.prog, ap)
    cells = a.cells
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 4: function after extraction and the CDL before layout (drevslice.signoff.func)",
             f"# run: python -m drevslice.signoff.func {'--cdl-only ' if a.cdl_only else ''}{' '.join(cells)}{given_text()}; {date}"]
    ok = True
    try:
        for t in ("ngspice", "iverilog", "vvp") + (() if a.cdl_only else ("magic",)):
            need(t)
        ver = versions(a.cdl_only)
        first = spec()['corners'][next(iter(spec()['corners']))]
        lines.append(f"# tools: {ver}; "
                     + ("" if a.cdl_only else "Magic extraction with parasitics (extract_rc), ")
                     + f"models {first['models']}")
        for c in cells:
            if not cell(c)["outputs"]:
                lines.append(f"{full_name(c)}: no signal outputs - nothing to simulate (gate 4 applies to logic cells)")
                continue
            try:
                res = check_cell(c, a.cdl_only)
            except ERRORS as e:          # this cell fails; the others still run
                lines.append(f"{full_name(c)}: ERROR {e}")
                ok = False
                continue
            lines += report_lines(c, res)
            ok = ok and res.ok
    except ERRORS as e:
        lines.append(f"ERROR {e}")
        ok = False
    return finish(REPORT, lines, ok)


if __name__ == "__main__":
    sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.func"))
