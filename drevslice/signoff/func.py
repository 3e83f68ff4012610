"""Gate 4: function after extraction.

    python -m drevslice.signoff.func [cell ...]

For every cell with outputs: the cell is rebuilt (drevslice.build.build_cell) and
extracted flat with parasitics by Magic (drevslice.magic.extract_rc); ngspice
simulates it at every corner of tech/specification.yaml (one session per corner,
one `tran` covering every dual-rail input code in Gray order, both rails of a pair
switching together as ideal ramps with the SDC input transition, every output
loaded with the Liberty limit max_capacitance).  At the end of each code's period
every output is read:
  - a value >= swing.high_min * VDD is 1, <= swing.low_max * VDD is 0, anything
    between is a miss (the output does not reach the stated swing);
  - the same codes go through the Verilog model in Icarus (iverilog -gspecify, vvp);
    every output must equal the model's value.
The worst swing per corner (the lowest high level and the highest low level of
the pass outputs, as fractions of VDD) goes to reports/func.txt.  Any miss, a
missing tool or file, or an unreadable result exits non-zero.
"""
from __future__ import annotations

import datetime as _dt
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..report import finish
from ..build import build_cell
from ..char.measure import MeasureError, read_wrdata, vec
from ..magic import extract_rc
from ..pdk import kit_dir
from ..rules import ROOT, cell, cell_names, full_name, platform, rules, spec
from ..tools import ToolError, need, run, run_dir

PERIOD = 4e-9
T0 = 1e-9
TSTEP = 2e-12
REPORT = ROOT / "reports" / "func.txt"


class FuncError(RuntimeError):
    pass


# ------------------------------------------------------------------ pure parts
def gray_codes(n: int) -> list[tuple[int, ...]]:
    """Every code of n bits in Gray order, back to the first: one bit changes per step."""
    seq = [tuple((g >> (n - 1 - k)) & 1 for k in range(n)) for g in (i ^ (i >> 1) for i in range(2 ** n))]
    return seq + [seq[0]]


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


def verdict(results: list[CornerResult]) -> bool:
    return bool(results) and all(r.ok for r in results)


# ------------------------------------------------------------------ simulation
def _pairs(c: str) -> list[tuple[str, str]]:
    row = cell(c)
    pairs = [(a, b) for a, b in row.get("dual_rail", {}).items() if a in row["inputs"]]
    single = [p for p in row["inputs"] if p not in {x for ab in pairs for x in ab}]
    if single:
        raise FuncError(f"{c}: inputs {single} are not in a dual-rail pair")
    return pairs


def subckt_ports(netlist: Path, name: str) -> list[str]:
    for ln in Path(netlist).read_text().splitlines():
        f = ln.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    raise FuncError(f"{netlist}: no .subckt {name}")


def deck(c: str, netlist: Path, corner: str, codes: list[tuple]) -> tuple[str, dict]:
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
    ports = subckt_ports(netlist, full_name(c))
    conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    L = [f"* gate 4 deck: {full_name(c)} at {corner}", f".lib {models} {cs['models_section']}",
         f".include {netlist}", f".temp {cs['temp']}", f"Vvdd vdd 0 {vdd}"]
    for k, (p, pn) in enumerate(_pairs(c)):
        for pin, inv in ((p, False), (pn, True)):
            lv = [vdd * ((1 - code[k]) if inv else code[k]) for code in codes]
            pts = [(0.0, lv[0])]
            for m in range(1, len(lv)):
                if lv[m] != lv[m - 1]:
                    ts = T0 + (m - 1) * PERIOD
                    pts += [(ts, lv[m - 1]), (ts + ramp, lv[m])]
            node = f"in_{pin.lower()}"
            L.append(f"V{node} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")")
            conn[pin] = node
    outs = {}
    for o in row["outputs"]:
        node = f"out_{o.lower()}"
        conn[o] = node
        L.append(f"Cl_{o.lower()} {node} 0 {load:.6e}")
        outs[o] = f"v({node})"
    missing = [p for p in ports if p not in conn]
    extra = [p for p in conn if p not in ports]
    if missing or extra:
        raise FuncError(f"{netlist}: ports {ports}; unconnected {missing}, not in the netlist {extra}")
    L.append("X1 " + " ".join(conn[p] for p in ports) + f" {full_name(c)}")
    tstop = T0 + (len(codes) - 1) * PERIOD
    L += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {TSTEP:.3e} {tstop:.6e}",
          "wrdata func.txt " + " ".join(outs.values()),
          "echo DREVSLICE_FUNC_DONE", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", {"vdd": vdd, "outs": outs}


