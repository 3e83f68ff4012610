"""Independent bench for gate 6: re-simulates every logic cell's timing arcs, pin
capacitance and leakage with code of its own.

It shares no code with drevslice/ (it imports nothing from it): its own reading of the
extracted netlist's .subckt line, its own stimulus (PULSE and DC sources, one
instance per stimulus), its own measurement (ngspice `.meas` statements in batch
mode, no .control block, parsed from ngspice's output) and its own leakage method
(source currents found at the end of a transient, not an operating point).  It reads
the corners and the table grid from the specification itself.

    python bench.py --arcs ARCS.json --corner C [--corner C ...] --spec S --kit K
                    --point I,J [--point I,J ...] --rundir D --out result.json

ARCS.json names what to simulate, per cell (written by the gate from the rule table;
the bench is told no timing sense and no output edge):
  {"cells": [{"name": subcircuit name, "netlist": extracted netlist,
              "ports": every port of the subcircuit,
              "supplies": {power pin: level as a fraction of VDD},
              "outputs": [output pins],
              "pairs": [[true rail, complement rail], ...],
              "codes": [{"label": text, "pins": {input pin: 0 or 1}}, ...],
              "arcs": [{"output": pin, "pin": related pin, "when": text,
                        "switch": [true rail, complement rail] of the pair that moves,
                        "hold": {every other input pin: 0 or 1}}, ...]}]}

For each cell and corner it writes ONE deck and runs ngspice once on it (at most two
ngspice runs at a time, each single-threaded).  The deck holds:
  - per table point (I, J) and per stimulus (a pair that switches, the other inputs
    held): one instance whose pair's true rail rises at T1 and falls at T1 + W, the
    complement rail doing the opposite, every output loaded with the grid's load J,
    the ramps of the grid's transition I.  For every arc of that stimulus and both
    edges: the delay from the arc's pin's 50 % crossing to the output's 50 % crossing,
    the output's time between the specification's slew thresholds (20 % <-> 80 %),
    and its levels just before each edge and just before the next one, from which
    the bench states the output's edge itself;
  - per pair and per code in which the pair is 0: one unloaded instance, ramps of the
    grid's first transition, the charge each rail's source delivers on each edge;
  - per code: one instance held at that code, the power every source delivers at the
    end of the transient.
One transient (largest step TSTEP) serves the whole deck.

The time W between the two edges of a stimulus is W0 per transistor channel in series
between an output and an input (series_hops: a cell that passes its inputs through
two channels in series settles more slowly), and at least the slowest full ramp plus
3 ns.

A powered cell - one whose extracted subcircuit has a transistor with its drain, gate
or source on a supply port - is simulated over the
specification's characterisation.powered_input_transition grid instead, with the
time between edges W long enough for its slowest ramp.  Its timing instances are a
copy of the subcircuit that the bench writes itself (split_stages): each transistor
with its drain or source on a supply port at VDD, and each capacitance between that
port and a net of the transistor's channel-connected stage, reaches the supply through
a port of the stage's output of its own.  Every timing instance has a source of its
own on each supply port and on each stage's port: the bench integrates each one's
current over each edge's window and writes the energy it delivered (fJ, VDD x the
charge into the cell; stage null for the supply port itself) with the output levels
before and after, keyed by the pair that switches, its condition and the edge.
Which part of it is internal power is the checker's business.
Results are written as JSON in ns, pF, V and nW, keyed by pin, edge and code - never by
Liberty names: mapping them onto Liberty groups is the checker's job.  A measurement
ngspice could not make is written as null and listed under "failed".
"""
from __future__ import annotations

import argparse
import json
import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

T1 = 1e-9      # first edge starts
W0 = 4e-9      # time between the two edges, and after the second (at least; see edge_gap)
LEVEL_AHEAD = 1e-11   # output levels are read this long before an edge starts
# largest time step of the transient.  Against 1 ps it moved no delay or transition of
# fred_1's schematic deck by more than 0.03 % (0.014 ps) and halved the run time
# (ngspice-45, tt_025C_1v80, 2026-12-17)
TSTEP = 2e-12
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# each ngspice run is stopped (with every process of its session) after the hang guard
# the gates use (DREVSLICE_HANG_GUARD, default 1800 s): a guard, not a limit on work
HANG_S = int(os.environ.get("DREVSLICE_HANG_GUARD", "1800"))
WORKERS = 2    # ngspice runs at a time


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


