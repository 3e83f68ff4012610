"""A cell's dual-rail logic, read from its rule-table row: pairs, input codes, output
values, timing arcs and the stimulus walk.

One enumeration serves every user: the characteriser (which events to simulate and
which arcs each one measures), the Liberty writer (one timing group per arc), the
Verilog writer (one specify path per arc), gate 4 (the codes and their expected
outputs) and gate 6 (the list of arcs handed to the independent bench).

Terms, for a row with `inputs`, `outputs`, `dual_rail` and `logic`:
- a *pair* is named by its true rail (an input that is a key of `dual_rail`); its
  complement rail is the value.  `pairs(row)` lists the input pairs in input order.
- a *code* is one value (0 or 1) per pair, in pair order: the true rails' values,
  the complement rails the opposite.
- an *arc* (output, pin, when) exists where, with the other pairs held at `when`,
  the output changes when the pin's pair changes, and the pin moves the output in
  the cell's schematic (`physical`: through a conducting channel, or as the gate of a
  device in the output's stage).  Its sense is positive_unate when
  the output moves the way the pin moves, negative_unate otherwise.  Every rail of
  an input is a related pin of its own (A and A_N), every rail of an output an
  output of its own (Q and Q_N).
- an *event* is one pair changing between two codes; `events(row)` is a closed walk
  from the all-zero code that holds every change of one pair, in both directions,
  under every code of the other pairs, exactly once (2^n * n events for n pairs).

The `logic` expressions use Liberty's operators ! & ^ | and parentheses over input
names (either rail) and the constants 0 and 1; anything else is a LogicError naming
the cell and the output.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from functools import lru_cache

from .rules import RULES_FILE, cell, rules

POS, NEG = "positive_unate", "negative_unate"
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([01])|([!&|^()]))")


class LogicError(RuntimeError):
    pass


def _row(c: str | dict) -> tuple[str, dict]:
    if isinstance(c, dict):
        return c.get("name", "?"), c
    return c, cell(c)


def _need(name: str, row: dict, key: str):
    if key not in row:
        raise LogicError(f"{RULES_FILE}: cells.{name}.{key} is missing (a logic cell needs it)")
    return row[key]


def pairs(c: str | dict) -> list[str]:
    """True rails of the input pairs, in the row's input order."""
    name, row = _row(c)
    dr = _need(name, row, "dual_rail")
    ins = list(_need(name, row, "inputs"))
    out = [p for p in ins if p in dr]
    for p in out:
        if dr[p] not in ins:
            raise LogicError(f"{RULES_FILE}: cells.{name}.dual_rail.{p}: complement '{dr[p]}' "
                             "is not an input")
    paired = set(out) | {dr[p] for p in out}
    if set(ins) != paired:
        raise LogicError(f"{RULES_FILE}: cells.{name}.inputs {sorted(set(ins) - paired)} "
                         "belong to no dual_rail pair")
    return out


def rails(c: str | dict) -> dict[str, tuple[str, bool]]:
    """Input pin -> (its pair, True where the pin is the complement rail)."""
    name, row = _row(c)
    dr = row["dual_rail"]
    out = {}
    for p in pairs(c):
        out[p] = (p, False)
        out[dr[p]] = (p, True)
    return out


def code_text(c: str | dict, code: tuple[int, ...]) -> str:
    """A code as a Liberty `when` over every pair: '!C&A&!B' (true rails, pair order)."""
    return "&".join(p if v else f"!{p}" for p, v in zip(pairs(c), code))


def codes(c: str | dict) -> list[tuple[int, ...]]:
    """Every code of the cell's pairs, in counting order (first pair most significant)."""
    return list(itertools.product((0, 1), repeat=len(pairs(c))))


def pin_values(c: str | dict, code: tuple[int, ...]) -> dict[str, int]:
    """The value of every input pin (both rails) under a code."""
    ps = pairs(c)
    if len(code) != len(ps):
        raise LogicError(f"code {code} has {len(code)} values, the cell has {len(ps)} pairs")
    return {pin: (1 - code[ps.index(p)]) if inv else code[ps.index(p)]
            for pin, (p, inv) in rails(c).items()}


