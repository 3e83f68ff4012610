"""Gate 6, check 8 (drevslice.signoff.libcheck.limits): every pin's limits in the
committed Liberty and every transition entry against them.

The committed Liberty of each corner passes for every logic cell.  Planted cases, each
a deliberate test bug applied to a copy of the committed Liberty's text (the edit
functions below), on one pin of one cell at one corner; that pin alone fails while
every other pin of every cell passes:

- an output's max_capacitance one CAP_STEP above what its worst transition allows, and
  one step below it (both sides of the derivation), where the transition sets it
  (the pin of the smallest max_capacitance) and where the load index's end sets it;
- an input's max_transition one step off the specification's value, and off the
  cell's index;
- an output's max_transition one step off the specification's;
- one transition entry inside the pin's limits raised just past max_transition.
The same edit one step inside its limit passes.  A Liberty without a max_capacitance,
or with an unreadable table, fails naming the pin.
"""
from __future__ import annotations

import re

import pytest

from drevslice.char import liberty
from drevslice.char import limits as CL
from drevslice.char.characterise import logic_cells
from drevslice.rules import ROOT, cell, full_name, platform, spec
from drevslice.signoff.libcheck import limits as LM

CORNERS = list(spec()["corners"])
CELLS = logic_cells()


def lib_text(corner: str) -> str:
    return (ROOT / platform()["views"]["liberty"].format(corner=corner)).read_text()


def judge(text: str, corner: str, tmp_path) -> dict[str, list[str]]:
    """Problems per cell of a Liberty text."""
    f = tmp_path / f"{corner}.lib"
    f.write_text(text)
    lib = liberty.read(f)
    return {c: LM.check_cell(lib, c, f.name)[0] for c in CELLS}


def pin_span(text: str, cellname: str, pin: str) -> tuple[int, int]:
    """Start and end of pin(<pin>)'s group inside cell(<cellname>) in a Liberty text."""
    c0 = text.index(f'cell ("{full_name(cellname)}")')
    p0 = text.index(f'pin ("{pin}")', c0)
    depth, k = 0, text.index("{", p0)
    for j in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return p0, j + 1
    raise AssertionError("unclosed pin group")


def set_attr(text: str, cellname: str, pin: str, name: str, value: str) -> str:
    """deliberate test bug: one attribute of one pin set to another value."""
    a, b = pin_span(text, cellname, pin)
    body, n = re.subn(rf"(\n\s*{name} : )[^;]*;", rf"\g<1>{value};", text[a:b], count=1)
    assert n == 1, (cellname, pin, name)
    return text[:a] + body + text[b:]


def attr(text: str, cellname: str, pin: str, name: str) -> float:
    a, b = pin_span(text, cellname, pin)
    return float(re.search(rf"\n\s*{name} : ([^;]*);", text[a:b]).group(1))


def outputs() -> list[tuple[str, str]]:
    return [(c, o) for c in CELLS for o in cell(c)["outputs"]]


def tightest(corner: str) -> tuple[str, str, float]:
    """The output whose max_capacitance is smallest at the corner (its worst transition
    sets it, below the load index's end), and the value."""
    t = lib_text(corner)
    c, o = min(outputs(), key=lambda x: attr(t, x[0], x[1], "max_capacitance"))
    return c, o, attr(t, c, o, "max_capacitance")


def only(probs: dict[str, list[str]], cellname: str, pin: str) -> bool:
    """The cell alone has problems, and every one names the pin."""
    return (all(not v for c, v in probs.items() if c != cellname) and probs[cellname]
            and all(f"/{pin}:" in x for x in probs[cellname]))


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(corner, tmp_path):
    probs = judge(lib_text(corner), corner, tmp_path)
    assert all(not v for v in probs.values()), probs


