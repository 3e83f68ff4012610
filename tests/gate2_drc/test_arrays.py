"""drevslice.arrays, the DRC gate's arrays, without the DRC tools: where a mirrored
(MY) entry lands, in a plain and in a flipped row; the rows that put each cell on
both sides of each logic cell, and their split when the tap pitch is short; the
latch-up rows at the tap pitch."""
from __future__ import annotations

import itertools
import os
from pathlib import Path

import gdstk
import pytest

from drevslice import arrays as A
from drevslice.rules import T, cell, cell_names, platform, rules

TAP = platform()["roles"]["tap"]
LOGIC = [c for c in cell_names() if cell(c)["role"] == "logic"]


@pytest.fixture(scope="module")
def gds(tmp_path_factory) -> dict[str, Path]:
    """Every cell built afresh, in a process of its own (gdsfactory keeps the cells it
    made by name for the life of a process; other tests of this session build too)."""
    import subprocess
    import sys

    from drevslice.build import gds_path

    d = tmp_path_factory.mktemp("arrays_gds")
    code = ("import sys\nfrom drevslice.build import build_cell\n"
            "for c in sys.argv[2:]:\n    build_cell(c, __import__('pathlib').Path(sys.argv[1]))\n")
    from drevslice.rules import ROOT

    env = dict(os.environ, PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-c", code, str(d), *cell_names()], capture_output=True, text=True,
                       env=env)
    assert p.returncode == 0, p.stderr
    return {c: gds_path(c, d) for c in cell_names()}


def _flat(path: Path, top: str, layer: tuple[int, int]) -> list:
    lib = gdstk.read_gds(str(path))
    c = next(x for x in lib.cells if x.name == top).copy("flat").flatten()
    return [p for p in c.polygons if (p.layer, p.datatype) == layer]


def _key(polys, nd=4):
    return sorted(tuple(sorted((round(x, nd), round(y, nd)) for x, y in p.points)) for p in polys)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("x", LOGIC)
def test_mirrored_entry_is_the_cell_mirrored_in_its_own_slot(gds, tmp_path, x, flip):
    """[tap, x(MY), tap] holds x's shapes mirrored about the centre of x's slot
    (and, in a flipped row, also about the row's middle): li1 and the outline."""
    from drevslice.pdk import layers

    site, H = T()["site"]["width"], T()["site"]["height"]
    wt, wx = cell(TAP)["sites"] * site, cell(x)["sites"] * site
    rows = [[TAP, TAP, TAP]] if flip else []
    plain = A.build_array("plain", rows + [[TAP, x, TAP]], gds, tmp_path / "plain.gds")
    mirr = A.build_array("mirr", rows + [[TAP, A.mirrored(x), TAP]], gds, tmp_path / "mirr.gds")
    y0 = H if flip else 0.0
    for lay in ("li1", "boundary"):
        L = layers()[lay]

        def inside(polys):
            return [p for p in polys if all(wt - 1e-6 <= px <= wt + wx + 1e-6 and
                                             y0 - 1e-6 <= py <= y0 + H + 1e-6 for px, py in p.points)]
        a = inside(_flat(plain, "plain", L))
        b = inside(_flat(mirr, "mirr", L))
        assert a and len(a) == len(b)
        for p in a:
            p.mirror((wt + wx / 2, 0), (wt + wx / 2, 1))
        assert _key(a) == _key(b), lay


def test_entries_are_names_or_places():
    assert A.place("x") == A.Place("x") and A.place(A.mirrored("x")).my
    assert str(A.mirrored("x")) == "x(MY)"
    with pytest.raises(TypeError):
        A.place(3)


@pytest.mark.parametrize("x", LOGIC)
def test_neighbour_rows_pair_every_edge(x):
    for y in [TAP, *LOGIC]:
        rows = A.neighbour_rows(x, y, TAP)
        pairs = {(str(a), str(b)) for r in rows for a, b in zip(r, r[1:])}
        m = f"{y}(MY)"
        assert {(y, x), (x, y), (x, m), (m, x)} <= pairs, (y, rows)
        for r in rows:
            assert A.place(r[0]).cell == TAP and A.place(r[-1]).cell == TAP


def test_rows_split_when_the_pitch_is_short(monkeypatch):
    """Two rows tap | y | x | y(MY) | tap while they fit the tap pitch; four rows of
    one neighbour each when only those fit; an error when not even those fit."""
    x, y = LOGIC[0], LOGIC[-1]
    wt, wx, wy = (cell(c)["sites"] for c in (TAP, x, y))
    two = wt + 2 * wy + wx                # tap centre to tap centre of tap | y | x | y | tap
    four = wt + wy + wx
    monkeypatch.setattr(A, "tap_pitch_sites", lambda: two)
    assert len(A.neighbour_rows(x, y, TAP)) == 2
    monkeypatch.setattr(A, "tap_pitch_sites", lambda: two - 1)
    rows = A.neighbour_rows(x, y, TAP)
    assert len(rows) == 4 and all(len(r) == 4 for r in rows)
    monkeypatch.setattr(A, "tap_pitch_sites", lambda: four)
    assert len(A.neighbour_rows(x, y, TAP)) == 4
    monkeypatch.setattr(A, "tap_pitch_sites", lambda: four - 1)
    with pytest.raises(ValueError, match="tap pitch"):
        A.neighbour_rows(x, y, TAP)


@pytest.mark.parametrize("x", LOGIC)
def test_pitch_rows_fill_the_pitch_best(x):
    """No count of the logic cells (x at least once) comes closer to the pitch."""
    want = rules()["latchup"]["tap_pitch_sites"]
    wt = cell(TAP)["sites"]
    rows, pitch = A.pitch_rows(x, TAP, LOGIC)
    inner = rows[0][1:-1]
    assert pitch == wt + sum(cell(c)["sites"] for c in inner) <= want
    w = {c: cell(c)["sites"] for c in LOGIC}
    best = 0
    ranges = [range(0 if c != x else 1, (want - wt) // w[c] + 1) for c in LOGIC]
    for n in itertools.product(*ranges):
        s = sum(k * w[c] for k, c in zip(n, LOGIC))
        if s <= want - wt:
            best = max(best, s)
    assert pitch == wt + best
    # the x cells stand together, the others at the ends
    xs = [i for i, e in enumerate(inner) if e == x]
    assert xs == list(range(xs[0], xs[-1] + 1))


def test_pitch_rows_of_a_cell_alone(monkeypatch):
    x = LOGIC[0]
    rows, pitch = A.pitch_rows(x, TAP)
    assert set(rows[0][1:-1]) == {x}
    monkeypatch.setattr(A, "tap_pitch_sites", lambda: cell(TAP)["sites"] + cell(x)["sites"] - 1)
    with pytest.raises(ValueError, match="no room"):
        A.pitch_rows(x, TAP)