@lru_cache(maxsize=None)
def _compile(expr: str, names: tuple[str, ...], where: str):
    pos, out = 0, []
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            if expr[pos:].strip() == "":
                break
            raise LogicError(f"{where}: cannot read '{expr}' at '{expr[pos:]}'")
        name, const, op = m.groups()
        if name is not None:
            if name not in names:
                raise LogicError(f"{where}: '{name}' in '{expr}' is not an input of the cell")
            out.append(f"v[{name!r}]")
        elif const is not None:
            out.append(const)
        else:
            out.append({"!": "~", "&": "&", "|": "|", "^": "^", "(": "(", ")": ")"}[op])
        pos = m.end()
    text = " ".join(out)
    try:
        code = compile(text, where, "eval")
    except SyntaxError:
        raise LogicError(f"{where}: '{expr}' is not a well-formed expression") from None
    return code


def evaluate(c: str | dict, code: tuple[int, ...]) -> dict[str, int]:
    """Every output's value (0 or 1) under a code, from the row's `logic`."""
    name, row = _row(c)
    logic = _need(name, row, "logic")
    outs = list(_need(name, row, "outputs"))
    if set(logic) != set(outs):
        raise LogicError(f"{RULES_FILE}: cells.{name}.logic names {sorted(logic)}, "
                         f"the outputs are {sorted(outs)}")
    v = pin_values(c, code)
    res = {}
    for o in outs:
        expr = logic[o]
        if not isinstance(expr, str):
            raise LogicError(f"{RULES_FILE}: cells.{name}.logic.{o}: expected an expression")
        fn = _compile(expr, tuple(sorted(v)), f"{RULES_FILE}: cells.{name}.logic.{o}")
        res[o] = eval(fn, {"__builtins__": {}}, {"v": v}) & 1  # noqa: S307 (tokens checked above)
    return res


@dataclass(frozen=True)
class Arc:
    """One timing arc: `output` follows `pin` while the other pairs hold `when`
    (a tuple of (pair, value) in pair order)."""
    output: str
    pin: str
    when: tuple[tuple[str, int], ...]
    sense: str

    @property
    def when_text(self) -> str:
        """Liberty `when`: '!C&B' (true rails of the other pairs)."""
        return "&".join(p if v else f"!{p}" for p, v in self.when)  # the other pairs only

    @property
    def sdf_cond(self) -> str:
        """Liberty `sdf_cond` and Verilog specify condition: "C == 1'b0 && B == 1'b1"."""
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.when)


def arcs(c: str | dict) -> list[Arc]:
    """Every timing arc of the cell that is physical (`physical`): outputs in row
    order, then related pins in input order, then the other pairs' codes in counting
    order."""
    every = logical_arcs(c)
    if isinstance(c, dict):
        return every                       # a row without a schematic: its logic alone
    devs = _schematic(c)
    return [a for a in every if physical(c, a, devs)]


def _schematic(name: str) -> list[dict]:
    from .views.cdl import SchematicError, load
    try:
        return load(name)
    except SchematicError as e:
        raise LogicError(str(e)) from None


def physical(c: str | dict, a: "Arc", devs: list[dict]) -> bool:
    """Whether the related pin of `a` moves its output in the transistor schematic
    `devs` (drevslice.views.cdl.load): the pin reaches the output through channels
    that conduct under the arc's condition (with its pair at either value), or the
    pin drives the gate of a device whose channel lies in the output's
    channel-connected stage (nets joined by drain and source, the power pins not
    passed).  The arcs of the other rail of a pair (Q from B_N where only B reaches Q)
    are the same dual-rail event seen from a rail that does not drive the output: a
    timing tool that takes the later of the two would time the output from the wrong
    rail, so they are not arcs of the cell."""
    power = set(rules()["power_pins"])
    name, row = _row(c)
    ps = pairs(c)
    p, _ = rails(c)[a.pin]
    held = dict(a.when)

    def reach(start: str, edges: dict) -> set:
        seen, front = {start}, [start]
        while front:
            n = front.pop()
            for m in edges.get(n, ()):
                if m not in seen and m not in power:
                    seen.add(m)
                    front.append(m)
        return seen

    def link(edges: dict, d: dict) -> None:
        if d["d"] in power or d["s"] in power:
            return
        edges.setdefault(d["d"], set()).add(d["s"])
        edges.setdefault(d["s"], set()).add(d["d"])

    for v in (0, 1):
        vals = pin_values(c, tuple(v if q == p else held[q] for q in ps))
        on: dict = {}
        for d in devs:
            g = vals.get(d["g"])
            n_type = "nfet" in d["model"]
            # a gate on no input pin (a power pin or an inner net): taken as conducting
            if g is None or g == (1 if n_type else 0):
                link(on, d)
        if a.output in reach(a.pin, on):
            return True
    stage: dict = {}
    for d in devs:
        link(stage, d)
    nets = reach(a.output, stage)
    return any(d["g"] == a.pin and (d["d"] in nets or d["s"] in nets) for d in devs)


