"""netgen LVS with the kit's setup, and a check of the subcircuit's port order.

`lvs(layout_spice, layout_cell, schematic_spice, schematic_cell, rundir, ports=None)`
returns an LVSResult.  The result passes (`.ok`) only when

1. netgen's final result is "Circuits match uniquely." (read from its output and
   cross-checked with its JSON report),
2. no property errors (w, l beyond the setup's 1 % tolerance) are reported, and
3. the port order checks pass.

netgen exits 0 on a mismatch, and it does not look at the order of the ports on
the `.subckt` line.  The port order is checked two ways:

- strictly: the schematic's `.subckt` line equals the reference order `ports`
  (for a cell, drevslice.rules.ports(cell): the order LEF, Liberty and Verilog
  use), and the layout's ports are the same names (Magic orders the layout's
  ports by label, so only their names count);
- by netgen: a wrapper subcircuit with pins P0..Pn-1 is written around each
  netlist.  The schematic cell is instantiated by position (Pk on the k-th port of
  its `.subckt` line, as a netlist written from Verilog would connect it); the
  layout cell by name (Pk on the port named ports[k]).  netgen compares the two
  wrappers: a swap on the schematic's `.subckt` line connects two wrapper pins to
  the wrong ports and fails ("Top level cell failed pin matching").

With ports=None the reference order is the schematic's own `.subckt` line; the
check then only confirms that the layout has the same port names (the result
says so in `port_reference`).

Anything netgen prints that does not decide the question (no final result, a
"Not checked", text and JSON that disagree, a missing JSON) raises ToolError;
it is never read as a match.  netgen runs under an address-space limit
(`ulimit -v`; DREVSLICE_NETGEN_VMEM_KB, default 4 GB).
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .pdk import kit_file
from .rules import rules
from .tools import ToolError, run

VMEM_KB = int(os.environ.get("DREVSLICE_NETGEN_VMEM_KB", str(4 * 1024 * 1024)))
WRAPPER = "drevslice_portwrap"

MATCH = "Circuits match uniquely."
# final-result phrases that decide "no match"
_FAIL_PHRASES = (
    "Netlists do not match",
    "Top level cell failed pin matching",
    "Subcell(s) failed matching",
    "Circuits match uniquely with port errors",
    "Attempt to match empty cell to non-empty cell",
)
# phrases that leave the question open: an error, never a pass
_UNDECIDED_PHRASES = (
    "Not checked",
    "Circuits match with",          # "... N symmetries": not unique
    "No cells in queue",
)
PROPERTY_TEXT = ("Property errors were found.", "had property errors")


def setup_file() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "netgen", f"{k}_setup.tcl")


# ------------------------------------------------------------------ netlists
def read_netlist(path: Path, _seen: tuple = ()) -> str:
    """The netlist's text with `.include` files inlined (netgen is given one file
    per side; relative includes resolve against the including file)."""
    path = Path(path).resolve()
    if not path.is_file():
        raise ToolError(f"netlist {path} is missing")
    if path in _seen:
        raise ToolError(f"netlist {path} includes itself")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line, re.I)
        if m:
            inc = Path(m.group(1))
            if not inc.is_absolute():
                inc = path.parent / inc
            out.append(f"* drevslice: inlined {inc}")
            out.append(read_netlist(inc, _seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined, comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not lines:
                raise ToolError("netlist starts with a continuation line")
            lines[-1] += " " + s.lstrip()[1:].strip()
        else:
            lines.append(s.strip())
    return lines


def subckt_ports(text: str, cell: str) -> list[str]:
    """Ports of `.subckt <cell> ...` (parameters name=value are not ports)."""
    found = []
    for ln in logical_lines(text):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            found.append([t for t in tok[2:] if "=" not in t])
    if not found:
        raise ToolError(f"no subcircuit '{cell}' in the netlist")
    if len(found) > 1:
        raise ToolError(f"subcircuit '{cell}' is defined {len(found)} times")
    return found[0]


# ------------------------------------------------------------------ netgen output
@dataclass
class NetgenRun:
    match: bool
    final: str
    property_errors: list[str]


def _json_entries(json_path: Path) -> list[dict]:
    if not Path(json_path).is_file():
        raise ToolError(f"netgen wrote no JSON report {json_path}")
    try:
        data = json.loads(Path(json_path).read_text())
    except json.JSONDecodeError as e:
        raise ToolError(f"netgen JSON report {json_path} is unreadable: {e}") from e
    if not isinstance(data, list) or not data or not all(isinstance(d, dict) for d in data):
        raise ToolError(f"netgen JSON report {json_path}: not a list of circuit results")
    return data


def _props(entry: dict) -> list[str]:
    out = []
    for pair in entry.get("properties", []) or []:
        try:
            (d1, p1), (d2, p2) = pair
            out.append(f"{d1} {dict(p1)} vs {d2} {dict(p2)}")
        except (TypeError, ValueError) as e:
            raise ToolError(f"netgen JSON: unreadable property entry {pair!r}") from e
    return out


def parse_output(stdout: str, json_path: Path, cells: tuple[str, str]) -> NetgenRun:
    """Decide match and property errors from netgen's stdout and its JSON."""
    if "LVS Done." not in stdout:
        raise ToolError("netgen did not finish its LVS (no 'LVS Done.')")
    k = stdout.rfind("Final result:")
    if k < 0:
        raise ToolError("netgen printed no final result")
    final = stdout[k + len("Final result:"): stdout.find("LVS Done.", k)]
    final = "\n".join(ln for ln in final.splitlines()
                      if ln.strip() not in ("", ".") and not ln.startswith("Logging to file")).strip()
    for p in _UNDECIDED_PHRASES:
        if p in final:
            raise ToolError(f"netgen did not decide: {final!r}")
    failed = any(p in final for p in _FAIL_PHRASES)
    matched = MATCH in final and not failed
    if not failed and not matched:
        raise ToolError(f"netgen's final result is not understood: {final!r}")
    prop_text = any(p in final for p in PROPERTY_TEXT)

    entries = _json_entries(json_path)
    tops = [e for e in entries if "name" in e]
    if not tops:
        raise ToolError(f"{json_path}: no circuit comparison in the JSON report")
    top = tops[-1]
    if [str(x) for x in top["name"]] != list(cells):
        raise ToolError(f"{json_path}: last comparison is {top['name']}, expected {list(cells)}")
    for key in ("devices", "nets", "badnets", "badelements", "pins"):
        if key not in top:
            raise ToolError(f"{json_path}: top comparison has no '{key}'")
    props = [p for e in tops for p in _props(e)]
    if bool(props) != prop_text:
        raise ToolError("netgen's text and JSON disagree on property errors")
    if matched:
        pins = top["pins"]
        json_ok = (not top["badnets"] and not top["badelements"] and top["devices"][0] == top["devices"][1]
                   and top["nets"][0] == top["nets"][1] and len(pins) == 2 and pins[0] == pins[1]
                   and "(no matching pin)" not in pins[0] + pins[1])
        if not json_ok:
            raise ToolError("netgen's text says match, its JSON shows differences")
    return NetgenRun(match=matched, final=final, property_errors=props)