def edge_gap(ramps: list[float], hops: int = 1) -> float:
    """Time between the two edges: W0 per channel hop (series_hops), or the slowest full
    ramp plus 3 ns where that is longer."""
    return max(W0 * hops, max(ramps) + 3e-9)


def fets(netlist: Path, name: str):
    """The transistors of subcircuit `name` in a SPICE netlist, each as its line's fields
    (instance, drain, gate, source, body, model, ...; continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    inside = False
    for line in text.split("\n"):
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == name
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][:1].upper() in "XM" and len(f) >= 6:
            if "fet" in next((x for x in f[5:] if "=" not in x), ""):
                yield f


def series_hops(netlist: Path, cell: dict) -> int:
    """The most transistor channels in series between an output and an input of the
    cell's subcircuit: per output and input, the fewest channels (drain to source, the
    supply ports not crossed, no input crossed) from the one to the other; the largest
    of these, at least 1."""
    sup = set(cell["supplies"])
    ins = {p for pr in cell["pairs"] for p in pr}
    nbr: dict[str, set] = {}
    for f in fets(netlist, cell["name"]):
        a, b = f[1], f[3]
        if a not in sup and b not in sup and a != b:
            nbr.setdefault(a, set()).add(b)
            nbr.setdefault(b, set()).add(a)
    most = 1
    for o in cell["outputs"]:
        seen, front, k = {o}, [o], 0
        while front:
            k += 1
            nxt = []
            for n in front:
                for m in nbr.get(n, ()):
                    if m in seen:
                        continue
                    seen.add(m)
                    if m in ins:
                        most = max(most, k)
                    else:
                        nxt.append(m)
            front = nxt
    return most


def _pulse(v0: float, v1: float, ramp: float, w: float) -> str:
    # one pulse: v0 -> v1 at T1, back at T1 + w
    return f"PULSE({v0:g} {v1:g} {T1:.4e} {ramp:.4e} {ramp:.4e} {w - ramp:.4e} {4 * w:.4e})"


def split_stages(netlist: Path, cell: dict, out: Path) -> tuple[str, dict[tuple[str, str], str]]:
    """Write a copy of the cell's subcircuit to `out` in which each supply port at VDD
    reaches each output's stage through a port of its own; return the copy's name and
    (supply, output) -> port.  A stage is the nets joined through transistors' drains
    and sources, the supply ports not counted; a transistor on a supply whose stage
    holds no output, or more than one, is an error."""
    supplies = {p for p, lvl in cell["supplies"].items()}
    high = [p for p, lvl in cell["supplies"].items() if float(lvl) != 0.0]
    lines = re.sub(r"\n\+", " ", Path(netlist).read_text()).split("\n")
    head = body_end = None
    for k, line in enumerate(lines):
        f = line.split()
        if head is None and len(f) > 1 and f[0].lower() == ".subckt" and f[1] == cell["name"]:
            head = k
        elif head is not None and f and f[0].lower() == ".ends":
            body_end = k
            break
    if head is None or body_end is None:
        raise BenchError(f"{netlist}: subcircuit {cell['name']} not found whole")
    body = [ln.split() for ln in lines[head + 1:body_end]]
    fet = [k for k, f in enumerate(body) if len(f) >= 6 and f[0][:1].upper() in "XM"
           and "fet" in next((x for x in f[5:] if "=" not in x), "")]
    group = {}

    def root(n):
        while group.get(n, n) != n:
            n = group[n]
        return n
    for k in fet:
        a, b = body[k][1], body[k][3]
        if a not in supplies and b not in supplies and root(a) != root(b):
            group[root(a)] = root(b)
    ports: dict[tuple[str, str], str] = {}
    stage_of: dict[str, str] = {}
    moved: dict[int, tuple[str, str]] = {}
    for k in fet:
        f = body[k]
        for sup in high:
            if sup not in (f[1], f[3]):
                continue
            other = f[3] if f[1] == sup else f[1]
            outs = [o for o in cell["outputs"] if root(o) == root(other)]
            if len(outs) != 1:
                raise BenchError(f"{netlist}: {f[0]} on {sup} drives a stage with outputs {outs}, expected one")
            ports[(sup, outs[0])] = f"{sup}_bench_{outs[0]}"
            stage_of[root(other)] = outs[0]
            moved[k] = (sup, outs[0])
    for k, f in enumerate(body):
        if k in moved or len(f) < 4 or f[0][:1].upper() != "C":
            continue
        for sup in high:
            if sup in (f[1], f[2]) and f[1] != f[2]:
                other = f[2] if f[1] == sup else f[1]
                if root(other) in stage_of and (sup, stage_of[root(other)]) in ports:
                    moved[k] = (sup, stage_of[root(other)])
    new = []
    for k, f in enumerate(body):
        if k in moved:
            sup, o = moved[k]
            n = 4 if f[0][:1].upper() in "XM" else 2
            f = [f[0]] + [ports[(sup, o)] if t == sup else t for t in f[1:1 + n]] + f[1 + n:]
        new.append(" ".join(f))
    name = cell["name"] + "_bench_split"
    hf = lines[head].split()
    out.write_text("\n".join([" ".join(hf[:1] + [name] + hf[2:] + list(ports.values()))] + new + [".ends", ""]))
    return name, ports


def powered_of(netlist: Path, cell: dict) -> bool:
    """Whether a transistor of the cell's subcircuit has its drain, gate or source on a
    supply port (any of "supplies", at VDD or at 0)."""
    sup = set(cell["supplies"])
    return any(set(f[1:4]) & sup for f in fets(netlist, cell["name"]))


def _check_cell(c: dict) -> None:
    """The arc list of one cell is complete and consistent: every input pin is set in
    every stimulus and code, each pair's rails are complementary."""
    for k in ("name", "netlist", "ports", "supplies", "outputs", "pairs", "codes", "arcs"):
        if k not in c:
            raise BenchError(f"arc list: cell {c.get('name', '?')} has no '{k}'")
    ins = [p for pr in c["pairs"] for p in pr]
    if any(len(pr) != 2 for pr in c["pairs"]) or len(set(ins)) != len(ins):
        raise BenchError(f"arc list: {c['name']}: pairs {c['pairs']} are not disjoint two-rail pairs")
    if not c["arcs"] or not c["codes"] or not c["outputs"]:
        raise BenchError(f"arc list: {c['name']}: no arcs, codes or outputs")
    names = set(ins) | set(c["outputs"]) | set(c["supplies"])
    if names != set(c["ports"]) or len(names) != len(c["ports"]):
        raise BenchError(f"arc list: {c['name']}: ports {c['ports']} are not the inputs, outputs "
                         f"and supplies {sorted(names)}")
    if len({p.lower() for p in c["ports"]}) != len(c["ports"]):
        raise BenchError(f"arc list: {c['name']}: ports differ only by case (ngspice folds case)")
    for code in c["codes"]:
        if set(code["pins"]) != set(ins):
            raise BenchError(f"arc list: {c['name']} code {code['label']} does not set every input")
        for t, n in c["pairs"]:
            if {code["pins"][t], code["pins"][n]} != {0, 1}:
                raise BenchError(f"arc list: {c['name']} code {code['label']}: {t} and {n} not complementary")
    for a in c["arcs"]:
        sw = a["switch"]
        if list(sw) not in [list(p) for p in c["pairs"]]:
            raise BenchError(f"arc list: {c['name']} arc {a}: switch is not a pair")
        if a["pin"] not in sw or a["output"] not in c["outputs"]:
            raise BenchError(f"arc list: {c['name']} arc {a}: pin not in the switching pair or not an output")
        if set(a["hold"]) != set(ins) - set(sw):
            raise BenchError(f"arc list: {c['name']} arc {a}: hold does not set exactly the other inputs")
        for t, n in c["pairs"]:
            if t in a["hold"] and {a["hold"][t], a["hold"][n]} != {0, 1}:
                raise BenchError(f"arc list: {c['name']} arc {a}: {t} and {n} held alike")