def logical_arcs(c: str | dict) -> list[Arc]:
    """Every arc of the row's logic: each (output, pin, when) under which the output
    changes with the pin's pair, from either rail of the pair."""
    name, row = _row(c)
    ps = pairs(c)
    rl = rails(c)
    out = []
    for o in row["outputs"]:
        for pin in row["inputs"]:
            p, inv = rl[pin]
            k = ps.index(p)
            others = [q for q in ps if q != p]
            for oc in itertools.product((0, 1), repeat=len(others)):
                lo = list(oc[:k]) + [0] + list(oc[k:])
                hi = list(oc[:k]) + [1] + list(oc[k:])
                v0, v1 = evaluate(c, tuple(lo))[o], evaluate(c, tuple(hi))[o]
                if v0 == v1:
                    continue
                pair_pos = v1 > v0                 # output rises with the pair's true rail
                sense = POS if pair_pos != inv else NEG
                out.append(Arc(o, pin, tuple(zip(others, oc)), sense))
    if row["outputs"] and not out:
        raise LogicError(f"{RULES_FILE}: cells.{name}: no output depends on any input")
    return out


@dataclass(frozen=True)
class Event:
    """One change of the code: `pair` switches, `rise` is the direction of its true
    rail; before and after are the codes."""
    index: int
    pair: str
    rise: bool
    before: tuple[int, ...]
    after: tuple[int, ...]

    def other(self, c: str | dict) -> tuple[tuple[str, int], ...]:
        """The other pairs' values during the event, in pair order."""
        ps = pairs(c)
        return tuple((q, self.before[k]) for k, q in enumerate(ps) if q != self.pair)


def walk(n: int) -> list[tuple[int, ...]]:
    """A closed walk over the codes of n pairs, from and back to all-zero, that takes
    every single-pair change in both directions exactly once (an Euler circuit of the
    n-cube with each edge in both directions; Hierholzer, neighbours in pair order)."""
    if n < 1:
        raise LogicError("a walk needs at least one pair")
    nodes = list(itertools.product((0, 1), repeat=n))
    left = {v: [tuple(b ^ (1 if k == j else 0) for k, b in enumerate(v)) for j in range(n)]
            for v in nodes}
    stack, circuit = [nodes[0]], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    if len(circuit) != n * 2 ** n + 1:
        raise LogicError(f"walk over {n} pairs has {len(circuit) - 1} steps, expected {n * 2 ** n}")
    return circuit


def events(c: str | dict) -> list[Event]:
    ps = pairs(c)
    seq = walk(len(ps))
    out = []
    for k, (a, b) in enumerate(zip(seq, seq[1:])):
        d = [j for j in range(len(ps)) if a[j] != b[j]]
        if len(d) != 1:
            raise LogicError(f"walk step {a} -> {b} does not change exactly one pair")
        out.append(Event(k, ps[d[0]], b[d[0]] > a[d[0]], a, b))
    return out


def walk_codes(c: str | dict) -> list[tuple[int, ...]]:
    """The codes of the walk: the code before each event, then the last one."""
    return walk(len(pairs(c)))


def event_arcs(c: str | dict, ev: Event) -> list[tuple[Arc, bool, bool]]:
    """The arcs one event exercises, as (arc, pin rises, output rises): every output
    that changes, from both rails of the pair that switches."""
    name, row = _row(c)
    before, after = evaluate(c, ev.before), evaluate(c, ev.after)
    index = {(a.output, a.pin, a.when): a for a in arcs(c)}
    every = {(a.output, a.pin, a.when) for a in logical_arcs(c)}
    other = ev.other(c)
    out = []
    for o in row["outputs"]:
        if before[o] == after[o]:
            continue
        for pin, (p, inv) in rails(c).items():
            if p != ev.pair:
                continue
            a = index.get((o, pin, other))
            if a is None and (o, pin, other) in every:
                continue                       # the other rail's view of the event (physical)
            if a is None:
                raise LogicError(f"cells.{name}: output {o} changes on event {ev.index} "
                                 f"but no arc {pin} -> {o} under {other}")
            out.append((a, ev.rise != inv, after[o] > before[o]))
    return out


def logic_cells() -> list[str]:
    """The cells of the rule table that have outputs, in table order."""
    return [n for n, r in rules()["cells"].items() if r.get("outputs")]
