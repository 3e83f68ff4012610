"""Independent bench for gate 6: re-simulates feyn_1 with code of its own.

It shares no code with drevslice/char (it imports nothing from drevslice): its own
reading of the extracted netlist's .subckt line, its own stimulus (PULSE sources,
one input change per edge, one instance per condition), its own measurement
(ngspice `.meas` statements in batch mode, no .control block, parsed from
ngspice's output) and its own leakage method (source currents found at the end of a
transient, not an operating point).

    python bench.py --netlist N --cell NAME --corner C --spec S --kit K
                    --point I,J [--point I,J ...] --rundir D --out result.json

For each table point (I, J) of the specification's characterisation grid it
measures, on outputs Q and Q_N, from related pins A and B:
  - the pair B switching with A held at 0 and at 1 (rise, then fall),
  - the pair A switching with B held at 0 and at 1 (rise, then fall),
  delay 50 % -> 50 % and transition 20 % -> 80 %, with the load on Q and Q_N;
and once per corner (input transition = the grid's first, outputs unloaded) the
charge each rail of each pair draws on each change (per held value of the other
pair) and, with each of the four codes held, the power all sources deliver.

Results are written as JSON in ns, pF and nW, keyed by pin, edge and condition -
never by Liberty names: mapping them onto Liberty groups is the checker's job.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

T1 = 1e-9      # first edge starts
W = 4e-9       # time between the two edges, and after the second
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
HANG_S = 900


class BenchError(RuntimeError):
    pass


def ports_of(netlist: Path, cell: str) -> list[str]:
    text = Path(netlist).read_text()
    # join continuation lines, then look for the subcircuit header
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        m = re.match(r"^\s*\.subckt\s+(\S+)\s+(.*)$", line, re.I)
        if m and m.group(1) == cell:
            names = [x for x in m.group(2).split() if "=" not in x]
            if names:
                return names
    raise BenchError(f"{netlist}: subcircuit {cell} not found")


def _x(name: str, ports: list[str], nodes: dict, cell: str) -> str:
    for p in ports:
        if p not in nodes:
            raise BenchError(f"port {p} of {cell} left open")
    return f"X{name} " + " ".join(nodes[p] for p in ports) + f" {cell}"


def _pulse(v0: float, v1: float, ramp: float) -> str:
    # one pulse: v0 -> v1 at T1, back at T1 + W
    return f"PULSE({v0:g} {v1:g} {T1:.4e} {ramp:.4e} {ramp:.4e} {W - ramp:.4e} {4 * W:.4e})"


def _header(c: dict, kit: Path, netlist: Path) -> list[str]:
    return [f"* independent bench {c['name']}",
            f".lib {kit / c['models']} {c['models_section']}",
            f".include {netlist}",
            f".temp {c['temp']}",
            f"VSUP sup 0 {c['vdd']}"]


def timing_deck(c: dict, kit: Path, netlist: Path, cell: str, ports: list[str],
                slew: float, load: float, lo: float, hi: float) -> tuple[str, list[dict]]:
    vdd = float(c["vdd"])
    ramp = slew / (hi - lo)
    lines = _header(c, kit, netlist)
    meas: list[dict] = []
    for sw, held in (("B", "A"), ("A", "B")):
        for hv in (0, 1):
            tag = f"{sw.lower()}{held.lower()}{hv}"
            nodes = {"VPWR": "sup", "VPB": "sup", "VGND": "0", "VNB": "0",
                     "Q": f"q_{tag}", "Q_N": f"qn_{tag}"}
            for pin, inv in ((sw, False), (sw + "_N", True)):
                n = f"{pin.lower()}_{tag}"
                lines.append(f"V{n} {n} 0 " + (_pulse(vdd, 0, ramp) if inv else _pulse(0, vdd, ramp)))
                nodes[pin] = n
            for pin, val in ((held, hv), (held + "_N", 1 - hv)):
                n = f"{pin.lower()}_{tag}"
                lines.append(f"V{n} {n} 0 {vdd * val:g}")
                nodes[pin] = n
            lines.append(_x(tag, ports, nodes, cell))
            lines.append(f"CQ{tag} q_{tag} 0 {load:.5e}")
            lines.append(f"CQN{tag} qn_{tag} 0 {load:.5e}")
            # Q = A xor B: with the held pin at 0, Q follows the switching pin and Q_N
            # opposes it; with the held pin at 1 the other way round
            for out, node, follows in (("Q", f"q_{tag}", hv == 0), ("Q_N", f"qn_{tag}", hv == 1)):
                for k, (pin_edge, t0) in enumerate((("rise", T1), ("fall", T1 + W))):
                    other = "fall" if pin_edge == "rise" else "rise"
                    out_edge = pin_edge if follows else other
                    pe = "RISE" if pin_edge == "rise" else "FALL"
                    oe = "RISE" if out_edge == "rise" else "FALL"
                    d = f"d_{tag}_{out.lower()}_{k}"
                    t = f"t_{tag}_{out.lower()}_{k}"
                    lines.append(f".meas tran {d} TRIG v({nodes[sw]}) VAL={vdd / 2:g} {pe}=1 TD={t0:.4e} "
                                 f"TARG v({node}) VAL={vdd / 2:g} {oe}=1 TD={t0:.4e}")
                    a, b = (lo, hi) if out_edge == "rise" else (hi, lo)
                    lines.append(f".meas tran {t} TRIG v({node}) VAL={a * vdd:g} {oe}=1 TD={t0:.4e} "
                                 f"TARG v({node}) VAL={b * vdd:g} {oe}=1 TD={t0:.4e}")
                    meas.append({"pin": sw, "output": out, "cond": {held: hv}, "pin_edge": pin_edge,
                                 "out_edge": out_edge, "delay": d, "transition": t})
    lines += [f".tran 1p {T1 + 2 * W:.4e}", ".end"]
    return "\n".join(lines) + "\n", meas


def static_deck(c: dict, kit: Path, netlist: Path, cell: str, ports: list[str],
                slew: float, lo: float, hi: float) -> tuple[str, list[dict], list[dict]]:
    vdd = float(c["vdd"])
    ramp = slew / (hi - lo)
    lines = _header(c, kit, netlist)
    caps, leaks = [], []
    # charge: each pair switching once up and once down, the other pair held; outputs open
    for sw, held in (("A", "B"), ("B", "A")):
        for hv in (0, 1):
            tag = f"c{sw.lower()}{held.lower()}{hv}"
            nodes = {"VPWR": "sup", "VPB": "sup", "VGND": "0", "VNB": "0",
                     "Q": f"q_{tag}", "Q_N": f"qn_{tag}"}
            for pin, inv in ((sw, False), (sw + "_N", True)):
                n = f"{pin.lower()}_{tag}"
                lines.append(f"V{n} {n} 0 " + (_pulse(vdd, 0, ramp) if inv else _pulse(0, vdd, ramp)))
                nodes[pin] = n
                for k, (t0, t1) in enumerate(((T1, T1 + W), (T1 + W, T1 + 2 * W))):
                    name = f"q_{tag}_{pin.lower()}_{k}"
                    lines.append(f".meas tran {name} INTEG i(V{n}) FROM={t0:.4e} TO={t1:.4e}")
                    edge = ("rise" if k == 0 else "fall") if not inv else ("fall" if k == 0 else "rise")
                    caps.append({"pin": pin, "edge": edge, "cond": {held: hv}, "meas": name})
            for pin, val in ((held, hv), (held + "_N", 1 - hv)):
                n = f"{pin.lower()}_{tag}"
                lines.append(f"V{n} {n} 0 {vdd * val:g}")
                nodes[pin] = n
            lines.append(_x(tag, ports, nodes, cell))
    # leakage: each code held, every terminal on its own source
    for a in (0, 1):
        for b in (0, 1):
            tag = f"l{a}{b}"
            nodes = {"VGND": "0", "VNB": "0", "Q": f"q_{tag}", "Q_N": f"qn_{tag}"}
            terms = []
            for pin, val in (("A", a), ("A_N", 1 - a), ("B", b), ("B_N", 1 - b), ("VPWR", 1), ("VPB", 1)):
                n = f"{pin.lower()}_{tag}"
                lines.append(f"V{n} {n} 0 {vdd * val:g}")
                nodes[pin] = n
                name = f"i_{tag}_{pin.lower()}"
                lines.append(f".meas tran {name} FIND i(V{n}) AT={T1 + 2 * W - 1e-9:.4e}")
                terms.append((vdd * val, name))
            lines.append(_x(tag, ports, nodes, cell))
            leaks.append({"code": {"A": a, "B": b}, "terms": terms})
    lines += [f".tran 1p {T1 + 2 * W:.4e}", ".end"]
    return "\n".join(lines) + "\n", caps, leaks


def run_ngspice(deck: str, rundir: Path) -> dict[str, float]:
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "bench.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=rundir, capture_output=True,
                           text=True, timeout=HANG_S, env=env)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice hung in {rundir}") from None
    out = p.stdout + "\n" + p.stderr
    (rundir / "bench.log").write_text(out)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited {p.returncode}; log {rundir / 'bench.log'}")
    wanted = set(re.findall(r"^\.meas tran (\S+)", deck, re.M))
    got: dict[str, float] = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", out, re.M):
        if m.group(1) in wanted:
            got[m.group(1)] = float(m.group(2))
    missing = sorted(wanted - set(got))
    if missing:
        raise BenchError(f"measurements failed or missing: {missing[:6]}; log {rundir / 'bench.log'}")
    return got


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", required=True, type=Path)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--spec", required=True, type=Path)
    ap.add_argument("--kit", required=True, type=Path)
    ap.add_argument("--point", action="append", required=True)
    ap.add_argument("--rundir", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    try:
        sp = yaml.safe_load(a.spec.read_text())
        c = dict(sp["corners"][a.corner], name=a.corner)
        ch = sp["characterisation"]
        lo, hi = ch["thresholds"]["slew_lower"] / 100, ch["thresholds"]["slew_upper"] / 100
        slews = [float(x) for x in ch["input_transition"]]      # ns
        loads = [float(x) for x in ch["output_load"]]           # pF
        a.netlist = a.netlist.resolve()
        a.kit = a.kit.resolve()
        ports = ports_of(a.netlist, a.cell)
        jobs = []
        for pt in a.point:
            i, j = (int(x) for x in pt.split(","))
            deck, meas = timing_deck(c, a.kit, a.netlist, a.cell, ports, slews[i] * 1e-9,
                                     loads[j] * 1e-12, lo, hi)
            jobs.append(("point", (i, j), deck, meas))
        sdeck, caps, leaks = static_deck(c, a.kit, a.netlist, a.cell, ports, slews[0] * 1e-9, lo, hi)
        jobs.append(("static", None, sdeck, None))
        with ThreadPoolExecutor(max_workers=2) as pool:
            futs = [pool.submit(run_ngspice, d, a.rundir / (f"p{k[0]}_{k[1]}" if k else "static"))
                    for _, k, d, _ in jobs]
            res = [f.result() for f in futs]
        vdd = float(c["vdd"])
        out = {"corner": a.corner, "vdd": vdd, "netlist": str(a.netlist), "points": [],
               "cap_slew_ns": slews[0], "cap": [], "leak": []}
        for (kind, k, _, meas), got in zip(jobs, res):
            if kind == "point":
                arcs = [dict(m, delay_ns=got[m["delay"]] * 1e9, transition_ns=got[m["transition"]] * 1e9)
                        for m in meas]
                for x in arcs:
                    del x["delay"], x["transition"]
                out["points"].append({"i": k[0], "j": k[1], "slew_ns": slews[k[0]],
                                      "load_pf": loads[k[1]], "arcs": arcs})
            else:
                for m in caps:
                    # charge INTO the cell is minus the integral of the source current
                    q = -got[m["meas"]]
                    out["cap"].append({"pin": m["pin"], "edge": m["edge"], "cond": m["cond"],
                                       "cap_pf": abs(q) / vdd * 1e12, "charge_sign": 1 if q > 0 else -1})
                for lk in leaks:
                    p = sum(-v * got[name] for v, name in lk["terms"])
                    out["leak"].append({"code": lk["code"], "power_nw": p * 1e9})
        a.out.write_text(json.dumps(out, indent=1))
    except (BenchError, KeyError, ValueError, OSError, yaml.YAMLError) as e:
        print(f"bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
