"""Errors from the rule table, the specification, the kit's layer file and the gates'
command line stop a command with one line on stderr naming the file, the key or line
and what was expected, exit 2, and no traceback (drevslice.schema, drevslice.rules,
drevslice.cli.run_main).  Each case is a damaged copy of the file (written here, in a
scratch folder) given to `python -m drevslice.build` and to a gate."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from harness import ROOT

from drevslice import rules as Rm
from drevslice.rules import MissingKey, TableError

RULES = ROOT / "tech" / "rules.yaml"
SPEC = ROOT / "tech" / "specification.yaml"


def run(module: str, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    e = dict(os.environ)
    e["PYTHONPATH"] = str(ROOT)
    e["DREVSLICE_RUNS"] = str(Path(env.pop("_runs")) if env and "_runs" in env else "/nonexistent-runs")
    e.pop("DREVSLICE_TRACEBACK", None)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=e,
                          capture_output=True, text=True)


def one_line(p: subprocess.CompletedProcess) -> str:
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert "Traceback" not in p.stderr + p.stdout, p.stderr
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1, p.stderr
    return lines[0]


def damaged(tmp_path: Path, src: Path, old: str, new: str) -> Path:
    text = src.read_text()
    assert len(re.findall(old, text, flags=re.M)) == 1, old
    f = tmp_path / src.name
    f.write_text(re.sub(old, new, text, flags=re.M))
    return f


RULE_CASES = [
    # (pattern, replacement, what the line must name)
    (r"^    sites: 7$", "    sites: seven", ["rules.yaml", "cells.feyn_1.sites", "whole number", "'seven'"]),
    (r"^    sites: 7$", "    sites: 0", ["cells.feyn_1.sites", "whole number >= 1"]),
    (r"^  li_width: 0\.17 ", "  li_width: abc ", ["rules.li_width", "a number", "'abc'"]),
    (r"^  li_width: 0\.17 ", "  li_width: -0.17 ", ["rules.li_width", "> 0"]),
    (r"^    function: \"Feynman.*$", "", ["cells.feyn_1.function", "missing"]),
    (r"^  tap_pitch_sites: 64$", "  tap_pitch_sites: 64.5", ["latchup.tap_pitch_sites", "whole number"]),
    (r"^    role: logic\n    function: \"Feynman", "    role: logik\n    function: \"Feynman",
     ["cells.feyn_1.role", "one of"]),
    (r"^grid: 0\.005 ", "grid: [0.005 ", ["rules.yaml", "line ", "not readable YAML"]),
    (r"^      nfet: \{model: nfet_01v8, w: 1\.26, l: 0\.15\}\n      pfet: \{model: pfet_01v8, w: 0\.42, l: 0\.15\}\n  fred_1",
     "      nfet: {model: nfet_01v8, w: 1.26}\n      pfet: {model: pfet_01v8, w: 0.42, l: 0.15}\n  fred_1",
     ["cells.feyn_1.devices.nfet.l", "missing"]),
]


@pytest.mark.parametrize("old,new,names", RULE_CASES, ids=[str(i) for i in range(len(RULE_CASES))])
def test_rule_table_error_is_one_line(tmp_path, old, new, names):
    f = damaged(tmp_path, RULES, old, new)
    line = one_line(run("drevslice.build", "feyn_1", env={"DREVSLICE_RULES": str(f), "_runs": str(tmp_path / "runs")}))
    for n in names:
        assert n in line, (n, line)


@pytest.mark.parametrize("module,args", [("drevslice.signoff.drc", ["feyn_1"]), ("drevslice.signoff.lvs", ["feyn_1"]),
                                         ("drevslice.views.lef", ["feyn_1"]),
                                         ("drevslice.char.characterise", ["--cell", "feyn_1"])])
def test_rule_table_error_stops_a_gate_in_one_line(tmp_path, module, args):
    old, new, names = RULE_CASES[0]
    f = damaged(tmp_path, RULES, old, new)
    line = one_line(run(module, *args, env={"DREVSLICE_RULES": str(f), "_runs": str(tmp_path / "runs")}))
    for n in names:
        assert n in line, (n, line)


SPEC_CASES = [
    (r"^    vdd: 1\.80$", "    vdd: high", ["specification.yaml", "corners.tt_025C_1v80.vdd", "a number", "'high'"]),
    (r"^    rc: nom ", "    rc: typ ", ["corners.tt_025C_1v80.rc", "one of", "'typ'"]),
    (r"^  max_transition: 1\.5 ", "  max_transitions: 1.5 ", ["liberty_limits.max_transition", "missing"]),
    (r"^  input_transition: \[0\.02, 0\.06, 0\.2, 0\.6\]", "  input_transition: [0.02, fast]",
     ["characterisation.input_transition", "a list of numbers"]),
    (r"^  seed: 1$", "  seed: one", ["block.seed", "whole number"]),
]


@pytest.mark.parametrize("old,new,names", SPEC_CASES, ids=[str(i) for i in range(len(SPEC_CASES))])
def test_specification_error_is_one_line(tmp_path, old, new, names):
    f = damaged(tmp_path, SPEC, old, new)
    p = run("drevslice.signoff.func", "--cdl-only", "feyn_1",
            env={"DREVSLICE_SPEC": str(f), "_runs": str(tmp_path / "runs")})
    # gate 4 writes its report and fails (exit 1) or stops before it (exit 2): never a pass
    text = p.stdout + p.stderr
    assert p.returncode != 0 and "Traceback" not in text, text
    hit = [ln for ln in text.splitlines() if all(n in ln for n in names)]
    assert hit, (names, text)


def test_a_key_read_later_names_file_and_key():
    with pytest.raises(MissingKey) as e:
        Rm.rules()["cells"]["feyn_1"]["no_such_key"]
    assert str(e.value) == "tech/rules.yaml: key 'cells.feyn_1.no_such_key' is missing"
    assert isinstance(e.value, KeyError) and isinstance(e.value, TableError)
    with pytest.raises(MissingKey, match=r"specification.yaml: key 'sdc.nope' is missing"):
        Rm.spec()["sdc"]["nope"]


def test_a_missing_table_names_the_file(tmp_path):
    line = one_line(run("drevslice.build", env={"DREVSLICE_RULES": str(tmp_path / "none.yaml"),
                                                "_runs": str(tmp_path / "runs")}))
    assert "none.yaml is missing" in line


def test_garbled_layer_file_is_one_line(tmp_path):
    """A kit (made-up name nokit) whose layer file has a garbled layer line: the build
    stops with one line naming the layer file and the line number."""
    kit = tmp_path / "pdk" / "nokit" / "libs.tech" / "klayout" / "tech"
    kit.mkdir(parents=True)
    real = Path(os.environ["PDK_ROOT"]) / Rm.rules()["kit"] / "libs.tech" / "klayout" / "tech" / f"{Rm.rules()['kit']}.lyp"
    text = real.read_text().splitlines()
    n = next(i for i, ln in enumerate(text) if "<name>li1.drawing - 67/20</name>" in ln)
    text[n] = text[n].replace("li1.drawing - 67/20", "li1.drawing - 67/2O")
    (kit / "nokit.lyp").write_text("\n".join(text) + "\n")
    line = one_line(run("drevslice.build", "feyn_1", env={"PDK_ROOT": str(tmp_path / "pdk"), "DREVSLICE_KIT": "nokit",
                                                          "_runs": str(tmp_path / "runs")}))
    assert f"nokit.lyp:{n + 1}:" in line and "unreadable layer entry" in line, line


GATES = ["drevslice.signoff.drc", "drevslice.signoff.lvs", "drevslice.signoff.func",
         "drevslice.signoff.lefcheck", "drevslice.signoff.libcheck", "drevslice.signoff.xor",
         "drevslice.signoff.block"]


@pytest.mark.parametrize("module,arg,names", [
    *((m, "feyn_1", ["expected CELL=FILE"]) for m in GATES),
    ("drevslice.signoff.drc", "nosuch_1=x.gds", ["nosuch_1", "no row in tech/rules.yaml"]),
    ("drevslice.signoff.lvs", "feyn_1=/nonexistent/x.gds", ["/nonexistent/x.gds is not a file"]),
])
def test_bad_gds_argument_is_one_line(tmp_path, module, arg, names):
    line = one_line(run(module, "--gds", arg, env={"_runs": str(tmp_path / "runs")}))
    for n in names:
        assert n in line, (n, line)


@pytest.mark.parametrize("module", ["drevslice.signoff.drc", "drevslice.signoff.xor"])
def test_given_file_without_the_cell_is_refused(tmp_path, module):
    import gdstk

    lib = gdstk.Library()
    lib.new_cell("drevslice__other")
    f = tmp_path / "other.gds"
    lib.write_gds(str(f))
    line = one_line(run(module, "--gds", f"feyn_1={f}", env={"_runs": str(tmp_path / "runs")}))
    assert "holds no cell drevslice__feyn_1" in line, line
    g = tmp_path / "garbled.gds"
    g.write_bytes(b"not a gds file at all")
    line = one_line(run(module, "--gds", f"feyn_1={g}", env={"_runs": str(tmp_path / "runs")}))
    assert "not a readable GDS" in line, line


# modules that name the committed reports/ folder, and why: drevslice.reports copies
# the run's reports there (make reports); the datasheet writer reads gate 4's
# committed reports (func.txt for the swing it states; drc.txt and lvs.txt for the
# tap cell's page); it writes cells/<cell>/datasheet.md only
NAMES_REPORTS = {"drevslice/reports.py": "writes (make reports)",
                 "drevslice/views/datasheet.py": "reads reports/func.txt, drc.txt, lvs.txt"}


def test_no_gate_writes_the_committed_reports():
    """Gates write runs/reports/ (drevslice.report.report_path); only drevslice.reports
    (make reports) writes into reports/.  Every run of a gate in a copy also checks
    that nothing outside runs/ and build/ changed (tests/harness.py)."""
    for f in sorted((ROOT / "drevslice").rglob("*.py")):
        rel = str(f.relative_to(ROOT))
        t = f.read_text()
        if re.search(r"""ROOT\s*/\s*["']reports["']""", t):
            assert rel in NAMES_REPORTS, rel