class Deck:
    """One cell's deck at one corner: lines and the measurements it asks for."""

    def __init__(self, corner: dict, kit: Path, cell: dict, ports: list[str], w: float = W0,
                 split: tuple[Path, str, dict] | None = None):
        self.vdd = float(corner["vdd"])
        self.cell = cell
        self.ports = ports
        self.w = w
        self.split = split           # (file, subcircuit, (supply, output) -> port) of a powered cell
        self.lines = [f"* independent bench {cell['name']} at {corner['name']}",
                      f".lib {kit / corner['models']} {corner['models_section']}",
                      f".include {cell['netlist']}"]
        if split:
            self.lines.append(f".include {split[0]}")
        self.lines += [f".temp {corner['temp']}",
                      f"VSUP sup 0 {self.vdd}"]
        self.n = 0
        self.meas: list[str] = []

    def name(self, prefix: str) -> str:
        self.n += 1
        name = f"{prefix}{self.n}"
        self.meas.append(name)
        return name

    def supplies(self) -> dict:
        nodes = {}
        for p, lvl in self.cell["supplies"].items():
            if float(lvl) == 1.0:
                nodes[p] = "sup"
            elif float(lvl) == 0.0:
                nodes[p] = "0"
            else:
                raise BenchError(f"supply {p} at {lvl} of VDD: only 0 and 1 are supported")
        return nodes

    def source(self, node: str, spec: str) -> str:
        self.lines.append(f"V{node} {node} 0 {spec}")
        return f"V{node}"

    def instance(self, tag: str, nodes: dict, split: bool = False) -> None:
        if split:
            self.lines.append(_x(tag, self.ports + list(self.split[2].values()), nodes, self.split[1]))
        else:
            self.lines.append(_x(tag, self.ports, nodes, self.cell["name"]))

    def text(self) -> str:
        return "\n".join(self.lines + [f".tran {TSTEP:.4e} {T1 + 2 * self.w:.4e} 0 {TSTEP:.4e}", ".end"]) + "\n"


