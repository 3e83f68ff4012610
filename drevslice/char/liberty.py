"""Liberty text: a writer for the characteriser's results and a strict reader.

The reader accepts the Liberty subset this library writes (and the kit's style):
groups `name (args) { ... }`, simple attributes `name : value ;` and complex
attributes `name (v, v, ...) ;`, C comments, backslash line continuations.  Anything
else raises LibertyError naming the line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------ reader
@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: list[tuple[str, object]] = field(default_factory=list)   # (name, value or list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def attr(self, name: str, default=KeyError):
        vals = [v for n, v in self.attrs if n == name]
        if not vals:
            if default is KeyError:
                raise LibertyError(f"{self.kind}({', '.join(self.args)}) at line {self.line}: "
                                   f"no attribute '{name}'")
            return default
        if len(vals) > 1:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) at line {self.line}: "
                               f"attribute '{name}' given {len(vals)} times")
        return vals[0]

    def sub(self, kind: str, arg: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str | None = None) -> "Group":
        g = self.sub(kind, arg)
        if len(g) != 1:
            raise LibertyError(f"{self.kind}({', '.join(self.args)}) at line {self.line}: "
                               f"{len(g)} groups {kind}({arg or ''}), expected one")
        return g[0]


_TOKEN = re.compile(r'\s*(?:(?P<str>"(?:[^"\\]|\\.)*")|(?P<punct>[{}():;,])|(?P<word>[^\s{}():;,"]+))')


def _tokens(text: str):
    # drop comments (keep line numbers) and backslash-newline continuations
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    if "/*" in text:
        raise LibertyError("unterminated comment")
    for lineno, line in enumerate(text.split("\n"), 1):
        line = line.rstrip()
        if line.endswith("\\"):
            line = line[:-1]
        pos = 0
        while pos < len(line):
            m = _TOKEN.match(line, pos)
            if not m or m.end() == pos:
                if line[pos:].strip() == "":
                    break
                raise LibertyError(f"line {lineno}: cannot read '{line[pos:pos + 30]}'")
            pos = m.end()
            if m.group("str") is not None:
                yield ("str", m.group("str")[1:-1], lineno)
            elif m.group("punct") is not None:
                yield ("p", m.group("punct"), lineno)
            elif m.group("word") is not None:
                yield ("w", m.group("word"), lineno)


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def peek(k=0):
        return toks[pos + k] if pos + k < len(toks) else ("eof", "", toks[-1][2] if toks else 0)

    def take(kind=None, val=None):
        nonlocal pos
        t = peek()
        if t[0] == "eof" or (kind and t[0] != kind) or (val and t[1] != val):
            raise LibertyError(f"line {t[2]}: expected {val or kind}, found '{t[1]}'")
        pos += 1
        return t

    def body(g: Group):
        while True:
            t = peek()
            if t[0] == "p" and t[1] == "}":
                take("p", "}")
                return
            if t[0] == "eof":
                raise LibertyError(f"group {g.kind} from line {g.line}: no closing brace")
            name = take("w")
            nxt = peek()
            if nxt[0] == "p" and nxt[1] == ":":
                take("p", ":")
                v = peek()
                if v[0] not in ("w", "str"):
                    raise LibertyError(f"line {v[2]}: attribute '{name[1]}' has no value")
                take()
                take("p", ";")
                g.attrs.append((name[1], v[1]))
            elif nxt[0] == "p" and nxt[1] == "(":
                take("p", "(")
                args = []
                while not (peek()[0] == "p" and peek()[1] == ")"):
                    a = peek()
                    if a[0] not in ("w", "str"):
                        raise LibertyError(f"line {a[2]}: bad argument '{a[1]}'")
                    take()
                    args.append(a[1])
                    sep = peek()
                    if sep[0] == "p" and sep[1] == ",":
                        take("p", ",")
                    elif not (sep[0] == "p" and sep[1] == ")"):
                        raise LibertyError(f"line {sep[2]}: expected ',' or ')' after '{a[1]}'")
                take("p", ")")
                after = peek()
                if after[0] == "p" and after[1] == "{":
                    take("p", "{")
                    sub = Group(name[1], args, line=name[2])
                    body(sub)
                    g.groups.append(sub)
                elif after[0] == "p" and after[1] == ";":
                    take("p", ";")
                    g.attrs.append((name[1], args))
                else:
                    raise LibertyError(f"line {after[2]}: expected '{{' or ';' after {name[1]}(...)")
            else:
                raise LibertyError(f"line {nxt[2]}: expected ':' or '(' after '{name[1]}'")

    t = take("w")
    if t[1] != "library":
        raise LibertyError(f"line {t[2]}: the file does not start with a library group")
    take("p", "(")
    a = take()
    take("p", ")")
    take("p", "{")
    lib = Group("library", [a[1]], line=t[2])
    body(lib)
    if peek()[0] != "eof":
        raise LibertyError(f"line {peek()[2]}: text after the library group")
    return lib


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    try:
        return parse(path.read_text())
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from None


def numbers(s) -> list[float]:
    """The numbers of one index/values string '0.1, 0.2'."""
    if isinstance(s, list):
        out = []
        for x in s:
            out += numbers(x)
        return out
    try:
        return [float(x) for x in str(s).split(",") if x.strip() != ""]
    except ValueError as e:
        raise LibertyError(f"unparsable number list '{s}'") from e


def table(g: Group) -> dict:
    """index_1, index_2, values (rows over index_1) of a table group."""
    i1 = numbers(g.attr("index_1"))
    i2 = numbers(g.attr("index_2"))
    raw = g.attr("values")
    rows = [numbers(r) for r in (raw if isinstance(raw, list) else [raw])]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibertyError(f"{g.kind} at line {g.line}: values are not {len(i1)} x {len(i2)}")
    return {"index_1": i1, "index_2": i2, "values": rows}


# ------------------------------------------------------------------ writer
def fnum(x: float, digits: int = 7) -> str:
    return f"{x:.{digits}f}"


def gnum(x: float) -> str:
    return f"{x:.7g}"


def _tab(kind: str, template: str, i1, i2, vals, ind: str) -> list[str]:
    out = [f'{ind}{kind} ("{template}") {{',
           f'{ind}    index_1 ("{", ".join(fnum(x) for x in i1)}");',
           f'{ind}    index_2 ("{", ".join(fnum(x) for x in i2)}");']
    rows = [", ".join(fnum(v) for v in r) for r in vals]
    out.append(f'{ind}    values ("' + f'", \\\n{ind}            "'.join(rows) + '");')
    out.append(f"{ind}}}")
    return out


def write(path: Path, lib: dict) -> None:
    """Write one corner's library.  `lib` holds: name, header (comment lines), corner
    {process, temp, vdd}, index_1 (ns), index_2 (pF), template, thresholds, limits,
    attrs (extra library attributes), extra_templates (group, name, variable_1,
    variable_2, index_1, index_2: written after the default template), cells: list of
    cell dicts (see characterise; a cell's own template and index_1 replace the
    library's in its timing tables, its power_template names its internal_power
    tables' template)."""
    L: list[str] = ["/*"]
    L += [f" * {h}".rstrip() for h in lib["header"]]
    L += [" */", f'library ("{lib["name"]}") {{']
    I = "    "
    c = lib["corner"]
    th = lib["thresholds"]
    L += [f'{I}technology ("cmos");',
          f'{I}delay_model : "table_lookup";',
          f'{I}time_unit : "1ns";',
          f'{I}voltage_unit : "1V";',
          f'{I}current_unit : "1mA";',
          f'{I}leakage_power_unit : "1nW";',
          f'{I}pulling_resistance_unit : "1kohm";',
          f'{I}capacitive_load_unit (1, "pf");']
    for k, v in lib.get("attrs", []):
        L.append(f'{I}{k} : "{v}";')
    L += [f"{I}nom_process : 1;",
          f"{I}nom_temperature : {gnum(c['temp'])};",
          f"{I}nom_voltage : {gnum(c['vdd'])};",
          f'{I}default_operating_conditions : "{lib["corner_name"]}";',
          f'{I}operating_conditions ("{lib["corner_name"]}") {{',
          f"{I}    process : 1;",
          f"{I}    temperature : {gnum(c['temp'])};",
          f"{I}    voltage : {gnum(c['vdd'])};",
          f'{I}    tree_type : "balanced_tree";',
          f"{I}}}",
          f'{I}voltage_map ("VPWR", {gnum(c["vdd"])});',
          f'{I}voltage_map ("VPB", {gnum(c["vdd"])});',
          f'{I}voltage_map ("VGND", 0);',
          f'{I}voltage_map ("VNB", 0);']
    for edge in ("rise", "fall"):
        L.append(f"{I}input_threshold_pct_{edge} : {gnum(th['input'])};")
        L.append(f"{I}output_threshold_pct_{edge} : {gnum(th['output'])};")
        L.append(f"{I}slew_lower_threshold_pct_{edge} : {gnum(th['slew_lower'])};")
        L.append(f"{I}slew_upper_threshold_pct_{edge} : {gnum(th['slew_upper'])};")
    L += [f"{I}slew_derate_from_library : 1;",
          f"{I}default_max_transition : {gnum(lib['limits']['max_transition'])};",
          f"{I}default_max_capacitance : {gnum(lib['limits']['max_capacitance'])};",
          f"{I}default_input_pin_cap : 0;",
          f"{I}default_output_pin_cap : 0;",
          f"{I}default_inout_pin_cap : 0;",
          f"{I}default_cell_leakage_power : 0;",
          f"{I}default_fanout_load : 1;",
          f'{I}lu_table_template ("{lib["template"]}") {{',
          f'{I}    variable_1 : "input_net_transition";',
          f'{I}    variable_2 : "total_output_net_capacitance";',
          f'{I}    index_1 ("{", ".join(fnum(x) for x in lib["index_1"])}");',
          f'{I}    index_2 ("{", ".join(fnum(x) for x in lib["index_2"])}");',
          f"{I}}}"]
    for t in lib.get("extra_templates", []):
        L += [f'{I}{t["group"]} ("{t["name"]}") {{',
              f'{I}    variable_1 : "{t["variable_1"]}";',
              f'{I}    variable_2 : "{t["variable_2"]}";',
              f'{I}    index_1 ("{", ".join(fnum(x) for x in t["index_1"])}");',
              f'{I}    index_2 ("{", ".join(fnum(x) for x in t["index_2"])}");',
              f"{I}}}"]
    for cell in lib["cells"]:
        L.append("")
        L += _cell(cell, lib, I)
    L.append("}")
    Path(path).write_text("\n".join(L) + "\n")


def _cell(cell: dict, lib: dict, I: str) -> list[str]:
    J = I * 2
    L = []
    for cmt in cell.get("comment", []):
        L.append(f"{I}/* {cmt} */")
    L.append(f'{I}cell ("{cell["name"]}") {{')
    L.append(f"{J}area : {fnum(cell['area'], 4)};")
    for k in ("dont_touch", "dont_use"):
        if cell.get(k):
            L.append(f"{J}{k} : true;")
    if "leakage" in cell:
        L.append(f"{J}cell_leakage_power : {fnum(cell['cell_leakage_power'], 9)};")
        for when, val in cell["leakage"]:
            L += [f"{J}leakage_power () {{", f'{J}    when : "{when}";',
                  f"{J}    value : {fnum(val, 9)};", f"{J}}}"]
    for name, pg_type, extra in cell["pg_pins"]:
        L.append(f'{J}pg_pin ("{name}") {{')
        L.append(f'{J}    pg_type : "{pg_type}";')
        L.append(f'{J}    voltage_name : "{name}";')
        for k, v in extra:
            L.append(f'{J}    {k} : "{v}";' if isinstance(v, str) and k != "physical_connection"
                     else f"{J}    {k} : {v};")
        L.append(f"{J}}}")
    for pin in cell.get("pins", []):
        K = J + I
        L.append(f'{J}pin ("{pin["name"]}") {{')
        L.append(f'{K}direction : "{pin["direction"]}";')
        if "function" in pin:
            L.append(f'{K}function : "{pin["function"]}";')
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if k in pin:
                L.append(f"{K}{k} : {fnum(pin[k])};")
        for k in ("max_transition", "max_capacitance"):
            if k in pin:
                L.append(f"{K}{k} : {gnum(pin[k])};")
        L.append(f'{K}related_power_pin : "VPWR";')
        L.append(f'{K}related_ground_pin : "VGND";')
        for tg in pin.get("timing", []):
            L.append(f"{K}timing () {{")
            M = K + I
            L.append(f'{M}related_pin : "{tg["related_pin"]}";')
            L.append(f'{M}timing_sense : "{tg["timing_sense"]}";')
            L.append(f'{M}timing_type : "combinational";')
            if tg.get("when"):
                L.append(f'{M}when : "{tg["when"]}";')
                L.append(f'{M}sdf_cond : "{tg["sdf_cond"]}";')
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _tab(kind, cell.get("template", lib["template"]), cell.get("index_1", lib["index_1"]),
                          lib["index_2"], tg[kind], M)
            L.append(f"{K}}}")
        for pw in pin.get("internal_power", []):
            L.append(f"{K}internal_power () {{")
            M = K + I
            L.append(f'{M}related_pin : "{pw["related_pin"]}";')
            L.append(f'{M}related_pg_pin : "{pw["related_pg_pin"]}";')
            if pw.get("when"):
                L.append(f'{M}when : "{pw["when"]}";')
            for kind in ("rise_power", "fall_power"):
                L += _tab(kind, cell["power_template"], cell.get("index_1", lib["index_1"]), lib["index_2"],
                          pw[kind], M)
            L.append(f"{K}}}")
        L.append(f"{J}}}")
    L.append(f"{I}}}")
    return L
