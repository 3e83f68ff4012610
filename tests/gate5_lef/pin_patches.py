"""The planted "LEF pin moved off its shape" case of each logic cell (gate 5).

PATCHES: cell -> (patch file under tests/cases/faults/, pin moved, written here).
feyn_1's patch is older than this script and is not written by it.  The others are
written by `python tests/gate5_lef/pin_patches.py [cell ...]` from the committed
LEF: the first RECT of the cell's first input pin moved across its narrow side, so
that it leaves its shape whole (one site to the left when it is no wider than tall,
else one horizontal track up).  test_written_pin_patch_is_current (test_lef.py)
checks that a written patch is what this script writes from the committed LEF now.
"""
from __future__ import annotations

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from drevslice.rules import T, cell, cell_names, full_name  # noqa: E402

from harness import FAULTS, MARK  # noqa: E402


def _default(x: str) -> tuple[str, str, bool]:
    return (f"{x}_lef_pin_off_shape.patch", cell(x)["inputs"][0], True)


PATCHES: dict[str, tuple[str, str, bool]] = {
    c: _default(c) for c in cell_names() if cell(c)["role"] == "logic"
}
PATCHES["feyn_1"] = ("lef_pin_off_shape.patch", "A", False)


def lef_rel(x: str) -> str:
    return f"cells/{x}/{full_name(x)}.lef"


def pin_off_shape_patch(x: str, pin: str) -> str:
    """The patch text: the first RECT of `pin` in x's committed LEF moved one site to
    the left (a rectangle no wider than tall) or one horizontal track up (a wider one)."""
    site = T()["site"]["width"]
    track = T()["h_tracks"]["pitch"]
    how = ""
    rel = lef_rel(x)
    old = (ROOT / rel).read_text().splitlines(keepends=True)
    new = list(old)
    inside, done = False, False
    for k, line in enumerate(old):
        if line.strip() == f"PIN {pin}":
            inside = True
        elif line.strip() == f"END {pin}":
            inside = False
        m = re.match(r"^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;\s*)$", line)
        if inside and m and not done:
            x0, y0, x1, y1 = (float(v) for v in m.group(2, 3, 4, 5))
            dx, dy = (-site, 0.0) if x1 - x0 <= y1 - y0 else (0.0, track)
            how = (f"one site ({site:.2f} um) to the left" if dx else
                   f"one horizontal track ({track:.2f} um) up")
            new[k] = (f"{m.group(1)}{x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f}{m.group(6)}")
            done = True
    if not done:
        raise ValueError(f"{rel}: no RECT in PIN {pin}")
    diff = difflib.unified_diff(old, new, f"a/{rel}", f"b/{rel}", n=3)
    head = (f"{MARK}: {x}'s LEF pin {pin} moved {how}, off its GDS pin shape; lefcheck (gate 5) "
            "must fail\n"
            f"diff --git a/{rel} b/{rel}\n")
    return head + "".join(diff)


def main(argv: list[str]) -> int:
    for x in argv or [c for c, (_, _, w) in PATCHES.items() if w]:
        patch, pin, written = PATCHES[x]
        if not written:
            print(f"{x}: {patch} is not written by this script", file=sys.stderr)
            return 1
        (FAULTS / patch).write_text(pin_off_shape_patch(x, pin))
        print(FAULTS / patch)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