def _netgen(lay: Path, lay_cell: str, sch: Path, sch_cell: str, rundir: Path, tag: str) -> NetgenRun:
    out = rundir / f"{tag}.out"
    js = rundir / f"{tag}.json"
    for p in (out, js):
        if p.exists():
            p.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{lay.name} {lay_cell}", f"{sch.name} {sch_cell}",
           str(setup_file()), out.name, "-json"]
    p = run(cmd, rundir, f"{tag}.log", vmem_kb=VMEM_KB)
    return parse_output(p.stdout, js, (lay_cell, sch_cell))


def version(rundir: Path) -> str:
    p = run(["netgen", "-batch", "quit"], Path(rundir), "netgen_version.log", vmem_kb=VMEM_KB)
    m = re.search(r"Netgen \S+", p.stdout + p.stderr)
    if not m:
        raise ToolError("netgen printed no version")
    return m.group(0)


# ------------------------------------------------------------------ LVS
@dataclass
class LVSResult:
    layout_cell: str
    schematic_cell: str
    rundir: Path
    match: bool
    final: str
    property_errors: list[str]
    layout_ports: list[str]
    schematic_ports: list[str]
    port_reference: str                      # 'given' or 'schematic'
    reference_ports: list[str]
    port_order_errors: list[str] = field(default_factory=list)
    wrapper_match: bool = False
    wrapper_final: str = ""

    @property
    def port_order_ok(self) -> bool:
        return not self.port_order_errors and self.wrapper_match

    @property
    def ok(self) -> bool:
        return self.match and not self.property_errors and self.port_order_ok

    def summary(self) -> str:
        if not self.reference_ports and not self.layout_ports and not self.schematic_ports:
            po = "no ports"
        elif not self.match and not [e for e in self.port_order_errors if not e.startswith("wrapper")]:
            po = "port order: names and order agree; the wrapper compare fails with the netlists"
        else:
            po = f"port order ({self.port_reference}) {'ok' if self.port_order_ok else 'FAILS'}"
        return (f"{self.layout_cell} vs {self.schematic_cell}: netgen '{self.final.splitlines()[0] if self.final else ''}'"
                f", match={self.match}, property errors={len(self.property_errors)}, {po}")