def stimuli(cell: dict) -> list[tuple[tuple, dict, list[dict]]]:
    """Arcs grouped by stimulus: (switch pair, held pins, arcs)."""
    out: dict = {}
    for a in cell["arcs"]:
        k = (tuple(a["switch"]), tuple(sorted(a["hold"].items())))
        out.setdefault(k, []).append(a)
    return [(k[0], dict(k[1]), arcs) for k, arcs in out.items()]


def timing_part(d: Deck, point: tuple[int, int], slew: float, load: float, lo: float, hi: float,
                jobs: list[dict], powered: bool = False) -> None:
    vdd = d.vdd
    W = d.w
    ramp = slew / (hi - lo)
    for s, (sw, hold, arcs) in enumerate(stimuli(d.cell)):
        tag = f"t{point[0]}{point[1]}s{s}"
        nodes = d.supplies()
        ejobs = []
        if powered:
            # every supply port of this instance, and every stage's port, on a source of its
            # own: the energy each delivers per edge
            taps = [(p, None, p) for p, lvl in d.cell["supplies"].items() if float(lvl) != 0.0]
            taps += [(p, o, port) for (p, o), port in d.split[2].items()]
            for p, o, port in taps:
                n = f"{tag}_sup_{port}"
                src = d.source(n, f"{vdd * float(d.cell['supplies'][p]):g}")
                nodes[port] = n
                for k, t0 in enumerate((T1, T1 + W)):
                    q = d.name("qs")
                    d.lines.append(f".meas tran {q} INTEG i({src}) FROM={t0:.4e} TO={t0 + W:.4e}")
                    ejobs.append({"kind": "energy", "supply": p, "stage": o, "level": float(d.cell["supplies"][p]),
                                  "i": point[0], "j": point[1], "switch": list(sw), "when": arcs[0]["when"],
                                  "true_edge": "rise" if k == 0 else "fall", "k": k, "load_pf": load * 1e12,
                                  "m": {"q": q}})
        for o in d.cell["outputs"]:
            nodes[o] = f"{tag}_{o}"
            d.lines.append(f"C{tag}_{o} {tag}_{o} 0 {load:.5e}")
        # the true rail rises at T1 and falls at T1 + W; the complement the other way
        for pin, first in ((sw[0], "rise"), (sw[1], "fall")):
            n = f"{tag}_{pin}"
            d.source(n, _pulse(0, vdd, ramp, W) if first == "rise" else _pulse(vdd, 0, ramp, W))
            nodes[pin] = n
        for pin, v in hold.items():
            n = f"{tag}_{pin}"
            d.source(n, f"{vdd * v:g}")
            nodes[pin] = n
        d.instance(tag, nodes, split=powered)
        outs_meas = {}
        for o in sorted({a["output"] for a in arcs}):
            node = nodes[o]
            for k, t0 in enumerate((T1, T1 + W)):
                vb, va, tr = d.name("vb"), d.name("va"), d.name("tr")
                d.lines.append(f".meas tran {vb} FIND v({node}) AT={t0 - LEVEL_AHEAD:.4e}")
                d.lines.append(f".meas tran {va} FIND v({node}) AT={t0 + W - LEVEL_AHEAD:.4e}")
                # first crossing of each threshold after the edge starts, either way:
                # negative for a falling output
                d.lines.append(f".meas tran {tr} TRIG v({node}) VAL={lo * vdd:g} CROSS=1 TD={t0:.4e} "
                               f"TARG v({node}) VAL={hi * vdd:g} CROSS=1 TD={t0:.4e}")
                outs_meas[(o, k)] = (vb, va, tr)
        for a in arcs:
            first = "rise" if a["pin"] == sw[0] else "fall"
            for k, t0 in enumerate((T1, T1 + W)):
                pin_edge = first if k == 0 else ("fall" if first == "rise" else "rise")
                dl = d.name("dl")
                d.lines.append(f".meas tran {dl} TRIG v({nodes[a['pin']]}) VAL={vdd / 2:g} CROSS=1 "
                               f"TD={t0:.4e} TARG v({nodes[a['output']]}) VAL={vdd / 2:g} CROSS=1 TD={t0:.4e}")
                vb, va, tr = outs_meas[(a["output"], k)]
                jobs.append({"kind": "timing", "output": a["output"], "pin": a["pin"], "when": a["when"],
                             "i": point[0], "j": point[1], "pin_edge": pin_edge,
                             "m": {"delay": dl, "transition": tr, "before": vb, "after": va}})
        # the levels of every output around each edge, for the energy figures
        for job in ejobs:
            job["levels"] = {o: outs_meas[(o, job["k"])][:2] for o in sorted({o for o, _ in outs_meas})}
        jobs += ejobs