def test_some_output_is_set_by_its_transition():
    """At the slow corner at least one output's max_capacitance lies below the end of
    the load index, so the derivation's both sides are planted there."""
    last = float(spec()["characterisation"]["output_load"][-1])
    assert any(tightest(c)[2] < last for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("step, ok", [(+1, False), (-1, False), (0, True)])
def test_max_capacitance_one_step_either_side_of_the_derivation(corner, step, ok, tmp_path):
    c, o, v = tightest(corner)
    text = set_attr(lib_text(corner), c, o, "max_capacitance", f"{v + step * CL.CAP_STEP:.7g}")
    probs = judge(text, corner, tmp_path)
    if ok:
        assert all(not x for x in probs.values()), probs
    else:
        assert only(probs, c, o), probs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("step", [+1, -1])
def test_max_capacitance_at_the_index_end_one_step_off(corner, step, tmp_path):
    last = float(spec()["characterisation"]["output_load"][-1])
    t = lib_text(corner)
    c, o = next((c, o) for c, o in outputs() if attr(t, c, o, "max_capacitance") == pytest.approx(last))
    probs = judge(set_attr(t, c, o, "max_capacitance", f"{last + step * CL.CAP_STEP:.7g}"), corner, tmp_path)
    assert only(probs, c, o), probs
    assert any(("outside the load index" if step > 0 else "reaches") in x for x in probs[c]), probs[c]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ["pass", "powered"])
@pytest.mark.parametrize("delta", [+0.01, -0.01])
def test_input_max_transition_off_its_value_fails_alone(corner, kind, delta, tmp_path):
    from drevslice.char.characterise import powered
    c = next(x for x in CELLS if powered(x) == (kind == "powered"))
    pin = cell(c)["inputs"][0]
    want = float(spec()["liberty_limits"]["input_max_transition"][kind])
    probs = judge(set_attr(lib_text(corner), c, pin, "max_transition", f"{want + delta:g}"), corner, tmp_path)
    assert only(probs, c, pin), probs
    assert any("not a point of the cell's index" in x for x in probs[c]), probs[c]


@pytest.mark.parametrize("corner", CORNERS)
def test_output_max_transition_off_the_specification_fails_alone(corner, tmp_path):
    c, o = outputs()[0]
    mt = float(spec()["liberty_limits"]["max_transition"])
    probs = judge(set_attr(lib_text(corner), c, o, "max_transition", f"{mt - 0.01:g}"), corner, tmp_path)
    assert only(probs, c, o), probs


def raise_entry(text: str, cellname: str, pin: str, value: float) -> tuple[str, str]:
    """deliberate test bug: the first rise_transition entry of the pin's first timing
    group at the first input transition and the first load (inside every limit) set to
    `value`; returns the text and the old value."""
    a, b = pin_span(text, cellname, pin)
    body = text[a:b]
    k = body.index("rise_transition (")
    m = re.compile(r'values \("([-\d.]+)').search(body, k)
    new = body[:m.start(1)] + f"{value:.7f}" + body[m.end(1):]
    return text[:a] + new + text[b:], m.group(1)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("past, ok", [(1e-4, False), (-1e-4, True)])
def test_one_entry_just_past_max_transition_fails(corner, past, ok, tmp_path):
    """The entry at the first input transition and first load is inside every pin's
    limits; just past max_transition it fails (and the worst transition at the first
    load then exceeds the limit, so the derivation fails too), just inside it passes
    unless it moves the derived max_capacitance."""
    c, o = outputs()[0]
    mt = float(spec()["liberty_limits"]["max_transition"])
    text, _ = raise_entry(lib_text(corner), c, o, mt + past)
    probs = judge(text, corner, tmp_path)
    if ok:
        # the first load's worst transition now sits just under the limit, so the pin's
        # max_capacitance is derived inside the first load segment: only that may move
        assert all(not v for k, v in probs.items() if k != c), probs
        assert all("exceed max_transition" not in x for x in probs[c]), probs[c]
    else:
        assert only(probs, c, o), probs
        assert any("exceed" in x for x in probs[c]), probs[c]


@pytest.mark.parametrize("what", ["no max_capacitance", "garbled table"])
def test_missing_or_garbled_input_fails(what, tmp_path):
    corner = CORNERS[0]
    c, o = outputs()[0]
    t = lib_text(corner)
    a, b = pin_span(t, c, o)
    if what == "no max_capacitance":
        body = re.sub(r"\n\s*max_capacitance : [^;]*;", "", t[a:b], count=1)
    else:
        body = t[a:b].replace("rise_transition (", "rise_transition_x (", 1)
    probs = judge(t[:a] + body + t[b:], corner, tmp_path)
    assert probs[c] and any(f"/{o}:" in x for x in probs[c]), probs