def _wrapper(cell: str, nets: list[str], n: int) -> str:
    pins = " ".join(f"P{k}" for k in range(n))
    return (f"\n* drevslice port-order wrapper\n.subckt {WRAPPER} {pins}\n"
            f"Xdut {' '.join(nets)} {cell}\n.ends\n")


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str,
        rundir: Path, ports: list[str] | None = None) -> LVSResult:
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    lay_text = read_netlist(layout_spice)
    sch_text = read_netlist(schematic_spice)
    lay_ports = subckt_ports(lay_text, layout_cell)
    sch_ports = subckt_ports(sch_text, schematic_cell)
    # one file per side under a .spice name (netgen does not read .cdl)
    lay = rundir / "layout.spice"
    sch = rundir / "schematic.spice"
    lay.write_text(lay_text)
    sch.write_text(sch_text)

    main = _netgen(lay, layout_cell, sch, schematic_cell, rundir, "lvs")

    # ---- port order
    ref = list(ports) if ports is not None else list(sch_ports)
    errs = []
    if len(set(ref)) != len(ref):
        errs.append(f"reference port list repeats a name: {ref}")
    if sch_ports != ref:
        errs.append(f"schematic .subckt ports {sch_ports} differ from the reference order {ref}")
    if sorted(lay_ports) != sorted(ref) or len(set(lay_ports)) != len(lay_ports):
        errs.append(f"layout ports {sorted(lay_ports)} are not the reference ports {sorted(ref)}")
    # wrapper: schematic by position, layout by name
    idx = {p: k for k, p in enumerate(ref)}
    n = max(len(ref), len(sch_ports))
    sch_nets = [f"P{k}" for k in range(len(sch_ports))]
    lay_nets = [f"P{idx[p]}" if p in idx else f"L_{p}" for p in lay_ports]
    lw = rundir / "layout_wrap.spice"
    sw = rundir / "schematic_wrap.spice"
    lw.write_text(lay_text + _wrapper(layout_cell, lay_nets, n))
    sw.write_text(sch_text + _wrapper(schematic_cell, sch_nets, n))
    if ref:
        wrap = _netgen(lw, WRAPPER, sw, WRAPPER, rundir, "portwrap")
        wmatch, wfinal = wrap.match, wrap.final
        if not wrap.match:
            errs.append(f"wrapper compare (schematic by position, layout by name) fails: {wrap.final!r}")
    else:
        # no ports (an array's top cell): nothing to order
        wmatch, wfinal = True, "no ports"
    return LVSResult(layout_cell=layout_cell, schematic_cell=schematic_cell, rundir=rundir,
                     match=main.match, final=main.final, property_errors=main.property_errors,
                     layout_ports=lay_ports, schematic_ports=sch_ports,
                     port_reference="given" if ports is not None else "schematic",
                     reference_ports=ref, port_order_errors=errs,
                     wrapper_match=wmatch, wrapper_final=wfinal)
