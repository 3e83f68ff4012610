"""Gate 9: the constraints, derates, Liberty limits and corner-RC pairs in use
against tech/specification.yaml, the specification's own limits (max_pass_depth,
chain_check, input_max_transition), and the pass depth and input max_transition the
flows take from it.

Every reader here is strict: a line it cannot read, a command or attribute it
expects and does not find, raises SpecError naming the file and line.  Every
comparison returns a list of mismatches (empty: agreed).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class SpecError(RuntimeError):
    pass


# Values are compared to the specification to within printing noise (1e-6 relative):
# the smallest step a written value can be off by (0.001 ns, 0.001 pF) fails.
REL = 1e-6


def same(a: float, b: float) -> bool:
    return math.isclose(float(a), float(b), rel_tol=REL, abs_tol=0.0)


# ------------------------------------------------------------------ SDC
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_NAME = r"([A-Za-z_][A-Za-z0-9_]*)"
SDC_COMMANDS = {
    "clock": re.compile(rf"^create_clock\s+-name\s+{_NAME}\s+-period\s+{_NUM}$"),
    "input_delay": re.compile(rf"^set_input_delay\s+{_NUM}\s+-clock\s+{_NAME}\s+\[all_inputs\]$"),
    "output_delay": re.compile(rf"^set_output_delay\s+{_NUM}\s+-clock\s+{_NAME}\s+\[all_outputs\]$"),
    "input_transition": re.compile(rf"^set_input_transition\s+{_NUM}\s+\[all_inputs\]$"),
    "output_load": re.compile(rf"^set_load\s+{_NUM}\s+\[all_outputs\]$"),
    "derate_early": re.compile(rf"^set_timing_derate\s+-early\s+{_NUM}$"),
    "derate_late": re.compile(rf"^set_timing_derate\s+-late\s+{_NUM}$"),
}


def parse_sdc(path: Path | str) -> dict:
    """{command key: (values..., line)} for each of SDC_COMMANDS, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: SDC missing")
    out: dict = {}
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        hits = [(k, m) for k, rx in SDC_COMMANDS.items() if (m := rx.match(line))]
        if len(hits) != 1:
            raise SpecError(f"{path}:{lineno}: unreadable SDC line {raw!r}")
        key, m = hits[0]
        if key in out:
            raise SpecError(f"{path}:{lineno}: {key} set twice (first on line {out[key][-1]})")
        out[key] = (*m.groups(), lineno)
    missing = [k for k in SDC_COMMANDS if k not in out]
    if missing:
        raise SpecError(f"{path}: no {', '.join(missing)} command")
    return out


def sdc_mismatches(sdc: dict, spec: dict) -> list[str]:
    s, d = spec["sdc"], spec["derates"]
    clk = s["clock"]
    out = []

    def num(key, idx, want, what):
        got = float(sdc[key][idx])
        if not same(got, want):
            out.append(f"{what}: SDC {got} (line {sdc[key][-1]}), specification {want}")

    if sdc["clock"][0] != clk["name"]:
        out.append(f"clock name: SDC {sdc['clock'][0]}, specification {clk['name']}")
    num("clock", 1, clk["period"], "clock period")
    num("input_delay", 0, s["input_delay"], "input delay")
    num("output_delay", 0, s["output_delay"], "output delay")
    for key in ("input_delay", "output_delay"):
        if sdc[key][1] != clk["name"]:
            out.append(f"{key} clock: SDC {sdc[key][1]}, specification {clk['name']}")
    num("input_transition", 0, s["input_transition"], "input transition")
    num("output_load", 0, s["output_load"], "output load")
    num("derate_early", 0, d["early"], "early derate")
    num("derate_late", 0, d["late"], "late derate")
    return out


