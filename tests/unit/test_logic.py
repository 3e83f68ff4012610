"""drevslice/logic.py: pairs, codes, output values, arcs and the stimulus walk, on the
rule table's rows and on rows written here."""
from __future__ import annotations

import itertools

import pytest

from drevslice import logic as L

FEYN_ARCS = 16          # (Q, Q_N) x 4 input rails x 2 codes of the other pair
FRED_ARCS = 48          # (P, P_N, Q, Q_N) x 6 input rails x 2 codes of the other pairs
# the physical ones: a pass rail reaches an output under one code of the other pairs
# only, the other rail's view of that event is dropped; gate rails keep both
FEYN_PHYSICAL = 12      # 8 from A, A_N + 4 from B, B_N
FRED_PHYSICAL = 32      # 16 from C, C_N + 16 from A, A_N, B, B_N


def row(**kw):
    base = {"name": "t", "inputs": ["A", "A_N", "B", "B_N"], "outputs": ["Q", "Q_N"],
            "dual_rail": {"A": "A_N", "B": "B_N", "Q": "Q_N"},
            "logic": {"Q": "A ^ B", "Q_N": "!(A ^ B)"}}
    base.update(kw)
    return base


def test_pairs_and_codes_of_the_table_cells():
    assert L.pairs("feyn_1") == ["A", "B"]
    assert L.pairs("fred_1") == ["C", "A", "B"]
    assert L.codes("fred_1") == list(itertools.product((0, 1), repeat=3))
    assert L.pin_values("fred_1", (1, 0, 1)) == {"C": 1, "C_N": 0, "A": 0, "A_N": 1, "B": 1, "B_N": 0}


@pytest.mark.parametrize("code", list(itertools.product((0, 1), repeat=3)))
def test_fredkin_is_a_controlled_swap(code):
    c, a, b = code
    v = L.evaluate("fred_1", code)
    assert (v["P"], v["Q"]) == ((b, a) if c else (a, b))
    assert v["P_N"] == 1 - v["P"] and v["Q_N"] == 1 - v["Q"]


@pytest.mark.parametrize("code", list(itertools.product((0, 1), repeat=2)))
def test_feynman_is_a_controlled_not(code):
    a, b = code
    assert L.evaluate("feyn_1", code) == {"Q": a ^ b, "Q_N": 1 - (a ^ b)}


def test_arc_counts_and_fredkin_senses():
    assert len(L.logical_arcs("feyn_1")) == FEYN_ARCS
    assert len(L.logical_arcs("fred_1")) == FRED_ARCS
    assert len(L.arcs("feyn_1")) == FEYN_PHYSICAL
    arcs = L.logical_arcs("fred_1")
    got = {(a.output, a.pin, a.when_text): a.sense for a in arcs}
    # P follows A while C = 0 (either B); C moves P only where A != B
    assert got[("P", "A", "!C&!B")] == L.POS and got[("P", "A_N", "!C&B")] == L.NEG
    assert ("P", "A", "C&B") not in got
    assert got[("P", "C", "!A&B")] == L.POS        # C rises: P goes from A=0 to B=1
    assert got[("P", "C", "A&!B")] == L.NEG
    assert got[("P", "C_N", "!A&B")] == L.NEG
    assert got[("P_N", "C", "!A&B")] == L.NEG
    assert got[("Q", "C", "!A&B")] == L.NEG        # Q goes from B=1 to A=0
    assert ("P", "C", "A&B") not in got and ("P", "C", "!A&!B") not in got
    a = next(x for x in arcs if (x.output, x.pin, x.when_text) == ("Q", "B", "!C&A"))
    assert a.sdf_cond == "C == 1'b0 && A == 1'b1"


def test_physical_arcs_follow_the_schematic():
    """An output is timed from the rail whose channel reaches it or whose gate drives its
    stage: feyn_1's Q from B while A = 0 and from B_N while A = 1, from A and A_N always;
    drrest_1's X from A_N only (X = not A_N)."""
    got = {(a.output, a.pin, a.when_text) for a in L.arcs("feyn_1")}
    assert ("Q", "B", "!A") in got and ("Q", "B_N", "A") in got
    assert ("Q", "B_N", "!A") not in got and ("Q", "B", "A") not in got
    assert {("Q", "A", "!B"), ("Q", "A_N", "!B"), ("Q", "A", "B"), ("Q", "A_N", "B")} <= got
    assert {(a.output, a.pin) for a in L.arcs("drrest_1")} == {("X", "A_N"), ("X_N", "A")}
    assert len(L.arcs("fred_1")) == FRED_PHYSICAL
    assert set(L.arcs("toff_1")) < set(L.logical_arcs("toff_1"))


def test_senses_change_places_with_the_rails():
    """The same arc from the complement rail has the other sense; to the complement
    output too; both together give the same sense."""
    got = {(a.output, a.pin, a.when): a.sense for a in L.arcs("feyn_1")}
    for (o, p, w), s in got.items():
        if o == "Q" and p == "A":
            assert got[("Q", "A_N", w)] != s
            assert got[("Q_N", "A", w)] != s
            assert got[("Q_N", "A_N", w)] == s


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_walk_takes_every_change_once_in_each_direction(n):
    w = L.walk(n)
    assert w[0] == w[-1] == (0,) * n
    steps = list(zip(w, w[1:]))
    assert len(steps) == n * 2 ** n
    assert len(set(steps)) == len(steps)
    for a, b in steps:
        assert sum(x != y for x, y in zip(a, b)) == 1


@pytest.mark.parametrize("cell", ["feyn_1", "fred_1", "toff_1", "drrest_1"])
def test_every_arc_is_exercised_once_rising_and_once_falling(cell):
    seen: dict = {}
    for ev in L.events(cell):
        for arc, pin_rise, out_rise in L.event_arcs(cell, ev):
            seen.setdefault(arc, []).append(out_rise)
            sense_pos = pin_rise == out_rise
            assert (arc.sense == L.POS) == sense_pos, (arc, ev)
    assert set(seen) == set(L.arcs(cell))
    assert all(sorted(v) == [False, True] for v in seen.values())


@pytest.mark.parametrize("damage, needle", [
    ({"logic": {"Q": "A ^ X", "Q_N": "!(A ^ B)"}}, "'X'"),
    ({"logic": {"Q": "A ^^ B", "Q_N": "!(A ^ B)"}}, "well-formed"),
    ({"logic": {"Q": "A + B", "Q_N": "!(A ^ B)"}}, "cannot read"),
    ({"logic": {"Q": "A ^ B"}}, "logic names"),
    ({"dual_rail": {"A": "A_N", "Q": "Q_N"}}, "belong to no dual_rail pair"),
    ({"dual_rail": {"A": "A_X", "B": "B_N"}}, "is not an input"),
])
def test_bad_rows_fail_naming_the_key(damage, needle):
    with pytest.raises(L.LogicError) as e:
        L.arcs(row(**damage))
    assert needle in str(e.value)
    assert "rules.yaml: cells.t." in str(e.value)


def test_constant_output_has_no_arc():
    with pytest.raises(L.LogicError, match="no output depends"):
        L.arcs(row(logic={"Q": "A & !A", "Q_N": "1"}))
