"""The netgen output reader (drevslice.netgen.parse_output) and the netlist readers,
on netgen output recorded from this project's runs (tests/cases/gate3_lvs/netgen:
stdout and the -json report of one comparison each) and on damaged copies."""
from __future__ import annotations

import json
from pathlib import Path

import pytest

from drevslice import netgen
from drevslice.tools import ToolError

CASES = Path(__file__).resolve().parent.parent / "cases" / "gate3_lvs"
NG = CASES / "netgen"
FEYN = ("drevslice__feyn_1", "drevslice__feyn_1")
ROW = ("drevslice_tap_feyn_tap", "drevslice_tap_feyn_tap")
WRAP = (netgen.WRAPPER, netgen.WRAPPER)


def parse(name: str, cells, stdout: str | None = None, js: Path | None = None):
    out = stdout if stdout is not None else (NG / f"{name}.stdout").read_text()
    return netgen.parse_output(out, js or NG / f"{name}.json", cells)


def test_match():
    r = parse("match", FEYN)
    assert r.match and r.property_errors == [] and r.final == "Circuits match uniquely."


def test_property_error_with_pin_mismatch():
    # recorded: CDL with one nfet w=1.273 against the layout's 1.26
    r = parse("property_pinfail", FEYN)
    assert not r.match
    assert len(r.property_errors) == 1 and "'w': '1.273'" in r.property_errors[0]


def test_property_error_after_a_unique_match():
    # recorded: the row with one nfet 1.275 wide in the layout: the circuits match
    # uniquely and the property error is the only failure
    r = parse("property_match", ROW)
    assert r.match
    assert len(r.property_errors) == 1 and "'w': '1.275'" in r.property_errors[0]


def test_netlists_do_not_match():
    r = parse("nomatch", ROW)          # recorded: the row with feyn_1's poly riser cut
    assert not r.match and r.property_errors == []


def test_port_wrapper_fails():
    r = parse("portwrap_fail", WRAP)   # recorded: CDL with A and B swapped on .subckt
    assert not r.match and "failed pin matching" in r.final


def test_not_checked_is_an_error():
    # recorded: tap_1 alone (no devices): "Not checked."
    with pytest.raises(ToolError, match="did not decide"):
        parse("not_checked", ("drevslice__tap_1", "drevslice__tap_1"))


# ------------------------------------------------------------------ damaged output
def _text(name="match"):
    return (NG / f"{name}.stdout").read_text()


@pytest.mark.parametrize("damage,match", [
    (lambda t: t[: t.index("LVS Done.")], "LVS Done"),
    (lambda t: t.replace("Final result:", "Final answer:"), "no final result"),
    (lambda t: t.replace("Circuits match uniquely.", "Circuits are fine."), "not understood"),
    (lambda t: t.replace("Circuits match uniquely.", "Circuits match with 2 symmetries."), "did not decide"),
    (lambda t: "", "LVS Done"),
])
def test_damaged_stdout_fails(damage, match):
    with pytest.raises(ToolError, match=match):
        parse("match", FEYN, stdout=damage(_text()))


def test_missing_json_fails(tmp_path):
    with pytest.raises(ToolError, match="no JSON"):
        parse("match", FEYN, js=tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["garbled", "empty_list", "not_list", "no_top", "other_cells",
                                    "badnets", "pins_differ", "no_pins", "properties_only_in_json"])
def test_damaged_json_fails(tmp_path, damage):
    data = json.loads((NG / "match.json").read_text())
    top = data[-1]
    text = json.dumps(data)
    if damage == "garbled":
        text = text[: len(text) // 2]
    elif damage == "empty_list":
        text = "[]"
    elif damage == "not_list":
        text = json.dumps({"name": top["name"]})
    elif damage == "no_top":
        text = json.dumps(data[:-1])
    elif damage == "other_cells":
        top["name"] = ["x", "y"]
        text = json.dumps(data)
    elif damage == "badnets":
        top["badnets"] = [["n1"], ["n2"]]
        text = json.dumps(data)
    elif damage == "pins_differ":
        top["pins"][1][0] = "(no matching pin)"
        text = json.dumps(data)
    elif damage == "no_pins":
        del top["pins"]
        text = json.dumps(data)
    elif damage == "properties_only_in_json":
        top["properties"] = [[["d:1", [["w", "1.26"]]], ["d:2", [["w", "1.3"]]]]]
        text = json.dumps(data)
    p = tmp_path / "d.json"
    p.write_text(text)
    with pytest.raises(ToolError):
        parse("match", FEYN, js=p)


def test_property_text_without_json_properties_fails(tmp_path):
    data = json.loads((NG / "property_match.json").read_text())
    for e in data:
        e.pop("properties", None)
    p = tmp_path / "d.json"
    p.write_text(json.dumps(data))
    with pytest.raises(ToolError, match="disagree"):
        parse("property_match", ROW, js=p)


# ------------------------------------------------------------------ netlist readers
def test_subckt_ports_with_continuations_and_parameters():
    t = "* c\n.SUBCKT top a b\n+ c d w=1\n.ends\n.subckt other x\n.ends\n"
    assert netgen.subckt_ports(t, "top") == ["a", "b", "c", "d"]
    assert netgen.subckt_ports(t, "other") == ["x"]


def test_subckt_ports_of_magic_extraction():
    t = (CASES / "tap_feyn_tap_magic.lvs.spice").read_text()
    assert netgen.subckt_ports(t, "drevslice_tap_feyn_tap") == []
    assert netgen.subckt_ports(t, "drevslice__feyn_1")[:3] == ["VPB", "VNB", "A_N"]


def test_subckt_missing_or_twice_fails():
    with pytest.raises(ToolError, match="no subcircuit"):
        netgen.subckt_ports(".subckt a x\n.ends\n", "b")
    with pytest.raises(ToolError, match="2 times"):
        netgen.subckt_ports(".subckt a x\n.ends\n.subckt a y\n.ends\n", "a")


def test_continuation_without_a_line_fails():
    with pytest.raises(ToolError):
        netgen.logical_lines("+ a b\n")


def test_include_is_inlined(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cell.spice").write_text(".subckt c a b\n.ends\n")
    (tmp_path / "top.spice").write_text(".include sub/cell.spice\n.subckt t a\nX1 a a c\n.ends\n")
    text = netgen.read_netlist(tmp_path / "top.spice")
    assert netgen.subckt_ports(text, "c") == ["a", "b"]


def test_missing_netlist_and_include_loop_fail(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        netgen.read_netlist(tmp_path / "none.spice")
    (tmp_path / "a.spice").write_text(".include a.spice\n")
    with pytest.raises(ToolError, match="includes itself"):
        netgen.read_netlist(tmp_path / "a.spice")
