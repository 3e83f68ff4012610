"""Write tests/cases/faults/liberty_delay_halved.patch from the committed Liberty.

    .venv/bin/python tests/gate6_liberty/make_fault_patch.py

The patch halves one delay of the committed lib/drevslice__tt_025C_1v80.lib: feyn_1's
B -> Q cell_rise under `when : "!A"` at index_1 position 0, index_2 position 3 (a
point the independent bench re-simulates).  It is made with `git diff` in a scratch
copy, never by editing the product; run this again whenever the Liberty is
regenerated with other numbers (the patch then no longer applies, and its test says so).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB = Path("lib/drevslice__tt_025C_1v80.lib")
OUT = ROOT / "tests" / "cases" / "faults" / "liberty_delay_halved.patch"
CELL, PIN, RELATED, WHEN, KIND, I, J = "drevslice__feyn_1", "Q", "B", "!A", "cell_rise", 0, 3
FIRST = (f"# deliberate test bug: one delay of the committed tt Liberty halved ({CELL} {RELATED}->{PIN} "
         f"{KIND} when {WHEN}, index_1 position {I}, index_2 position {J}); gate 6 must catch it\n")


def halve(text: str) -> tuple[str, float, float]:
    lines = text.split("\n")
    state, k = 0, 0
    for k, ln in enumerate(lines):
        s = ln.strip()
        if state == 0 and s == f'cell ("{CELL}") {{':
            state = 1
        elif state == 1 and s == f'pin ("{PIN}") {{':
            state = 2
        elif state == 2 and s == "timing () {":
            start, related, when = k, None, None
            state = 3
        elif state == 3:
            if s.startswith("related_pin"):
                related = s.split('"')[1]
            if s.startswith("when"):
                when = s.split('"')[1]
            if s.startswith(f'{KIND} (') and related == RELATED and when == WHEN:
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
    raise SystemExit(f"{LIB}: {CELL} {RELATED}->{PIN} {KIND} when {WHEN} not found")


def main() -> int:
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        (d / LIB).parent.mkdir(parents=True)
        shutil.copy2(ROOT / LIB, d / LIB)
        git = ["git", "-c", "user.email=t@t", "-c", "user.name=t"]
        subprocess.run(git + ["init", "-q"], cwd=d, check=True)
        subprocess.run(git + ["add", "."], cwd=d, check=True)
        subprocess.run(git + ["commit", "-qm", "base"], cwd=d, check=True)
        text, old, new = halve((d / LIB).read_text())
        (d / LIB).write_text(text)
        diff = subprocess.run(git + ["diff"], cwd=d, check=True, capture_output=True, text=True).stdout
    OUT.write_text(FIRST + diff)
    print(f"{OUT}: {old} -> {new}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
