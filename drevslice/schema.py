"""What the rule table (tech/rules.yaml) and the specification
(tech/specification.yaml) must hold: every key the modules read, with the kind of
value expected.  A file that breaks it stops the reader with one TableError line
naming the file, the key and what was expected, e.g.

    tech/rules.yaml: cells.<cell>.sites: expected a whole number >= 1, got 'seven'

`check_rules(data, path)` and `check_spec(data, path)` are called by
drevslice.rules when the file is read; a key read later that the file does not
have raises MissingKey (drevslice.rules.Node), which names the file and key too.
"""
from __future__ import annotations

from pathlib import Path


class SchemaError(RuntimeError):
    pass


def _fmt(v) -> str:
    s = repr(v)
    return s if len(s) <= 40 else s[:37] + "..."


class _Check:
    def __init__(self, path: Path, data: dict):
        self.path = path
        self.data = data

    def fail(self, key: str, what: str, got=None, missing: bool = False):
        if missing:
            raise SchemaError(f"{self.path}: {key}: missing; expected {what}")
        raise SchemaError(f"{self.path}: {key}: expected {what}, got {_fmt(got)}")

    def get(self, m: dict, key: str, where: str, what: str, optional: bool = False):
        full = f"{where}.{key}" if where else key
        if not isinstance(m, dict):
            self.fail(where or "(top)", "a mapping", m)
        if key not in m:
            if optional:
                return None
            self.fail(full, what, missing=True)
        return m[key]

    # kinds of value ------------------------------------------------------
    def num(self, m, key, where="", positive=False, nonneg=False, optional=False):
        what = "a number" + (" > 0" if positive else " >= 0" if nonneg else "")
        v = self.get(m, key, where, what, optional)
        if v is None and optional:
            return None
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            self.fail(f"{where}.{key}" if where else key, what, v)
        if (positive and v <= 0) or (nonneg and v < 0):
            self.fail(f"{where}.{key}" if where else key, what, v)
        return v

    def int_(self, m, key, where="", least=None, optional=False):
        what = "a whole number" + (f" >= {least}" if least is not None else "")
        v = self.get(m, key, where, what, optional)
        if v is None and optional:
            return None
        if isinstance(v, bool) or not isinstance(v, int) or (least is not None and v < least):
            self.fail(f"{where}.{key}" if where else key, what, v)
        return v

    def str_(self, m, key, where="", optional=False, choices=None):
        what = "a text" if not choices else "one of " + ", ".join(choices)
        v = self.get(m, key, where, what, optional)
        if v is None and optional:
            return None
        if not isinstance(v, str) or not v.strip() or (choices and v not in choices):
            self.fail(f"{where}.{key}" if where else key, what, v)
        return v

    def strs(self, m, key, where="", optional=False, nonempty=False):
        what = "a list of names" + (" (at least one)" if nonempty else "")
        v = self.get(m, key, where, what, optional)
        if v is None and optional:
            return None
        if not isinstance(v, list) or not all(isinstance(x, str) and x.strip() for x in v) \
                or (nonempty and not v):
            self.fail(f"{where}.{key}" if where else key, what, v)
        return v

    def nums(self, m, key, where="", positive=False):
        what = "a list of numbers" + (" > 0" if positive else "")
        v = self.get(m, key, where, what)
        if not isinstance(v, list) or not v or not all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and (x > 0 or not positive)
                for x in v):
            self.fail(f"{where}.{key}" if where else key, what, v)
        return v

    def map_(self, m, key, where="", optional=False):
        v = self.get(m, key, where, "a mapping", optional)
        if v is None and optional:
            return None
        if not isinstance(v, dict):
            self.fail(f"{where}.{key}" if where else key, "a mapping", v)
        return v


