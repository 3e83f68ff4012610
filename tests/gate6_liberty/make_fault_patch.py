"""Write tests/cases/faults/liberty_delay_halved_<cell>.patch, one per logic cell
(platform/config.yaml roles.logic), from the committed Liberty.

    .venv/bin/python tests/gate6_liberty/make_fault_patch.py

Each patch halves one delay of the committed lib/drevslice__tt_025C_1v80.lib: the
cell's first timing arc (drevslice.logic.arcs order) whose related pin is a pass input
and whose sense is positive_unate, its cell_rise at index_1 position 0, index_2
position 3 (a point the independent bench re-simulates).  It is made with `git diff`
in a scratch copy, never by editing the product; run this again whenever the Liberty
is regenerated with other numbers (a patch then no longer applies, and its test says
so).  A logic cell the committed Liberty does not hold gets no patch, and the script
exits 1 naming it.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drevslice import logic  # noqa: E402
from drevslice.rules import cell, full_name, platform  # noqa: E402

LIB = Path("lib/drevslice__tt_025C_1v80.lib")
FAULTS = ROOT / "tests" / "cases" / "faults"
KIND, I, J = "cell_rise", 0, 3


def out_path(cellname: str) -> Path:
    return FAULTS / f"liberty_delay_halved_{cellname}.patch"


def chosen_arc(cellname: str) -> logic.Arc:
    passing = set(cell(cellname).get("pass_inputs", []))
    for a in logic.arcs(cellname):
        if a.pin in passing and a.sense == logic.POS:
            return a
    raise SystemExit(f"{cellname}: no positive_unate arc from a pass input")


def first_line(cellname: str, a: logic.Arc) -> str:
    return (f"# deliberate test bug: one delay of the committed tt Liberty halved ({full_name(cellname)} "
            f"{a.pin}->{a.output} {KIND} when {a.when_text}, index_1 position {I}, index_2 position {J}); "
            "gate 6 must catch it\n")


def halve(text: str, cellname: str, a: logic.Arc) -> tuple[str, float, float]:
    lines = text.split("\n")
    state = 0
    related = when = None
    for k, ln in enumerate(lines):
        s = ln.strip()
        if state == 0 and s == f'cell ("{full_name(cellname)}") {{':
            state = 1
        elif state == 1 and s == f'pin ("{a.output}") {{':
            state = 2
        elif state == 2 and s == "timing () {":
            related = when = None
            state = 3
        elif state == 3:
            if s.startswith("related_pin"):
                related = s.split('"')[1]
            if s.startswith("when"):
                when = s.split('"')[1]
            if s.startswith(f"{KIND} (") and related == a.pin and when == a.when_text:
                state = 4
            elif s.startswith("timing () {"):
                related = when = None
        elif state == 4 and s.startswith("values ("):
            row = k + I
            m = re.match(r'^(\s*(?:values \()?")([^"]*)(".*)$', lines[row])
            vals = m.group(2).split(", ")
            old = float(vals[J])
            vals[J] = f"{old / 2:.7f}"
            lines[row] = m.group(1) + ", ".join(vals) + m.group(3)
            return "\n".join(lines), old, old / 2
    raise LookupError(f"{LIB}: {full_name(cellname)} {a.pin}->{a.output} {KIND} when {a.when_text} not found")


def write_patch(cellname: str) -> tuple[Path, float, float]:
    a = chosen_arc(cellname)
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        (d / LIB).parent.mkdir(parents=True)
        shutil.copy2(ROOT / LIB, d / LIB)
        git = ["git", "-c", "user.email=t@t", "-c", "user.name=t"]
        subprocess.run(git + ["init", "-q"], cwd=d, check=True)
        subprocess.run(git + ["add", "."], cwd=d, check=True)
        subprocess.run(git + ["commit", "-qm", "base"], cwd=d, check=True)
        text, old, new = halve((d / LIB).read_text(), cellname, a)
        (d / LIB).write_text(text)
        diff = subprocess.run(git + ["diff"], cwd=d, check=True, capture_output=True, text=True).stdout
    out = out_path(cellname)
    out.write_text(first_line(cellname, a) + diff)
    return out, old, new


def main() -> int:
    missing = []
    for c in platform()["roles"]["logic"]:
        try:
            out, old, new = write_patch(c)
        except LookupError as e:
            missing.append(f"{c}: {e}")
            continue
        print(f"{out}: {old} -> {new}")
    for m in missing:
        print(f"no patch written for {m}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
