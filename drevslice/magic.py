"""Magic 8.3 with the kit's tech file: full-style DRC and extraction.

`drc(gds, top)` returns the list of (rule text, count of error boxes); an empty list
is a clean result.  `extract_lvs` writes the netlist LVS reads (ext2spice lvs);
`extract_rc` flattens and writes a netlist with coupling and ground capacitance
(ext2spice cthresh 0), for simulation after extraction.
"""
from __future__ import annotations

import re
from pathlib import Path

from .pdk import kit_file
from .rules import rules
from .tools import ToolError, run

_MARK = "DREVSLICE"


def magicrc() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "magic", f"{k}.magicrc")


def _magic(script: str, rundir: Path, log: str) -> str:
    (rundir / "run.tcl").write_text(script)
    p = run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "run.tcl"], rundir, log)
    out = p.stdout
    if f"{_MARK}_NOCELL" in out:
        raise ToolError(f"magic found no such top cell; log {rundir / log}")
    if f"{_MARK}_DONE" not in out:
        raise ToolError(f"magic did not reach the end of its script; log {rundir / log}")
    return out


def _read(gds: Path, top: str, flatten: bool = False) -> str:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds} is missing")
    s = f"gds readonly true\ngds read {{{gds}}}\n"
    s += f"if {{[lsearch [cellname list allcells] {{{top}}}] < 0}} {{ puts \"{_MARK}_NOCELL\"; quit -noprompt }}\n"
    s += f"load {{{top}}}\n"
    if flatten:
        s += f"flatten {top}_flat\nload {top}_flat\n"
    s += "select top cell\n"
    return s


def drc(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    script = _read(gds, top) + (
        "drc style drc(full)\n"
        "drc euclidean on\n"
        "drc check\n"
        "drc catchup\n"
        "set r [drc listall why]\n"
        f"puts \"{_MARK}_COUNT [expr {{[llength $r] / 2}}]\"\n"
        f"foreach {{why boxes}} $r {{ puts \"{_MARK}_WHY [llength $boxes] $why\" }}\n"
        f"puts \"{_MARK}_DONE\"\nquit -noprompt\n"
    )
    out = _magic(script, rundir, "magic_drc.log")
    m = re.search(rf"^{_MARK}_COUNT (\d+)$", out, re.M)
    if not m:
        raise ToolError(f"magic DRC printed no count; log {rundir / 'magic_drc.log'}")
    found = [(w, int(n)) for n, w in re.findall(rf"^{_MARK}_WHY (\d+) (.*)$", out, re.M)]
    if len(found) != int(m.group(1)):
        raise ToolError("magic DRC: rule lines do not match the count")
    return found


def extract_lvs(gds: Path, top: str, rundir: Path) -> Path:
    out = rundir / f"{top}.lvs.spice"
    script = _read(gds, top) + (
        f"extract path {{{rundir}}}\n"
        "extract all\n"
        "ext2spice lvs\n"
        f"ext2spice -o {{{out}}}\n"
        f"puts \"{_MARK}_DONE\"\nquit -noprompt\n"
    )
    _magic(script, rundir, "magic_ext_lvs.log")
    if not out.is_file():
        raise ToolError(f"magic wrote no netlist {out}")
    return out


def extract_rc(gds: Path, top: str, rundir: Path) -> Path:
    """Flattened extraction with parasitic capacitance (coupling and to ground)."""
    out = rundir / f"{top}.rc.spice"
    script = _read(gds, top, flatten=True) + (
        f"extract path {{{rundir}}}\n"
        "extract do local\n"
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -o {{{out}}}\n"
        f"puts \"{_MARK}_DONE\"\nquit -noprompt\n"
    )
    _magic(script, rundir, "magic_ext_rc.log")
    if not out.is_file():
        raise ToolError(f"magic wrote no netlist {out}")
    # the flattened copy is named <top>_flat; give the subcircuit its cell's name
    text = out.read_text()
    if f".subckt {top}_flat " not in text:
        raise ToolError(f"{out}: no subcircuit {top}_flat")
    out.write_text(text.replace(f"{top}_flat", top))
    return out