def static_part(d: Deck, slew: float, lo: float, hi: float, jobs: list[dict]) -> None:
    vdd = d.vdd
    W = d.w
    ramp = slew / (hi - lo)
    c = d.cell
    # charge: each pair switching up then down, the other inputs held; outputs open
    for pk, (t, n_) in enumerate(c["pairs"]):
        for ck, code in enumerate(c["codes"]):
            if code["pins"][t] != 0:
                continue
            tag = f"c{pk}k{ck}"
            nodes = d.supplies()
            for o in c["outputs"]:
                nodes[o] = f"{tag}_{o}"
            for pin, first in ((t, "rise"), (n_, "fall")):
                n = f"{tag}_{pin}"
                src = d.source(n, _pulse(0, vdd, ramp, W) if first == "rise" else _pulse(vdd, 0, ramp, W))
                nodes[pin] = n
                for k, (ta, tb) in enumerate(((T1, T1 + W), (T1 + W, T1 + 2 * W))):
                    q = d.name("q")
                    d.lines.append(f".meas tran {q} INTEG i({src}) FROM={ta:.4e} TO={tb:.4e}")
                    edge = first if k == 0 else ("fall" if first == "rise" else "rise")
                    jobs.append({"kind": "cap", "pin": pin, "edge": edge, "from_code": code["label"],
                                 "m": {"q": q}})
            for pin, v in code["pins"].items():
                if pin not in (t, n_):
                    n = f"{tag}_{pin}"
                    d.source(n, f"{vdd * v:g}")
                    nodes[pin] = n
            d.instance(tag, nodes)
    # leakage: each code held, every input and supply terminal on its own source
    for ck, code in enumerate(c["codes"]):
        tag = f"l{ck}"
        nodes = {}
        terms = []
        levels = dict(code["pins"])
        for p, lvl in c["supplies"].items():
            levels[p] = float(lvl)
        for o in c["outputs"]:
            nodes[o] = f"{tag}_{o}"
        for pin, v in levels.items():
            n = f"{tag}_{pin}"
            if v == 0:
                nodes[pin] = n
                d.lines.append(f"V{n} {n} 0 0")
                continue         # a source at 0 V delivers no power
            src = d.source(n, f"{vdd * v:g}")
            nodes[pin] = n
            i = d.name("i")
            d.lines.append(f".meas tran {i} FIND i({src}) AT={T1 + 2 * d.w - LEVEL_AHEAD:.4e}")
            terms.append([vdd * v, i])
        d.instance(tag, nodes)
        jobs.append({"kind": "leak", "code": code["label"], "terms": terms})


