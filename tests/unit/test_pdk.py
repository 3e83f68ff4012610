"""drevslice.pdk: the kit and its layer file.

A wrong kit name (the made-up name `nokit`) stops with an error naming the path; a
garbled layer line in a copy of the kit's .lyp stops with an error naming the file
and the line; a kit layer name that stands with two numbers, and two of our names
that would share one number, are refused.  The copies of the .lyp are written to
tmp at test time; nothing of the kit is committed.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from drevslice import pdk
from drevslice.rules import rules

from harness import copy_project, env_for

import subprocess
import sys


def kit() -> str:
    return rules()["kit"]


def lyp_lines() -> list[str]:
    return pdk.lyp_path(kit()).read_text().splitlines()


def entry_line(lines: list[str], kit_name: str) -> int:
    """0-based index of the line holding the .lyp entry '<kit_name> - L/D'."""
    pat = re.compile(r"<name>" + re.escape(kit_name) + r" - \d+/\d+</name>")
    hits = [i for i, ln in enumerate(lines) if pat.search(ln)]
    assert len(hits) == 1, f"{kit_name}: expected one entry in the kit's .lyp, found {len(hits)}"
    return hits[0]


def write_copy(tmp_path: Path, lines: list[str]) -> Path:
    p = tmp_path / f"{kit()}.lyp"
    p.write_text("\n".join(lines) + "\n")
    return p


# ------------------------------------------------------------------ the kit itself
def test_kit_layers_load():
    L = pdk.layers()
    wanted = rules()["layers"]
    assert set(L.numbers) == set(wanted)
    # every number is the one the kit's file gives that name
    table = pdk.parse_lyp(pdk.lyp_path(kit()))
    for ours, kits in wanted.items():
        assert L[ours] == table[kits]
    assert len(set(L.numbers.values())) == len(L.numbers)


def test_wrong_kit_name_names_the_path(monkeypatch):
    with pytest.raises(pdk.KitError) as e:
        pdk.kit_dir("nokit")
    expected = str(pdk.pdk_root() / "nokit" / "libs.tech")
    assert "nokit" in str(e.value) and expected in str(e.value)
    with pytest.raises(pdk.KitError) as e:
        pdk.lyp_path("nokit")
    assert expected in str(e.value)


def test_wrong_kit_name_stops_the_build(tmp_path):
    """The build of a copy with the kit set to `nokit` stops with the path in its error."""
    copy = copy_project(tmp_path / "p")
    env = env_for(copy)
    env["DREVSLICE_KIT"] = "nokit"
    p = subprocess.run([sys.executable, "-m", "drevslice.build", "feyn_1"], cwd=copy, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert str(pdk.pdk_root() / "nokit" / "libs.tech") in p.stderr
    assert not (copy / "build" / "gds" / "drevslice__feyn_1.gds").exists()


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_dir(kit())


def test_missing_layer_file_names_it(tmp_path, monkeypatch):
    fake = tmp_path / "root" / kit() / "libs.tech"
    fake.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "root"))
    with pytest.raises(pdk.KitError) as e:
        pdk.lyp_path(kit())
    assert f"{kit()}.lyp" in str(e.value) and "missing" in str(e.value)


def test_unchanged_copy_loads(tmp_path):
    """The control for the garbled copies below: an unchanged copy loads."""
    p = write_copy(tmp_path, lyp_lines())
    L = pdk.load_layers(kit(), rules()["layers"], lyp=p)
    assert L.numbers == pdk.layers().numbers


# ------------------------------------------------------------------ garbled lines
GARBLES = [
    "li1.pin - 67/x16",     # a letter in the datatype
    "li1.pin - 67/",        # datatype missing
    "li1.pin - 67 16",      # no slash
    "li1.pin -67/16",       # separator damaged
    "li1 pin - 67/16",      # name damaged
    "li1.pin - 67/16/2",    # extra field
    "li1.pin 67/16",        # separator gone
    "li1.pin",              # numbers gone
]


@pytest.mark.parametrize("garbled", GARBLES)
def test_garbled_layer_line_names_file_and_line(tmp_path, garbled):
    lines = lyp_lines()
    i = entry_line(lines, "li1.pin")
    lines[i] = lines[i].replace(re.search(r"<name>(.*?)</name>", lines[i])[1], garbled)
    p = write_copy(tmp_path, lines)
    with pytest.raises(pdk.KitError) as e:
        pdk.load_layers(kit(), rules()["layers"], lyp=p)
    assert f"{p}:{i + 1}" in str(e.value), f"error does not name {p}:{i + 1}: {e.value}"


def test_garbled_line_of_a_layer_we_do_not_use_still_stops(tmp_path):
    """A damaged file is not trusted for the other names either."""
    lines = lyp_lines()
    i = entry_line(lines, "pwell.res")
    lines[i] = lines[i].replace("pwell.res - 64/13", "pwell.res - 64/1#3")
    p = write_copy(tmp_path, lines)
    with pytest.raises(pdk.KitError) as e:
        pdk.load_layers(kit(), rules()["layers"], lyp=p)
    assert f"{p}:{i + 1}" in str(e.value)


# ------------------------------------------------------------------ ambiguous numbers
def test_name_with_two_numbers_is_rejected(tmp_path):
    lines = lyp_lines()
    i = entry_line(lines, "li1.drawing")
    # a second entry for li1.drawing with other numbers, right after the first
    lines.insert(i + 1, lines[i].replace("li1.drawing - 67/20", "li1.drawing - 67/21"))
    p = write_copy(tmp_path, lines)
    assert pdk.parse_lyp(p)["li1.drawing"] is None
    with pytest.raises(pdk.KitError, match="li1.drawing.*more than one number"):
        pdk.load_layers(kit(), rules()["layers"], lyp=p)


def test_name_repeated_with_the_same_number_is_accepted(tmp_path):
    """The other side of the limit: the same name with the same number twice is no ambiguity."""
    lines = lyp_lines()
    i = entry_line(lines, "li1.drawing")
    lines.insert(i + 1, lines[i])
    p = write_copy(tmp_path, lines)
    assert pdk.load_layers(kit(), rules()["layers"], lyp=p)["li1"] == (67, 20)


def test_two_of_our_names_sharing_one_number_are_rejected(tmp_path):
    lines = lyp_lines()
    i = entry_line(lines, "met1.drawing")
    lines[i] = lines[i].replace("met1.drawing - 68/20", "met1.drawing - 67/20")  # li1's numbers
    p = write_copy(tmp_path, lines)
    with pytest.raises(pdk.KitError, match=r"share 67/20"):
        pdk.load_layers(kit(), rules()["layers"], lyp=p)


def test_sharing_with_a_layer_we_do_not_use_is_accepted(tmp_path):
    """Only our own names must be distinct: met1.drawing moved onto an unused number loads."""
    lines = lyp_lines()
    i = entry_line(lines, "met1.drawing")
    lines[i] = lines[i].replace("met1.drawing - 68/20", "met1.drawing - 68/21")
    p = write_copy(tmp_path, lines)
    assert pdk.load_layers(kit(), rules()["layers"], lyp=p)["met1"] == (68, 21)


def test_two_of_our_names_for_one_kit_name_are_rejected(tmp_path):
    wanted = dict(rules()["layers"])
    wanted["li1_again"] = wanted["li1"]
    with pytest.raises(pdk.KitError, match="share"):
        pdk.load_layers(kit(), wanted)


def test_layer_missing_from_the_kit_is_rejected(tmp_path):
    wanted = dict(rules()["layers"])
    wanted["bogus"] = "nolayer.drawing"
    with pytest.raises(pdk.KitError, match="nolayer.drawing"):
        pdk.load_layers(kit(), wanted)


def test_empty_layer_file_is_rejected(tmp_path):
    p = tmp_path / "empty.lyp"
    p.write_text("<layer-properties>\n</layer-properties>\n")
    with pytest.raises(pdk.KitError, match="no layer entries"):
        pdk.parse_lyp(p)
