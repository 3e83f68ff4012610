"""The unmet list: UNMET.md parses, holds what issue 2 says it must, and an
unreadable list fails instead of printing nothing."""
from __future__ import annotations

import subprocess
import sys

import pytest

from drevslice import unmet
from drevslice.rules import ROOT

from harness import env_for

# What issue 2 says the list must hold (each must be a row's item), less what issue 5
# built (fred_1 and its planted patch).
# toff_1 and drrest_1 left the list with issue 7 (built and through every gate).
REQUIRED = ["drrest_2", "inv_1", "inv_2", "buf_4", "conb_1",
            "fill_1", "fill_2", "sizing comparison", "4-slice ALU macro",
            "ALU reference model", "routed block using every cell", "hd twin comparison",
            "3-transistor XOR Feynman variant", "8-bit stack", "remaining corners"]
# What issue 6 names as missing from the list (tap_1's datasheet, the third item it
# names, is written: cells/tap_1/datasheet.md, compared in tests/gate1_rebuild).
REQUIRED += ["rup wires 4 and 5 exchanged", "slice bijection check in both directions"]

GOOD = """# Unmet

Prose above the table.

| item | kind | reason |
|---|---|---|
| fred_1 | cell | not built |
| next | release | later |
"""


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "drevslice.unmet", *args], cwd=cwd,
                          env=env_for(ROOT), capture_output=True, text=True)


def test_committed_list_parses_and_holds_the_required_rows():
    rows = unmet.load()
    items = [r.item for r in rows]
    missing = [i for i in REQUIRED if i not in items]
    assert not missing, f"UNMET.md lacks {missing}"


def test_sizing_row_names_the_contradiction():
    r = {x.item: x for x in unmet.load()}["sizing comparison"]
    for words in ("section 3", "section 3.2.1", "1.26", "0.42"):
        assert words in r.reason


def test_cells_on_the_list_have_no_rule_table_row():
    """A cell listed as unbuilt must not be in the rule table (else the list is stale)."""
    from drevslice.rules import cell_names

    listed = {r.item for r in unmet.load() if r.kind == "cell"}
    assert not (listed & set(cell_names())), listed & set(cell_names())


def test_good_text_parses():
    rows = unmet.parse(GOOD)
    assert [(r.item, r.kind, r.reason, r.line) for r in rows] == [
        ("fred_1", "cell", "not built", 7), ("next", "release", "later", 8)]


def test_empty_table_parses_to_no_rows():
    assert unmet.parse("| item | kind | reason |\n|---|---|---|\n") == []


@pytest.mark.parametrize("text,line,words", [
    ("", None, "no table"),
    ("just prose\n", None, "no table"),
    ("| item | kind |\n|---|---|\n", 1, "header"),
    ("| item | kind | reason |\n| fred_1 | cell | x |\n", 2, "separator"),
    ("| item | kind | reason |\n", 1, "separator"),
    (GOOD.replace("| next | release | later |", "| next | release |"), 8, "3 cells"),
    (GOOD.replace("| next | release | later |", "| next | release | later | extra |"), 8, "3 cells"),
    (GOOD.replace("| next | release | later |", "| next | release | |"), 8, "empty cell"),
    (GOOD.replace("| next | release | later |", "| | release | later |"), 8, "empty cell"),
    (GOOD.replace("| next | release | later |", "| next | someday | later |"), 8, "unknown kind"),
    (GOOD.replace("| next | release | later |", "| next | release | later"), 8, "start and end"),
    (GOOD.replace("| next | release | later |", "| FRED_1 | cell | twice |"), 8, "already listed"),
    (GOOD + "trailing prose\n", 9, "after the table"),
    (GOOD + "\nprose after a blank\n", 10, "after the table"),
    (GOOD + "\n| x | cell | second table |\n", 10, "after the table"),
])
def test_garbled_list_fails_naming_the_line(text, line, words):
    with pytest.raises(unmet.UnmetError) as e:
        unmet.parse(text, "U.md")
    msg = str(e.value)
    assert words in msg
    if line is not None:
        assert f"U.md:{line}:" in msg


def test_cli_prints_the_list():
    p = run()
    assert p.returncode == 0, p.stderr
    assert "toff_1" in p.stdout and "item(s)" in p.stdout


def test_release_refuses_while_a_row_is_held(tmp_path):
    f = tmp_path / "U.md"
    f.write_text(GOOD)
    p = run("--release", "--file", str(f))
    assert p.returncode == 1
    assert "release refused" in p.stderr


def test_release_allowed_on_an_empty_table(tmp_path):
    f = tmp_path / "U.md"
    f.write_text("# nothing left\n\n| item | kind | reason |\n|---|---|---|\n")
    p = run("--release", "--file", str(f))
    assert p.returncode == 0, p.stderr


@pytest.mark.parametrize("content", [None, "", "| item | kind | reason |\n| a | cell | b |\n",
                                     b"\xff\xfe\x00garbage"])
def test_unreadable_or_missing_list_fails_print_and_release(tmp_path, content):
    f = tmp_path / "U.md"
    if isinstance(content, bytes):
        f.write_bytes(content)
    elif content is not None:
        f.write_text(content)
    for args in ((), ("--release",)):
        p = run(*args, "--file", str(f))
        assert p.returncode == 2, (args, p.stdout, p.stderr)
        assert "ERROR" in p.stderr and str(f) in p.stderr


def test_make_release_refuses_with_the_committed_list():
    p = subprocess.run(["make", "-s", "release", f"PY={sys.executable}"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0
    assert "release refused" in p.stderr
