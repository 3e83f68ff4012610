"""The pass depth of a structural netlist: pass cells in series between restorers.

A pass cell (a row with pass_inputs) carries a signal from a pass input to its outputs
through transmission gates; a cell without pass inputs (the restorer) drives its
outputs from the supply, so a chain of pass cells ends at its inputs and begins again
at its outputs.  The depth of a net is 0 at a primary input and at a restorer's
output; at a pass cell's output it is one more than the deepest net on any of the
cell's pass inputs (taken over every pass input, whichever code the gate inputs
hold: a netlist's worst case).  Gate inputs, and the nets a cell passes straight
through (through_inputs), add nothing.  The netlist's pass depth is the deepest net,
and the specification's max_pass_depth is the most a block or macro may hold
(gate 7 refuses a deeper one before any routing).

Nothing here names a cell: the rows come from the rule table.
"""
from __future__ import annotations

from .rules import cell, rules, spec


class DepthError(RuntimeError):
    pass


def limit() -> int:
    d = spec().get("max_pass_depth")
    if not isinstance(d, int) or isinstance(d, bool) or d < 1:
        raise DepthError(f"tech/specification.yaml: max_pass_depth: expected a whole number of at least 1, got {d!r}")
    return d


def _short(master: str) -> str:
    pre = rules()["cell_prefix"]
    return master[len(pre):] if master.startswith(pre) else master


def depths(instances: list[tuple[str, str, dict[str, str]]], inputs: list[str]) -> dict[str, tuple[int, list[str]]]:
    """Every driven net's depth and the instances of its deepest pass path, for
    instances (name, master, {pin: net}) in any order and the primary inputs."""
    out: dict[str, tuple[int, list[str]]] = {n: (0, []) for n in inputs}
    rows = {}
    for inst, master, conns in instances:
        c = _short(master)
        try:
            rows[inst] = cell(c)
        except Exception:
            raise DepthError(f"instance {inst}: master {master} has no row in tech/rules.yaml") from None
    left = list(instances)
    while left:
        rest = []
        for inst, master, conns in left:
            row = rows[inst]
            pins = row.get("pass_inputs", [])
            need = [conns[p] for p in row["inputs"] if p in conns]
            if any(n not in out for n in need):
                rest.append((inst, master, conns))
                continue
            if pins:
                d, path = max(((out[conns[p]][0], out[conns[p]][1]) for p in pins if p in conns),
                              key=lambda x: x[0], default=(0, []))
                here = (d + 1, path + [inst])
            else:
                here = (0, [])
            for o in row["outputs"]:
                if o in conns:
                    out[conns[o]] = here
        if len(rest) == len(left):
            names = ", ".join(i for i, _, _ in rest[:5])
            raise DepthError(f"the netlist has a loop or an undriven net before instances {names}")
        left = rest
    return out


def deepest(instances, inputs) -> tuple[int, list[str]]:
    """The netlist's pass depth and the instances of one deepest path."""
    ds = depths(instances, inputs)
    return max(ds.values(), key=lambda x: x[0], default=(0, []))


def problems(instances, inputs, most: int | None = None) -> list[str]:
    """One line per net deeper than `most` (default: max_pass_depth), deepest first."""
    most = limit() if most is None else most
    ds = depths(instances, inputs)
    bad = sorted(((d, n, p) for n, (d, p) in ds.items() if d > most), key=lambda x: (-x[0], x[1]))
    return [f"net {n}: pass depth {d} through {' -> '.join(p)}, more than max_pass_depth {most}"
            for d, n, p in bad]