def run_ngspice(deck: str, wanted: list[str], rundir: Path) -> tuple[dict, list[str], float]:
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "bench.spice").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    try:
        proc = subprocess.Popen(["ngspice", "-b", "bench.spice"], cwd=rundir, env=env, text=True,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, start_new_session=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    try:
        so, se = proc.communicate(timeout=HANG_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice hung in {rundir}: no end after the hang guard of {HANG_S} s") from None
    finally:
        if proc.returncode is None:
            try:
                os.killpg(proc.pid, signal.SIGKILL)      # ngspice and all it started
            except ProcessLookupError:
                pass
            proc.wait()
    p = subprocess.CompletedProcess(proc.args, proc.returncode, so, se)
    secs = time.monotonic() - t0
    out = p.stdout + "\n" + p.stderr
    (rundir / "bench.log").write_text(out)
    if p.returncode != 0:
        raise BenchError(f"ngspice exited {p.returncode}; log {rundir / 'bench.log'}")
    if not re.search(r"^\s*Total elapsed time", out, re.M | re.I) and "No. of Data Rows" not in out:
        raise BenchError(f"ngspice did not finish its transient; log {rundir / 'bench.log'}")
    want = set(wanted)
    got: dict[str, float] = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", out, re.M):
        if m.group(1) in want:
            if m.group(1) in got:
                raise BenchError(f"measurement {m.group(1)} printed twice; log {rundir / 'bench.log'}")
            got[m.group(1)] = float(m.group(2))
    failed = sorted(want - set(got))
    return got, failed, secs


def run_cell(cell: dict, corner: dict, kit: Path, grid: dict, points: list[tuple[int, int]],
             rundir: Path) -> dict:
    ports = ports_of(Path(cell["netlist"]), cell["name"])
    if sorted(ports) != sorted(cell["ports"]):
        raise BenchError(f"{cell['netlist']}: {cell['name']} has ports {ports}, the arc list "
                         f"{cell['ports']}")
    lo, hi = grid["lo"], grid["hi"]
    powered = powered_of(Path(cell["netlist"]), cell)
    slews = grid["powered_slews"] if powered else grid["slews"]
    if powered and not slews:
        raise BenchError(f"{cell['name']} is powered and the specification has no powered_input_transition")
    split = None
    if powered:
        rundir.mkdir(parents=True, exist_ok=True)
        f = (rundir / "split.spice").resolve()
        split = (f, *split_stages(Path(cell["netlist"]), cell, f))
    d = Deck(corner, kit, cell, ports, edge_gap([x / (hi - lo) for x in slews],
                                                series_hops(Path(cell["netlist"]), cell)), split)
    jobs: list[dict] = []
    pts = []
    for i, j in points:
        # a negative position counts from the end of the index
        if not (-len(slews) <= i < len(slews) and -len(grid["loads"]) <= j < len(grid["loads"])):
            raise BenchError(f"point ({i},{j}) is outside the grid of {cell['name']}")
        i, j = i % len(slews), j % len(grid["loads"])
        pts.append((i, j))
        timing_part(d, (i, j), slews[i], grid["loads"][j], lo, hi, jobs, powered)
    static_part(d, slews[0], lo, hi, jobs)
    got, failed, secs = run_ngspice(d.text(), d.meas, rundir)
    vdd = d.vdd

    def val(name, scale=1.0):
        return got[name] * scale if name in got else None

    res = {"timing": [], "cap": [], "leak": [], "energy": [], "failed": failed, "ngspice_s": round(secs, 1),
           "deck": str(rundir / "bench.spice"), "powered": powered, "points": [list(p) for p in pts],
           "slews_ns": [x * 1e9 for x in slews], "edge_gap_ns": d.w * 1e9}
    for j in jobs:
        if j["kind"] == "timing":
            m = j["m"]
            vb, va = val(m["before"]), val(m["after"])
            tr = val(m["transition"], 1e9)
            edge = None
            if vb is not None and va is not None and va != vb:
                edge = "rise" if va > vb else "fall"
            res["timing"].append({k: j[k] for k in ("output", "pin", "when", "i", "j", "pin_edge")}
                                 | {"out_edge": edge, "delay_ns": val(m["delay"], 1e9),
                                    "transition_ns": None if tr is None else abs(tr),
                                    "transition_sign": None if tr is None else (1 if tr > 0 else -1),
                                    "v_before": vb, "v_after": va})
        elif j["kind"] == "energy":
            q = val(j["m"]["q"])
            lv = {o: (val(b), val(a)) for o, (b, a) in j.get("levels", {}).items()}
            edges = {o: (None if b is None or a is None or a == b else ("rise" if a > b else "fall"))
                     for o, (b, a) in lv.items()}
            res["energy"].append({k: j[k] for k in ("supply", "stage", "i", "j", "switch", "when", "true_edge",
                                                     "load_pf")}
                                 | {"energy_fj": None if q is None else -q * vdd * j["level"] * 1e15,
                                    "outputs": edges, "vdd": vdd})
        elif j["kind"] == "cap":
            q = val(j["m"]["q"])
            if q is None:
                res["cap"].append({k: j[k] for k in ("pin", "edge", "from_code")}
                                  | {"cap_pf": None, "charge_sign": None})
                continue
            q = -q     # charge INTO the cell is minus the integral of the source current
            res["cap"].append({k: j[k] for k in ("pin", "edge", "from_code")}
                              | {"cap_pf": abs(q) / vdd * 1e12, "charge_sign": 1 if q > 0 else -1})
        else:
            vals = [val(name) for _, name in j["terms"]]
            p = None if any(v is None for v in vals) else sum(-v * x for (v, _), x in zip(j["terms"], vals))
            res["leak"].append({"code": j["code"], "power_nw": None if p is None else p * 1e9})
    return res


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--arcs", required=True, type=Path)
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--spec", required=True, type=Path)
    ap.add_argument("--kit", required=True, type=Path)
    ap.add_argument("--point", action="append", required=True)
    ap.add_argument("--rundir", required=True, type=Path)
    ap.add_argument("--out", required=True, type=Path)
    a = ap.parse_args(argv)
    t_start = time.monotonic()
    try:
        sp = yaml.safe_load(a.spec.read_text())
        try:
            cells = json.loads(a.arcs.read_text())["cells"]
        except (json.JSONDecodeError, TypeError) as e:
            raise BenchError(f"{a.arcs}: not an arc list ({e})") from None
        if not isinstance(cells, list) or not cells:
            raise BenchError(f"{a.arcs}: no cells")
        for c in cells:
            if not isinstance(c, dict):
                raise BenchError(f"{a.arcs}: a cell entry is not a mapping")
            _check_cell(c)
            c["netlist"] = str(Path(c["netlist"]).resolve())
            if not Path(c["netlist"]).is_file():
                raise BenchError(f"netlist {c['netlist']} is missing")
        ch = sp["characterisation"]
        grid = {"lo": ch["thresholds"]["slew_lower"] / 100, "hi": ch["thresholds"]["slew_upper"] / 100,
                "slews": [float(x) * 1e-9 for x in ch["input_transition"]],
                "powered_slews": [float(x) * 1e-9 for x in ch.get("powered_input_transition") or []],
                "loads": [float(x) * 1e-12 for x in ch["output_load"]]}
        points = []
        for pt in a.point:
            i, j = (int(x) for x in pt.split(","))
            n_i = max(len(grid["slews"]), len(grid["powered_slews"]))
            if not (-len(grid["slews"]) <= i < n_i and -len(grid["loads"]) <= j < len(grid["loads"])):
                raise BenchError(f"point {pt} is outside the grid")
            points.append((i, j))
        kit = a.kit.resolve()
        jobs = []
        for c in cells:
            for cn in a.corner:
                if cn not in sp["corners"]:
                    raise BenchError(f"corner {cn} is not in {a.spec}")
                jobs.append((c, dict(sp["corners"][cn], name=cn)))
        # the largest decks first, so the two workers finish together
        jobs.sort(key=lambda x: -len(x[0]["arcs"]))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futs = [pool.submit(run_cell, c, cn, kit, grid, points,
                                a.rundir / c["name"] / cn["name"]) for c, cn in jobs]
            res = [f.result() for f in futs]
        out = {"points": [list(p) for p in points], "cap_slew_ns": grid["slews"][0] * 1e9,
               "corners": {}}
        for (c, cn), r in zip(jobs, res):
            co = out["corners"].setdefault(cn["name"], {"vdd": float(cn["vdd"]), "cells": {}})
            co["cells"][c["name"]] = r
        out["wall_s"] = round(time.monotonic() - t_start, 1)
        a.out.write_text(json.dumps(out, indent=1))
    except (BenchError, KeyError, ValueError, TypeError, OSError, yaml.YAMLError) as e:
        print(f"bench: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
