"""Arrays built from cell layouts by abutment (used by the DRC gate), read from the
cells' roles (platform/config.yaml `roles`) and rule-table rows; no cell is named here.

A row is a list of entries placed left to right, each a cell's short name or a
`Place` (a cell mirrored about the y axis, MY).  Rows stand bottom first; row k is
flipped about the x axis (MX) when k is odd, as placers do, so that neighbouring
rows share a rail.

The DRC gate's arrays (`drc_arrays`), for each logic cell X:

- `abut_<X>`: X beside every cell Y of the set (the tap, X itself, every other
  logic cell), with every pairing of X's and Y's left and right edges:
      tap | Y | X | Y(MY) | tap      and      tap | Y(MY) | X | Y | tap
  (Y.right-X.left, X.right-Y.right; Y.left-X.left, X.right-Y.left).  For Y = X this
  is X beside a copy of itself and beside a copy mirrored about the y axis.  For Y
  the tap, the rows are tap | X | tap(MY) and tap(MY) | X | tap: X between taps.
  The rows are stacked with every second row flipped (MX), so X also stands over
  and under flipped rows.  A row whose taps would stand farther apart than the
  rule table's tap pitch is split into four rows tap | Y | X | tap, tap | X | Y(MY)
  | tap, tap | Y(MY) | X | tap, tap | X | Y | tap; if those do not fit either the
  arrays cannot be built (ValueError).
- `pitch_<X>`: two rows tap | ... | tap, the second flipped, the latch-up case: the
  taps as far apart as whole cells allow and no farther than the table's tap pitch
  (latchup.tap_pitch_sites, tap centre to tap centre).  The row holds X at least
  once and, where X alone cannot fill the pitch, other logic cells of the set
  (the fill with the most sites, then the most X); the X cells stand in the middle,
  the others half at each end, so that X stands farthest from the taps.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk

from .rules import T, cell, cell_names, rules, tap_cell


@dataclass(frozen=True)
class Place:
    """One entry of a row: a cell, mirrored about the y axis (MY) when `my`."""

    cell: str
    my: bool = False

    def __str__(self) -> str:
        return f"{self.cell}(MY)" if self.my else self.cell



def place(entry) -> Place:
    if isinstance(entry, Place):
        return entry
    if isinstance(entry, str):
        return Place(entry)
    raise TypeError(f"array entry {entry!r}: expected a cell name or a Place")


def mirrored(name: str) -> Place:
    return Place(name, my=True)


def _load(cells: dict[str, Path], lib: gdstk.Library) -> dict[str, gdstk.Cell]:
    out = {}
    for short, path in cells.items():
        src = gdstk.read_gds(str(path))
        top = [c for c in src.top_level()]
        if len(top) != 1:
            raise ValueError(f"{path}: expected one top cell, found {len(top)}")
        c = top[0]
        lib.add(c)
        out[short] = c
    return out


def width_of(cell: gdstk.Cell) -> float:
    from .pdk import layers

    b = layers()["boundary"]
    for p in cell.polygons:
        if (p.layer, p.datatype) == b:
            (x0, _), (x1, _) = p.bounding_box()
            return round(x1 - x0, 4)
    raise ValueError(f"{cell.name}: no prBoundary shape")


def build_array(name: str, rows: list[list], cells: dict[str, Path], out: Path) -> Path:
    """rows: bottom row first, each a list of entries (a short cell name, or a Place
    for a cell mirrored about the y axis) placed left to right by abutment.
    Row k is flipped about x (MX) when k is odd, as placers do."""
    import math

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    masters = _load(cells, lib)
    top = gdstk.Cell(name)
    H = T()["site"]["height"]
    for k, row in enumerate(rows):
        x = 0.0
        for entry in row:
            e = place(entry)
            if e.cell not in masters:
                raise ValueError(f"array {name}: no GDS given for cell '{e.cell}'")
            m = masters[e.cell]
            w = width_of(m)
            flip = k % 2 == 1
            y = (k + 1) * H if flip else k * H
            if not e.my:            # R0, or MX in a flipped row
                top.add(gdstk.Reference(m, (x, y), x_reflection=flip))
            elif flip:              # MY in a flipped row: MX then MY is R180
                top.add(gdstk.Reference(m, (round(x + w, 4), y), rotation=math.pi))
            else:                   # MY: x -> -x, then moved right by the width
                top.add(gdstk.Reference(m, (round(x + w, 4), y), rotation=math.pi, x_reflection=True))
            x = round(x + w, 4)
    lib.add(top)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


# ------------------------------------------------------------------ the DRC gate's arrays
def logic_cells() -> list[str]:
    return [c for c in cell_names() if cell(c)["role"] == "logic"]


def sites(entry) -> int:
    return int(cell(place(entry).cell)["sites"])


def tap_span(row: list) -> float:
    """Sites from the centre of a row's first entry to the centre of its last (the
    rows here begin and end with the tap)."""
    s = [sites(e) for e in row]
    return sum(s) - (s[0] + s[-1]) / 2


def tap_pitch_sites() -> int:
    return int(rules()["latchup"]["tap_pitch_sites"])


def neighbour_rows(x: str, y: str, tap: str) -> list[list]:
    """The rows that put cell y on both sides of logic cell x, with every pairing of
    their left and right edges, between taps."""
    if y == tap:
        return [[tap, x, mirrored(tap)], [mirrored(tap), x, tap]]
    two = [[tap, y, x, mirrored(y), tap], [tap, mirrored(y), x, y, tap]]
    if all(tap_span(r) <= tap_pitch_sites() for r in two):
        return two
    four = [[tap, y, x, tap], [tap, x, mirrored(y), tap], [tap, mirrored(y), x, tap], [tap, x, y, tap]]
    for r in four:
        if tap_span(r) > tap_pitch_sites():
            raise ValueError(f"row {' | '.join(map(str, r))}: taps {tap_span(r)} sites apart, more than "
                             f"the tap pitch ({tap_pitch_sites()} sites, tech/rules.yaml latchup)")
    return four


def abutment_rows(x: str, others: list[str], tap: str) -> list[list]:
    """Rows of x beside the tap, itself and every cell of `others`, stacked (odd rows MX)."""
    ys = [tap, x] + [y for y in others if y not in (tap, x)]
    rows = []
    for y in ys:
        rows += neighbour_rows(x, y, tap)
    return rows


def _fill(widths: dict[str, int], cap: int) -> dict[int, list[str]]:
    """Every total up to cap that the cells of `widths` (sites, each used any number
    of times) make, with one way of making it."""
    ways: dict[int, list[str]] = {0: []}
    for total in range(1, cap + 1):
        for c, w in widths.items():
            if total - w in ways:
                ways[total] = ways[total - w] + [c]
                break
    return ways


def pitch_rows(x: str, tap: str, logic: list[str] | None = None) -> tuple[list[list], int]:
    """Two rows tap | ... | tap, the second flipped, with the taps as far apart as
    whole cells allow and no farther than the table's pitch (sites, centre to
    centre): x at least once, and other logic cells of `logic` where x alone
    cannot fill the pitch (the fill with the most sites, then the most x); the x
    cells in the middle, the others half at each end.  Returns the rows and the
    pitch built (sites)."""
    want = tap_pitch_sites()
    wt, wx = sites(tap), sites(x)
    cap = want - wt                       # sites between the taps
    if cap < wx:
        raise ValueError(f"tap pitch {want} sites (tech/rules.yaml latchup) leaves no room for {x}")
    others = {c: sites(c) for c in (logic or []) if c != x and cell(c)["role"] == "logic"}
    ways = _fill(others, cap)
    best = None                           # (sites filled, count of x, fillers)
    for n in range(1, cap // wx + 1):
        rest = cap - n * wx
        fill = max(t for t in ways if t <= rest)
        key = (n * wx + fill, n)
        if best is None or key > best[:2]:
            best = (*key, ways[fill])
    filled, n, fillers = best
    left = fillers[: len(fillers) // 2]
    right = fillers[len(fillers) // 2:]
    row = [tap] + left + [x] * n + right + [tap]
    return [row, list(row)], wt + filled


@dataclass
class ArraySpec:
    name: str              # layout name; the top cell is drevslice_<name>
    rows: list[list]
    note: str

    @property
    def top(self) -> str:
        return f"{rules()['library']}_{self.name}"

    def cells(self) -> set[str]:
        return {place(e).cell for r in self.rows for e in r}

    def text(self) -> str:
        return " / ".join(" | ".join(map(str, r)) for r in self.rows)


def drc_arrays(logic: list[str], others: list[str]) -> list[ArraySpec]:
    """The arrays of the DRC gate for each logic cell of `logic`, with the cells of
    `others` (and the tap) as neighbours."""
    tap = tap_cell()
    site = T()["site"]["width"]
    out = []
    for x in logic:
        if cell(x)["role"] != "logic":
            raise ValueError(f"{x} is not a logic cell (tech/rules.yaml role)")
        rows = abutment_rows(x, others, tap)
        ys = [tap, x] + [y for y in others if y not in (tap, x)]
        out.append(ArraySpec(f"abut_{x}", rows,
                             f"{len(rows)} rows, odd rows flipped (MX); {x} beside "
                             + ", ".join(ys) + " on both sides, each also mirrored (MY)"))
        prow, pitch = pitch_rows(x, tap, [c for c in others if c in logic_cells()])
        inner = prow[0][1:-1]
        i0, i1 = inner.index(x), len(inner) - inner[::-1].index(x)

        def count(es):
            return ", ".join(f"{es.count(y)} x {y}" for y in dict.fromkeys(es))
        side = [f"{count(inner[:i0])} on the left"] if i0 else []
        side += [f"{count(inner[i1:])} on the right"] if i1 < len(inner) else []
        out.append(ArraySpec(f"pitch_{x}", prow,
                             f"2 rows {tap} | {inner.count(x)} x {x}"
                             + (f" ({'; '.join(side)})" if side else "")
                             + f" | {tap}, second flipped; taps {pitch} sites = {pitch * site:.2f} um "
                             f"apart (table: {tap_pitch_sites()} sites)"))
    return out


def build_specs(specs: list[ArraySpec], cells: dict[str, Path], outdir: Path) -> dict[str, Path]:
    return {s.name: build_array(s.top, s.rows, cells, Path(outdir) / f"{s.top}.gds") for s in specs}


def default_arrays(cells: dict[str, Path], outdir: Path) -> dict[str, Path]:
    """The DRC gate's arrays for every logic cell of `cells` (short name -> GDS, which
    must hold the tap), with the cells of `cells` as neighbours."""
    names = list(cells)
    logic = [c for c in names if cell(c)["role"] == "logic"]
    return build_specs(drc_arrays(logic, names), cells, outdir)
