"""Gate 9: the constraints, derates, Liberty limits and corner-RC pairs in use
against tech/specification.yaml.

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


def liberty_limits(lib: Group, path: Path | str) -> dict:
    """Units, nominal conditions and each signal pin's direction and limits."""
    def attr(g: Group, name: str):
        if name not in g.attrs:
            raise SpecError(f"{path}:{g.line}: {g.kind}({','.join(g.args)}) has no {name}")
        return g.attrs[name]

    out = {"time_unit": attr(lib, "time_unit")[0],
           "capacitive_load_unit": attr(lib, "capacitive_load_unit")[0],
           "nom_voltage": _num(attr(lib, "nom_voltage")[0], f"{path}: nom_voltage"),
           "nom_temperature": _num(attr(lib, "nom_temperature")[0], f"{path}: nom_temperature"),
           "default_max_transition": None, "pins": {}}
    if "default_max_transition" in lib.attrs:
        out["default_max_transition"] = _num(lib.attrs["default_max_transition"][0], f"{path}")
    for c in lib.sub("cell"):
        if len(c.args) != 1:
            raise SpecError(f"{path}:{c.line}: cell group without one name")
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
            for name in p.args:
                out["pins"][(c.args[0], name)] = {"direction": d, "line": p.line, **lim}
    return out


def unit(text: str, what: str) -> tuple[float, str]:
    """'1ns' or '1.000pf' -> (1.0, 'ns') / (1.0, 'pf')."""
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", str(text))
    if not m:
        raise SpecError(f"{what}: unreadable unit {text!r}")
    return float(m[1]), m[2].lower()


def liberty_mismatches(lim: dict, spec: dict, corner: str) -> list[str]:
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
    if lim["default_max_transition"] is not None and not same(lim["default_max_transition"], s["max_transition"]):
        out.append(f"default_max_transition {lim['default_max_transition']}, specification {s['max_transition']}")
    if not lim["pins"]:
        out.append("no signal pins in the library")
    for (c, p), v in sorted(lim["pins"].items()):
        wanted = {"max_transition": s["max_transition"]}
        if v["direction"] in ("output", "inout"):
            wanted["max_capacitance"] = s["max_capacitance"]
        for k, want in wanted.items():
            if k not in v:
                out.append(f"{c}/{p} (line {v['line']}): no {k}")
            elif not same(v[k], want):
                out.append(f"{c}/{p} (line {v['line']}): {k} {v[k]}, specification {want}")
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
        pins = c.sub("pin")
        if not any(p.sub("internal_power") for p in pins):
            continue
        for p in pins:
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
