"""The readers of gate 2's three added KLayout decks (drevslice.klayout_drc), on
outputs recorded from real runs (tests/cases/gate2_drc/full, pins, licon15) and on
damaged copies of them, and the run functions with stand-in klayouts:

- the kit's full deck sky130A.lydrc (drc_full): the run's copy has FEOL, BEOL,
  OFFGRID on and threads(1), and nothing else changed; a report without the
  front-end categories (the kit's file as shipped) did not run that group and fails;
- the kit's pin-over-drawing deck (drc_pins): standard output, exit code and report
  must agree; a clean report declares no category, so a missing or garbled summary
  line, an exit code that disagrees, a pin layer of the rule table not checked, or a
  report that disagrees with the output fails;
- drevslice's licon.15 deck (tech/drc/licon15.drc, drc_licon15): its category must
  be declared, its echo line must repeat the layers and the value it was given; and
  the real deck on a layout of our own with a poly contact for each case of the rule.

Recorded with KLayout 0.30.8 and the kit sky130A on this machine (2026-12-18) by the
gate's own run functions: full/ from feyn_1 as built and with licon_oversized_0p285,
and from feyn_1 with the kit's file as shipped (FEOL off); pins/ from feyn_1 and
tap_1 as built and from tap_1 with tap_1_rail_removed_pin_left; licon15/ from
feyn_1 as built and with npc_removed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest
import yaml

from drevslice import klayout_drc as K
from drevslice.pdk import layers
from drevslice.tools import ToolError

from drc_helpers import fake_tool

CASES = Path(__file__).resolve().parent.parent / "cases" / "gate2_drc"
FULL = CASES / "full"
PINS = CASES / "pins"
L15 = CASES / "licon15"
FEYN = "drevslice__feyn_1"
TAP = "drevslice__tap_1"


def _gds(tmp_path) -> Path:
    g = tmp_path / "x.gds"
    g.write_bytes(b"\0")  # the stand-in tools do not read it
    return g


def _layout(tmp_path, tops=(FEYN,)) -> Path:
    """A small GDS with the given top cells (each one li1 box)."""
    import gdstk

    li = layers()["li1"]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for k, name in enumerate(tops):
        lib.new_cell(name).add(gdstk.rectangle((k, 0), (k + 0.5, 0.5), layer=li[0], datatype=li[1]))
    tmp_path.mkdir(parents=True, exist_ok=True)
    g = tmp_path / "t.gds"
    lib.write_gds(str(g))
    return g


# ------------------------------------------------------------------ the kit's full deck
def test_run_copy_turns_every_group_on_and_changes_nothing_else():
    kit = K.full_deck().read_text()
    run = K.full_deck_text(kit)
    a, b = kit.splitlines(), run.splitlines()
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert [re.sub(r"\s+", " ", y) for _, y in changed] == ["FEOL = true # front-end-of-line checks",
                                                           f"threads({int(K.THREADS)})"]
    for name in ("FEOL", "BEOL", "OFFGRID"):
        assert len(re.findall(rf"^{name}\s*=\s*true\b", run, re.M)) == 1


@pytest.mark.parametrize("damage", ["no_feol", "two_feol", "no_threads", "two_threads"])
def test_run_copy_refuses_a_kit_file_it_was_not_written_for(damage):
    kit = K.full_deck().read_text()
    if damage == "no_feol":
        kit = re.sub(r"^FEOL\s*=.*$", "", kit, flags=re.M)
    elif damage == "two_feol":
        kit = kit.replace("BEOL    = true", "FEOL = false\nBEOL    = true")
    elif damage == "no_threads":
        kit = re.sub(r"^threads\(4\)$", "", kit, flags=re.M)
    else:
        kit = re.sub(r"^threads\(4\)$", "threads(4)\nthreads(2)", kit, flags=re.M)
    with pytest.raises(ToolError, match="expected one line"):
        K.full_deck_text(kit, "kit.lydrc")


def test_full_clean_report_gives_no_rules():
    assert K.parse_lyrdb(FULL / "feyn_1_clean.lyrdb", FEYN, K.FULL_REQUIRED_CATEGORIES) == []


def test_full_report_of_the_oversized_contact():
    got = dict(K.parse_lyrdb(FULL / "feyn_1_licon_oversized_0p285.lyrdb", FEYN, K.FULL_REQUIRED_CATEGORIES))
    assert set(got) == {"licon.1", "licon.4"}, got


def test_full_report_of_the_kit_file_as_shipped_did_not_run_the_front_end():
    with pytest.raises(ToolError, match="'FEOL' did not run"):
        K.parse_lyrdb(FULL / "feyn_1_feol_off.lyrdb", FEYN, K.FULL_REQUIRED_CATEGORIES)


@pytest.mark.parametrize("damage", ["truncated", "undeclared", "wrong_top"])
def test_full_damaged_report_fails(tmp_path, damage):
    t = (FULL / "feyn_1_licon_oversized_0p285.lyrdb").read_text()
    top = FEYN
    if damage == "truncated":
        t = t[: len(t) // 2]
    elif damage == "undeclared":
        t = t.replace("<category>'licon.1'</category>", "<category>'licon.99'</category>", 1)
    else:
        top = TAP
    p = tmp_path / "d.lyrdb"
    p.write_text(t)
    with pytest.raises(ToolError):
        K.parse_lyrdb(p, top, K.FULL_REQUIRED_CATEGORIES)


def test_drc_full_fails_when_klayout_writes_no_report(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="missing"):
        K.drc_full(_layout(tmp_path), FEYN, tmp_path / "run")
    # the run's copy of the deck was written into the run folder, not elsewhere
    assert (tmp_path / "run" / f"{K.full_deck().stem}_run.lydrc").is_file()


def test_drc_full_fails_on_a_stale_report(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (run / f"{FEYN}_full.lyrdb").write_text((FULL / "feyn_1_clean.lyrdb").read_text())
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="missing"):
        K.drc_full(_layout(tmp_path), FEYN, run)


def test_drc_full_fails_when_klayout_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 1\n"))
    with pytest.raises(ToolError, match="sky130A.lydrc.*exited 1"):
        K.drc_full(_layout(tmp_path), FEYN, tmp_path / "run")


def test_full_deck_is_given_the_cell_asked_for_alone(tmp_path):
    """The full deck reads the layout's top cell: a layout with another top cell
    beside the one asked for is given as a copy of that cell alone; a layout with
    that cell alone is given as it is; a missing cell or an unreadable file fails."""
    import klayout.db as kdb

    one = _layout(tmp_path / "one", (FEYN,))
    assert K.only_top(one, FEYN, tmp_path) == one
    two = _layout(tmp_path / "two", (FEYN, TAP))
    got = K.only_top(two, FEYN, tmp_path / "two")
    assert got != two and got.parent == tmp_path / "two"
    ly = kdb.Layout()
    ly.read(str(got))
    assert [c.name for c in ly.top_cells()] == [FEYN]
    with pytest.raises(ToolError, match="no cell"):
        K.only_top(one, TAP, tmp_path)
    with pytest.raises(ToolError, match="not a readable layout"):
        K.only_top(_gds(tmp_path), FEYN, tmp_path)


# ------------------------------------------------------------------ the pin deck
def pin_case(name: str) -> tuple[str, int, Path, str]:
    meta = yaml.safe_load((PINS / "cases.yaml").read_text())[name]
    return (PINS / f"{name}.stdout").read_text(), meta["code"], PINS / f"{name}.lyrdb", meta["top"]


def met1_pin_rule() -> str:
    (dl, dd), (pl, pd) = layers()["met1"], layers()["met1_pin"]
    return f"{pl}/{pd}: met1, pin/label not-over drawing:{dl}/{dd}"


@pytest.mark.parametrize("name", ["feyn_1_clean", "tap_1_clean"])
def test_pins_clean_run_gives_no_rules(name):
    assert K.parse_pin_run(*pin_case(name)) == []


def test_pins_rail_removed_gives_the_met1_pin_rule():
    out, code, rep, top = pin_case("tap_1_rail_removed_pin_left")
    assert code == 2
    assert K.parse_pin_run(out, code, rep, top) == [(met1_pin_rule(), 1)]


def test_pins_every_pin_layer_of_the_table_is_checked():
    pairs = K.pin_pairs()
    assert (layers()["li1"], layers()["li1_pin"]) in pairs
    assert (layers()["met1"], layers()["met1_pin"]) in pairs


def _pin_damaged(tmp_path, case: str, damage: str):
    out, code, rep, top = pin_case(case)
    t_rep = rep.read_text()
    if damage == "exit_0_with_errors":
        code = 0
    elif damage == "exit_1":
        code = 1
    elif damage == "exit_3":
        code = 3
    elif damage == "no_summary":
        out = "\n".join(ln for ln in out.splitlines() if "total error(s)" not in ln)
    elif damage == "two_summaries":
        out = out + "\n" + next(ln for ln in out.splitlines() if "total error(s)" in ln)
    elif damage == "no_table":
        out = "\n".join(ln for ln in out.splitlines() if not ln.startswith("--- #err"))
    elif damage == "garbled_line":
        out = out.replace("----", "-- --", 1)
    elif damage == "totals_disagree":
        out = re.sub(r"^(\s*)(\d+)( total error)", lambda m: f"{m[1]}{int(m[2]) + 1}{m[3]}", out, flags=re.M)
    elif damage == "types_disagree":
        out = re.sub(r"among (\d+) error", lambda m: f"among {int(m[1]) + 1} error", out)
    elif damage == "no_checks":
        out = re.sub(r"(\d+) checks, cell", "0 checks, cell", out)
    elif damage == "wrong_cell":
        top = FEYN
    elif damage == "met1_not_checked":
        out = "\n".join(("NO-Check" + ln[8:]) if re.search(r"\smet1:", ln) else ln for ln in out.splitlines())
    elif damage == "report_without_items":
        t_rep = re.sub(r"<items>.*</items>", "<items>\n </items>", t_rep, flags=re.S)
    elif damage == "report_other_category":
        t_rep = t_rep.replace("68/16: met1", "67/16: li1")
    elif damage == "report_missing":
        t_rep = None
    p = tmp_path / "r.lyrdb"
    if t_rep is not None:
        p.write_text(t_rep)
    return out, code, p, top


@pytest.mark.parametrize("damage", ["exit_0_with_errors", "exit_1", "exit_3", "no_summary", "two_summaries",
                                    "no_table", "garbled_line", "totals_disagree", "types_disagree", "no_checks",
                                    "wrong_cell", "met1_not_checked", "report_without_items",
                                    "report_other_category", "report_missing"])
def test_pins_damaged_or_disagreeing_output_fails(tmp_path, damage):
    with pytest.raises(ToolError):
        K.parse_pin_run(*_pin_damaged(tmp_path, "tap_1_rail_removed_pin_left", damage))


@pytest.mark.parametrize("damage", ["exit_1", "exit_3", "no_summary", "wrong_cell", "met1_not_checked",
                                    "garbled_line"])
def test_pins_damaged_clean_output_fails(tmp_path, damage):
    with pytest.raises(ToolError):
        K.parse_pin_run(*_pin_damaged(tmp_path, "tap_1_clean", damage))


def test_pins_clean_run_with_a_report_that_lists_an_error_fails(tmp_path):
    out, code, _, top = pin_case("tap_1_clean")
    p = tmp_path / "r.lyrdb"
    p.write_text((PINS / "tap_1_rail_removed_pin_left.lyrdb").read_text())
    with pytest.raises(ToolError, match="disagree"):
        K.parse_pin_run(out, code, p, top)


def test_drc_pins_with_a_klayout_that_prints_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="summary"):
        K.drc_pins(_gds(tmp_path), TAP, tmp_path / "run")


def test_drc_pins_with_a_klayout_that_crashes_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "kill -SEGV $$\n"))
    with pytest.raises(ToolError):
        K.drc_pins(_gds(tmp_path), TAP, tmp_path / "run")


# ------------------------------------------------------------------ drevslice's licon.15 deck
def test_licon15_is_given_the_table_value_and_the_kit_layers():
    a = K.licon15_args()
    from drevslice.rules import R

    assert float(a["npc_encl_licon"]) == R("npc_encl_licon")
    for k in ("licon", "poly", "npc"):
        assert a[k] == "%d/%d" % layers()[k]


def test_licon15_deck_is_named_by_the_kit_rule_and_types_no_number():
    text = K.licon15_deck().read_text()
    assert 'output("licon.15"' in text
    code = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    assert not re.search(r"\b\d+\s*,\s*\d+\b|\b\d+/\d+\b|0\.1\b", code), "a layer number or value typed"


def test_licon15_clean_report_and_echo():
    out = (L15 / "feyn_1_clean.stdout").read_text()
    assert K.parse_licon15_echo(out, K.licon15_args(), FEYN) == 2
    assert K.parse_lyrdb(L15 / "feyn_1_clean.lyrdb", FEYN, {K.LICON15: (K.LICON15,)}) == []


def test_licon15_report_of_a_missing_npc():
    out = (L15 / "feyn_1_npc_removed.stdout").read_text()
    assert K.parse_licon15_echo(out, K.licon15_args(), FEYN) == 2
    assert K.parse_lyrdb(L15 / "feyn_1_npc_removed.lyrdb", FEYN, {K.LICON15: (K.LICON15,)}) == [("licon.15", 1)]


@pytest.mark.parametrize("damage", ["no_echo", "two_echoes", "other_value", "other_layer", "other_cell"])
def test_licon15_echo_that_disagrees_fails(damage):
    out = (L15 / "feyn_1_clean.stdout").read_text()
    line = next(ln for ln in out.splitlines() if ln.startswith("DREVSLICE"))
    if damage == "no_echo":
        out = out.replace(line, "")
    elif damage == "two_echoes":
        out = out + "\n" + line
    elif damage == "other_value":
        out = out.replace("npc_encl_licon 0.1 um", "npc_encl_licon 0.05 um")
    elif damage == "other_layer":
        n = "%d/%d" % layers()["npc"]
        out = out.replace(f"npc {n}", "npc 1/1")
    else:
        out = out.replace(FEYN, TAP)
    with pytest.raises(ToolError):
        K.parse_licon15_echo(out, K.licon15_args(), FEYN)


def test_licon15_report_without_its_category_did_not_run(tmp_path):
    t = (L15 / "feyn_1_clean.lyrdb").read_text()
    t = re.sub(r"  <category>.*?\n  </category>\n", "", t, flags=re.S)
    assert "<name>licon.15</name>" not in t
    p = tmp_path / "r.lyrdb"
    p.write_text(t)
    with pytest.raises(ToolError, match="did not run"):
        K.parse_lyrdb(p, FEYN, {K.LICON15: (K.LICON15,)})


def test_drc_licon15_with_a_klayout_that_echoes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_tool(tmp_path / "bin", "klayout", "exit 0\n"))
    with pytest.raises(ToolError, match="DREVSLICE licon.15"):
        K.drc_licon15(_gds(tmp_path), FEYN, tmp_path / "run")


def test_drc_licon15_without_its_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(K, "ROOT", tmp_path)
    with pytest.raises(ToolError, match="licon.15 deck is missing"):
        K.drc_licon15(_gds(tmp_path), FEYN, tmp_path / "run")


# poly contacts of a layout of our own, one per case, 10 um apart: (name, npc's
# enclosure of the licon left, bottom, right, top, or a word); True: licon.15 must
# flag it
_CASES = [
    ("exactly_0p100", (0.1, 0.1, 0.1, 0.1), False),
    ("npc_of_two_shapes", "split", False),
    ("diff_contact_without_npc", "diff", False),
    ("left_0p095", (0.095, 0.1, 0.105, 0.1), True),
    ("left_0", (0.0, 0.1, 0.2, 0.1), True),
    ("no_npc", None, True),
    ("licon_half_outside_npc", (-0.05, 0.1, 0.25, 0.1), True),
    ("npc_elsewhere", "far", True),
]


def test_licon15_real_deck_on_each_case(tmp_path):
    """Every case of the rule on one layout of our own: npc enclosing by exactly the
    rule (also when drawn as two touching shapes) and a diffusion contact without
    npc pass; 0.095, 0, no npc, a licon half outside npc, npc away from the contact
    are each flagged (markers read from the report's items, by position)."""
    import gdstk

    L = layers()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("DREVSLICE_L15")
    s = 0.17

    def rect(layer, x0, y0, x1, y1):
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))

    for k, (_, spec, _) in enumerate(_CASES):
        x = 10.0 * k
        rect("licon", x, 0, x + s, s)
        rect("li1", x, -0.08, x + s, s + 0.08)
        if spec == "diff":
            rect("diff", x - 0.06, -0.06, x + s + 0.06, s + 0.06)
            continue
        rect("poly", x - 0.05, -0.08, x + s + 0.05, s + 0.08)
        if isinstance(spec, tuple):
            l, b, r, t = spec
            rect("npc", x - l, -b, x + s + r, s + t)
        elif spec == "split":
            rect("npc", x - 0.1, -0.1, x + 0.085, s + 0.1)
            rect("npc", x + 0.085, -0.1, x + s + 0.1, s + 0.1)
        elif spec == "far":
            rect("npc", x + 2, 2, x + 2.5, 2.5)
    g = tmp_path / "l15.gds"
    lib.write_gds(str(g))
    found, checked = K.licon15_run(g, "DREVSLICE_L15", tmp_path / "run")
    assert checked == len([x for x in _CASES if x[1] != "diff"])
    assert found and found[0][0] == "licon.15" and len(found) == 1
    rep = (tmp_path / "run" / "DREVSLICE_L15_licon15.lyrdb").read_text()
    xs = [float(m) for m in re.findall(r"<value>[a-z-]+: \(?\(?(-?[0-9.]+),", rep)]
    flagged = {int((x + 1.0) // 10.0) for x in xs}
    assert flagged == {k for k, (_, _, bad) in enumerate(_CASES) if bad}, (xs, rep)