def simulate(c: str, netlist: Path, corner: str, codes: list[tuple], rundir: Path) -> list[dict]:
    text, info = deck(c, netlist, corner, codes)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (rundir / "deck.spice").write_text(text)
    (rundir / "func.txt").unlink(missing_ok=True)
    p = run(["ngspice", "-b", "deck.spice"], rundir, "ngspice.log")
    if "DREVSLICE_FUNC_DONE" not in p.stdout:
        raise FuncError(f"ngspice did not finish its control block; log {rundir / 'ngspice.log'}")
    return sample(read_wrdata(rundir / "func.txt"), info["outs"], len(codes))


def sample(data: dict, outs: dict[str, str], ncodes: int) -> list[dict[str, float]]:
    """Each output's value at the end of each code's period (the last point before the
    next change; the last code at the end of the run)."""
    import numpy as np
    t = vec(data, "time")
    out = []
    for k in range(ncodes):
        tend = T0 + k * PERIOD
        idx = int(np.searchsorted(t, tend, side="right")) - 1
        if idx < 0 or tend - t[idx] > PERIOD / 4:
            raise FuncError(f"no simulation point near {tend:.4g} s")
        out.append({o: float(vec(data, name)[idx]) for o, name in outs.items()})
    return out


def icarus(c: str, codes: list[tuple], rundir: Path, vfile: Path | None = None) -> list[dict[str, int]]:
    """Run the committed Verilog model on the codes; return each output per code."""
    row = cell(c)
    vfile = vfile or ROOT / platform()["views"]["verilog"].format(cell=c, name=full_name(c))
    if not vfile.is_file():
        raise FuncError(f"{vfile} is missing")
    pairs = _pairs(c)
    regs = [p for p, _ in pairs]
    conn = []
    for p, pn in pairs:
        conn += [f".{p}({p.lower()})", f".{pn}(~{p.lower()})"]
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


def versions() -> str:
    out = []
    for cmd, pat, name in ((["ngspice", "-v"], r"(ngspice-\S+)", None),
                           (["magic", "--version"], r"(\d+\.\d+\.\d+)", "Magic"),
                           (["iverilog", "-V"], r"(Icarus Verilog version \S+)", None)):
        p = run(cmd, run_dir("func", "versions"), cmd[0] + "_v.log", check=False)
        m = re.search(pat, p.stdout + p.stderr)
        if not m:
            raise FuncError(f"cannot read the version of {cmd[0]}")
        out.append(f"{name} {m.group(1)}" if name else m.group(1))
    return ", ".join(out)


def check_cell(c: str) -> list[CornerResult]:
    gds = build_cell(c)
    netlist = extract_rc(gds, full_name(c), run_dir("func", c, "extract"))
    codes = gray_codes(len(_pairs(c)))
    corners = list(spec()["corners"])
    expected = icarus(c, codes, run_dir("func", c, "icarus"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futs = {k: pool.submit(simulate, c, netlist, k, codes, run_dir("func", c, k)) for k in corners}
        samples = {k: f.result() for k, f in futs.items()}
    sw = spec()["swing"]
    return [judge_corner(k, float(spec()["corners"][k]["vdd"]), samples[k], expected, codes, sw)
            for k in corners]


def report_lines(c: str, results: list[CornerResult], ver: str, date: str) -> list[str]:
    sw = spec()["swing"]
    sp = spec()
    L = [f"{full_name(c)}: every dual-rail input code in Gray order, ideal ramps of "
         f"{sp['sdc']['input_transition']} ns on both rails, {sp['liberty_limits']['max_capacitance']} pF on each output;",
         f"  swing limits: high >= {sw['high_min']} VDD, low <= {sw['low_max']} VDD (tech/specification.yaml)"]
    for r in results:
        wh = f"{r.worst_high[0]:.5f} VDD ({r.worst_high[1]})" if r.worst_high else "none"
        wl = f"{r.worst_low[0]:.5f} VDD ({r.worst_low[1]})" if r.worst_low else "none"
        L.append(f"  {r.corner}: {'PASS' if r.ok else 'FAIL'}  worst high {wh}  worst low {wl}")
        for m in r.misses:
            L.append(f"    MISS {m}")
    return L


def main(argv: list[str]) -> int:
    cells = argv or cell_names()
    date = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Gate 4: function after extraction (drevslice.signoff.func)",
             f"# run: python -m drevslice.signoff.func {' '.join(cells)}; {date}"]
    ok = True
    try:
        for t in ("ngspice", "magic", "iverilog", "vvp"):
            need(t)
        ver = versions()
        lines.append(f"# tools: {ver}; Magic extraction with parasitics (extract_rc), "
                     f"models {spec()['corners'][next(iter(spec()['corners']))]['models']}")
        for c in cells:
            if not cell(c)["outputs"]:
                lines.append(f"{full_name(c)}: no signal outputs - nothing to simulate (gate 4 applies to logic cells)")
                continue
            res = check_cell(c)
            lines += report_lines(c, res, ver, date)
            ok = ok and verdict(res)
    except (FuncError, ToolError, MeasureError) as e:
        lines.append(f"ERROR {e}")
        ok = False
    return finish(REPORT, lines, ok)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