def derate_problems(spec: dict) -> list[str]:
    """The specification's derates themselves: both present, early <= 1 <= late."""
    d = spec.get("derates")
    if not isinstance(d, dict):
        return ["specification has no derates"]
    out = [f"derate {k} missing" for k in ("early", "late") if k not in d]
    if out:
        return out
    if not float(d["early"]) <= 1.0:
        out.append(f"early derate {d['early']} above 1")
    if not float(d["late"]) >= 1.0:
        out.append(f"late derate {d['late']} below 1")
    return out


# ------------------------------------------------------------------ Liberty
@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attrs: dict[str, tuple[object, int]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.|\\\n)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str, path: Path):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise SpecError(f"{path}:{line}: unreadable Liberty text {text[pos:pos + 20]!r}")
        tok = m.group(0)
        start_line = line
        line += tok.count("\n")
        pos = m.end()
        if tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n":
            continue
        yield tok, start_line


def parse_liberty(path: Path | str) -> Group:
    """The library group of a Liberty file (groups, simple and complex attributes)."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: Liberty file missing")
    toks = list(_tokens(path.read_text(), path))
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else (None, toks[-1][1] if toks else 0)

    def expect(t):
        nonlocal i
        tok, ln = peek()
        if tok != t:
            raise SpecError(f"{path}:{ln}: expected '{t}', found {tok!r}")
        i += 1
        return ln

    def value(tok: str):
        if tok.startswith('"'):
            return tok[1:-1].replace("\\\n", "")
        return tok

    def statement(parent: Group):
        nonlocal i
        name, ln = peek()
        if name is None or name in "(){}:;,":
            raise SpecError(f"{path}:{ln}: expected a name, found {name!r}")
        i += 1
        nxt, ln2 = peek()
        if nxt == ":":
            i += 1
            v, ln3 = peek()
            if v is None or v in "(){}:;,":
                raise SpecError(f"{path}:{ln3}: attribute {name} has no value")
            i += 1
            expect(";")
            parent.attrs[name] = (value(v), ln)
        elif nxt == "(":
            i += 1
            args = []
            while True:
                t, lt = peek()
                if t == ")":
                    i += 1
                    break
                if t is None or t in "{};:":
                    raise SpecError(f"{path}:{lt}: unclosed '(' of {name} (line {ln})")
                if t != ",":
                    args.append(value(t))
                i += 1
            t, lt = peek()
            if t == "{":
                i += 1
                g = Group(name, args, ln)
                while True:
                    t, lt = peek()
                    if t == "}":
                        i += 1
                        break
                    if t is None:
                        raise SpecError(f"{path}: group {name} of line {ln} is not closed")
                    statement(g)
                parent.groups.append(g)
            elif t == ";":
                i += 1
                parent.attrs[name] = (args, ln)
            else:
                raise SpecError(f"{path}:{lt}: expected '{{' or ';' after {name}(...), found {t!r}")
        else:
            raise SpecError(f"{path}:{ln2}: expected ':' or '(' after {name}, found {nxt!r}")

    root = Group("<file>", [], 0)
    while i < len(toks):
        statement(root)
    libs = root.sub("library")
    if len(libs) != 1 or root.attrs or len(root.groups) != 1:
        raise SpecError(f"{path}: expected one library group and nothing else")
    return libs[0]


def _num(v, where: str) -> float:
    try:
        return float(v)
    except (TypeError, ValueError):
        raise SpecError(f"{where}: not a number: {v!r}") from None


def powered_cell(c: Group) -> bool:
    """A cell of the Liberty with internal_power groups (on any of its pins)."""
    return any(p.sub("internal_power") for p in c.sub("pin"))


def _templates(lib: Group) -> dict[str, Group]:
    return {g.args[0]: g for kind in ("lu_table_template", "power_lut_template")
            for g in lib.sub(kind) if len(g.args) == 1}


def _table_index(t: Group, key: str, templates: dict[str, Group], where: str) -> list[float] | None:
    """A table's index_1 or index_2: its own, else its template's; None if neither has one."""
    if key in t.attrs:
        return _index(t.attrs[key][0], where)
    tpl = templates.get(t.args[0]) if len(t.args) == 1 else None
    if tpl is not None and key in tpl.attrs:
        return _index(tpl.attrs[key][0], where)
    return None


def liberty_limits(lib: Group, path: Path | str) -> dict:
    """Units, nominal conditions, the library's default limits, each cell's kind and
    timing-table indexes, and each signal pin's direction and limits.

    cells: name -> {line, powered (internal_power groups on any pin), index_1: the
    distinct index_1 of the cell's timing tables, each with the line of its first table}.
    pins: (cell, pin) -> {direction, line, max_transition, max_capacitance (those
    stated), and for a pin with timing groups load_last: the smallest last index_2
    point of its timing tables and load_line, the line of that table}."""
    def attr(g: Group, name: str):
        if name not in g.attrs:
            raise SpecError(f"{path}:{g.line}: {g.kind}({','.join(g.args)}) has no {name}")
        return g.attrs[name]

    out = {"time_unit": attr(lib, "time_unit")[0],
           "capacitive_load_unit": attr(lib, "capacitive_load_unit")[0],
           "nom_voltage": _num(attr(lib, "nom_voltage")[0], f"{path}: nom_voltage"),
           "nom_temperature": _num(attr(lib, "nom_temperature")[0], f"{path}: nom_temperature"),
           "default_max_transition": None, "default_max_capacitance": None, "cells": {}, "pins": {}}
    for k in ("default_max_transition", "default_max_capacitance"):
        if k in lib.attrs:
            out[k] = _num(lib.attrs[k][0], f"{path}:{lib.attrs[k][1]}: {k}")
    templates = _templates(lib)
    for c in lib.sub("cell"):
        if len(c.args) != 1:
            raise SpecError(f"{path}:{c.line}: cell group without one name")
        index_1: dict[tuple[float, ...], int] = {}
        for p in c.sub("pin"):
            for g in p.sub("timing"):
                for t in g.groups:
                    idx = _table_index(t, "index_1", templates, f"{path}:{t.line}")
                    if idx is not None:
                        index_1.setdefault(tuple(idx), t.line)
        out["cells"][c.args[0]] = {"line": c.line, "powered": powered_cell(c), "index_1": index_1}
        for p in c.sub("pin"):
            where = f"{path}:{p.line}"
            d = p.attrs.get("direction", (None, p.line))[0]
            if d == "internal":
                continue
            if d not in ("input", "output", "inout"):
                raise SpecError(f"{where}: pin {c.args[0]}/{','.join(p.args)} has no readable direction ({d!r})")
            lim = {}
            for k in ("max_transition", "max_capacitance"):
                if k in p.attrs:
                    lim[k] = _num(p.attrs[k][0], f"{where}: {k}")
            loads = []
            for g in p.sub("timing"):
                for t in g.groups:
                    idx = _table_index(t, "index_2", templates, f"{path}:{t.line}")
                    if idx:
                        loads.append((idx[-1], t.line))
            if loads:
                lim["load_last"], lim["load_line"] = min(loads)
            for name in p.args:
                out["pins"][(c.args[0], name)] = {"direction": d, "line": p.line, **lim}
    return out


def unit(text: str, what: str) -> tuple[float, str]:
    """'1ns' or '1.000pf' -> (1.0, 'ns') / (1.0, 'pf')."""
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", str(text))
    if not m:
        raise SpecError(f"{what}: unreadable unit {text!r}")
    return float(m[1]), m[2].lower()


def at_most(a: float, b: float) -> bool:
    """a <= b, to within the printing noise of same()."""
    return float(a) <= float(b) or same(a, b)


def on_index(v: float, index) -> bool:
    return any(same(v, x) for x in index)


KINDS = ("pass", "powered")   # a cell without internal_power groups, a cell with them


def liberty_mismatches(lim: dict, spec: dict, corner: str) -> list[str]:
    """The Liberty of `corner` (liberty_limits' reading) against the specification:

    - units, nom_voltage and nom_temperature those of the specification and the corner;
    - default_max_transition = liberty_limits.max_transition and default_max_capacitance
      = liberty_limits.max_capacitance, both present;
    - every input pin: max_transition = liberty_limits.input_max_transition[kind], kind
      `powered` for a cell with internal_power groups and `pass` otherwise, and a point
      of every index_1 of the cell's timing tables;
    - every output (and inout) pin: max_transition = liberty_limits.max_transition;
      max_capacitance present, above 0, at most liberty_limits.max_capacitance and at
      most the last index_2 point of the pin's timing tables.  How each max_capacitance
      was derived is gate 6's; here only that it stays inside these bounds."""
    s = spec["liberty_limits"]
    ch = spec["characterisation"]
    cn = spec["corners"][corner]
    out = []
    if unit(lim["time_unit"], "time_unit") != unit(ch["time_unit"], "specification time_unit"):
        out.append(f"time_unit {lim['time_unit']!r}, specification {ch['time_unit']!r}")
    cu = lim["capacitive_load_unit"]
    if not isinstance(cu, list) or len(cu) != 2:
        out.append(f"capacitive_load_unit {cu!r} is not (number, unit)")
    elif unit(f"{cu[0]}{cu[1]}", "capacitive_load_unit") != unit(ch["cap_unit"], "specification cap_unit"):
        out.append(f"capacitive_load_unit {cu}, specification {ch['cap_unit']!r}")
    if not same(lim["nom_voltage"], cn["vdd"]):
        out.append(f"nom_voltage {lim['nom_voltage']}, corner {corner} has {cn['vdd']}")
    if not same(lim["nom_temperature"], cn["temp"]):
        out.append(f"nom_temperature {lim['nom_temperature']}, corner {corner} has {cn['temp']}")
    for k, want in (("default_max_transition", s["max_transition"]),
                    ("default_max_capacitance", s["max_capacitance"])):
        if lim[k] is None:
            out.append(f"library: no {k}")
        elif not same(lim[k], want):
            out.append(f"library: {k} {lim[k]}, specification {want}")
    imt = s.get("input_max_transition")
    imt = imt if isinstance(imt, dict) else {}
    for kind in KINDS:
        if kind not in imt:
            out.append(f"specification: liberty_limits.input_max_transition.{kind} is missing")
    if not lim["pins"]:
        out.append("no signal pins in the library")
    for (c, p), v in sorted(lim["pins"].items()):
        at = f"{c}/{p} (line {v['line']})"
        info = lim["cells"][c]
        if v["direction"] == "input":
            kind = "powered" if info["powered"] else "pass"
            if "max_transition" not in v:
                out.append(f"{at}: no max_transition")
                continue
            got = v["max_transition"]
            if kind in imt and not same(got, imt[kind]):
                out.append(f"{at}: max_transition {got}, specification input_max_transition.{kind} {imt[kind]}")
            if not info["index_1"]:
                out.append(f"{at}: max_transition {got}, but cell {c} has no timing table with an index_1")
            for idx, line in info["index_1"].items():
                if not on_index(got, idx):
                    out.append(f"{at}: max_transition {got} is not a point of index_1 {list(idx)} "
                               f"of cell {c} (line {line})")
            continue
        if "max_transition" not in v:
            out.append(f"{at}: no max_transition")
        elif not same(v["max_transition"], s["max_transition"]):
            out.append(f"{at}: max_transition {v['max_transition']}, specification {s['max_transition']}")
        if "max_capacitance" not in v:
            out.append(f"{at}: no max_capacitance")
            continue
        got = v["max_capacitance"]
        if not got > 0:
            out.append(f"{at}: max_capacitance {got} is not above 0")
        if not at_most(got, s["max_capacitance"]):
            out.append(f"{at}: max_capacitance {got} above the specification's max_capacitance {s['max_capacitance']}")
        if "load_last" not in v:
            out.append(f"{at}: max_capacitance {got}, but the pin has no timing table with an index_2")
        elif not at_most(got, v["load_last"]):
            out.append(f"{at}: max_capacitance {got} above the last load index point {v['load_last']} "
                       f"(line {v['load_line']})")
    return out


def spec_limit_problems(spec: dict) -> list[str]:
    """The specification's own limits: max_pass_depth a whole number of at least 1;
    chain_check.depths holds max_pass_depth (depths up to it are judged);
    chain_check.ratio_max at least 1; liberty_limits.input_max_transition holds `pass`
    and `powered`, pass at most max_transition, each a point of its kind's
    characterisation index (input_transition, powered_input_transition)."""
    out = []
    d = spec.get("max_pass_depth")
    if not isinstance(d, int) or isinstance(d, bool) or d < 1:
        out.append(f"max_pass_depth {d!r} is not a whole number of at least 1")
        d = None
    cc = spec.get("chain_check")
    if not isinstance(cc, dict):
        out.append("specification has no chain_check")
    else:
        depths = cc.get("depths")
        if not isinstance(depths, list) or not depths:
            out.append(f"chain_check.depths {depths!r} is not a list of depths")
        elif d is not None and not any(isinstance(x, int) and not isinstance(x, bool) and x == d for x in depths):
            out.append(f"chain_check.depths {depths} does not hold max_pass_depth {d}")
        r = cc.get("ratio_max")
        if not isinstance(r, (int, float)) or isinstance(r, bool):
            out.append(f"chain_check.ratio_max {r!r} is not a number")
        elif not r >= 1.0:
            out.append(f"chain_check.ratio_max {r} below 1")
    s = spec.get("liberty_limits") or {}
    imt = s.get("input_max_transition")
    if not isinstance(imt, dict):
        return out + ["liberty_limits.input_max_transition is missing"]
    ch = spec.get("characterisation") or {}
    index = {"pass": ch.get("input_transition"), "powered": ch.get("powered_input_transition")}
    for kind in KINDS:
        v = imt.get(kind)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not v > 0:
            out.append(f"liberty_limits.input_max_transition.{kind} {v!r} is not a number above 0")
            continue
        if not isinstance(index[kind], list) or not on_index(v, index[kind]):
            out.append(f"liberty_limits.input_max_transition.{kind} {v} is not a point of its index "
                       f"{index[kind]}")
    v, mt = imt.get("pass"), s.get("max_transition")
    if isinstance(v, (int, float)) and isinstance(mt, (int, float)) and not at_most(v, mt):
        out.append(f"liberty_limits.input_max_transition.pass {v} above max_transition {mt}")
    return out


def flow_mismatches(spec: dict, pass_depth, input_limits: dict[str, tuple[str, float]]) -> list[str]:
    """The values the flows use against the specification: `pass_depth` (what the
    pass-depth check refuses above) equals max_pass_depth, and `input_limits` (logic
    cell -> (its kind, the input max_transition the characteriser writes)) equals
    liberty_limits.input_max_transition of that kind for every cell."""
    out = []
    want = spec.get("max_pass_depth")
    if pass_depth != want or isinstance(pass_depth, bool):
        out.append(f"pass depth in use {pass_depth!r}, specification max_pass_depth {want!r}")
    if not input_limits:
        out.append("no logic cell's input max_transition in use")
    imt = spec["liberty_limits"].get("input_max_transition") or {}
    for c, (kind, got) in sorted(input_limits.items()):
        if kind not in KINDS:
            out.append(f"{c}: kind {kind!r} is not one of {KINDS}")
        elif kind not in imt:
            out.append(f"{c}: specification has no input_max_transition.{kind}")
        elif not same(got, imt[kind]):
            out.append(f"{c}: input max_transition in use {got}, specification input_max_transition.{kind} {imt[kind]}")
    return out


def _index(v, where: str) -> list[float]:
    """The numbers of an index_1 attribute ('"0.02, 0.06"' as one or several arguments)."""
    raw = v if isinstance(v, list) else [v]
    out = []
    for x in raw:
        for t in str(x).split(","):
            if t.strip():
                out.append(_num(t.strip(), where))
    return out


def powered_index_mismatches(lib: Group, spec: dict, path: Path | str) -> list[str]:
    """Powered cells (a cell with internal_power groups) against the specification:
    characterisation.powered_input_transition ends at or above liberty_limits
    max_transition, and it is the index_1 of every table of every timing and
    internal_power group of those cells."""
    ch = spec["characterisation"]
    want = ch.get("powered_input_transition")
    if not isinstance(want, list) or not want:
        return ["specification: characterisation.powered_input_transition is missing or empty"]
    want = [_num(x, "specification: characterisation.powered_input_transition") for x in want]
    out = []
    mt = spec["liberty_limits"]["max_transition"]
    if want[-1] < float(mt) and not same(want[-1], mt):
        out.append(f"specification: powered_input_transition ends at {want[-1]} ns, below max_transition {mt} ns")
    for c in lib.sub("cell"):
        if not powered_cell(c):
            continue
        for p in c.sub("pin"):
            for g in p.sub("timing") + p.sub("internal_power"):
                for t in g.groups:
                    where = f"{path}:{t.line}"
                    if "index_1" not in t.attrs:
                        out.append(f"{where}: {c.args[0]}/{p.args[0]} {g.kind} {t.kind} has no index_1")
                        continue
                    got = _index(t.attrs["index_1"][0], where)
                    if len(got) != len(want) or not all(same(a, b) for a, b in zip(got, want)):
                        out.append(f"{where}: {c.args[0]}/{p.args[0]} {g.kind} {t.kind} index_1 {got}, "
                                   f"specification powered_input_transition {want}")
    return out


def liberty_cells_and_pins(lim: dict, cells: dict[str, tuple[list[str], list[str]]]) -> list[str]:
    """Each cell's signal pins in the Liberty are the rule table's inputs and outputs."""
    out = []
    for full, (ins, outs) in cells.items():
        got_in = sorted(p for (c, p), v in lim["pins"].items() if c == full and v["direction"] == "input")
        got_out = sorted(p for (c, p), v in lim["pins"].items() if c == full and v["direction"] == "output")
        if got_in != sorted(ins) or got_out != sorted(outs):
            out.append(f"{full}: Liberty pins in {got_in} out {got_out}, rule table in {sorted(ins)} out {sorted(outs)}")
    return out


# ------------------------------------------------------------------ corners and RC
EXPECTED_RC = {"tt": "nom", "ss": "max"}   # the kit's typical RC with tt, the worst with ss


def rc_mismatches(spec: dict, kit_dir: Path) -> list[str]:
    out = []
    sets = spec.get("rc_sets") or {}
    corners = spec.get("corners") or {}
    if not corners:
        return ["specification has no corners"]
    for name, c in corners.items():
        rc = c.get("rc")
        if rc is None:
            out.append(f"{name}: no rc set")
            continue
        if rc not in sets:
            out.append(f"{name}: rc set '{rc}' is not one of rc_sets {sorted(sets)}")
            continue
        f = Path(kit_dir) / sets[rc]
        if not f.is_file():
            out.append(f"{name}: rc set '{rc}' names {f}, which does not exist")
        want = EXPECTED_RC.get(c.get("process"))
        if want is None:
            out.append(f"{name}: process {c.get('process')!r} has no expected RC set")
        elif rc != want:
            out.append(f"{name}: process {c['process']} is paired with rc '{rc}', expected '{want}'")
    return out
