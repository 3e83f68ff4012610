"""Run gate 6 (drevslice.signoff.libcheck's main) in a fault copy, with the
regenerated Liberty, the extracted netlists and the independent bench's results of
an earlier run of the gate on a copy of the same sources, instead of running the
characteriser and the bench a second time.

    cd <fault copy>; PYTHONPATH=<fault copy> DREVSLICE_RUNS=<fault copy>/runs \
        python tests/gate6_liberty/shared_regen.py --shared <passing copy> [CELL ...]

Both runs would simulate the same netlists of the same sources with the same tools:
the regeneration and the bench read the generators, schematics, rule table,
specification, platform, drevslice/ and the bench, never the committed Liberty.  So
the fault run compares its committed Liberty (the one a fault patch changed) with
the tables regenerated from the unchanged source, as a full run would, and every
other check of the gate (timing groups, OpenSTA, Verilog, tap, every entry) runs on
the fault copy itself.

Refused (exit 2, one line) unless every file of the two copies outside runs/ and
build/ is the same except the committed Liberty files (platform/config.yaml
views.liberty, one per corner), and unless the earlier run left its regenerated
Liberty per corner, the extracted netlist per logic cell and the bench's result.
"""
from __future__ import annotations

import hashlib
import json
import sys
from pathlib import Path

SKIP = ("runs", "build")


def digests(root: Path) -> dict[str, str]:
    out = {}
    for p in sorted(root.rglob("*")):
        rel = p.relative_to(root)
        if rel.parts[0] in SKIP or "__pycache__" in rel.parts or not p.is_file():
            continue
        out[rel.as_posix()] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def refuse(msg: str) -> int:
    print(f"shared_regen: refused: {msg}", file=sys.stderr)
    return 2


def main(argv: list[str]) -> int:
    if "--shared" not in argv or argv.index("--shared") + 1 >= len(argv):
        return refuse("usage: shared_regen.py --shared <copy> [CELL ...]")
    k = argv.index("--shared")
    shared = Path(argv[k + 1]).resolve()
    cells = argv[:k] + argv[k + 2:]
    here = Path.cwd().resolve()

    from drevslice.rules import full_name, platform, spec
    from drevslice.signoff import libcheck as L
    from drevslice.signoff.libcheck import gate

    corners = list(spec()["corners"])
    views = {platform()["views"]["liberty"].format(corner=c) for c in corners}
    a, b = digests(shared), digests(here)
    other = sorted(f for f in set(a) | set(b) if a.get(f) != b.get(f) and f not in views)
    if other:
        return refuse(f"{here} and {shared} differ outside the committed Liberty: {other[:5]}")
    runs = shared / "runs" / "libcheck"
    regen = {c: runs / "regen" / "lib" / Path(platform()["views"]["liberty"].format(corner=c)).name
             for c in corners}
    bench = runs / "bench" / "bench.json"
    for f in [*regen.values(), bench]:
        if not f.is_file():
            return refuse(f"{f} is missing (the earlier run did not finish its regeneration or bench)")

    def netlist_of(cellname: str) -> Path:
        p = runs / "regen" / cellname / "extract" / f"{full_name(cellname)}.rc.spice"
        if not p.is_file():
            raise L.CheckError(f"extracted netlist {p} is missing")
        return p

    gate.regenerate = lambda logic_named: dict(regen)
    gate.netlist_of = netlist_of
    gate.run_bench = lambda netlists, corners_, rundir: json.loads(bench.read_text())
    print(f"shared_regen: regenerated Liberty, extracted netlists and bench results from {shared}",
          file=sys.stderr)
    return L.main(cells)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
