"""CDL view written from the transistor schematic (cells/<cell>/schematic.yaml).

`python -m drevslice.views.cdl [cell ...]` writes cells/<cell>/drevslice__<cell>.cdl.

- Port order of the `.subckt` line: drevslice.rules.ports(cell) (inputs, power
  pins, outputs), the order every other view uses.
- Devices are written as Magic's extraction writes them, so that netgen compares
  like with like: an `X` instance of the kit's device subcircuit
  (`sky130_fd_pr__nfet_01v8`), terminals d g s b, then `w=` and `l=` as plain
  numbers in micrometres (the kit's netgen setup compares w and l as numbers; a
  value written `1.26u` reads as 1.26e-6 and fails against Magic's 1.26).
  An `M` line would be read by netgen as a different kind of device and fail.
- Model, W and L are not typed in the schematic: each names a field of the rule
  table's `devices` row of the cell (`nfet.w`).

netgen will not read a file named .cdl: `spice_copy(cell, rundir)` writes the
committed CDL under a .spice name in a run folder.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import yaml

from ..rules import ROOT, R, cell, cell_names, full_name, ports, rules

KIT_PREFIX = "sky130_fd_pr__"
# Magic (sky130A tech file) extracts an nfet_01v8 / pfet_01v8_hvt narrower than
# rules.yaml `special_below_w` under areaid.standardc as special_nfet_01v8 /
# special_pfet_01v8_hvt (seen with Magic 8.3.629).  The CDL names what Magic will
# extract.
_SPECIAL = {"nfet_01v8": "special_nfet_01v8", "pfet_01v8_hvt": "special_pfet_01v8_hvt"}

_NET_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
_TERMINALS = ("d", "g", "s", "b")


class SchematicError(RuntimeError):
    pass


def schematic_path(cellname: str, root: Path | None = None) -> Path:
    return (root or ROOT) / "cells" / cellname / "schematic.yaml"


def cdl_path(cellname: str, root: Path | None = None) -> Path:
    return (root or ROOT) / "cells" / cellname / f"{full_name(cellname)}.cdl"


def _ref(cellname: str, devrow: dict, text, what: str, path: Path):
    """Resolve 'nfet.w' against the cell's `devices` row of the rule table."""
    if not isinstance(text, str) or text.count(".") != 1:
        raise SchematicError(f"{path}: {what} must name a rule-table field like 'nfet.{what}', got {text!r}")
    key, field = text.split(".")
    try:
        return devrow[key][field]
    except (KeyError, TypeError) as e:
        raise SchematicError(f"{path}: {what} '{text}' is not in cells.{cellname}.devices of the rule table") from e


def on_power(devs: list[dict], terminals: str = "dgs") -> list[str]:
    """Terminals (of `terminals`: d, g, s) of a schematic's devices (`load`) on a power
    pin of the library, as 'N0.d=VPWR'."""
    power = set(rules()["power_pins"])
    return [f"{d['name']}.{t}={d[t]}" for d in devs for t in terminals if d[t] in power]


def load(cellname: str, root: Path | None = None) -> list[dict]:
    """The schematic's devices with model, w, l resolved; SchematicError on any fault."""
    path = schematic_path(cellname, root)
    if not path.is_file():
        raise SchematicError(f"{path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise SchematicError(f"{path}: {e}") from e
    if not isinstance(data, dict) or data.get("cell") != cellname:
        raise SchematicError(f"{path}: not a schematic of cell '{cellname}'")
    devs = data.get("devices")
    if not isinstance(devs, list):
        raise SchematicError(f"{path}: 'devices' must be a list")
    devrow = cell(cellname).get("devices", {})
    out, names = [], set()
    for k, d in enumerate(devs):
        if not isinstance(d, dict):
            raise SchematicError(f"{path}: device {k} is not a mapping")
        need = {"name", "model", "w", "l", *_TERMINALS}
        if set(d) != need:
            raise SchematicError(f"{path}: device {k} has keys {sorted(d)}, expected {sorted(need)}")
        name = str(d["name"])
        if not _NET_RE.match(name) or name in names:
            raise SchematicError(f"{path}: bad or repeated device name '{name}'")
        names.add(name)
        for t in _TERMINALS:
            if not isinstance(d[t], str) or not _NET_RE.match(d[t]):
                raise SchematicError(f"{path}: device {name}: bad net {d[t]!r} on {t}")
        model = _ref(cellname, devrow, d["model"], "model", path)
        w = _ref(cellname, devrow, d["w"], "w", path)
        l = _ref(cellname, devrow, d["l"], "l", path)
        for what, v in (("w", w), ("l", l)):
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                raise SchematicError(f"{path}: device {name}: {what} = {v!r} is not a positive number")
        if not isinstance(model, str) or not _NET_RE.match(model):
            raise SchematicError(f"{path}: device {name}: bad model {model!r}")
        out.append({"name": name, "model": model, "w": float(w), "l": float(l),
                    **{t: d[t] for t in _TERMINALS}})
    return out


def kit_model(model: str, w: float) -> str:
    if model in _SPECIAL and w < R("special_below_w"):
        model = _SPECIAL[model]
    return KIT_PREFIX + model


def _num(v: float) -> str:
    s = f"{round(v, 6):.6f}".rstrip("0").rstrip(".")
    return s


def text(cellname: str, root: Path | None = None) -> str:
    devs = load(cellname, root)
    row = cell(cellname)
    pins = ports(cellname)
    if len(set(pins)) != len(pins):
        raise SchematicError(f"cell '{cellname}': repeated port in {pins}")
    kind = {p: "I" for p in row["inputs"]}
    kind.update({p: "O" for p in row["outputs"]})
    name = full_name(cellname)
    lines = [
        f"* {name}: {row.get('function', '')}".rstrip(),
        f"* written by drevslice.views.cdl from cells/{cellname}/schematic.yaml and tech/rules.yaml;",
        "* do not edit: regenerate with python -m drevslice.views.cdl",
        "*.PININFO " + " ".join(f"{p}:{kind.get(p, 'B')}" for p in pins),
        f".subckt {name} " + " ".join(pins),
    ]
    for d in devs:
        lines.append(f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {kit_model(d['model'], d['w'])} "
                     f"w={_num(d['w'])} l={_num(d['l'])}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(cellname: str, root: Path | None = None) -> Path:
    p = cdl_path(cellname, root)
    p.write_text(text(cellname, root))
    return p


def spice_copy(cellname: str, rundir: Path, root: Path | None = None) -> Path:
    """Copy the committed CDL of a cell into a run folder under a .spice name
    (netgen does not read a file named .cdl).  A missing CDL is an error."""
    src = cdl_path(cellname, root)
    if not src.is_file():
        raise FileNotFoundError(f"{src}: the cell's CDL is missing")
    dst = Path(rundir) / f"{full_name(cellname)}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(src.read_text())
    return dst


def main(argv: list[str]) -> int:
    for n in argv or cell_names():
        print(write(n))
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.views.cdl"))