def check_rules(data: dict, path: Path, roles: tuple[str, ...] = ("logic", "tap")) -> None:
    """`roles`: the roles platform/config.yaml names (a row's role must be one)."""
    c = _Check(path, data)
    c.str_(data, "kit")
    c.str_(data, "library")
    c.str_(data, "cell_prefix")
    c.num(data, "grid", positive=True)
    t = c.map_(data, "template")
    site = c.map_(t, "site", "template")
    c.str_(site, "name", "template.site")
    c.num(site, "width", "template.site", positive=True)
    c.num(site, "height", "template.site", positive=True)
    h = c.map_(t, "h_tracks", "template")
    c.int_(h, "count", "template.h_tracks", least=1)
    c.num(h, "pitch", "template.h_tracks", positive=True)
    c.num(h, "offset", "template.h_tracks", nonneg=True)
    v = c.map_(t, "v_tracks", "template")
    c.num(v, "pitch", "template.v_tracks", positive=True)
    c.num(v, "offset", "template.v_tracks", nonneg=True)
    r = c.map_(t, "rail", "template")
    c.str_(r, "layer", "template.rail")
    c.num(r, "width", "template.rail", positive=True)
    for k in ("nwell_edge_y", "implant_edge_y", "overhang"):
        c.num(t, k, "template", nonneg=True)
    c.str_(t, "areaid", "template")
    p = c.map_(t, "pins", "template")
    c.str_(p, "layer", "template.pins")
    c.num(p, "pad_max_height", "template.pins", positive=True)
    layers = c.map_(data, "layers")
    for k in layers:
        c.str_(layers, k, "layers")
    xl = c.strs(data, "xor_layers")
    for x in xl:
        if x not in layers:
            c.fail("xor_layers", "names of entries under layers", x)
    rl = c.map_(data, "rules")
    for k in rl:
        c.num(rl, k, "rules", positive=True)
    lu = c.map_(data, "latchup")
    for k in ("rule_distance", "deck_reach", "max_pitch", "tap_pitch", "tapcell_distance"):
        c.num(lu, k, "latchup", positive=True)
    c.int_(lu, "tap_pitch_sites", "latchup", least=1)
    c.strs(data, "power_pins", nonempty=True)
    cells = c.map_(data, "cells")
    if not cells:
        c.fail("cells", "at least one cell row", cells)
    for name, row in cells.items():
        w = f"cells.{name}"
        if not isinstance(row, dict):
            c.fail(w, "a mapping (a cell row)", row)
        c.str_(row, "role", w, choices=roles)
        c.str_(row, "function", w)
        c.int_(row, "sites", w, least=1)
        ins = c.strs(row, "inputs", w)
        outs = c.strs(row, "outputs", w)
        c.strs(row, "power_pins", w, optional=True, nonempty=True)
        if row["role"] != "logic":
            continue
        for k in ("pass_inputs", "gate_inputs"):
            for x in c.strs(row, k, w):
                if x not in ins:
                    c.fail(f"{w}.{k}", f"names among {w}.inputs {ins}", x)
        for x in c.strs(row, "through_inputs", w):
            if x not in row["gate_inputs"]:
                c.fail(f"{w}.through_inputs", f"names among {w}.gate_inputs {row['gate_inputs']}", x)
        lg = c.map_(row, "logic", w)
        if sorted(lg) != sorted(outs):
            c.fail(f"{w}.logic", f"one expression for each output {outs}", sorted(lg))
        for k in lg:
            c.str_(lg, k, f"{w}.logic")
        dr = c.map_(row, "dual_rail", w)
        for k, x in dr.items():
            if k not in ins + outs or not isinstance(x, str) or x not in ins + outs:
                c.fail(f"{w}.dual_rail.{k}", f"a pin of {name} paired with a pin of {name}", x)
        c.strs(row, "kit_twin", w, nonempty=True)
        dv = c.map_(row, "devices", w)
        if not dv:
            c.fail(f"{w}.devices", "at least one device size", dv)
        for k, d in dv.items():
            dw = f"{w}.devices.{k}"
            if not isinstance(d, dict):
                c.fail(dw, "a mapping with model, w and l", d)
            c.str_(d, "model", dw)
            c.num(d, "w", dw, positive=True)
            c.num(d, "l", dw, positive=True)


def check_spec(data: dict, path: Path) -> None:
    c = _Check(path, data)
    corners = c.map_(data, "corners")
    if not corners:
        c.fail("corners", "at least one corner", corners)
    rcs = c.map_(data, "rc_sets")
    for k in rcs:
        c.str_(rcs, k, "rc_sets")
    for name, row in corners.items():
        w = f"corners.{name}"
        if not isinstance(row, dict):
            c.fail(w, "a mapping (a corner)", row)
        c.str_(row, "process", w)
        c.num(row, "temp", w)
        c.num(row, "vdd", w, positive=True)
        c.str_(row, "models", w)
        c.str_(row, "models_section", w)
        c.str_(row, "rc", w, choices=tuple(rcs))
    ch = c.map_(data, "characterisation")
    c.nums(ch, "input_transition", "characterisation", positive=True)
    c.nums(ch, "output_load", "characterisation", positive=True)
    th = c.map_(ch, "thresholds", "characterisation")
    for k in ("input", "output", "slew_lower", "slew_upper"):
        c.num(th, k, "characterisation.thresholds", positive=True)
    c.str_(ch, "pass_input_drive", "characterisation")
    c.str_(ch, "time_unit", "characterisation")
    c.str_(ch, "cap_unit", "characterisation")
    ll = c.map_(data, "liberty_limits")
    c.num(ll, "max_transition", "liberty_limits", positive=True)
    c.num(ll, "max_capacitance", "liberty_limits", positive=True)
    imt = c.map_(ll, "input_max_transition", "liberty_limits")
    for k in ("pass", "powered"):
        c.num(imt, k, "liberty_limits.input_max_transition", positive=True)
    c.int_(data, "max_pass_depth", "", least=1)
    c.int_(ch, "pass_input_guard", "characterisation", least=0)
    cc = c.map_(data, "chain_check")
    c.nums(cc, "depths", "chain_check", positive=True)
    for k in ("ratio_max", "input_transition", "load"):
        c.num(cc, k, "chain_check", positive=True)
    sw = c.map_(data, "swing")
    c.num(sw, "high_min", "swing", positive=True)
    c.num(sw, "low_max", "swing", nonneg=True)
    tol = c.map_(data, "tolerances")
    for k in tol:
        c.num(tol, k, "tolerances", positive=True)
    sdc = c.map_(data, "sdc")
    clk = c.map_(sdc, "clock", "sdc")
    c.str_(clk, "name", "sdc.clock")
    c.num(clk, "period", "sdc.clock", positive=True)
    for k in ("input_delay", "output_delay", "input_transition", "output_load"):
        c.num(sdc, k, "sdc", nonneg=True)
    der = c.map_(data, "derates")
    c.num(der, "early", "derates", positive=True)
    c.num(der, "late", "derates", positive=True)
    blk = c.map_(data, "block")
    c.str_(blk, "name", "block")
    c.int_(blk, "seed", "block", least=0)
    bc = c.map_(blk, "cells", "block")
    for k in bc:
        c.int_(bc, k, "block.cells", least=1)
    c.num(blk, "core_utilisation", "block", positive=True)
