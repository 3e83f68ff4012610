"""Gate 4 (function after extraction, and the CDL before layout): the judging
function on planted values (each swing limit just inside and just outside, at each
end, per output and per corner, worst values on unequal inputs in both orders), the
Verilog model against the rule table's logic, the deck's connection by position and
by name, garbled and missing inputs, an absent tool, and the whole gate on copies
with fault patches: inputs swapped in a layout (caught after extraction), ports
exchanged on a CDL's .subckt line (caught by the CDL simulation by position)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import FAULTS, apply_patch, copy_project, env_for

from drevslice import logic
from drevslice.rules import ports
from drevslice.signoff import func as F

SWING = {"high_min": 0.95, "low_max": 0.05}
CODES = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]
VDD = 1.8


def model(codes=CODES):
    return [{"Q": a ^ b, "Q_N": 1 - (a ^ b)} for a, b in codes]


def ideal(codes=CODES, vdd=VDD):
    return [{o: v * vdd for o, v in m.items()} for m in model(codes)]


def judge(samples, vdd=VDD, corner="c"):
    return F.judge_corner(corner, vdd, samples, model(), CODES, SWING)


# ------------------------------------------------------------------ classify / limits
@pytest.mark.parametrize("frac,want", [(0.9501, 1), (0.95, 1), (0.9499, None), (0.0499, 0), (0.05, 0),
                                       (0.0501, None), (0.5, None), (1.0, 1), (0.0, 0)])
def test_classify_limits(frac, want):
    assert F.classify(frac * VDD, VDD, 0.95, 0.05) == want


def test_ideal_waveforms_pass():
    r = judge(ideal())
    assert r.ok and not r.misses


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("end", ["high", "low"])
@pytest.mark.parametrize("inside", [True, False])
def test_one_output_one_end_just_past_or_inside(output, end, inside):
    """One output misses (or just reaches) the swing at one end; every other sample is ideal."""
    s = ideal()
    want = model()
    k = next(i for i, m in enumerate(want) if m[output] == (1 if end == "high" else 0))
    frac = (0.9501 if inside else 0.9499) if end == "high" else (0.0499 if inside else 0.0501)
    s[k][output] = frac * VDD
    r = judge(s)
    assert r.ok == inside, r.misses
    if not inside:
        assert len(r.misses) == 1 and r.misses[0].startswith(output + " ")
    worst = r.worst_high if end == "high" else r.worst_low
    assert abs(worst[0] - frac) < 1e-12 and worst[1].startswith(output + " ")


@pytest.mark.parametrize("failing", ["tt", "ss"])
def test_one_corner_fails_the_other_passes(failing):
    good = judge(ideal(), corner="tt" if failing == "ss" else "ss")
    bad_s = ideal(vdd=1.6)
    bad_s[1]["Q"] = 0.94 * 1.6
    bad = judge(bad_s, vdd=1.6, corner=failing)
    assert good.ok and not bad.ok
    for order in ([good, bad], [bad, good]):
        assert F.verdict(order) is False
    assert F.verdict([good]) is True
    assert F.verdict([]) is False


def test_worst_values_unequal_inputs_both_orders():
    s = ideal()
    highs = [k for k, m in enumerate(model()) if m["Q"] == 1]          # Q high at codes 1 and 3
    lows = [k for k, m in enumerate(model()) if m["Q"] == 0]
    for a, b in ((0.97, 0.99), (0.99, 0.97)):
        s = ideal()
        s[highs[0]]["Q"], s[highs[1]]["Q"] = a * VDD, b * VDD
        r = judge(s)
        assert abs(r.worst_high[0] - min(a, b)) < 1e-12
    for a, b in ((0.01, 0.03), (0.03, 0.01)):
        s = ideal()
        s[lows[0]]["Q"], s[lows[1]]["Q"] = a * VDD, b * VDD
        r = judge(s)
        assert abs(r.worst_low[0] - max(a, b)) < 1e-12


def test_simulation_against_model_mismatch_fails():
    s = ideal()
    s[1]["Q"], s[1]["Q_N"] = 0.0, VDD        # both outputs full swing but the wrong way
    r = judge(s)
    assert not r.ok and len(r.misses) == 2 and all("Verilog model" in m for m in r.misses)


def test_model_x_fails():
    m = model()
    m[2]["Q"] = "x"
    r = F.judge_corner("c", VDD, ideal(), m, CODES, SWING)
    assert not r.ok


def test_an_end_never_exercised_fails():
    codes = [(0, 0), (0, 0)]
    m = [{"Q": 0, "Q_N": 1}] * 2
    r = F.judge_corner("c", VDD, [{"Q": 0.0, "Q_N": VDD}] * 2, m, codes, SWING)
    assert not r.ok and any("untested" in x for x in r.misses)


def test_sample_count_mismatch_fails():
    with pytest.raises(F.FuncError):
        F.judge_corner("c", VDD, ideal()[:-1], model(), CODES, SWING)
    with pytest.raises(F.FuncError):
        F.judge_corner("c", VDD, [], [], [], SWING)
    s = ideal()
    del s[0]["Q_N"]
    with pytest.raises(F.FuncError):
        judge(s)


def test_model_against_table():
    codes = [(0, 0), (0, 1)]
    table = [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}]
    assert F.model_against_table(table, table, codes) == []
    bad = [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 1}]
    m = F.model_against_table(bad, table, codes)
    assert len(m) == 1 and m[0].startswith("Q_N at code 01")
    xs = [{"Q": 0, "Q_N": 1}, {"Q": "x", "Q_N": 0}]
    assert len(F.model_against_table(xs, table, codes)) == 1
    with pytest.raises(F.FuncError):
        F.model_against_table(table[:1], table, codes)
    with pytest.raises(F.FuncError):
        F.model_against_table([{"Q": 0}, table[1]], table, codes)


# ------------------------------------------------------------------ the deck
def _x_line(text: str, k: int) -> list[str]:
    x = [ln for ln in text.splitlines() if ln.startswith(f"X{k} ")]
    assert len(x) == 1, text
    return x[0].split()[1:-1]


@pytest.mark.parametrize("c", ["feyn_1", "fred_1"])
def test_deck_by_position_ignores_the_subckt_names(tmp_path, c):
    """A netlist whose .subckt line lists the ports in another order: by position the
    rule table's order is kept (the stimulus lands on the wrong nets); by name the
    nodes follow the .subckt line."""
    order = ports(c)
    shuffled = order[2:3] + order[1:2] + order[0:1] + order[3:]        # first and third exchanged
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(shuffled)}\n.ends\n")
    codes = logic.walk_codes(c)
    text, info = F.deck(c, [F.Netlist("pos", net, True)], "tt_025C_1v80", codes)
    by_pos = dict(zip(order, _x_line(text, 0)))
    text, info = F.deck(c, [F.Netlist("name", net, False)], "tt_025C_1v80", codes)
    by_name = dict(zip(shuffled, _x_line(text, 0)))
    assert by_pos == by_name                                  # the same node for each rule-table pin ...
    assert _x_line(text, 0) != list(by_pos[p] for p in order)  # ... but in the other order on the X line
    assert by_pos[order[0]] == f"in_{order[0].lower()}"
    assert set(info["outs"]["name"]) == set(F.cell(c)["outputs"])


def test_deck_two_netlists_share_the_sources(tmp_path):
    c = "fred_1"
    order = ports(c)
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(f".subckt {F.full_name(c)} {' '.join(reversed(order))}\n.ends\n")
    b.write_text(f".subckt {F.full_name(c)}__1 {' '.join(order)}\n.ends\n")
    text, info = F.deck(c, [F.Netlist("x", a, False), F.Netlist("y", b, True)], "tt_025C_1v80", logic.walk_codes(c))
    x0, x1 = _x_line(text, 0), _x_line(text, 1)
    assert list(reversed(x0))[:len(F.cell(c)["inputs"])] == x1[:len(F.cell(c)["inputs"])]
    assert set(info["outs"]["x"].values()).isdisjoint(info["outs"]["y"].values())
    assert sum(1 for ln in text.splitlines() if ln.startswith("Vin_")) == len(F.cell(c)["inputs"])


def test_deck_stimulus_follows_the_codes(tmp_path):
    """Each input source's levels at the end of each code are the code's rail values."""
    c = "fred_1"
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(ports(c))}\n.ends\n")
    codes = logic.walk_codes(c)
    text, info = F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", codes)
    vdd = info["vdd"]
    for ln in text.splitlines():
        if not ln.startswith("Vin_"):
            continue
        pin = next(p for p in F.cell(c)["inputs"] if ln.split()[0] == f"Vin_{p.lower()}")
        nums = [float(x) for x in ln[ln.index("pwl(") + 4:ln.rindex(")")].split()]
        pts = list(zip(nums[::2], nums[1::2]))
        for k, code in enumerate(codes):
            tend = F.T0 + k * F.PERIOD
            level = [v for t, v in pts if t <= tend][-1]
            assert level == logic.pin_values(c, code)[pin] * vdd, (pin, k)


def test_deck_port_count_and_names_checked(tmp_path):
    c = "feyn_1"
    net = tmp_path / "n.spice"
    net.write_text(f".subckt {F.full_name(c)} {' '.join(ports(c)[:-1])}\n.ends\n")
    with pytest.raises(F.FuncError, match="ports"):
        F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", logic.walk_codes(c))
    with pytest.raises(F.FuncError, match="unconnected|not in the netlist"):
        F.deck(c, [F.Netlist("n", net, False)], "tt_025C_1v80", logic.walk_codes(c))
    net.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(F.FuncError, match="no .subckt"):
        F.deck(c, [F.Netlist("n", net, True)], "tt_025C_1v80", logic.walk_codes(c))
    with pytest.raises(F.FuncError, match="missing"):
        F.subckt_ports(tmp_path / "none.spice", F.full_name(c))


def test_renamed_copy(tmp_path):
    src = tmp_path / "a.spice"
    src.write_text("* x\n.subckt cellx A B\nX1 A B m\n.ends\n")
    out = F.renamed_copy(src, "cellx", "cellx__1", tmp_path / "b.spice")
    assert out.read_text() == "* x\n.subckt cellx__1 A B\nX1 A B m\n.ends\n"
    with pytest.raises(F.FuncError):
        F.renamed_copy(src, "celly", "celly__1", tmp_path / "c.spice")


# ------------------------------------------------------------------ garbled input
def test_icarus_output_parsing():
    good = "CODE 0 Q=0 Q_N=1\nCODE 1 Q=1 Q_N=0\nTB_DONE\n"
    assert F.parse_icarus(good, ["Q", "Q_N"], 2) == [{"Q": 0, "Q_N": 1}, {"Q": 1, "Q_N": 0}]
    for bad in (good.replace("TB_DONE", ""),                       # did not finish
                good.replace("CODE 1 Q=1 Q_N=0\n", ""),             # a code missing
                good.replace("Q=1 Q_N=0", "Q=1 Q_N=?"),             # unparsable field
                good.replace("Q=1 Q_N=0", "Q=1")):                  # an output missing
        with pytest.raises(F.FuncError):
            F.parse_icarus(bad, ["Q", "Q_N"], 2)


def test_waveform_file_missing_or_garbled(tmp_path):
    with pytest.raises(F.FuncError):
        F.read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "w.txt"
    for bad in (" time v(out_q)\n 0 1.8\n 1e-9 abc\n", " time v(out_q)\n 0 1.8\n 1e-9\n",
                " time v(out_q)\n", "", " time v(out_q)\n 0 nan\n"):
        p.write_text(bad)
        with pytest.raises(F.FuncError):
            F.read_wrdata(p)
    p.write_text(" time v(out_q)\n 0 1.8\n 1e-9 1.8\n")
    assert list(F.read_wrdata(p)["v(out_q)"]) == [1.8, 1.8]
    with pytest.raises(F.FuncError):        # a vector the gate asks for is not there
        F.sample(F.read_wrdata(p), {"Q_N": "v(out_qn)"}, 1)


def _path_without(tool: str, tmp: Path) -> str:
    """A PATH of one folder linking every program of the current PATH but `tool`."""
    d = tmp / "bin"
    d.mkdir()
    for folder in os.environ["PATH"].split(os.pathsep):
        if not folder or not Path(folder).is_dir():
            continue
        for src in Path(folder).iterdir():
            if src.name != tool and not (d / src.name).exists() and os.access(src, os.X_OK):
                (d / src.name).symlink_to(src)
    path = str(d)
    assert shutil.which(tool, path=path) is None
    return path


@pytest.mark.parametrize("tool", ["ngspice", "iverilog"])
def test_tool_absent_fails(tmp_path, tool):
    c = copy_project(tmp_path / "proj")
    env = env_for(c)
    env["PATH"] = _path_without(tool, tmp_path)
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c, env=env,
                       capture_output=True, text=True)
    assert p.returncode != 0
    rep = (c / "runs" / "reports" / "func.txt").read_text()
    assert f"tool '{tool}' is not on PATH" in rep and "RESULT: FAIL" in rep


def test_verilog_model_missing_fails(tmp_path):
    c = copy_project(tmp_path / "proj")
    (c / "cells" / "feyn_1" / "drevslice__feyn_1.v").unlink()
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    assert p.returncode != 0 and "is missing" in (c / "runs" / "reports" / "func.txt").read_text()


# ------------------------------------------------------------------ whole gate
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


def _gate(copy: Path, *args: str) -> tuple[subprocess.CompletedProcess, str]:
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", *args], cwd=copy,
                       env=env_for(copy), capture_output=True, text=True)
    rep = copy / "runs" / "reports" / "func.txt"
    assert rep.is_file(), p.stdout + p.stderr
    return p, rep.read_text()


def _section(rep: str, c: str) -> str:
    lines = rep.splitlines()
    start = next(k for k, ln in enumerate(lines) if ln.startswith(f"drevslice__{c}: "))
    end = next((k for k in range(start + 1, len(lines)) if lines[k] and not lines[k].startswith(" ")), len(lines))
    return "\n".join(lines[start:end])


# (patch, cell): two inputs swapped where the cell is asymmetric, in the layout's pin labels
LAYOUT_FAULTS = [("func_inputs_a_b_swapped", "feyn_1"), ("fred_1_func_inputs_c_a_swapped", "fred_1")]


@pytest.mark.parametrize("patch,c", LAYOUT_FAULTS)
def test_inputs_swapped_in_layout_is_caught_after_extraction(tmp_path, patch, c):
    copy = copy_project(tmp_path / "proj")
    apply_patch(copy, FAULTS / f"{patch}.patch")
    p, rep = _gate(copy, c)
    assert p.returncode != 0, rep
    assert "RESULT: FAIL" in rep and "ERROR" not in rep     # caught by the simulation, not by a crash
    sec = _section(rep, c)
    for corner in CORNERS:
        assert f"\n  {corner}: FAIL" in sec, sec           # after extraction, at both corners
        assert f"\n  CDL {corner}: PASS" in sec, sec       # the CDL is untouched
    assert "MISS" in sec


# (patch, cell): ports exchanged on the CDL's .subckt line; the devices and the layout unchanged.
# fred_1_cdl_c_a_swapped is the specification's planted patch (control C and data A).
CDL_FAULTS = [("fred_1_cdl_c_a_swapped", "fred_1"), ("cdl_ports_swapped", "feyn_1")]


@pytest.mark.parametrize("patch,c", CDL_FAULTS)
def test_cdl_ports_exchanged_fail_the_cdl_simulation(tmp_path, patch, c):
    copy = copy_project(tmp_path / "proj")
    apply_patch(copy, FAULTS / f"{patch}.patch")
    p, rep = _gate(copy, "--cdl-only", c)
    assert p.returncode != 0, rep
    assert "RESULT: FAIL" in rep and "ERROR" not in rep
    sec = _section(rep, c)
    for corner in CORNERS:
        assert f"\n  CDL {corner}: FAIL" in sec, sec
    assert "MISS" in sec and "after extraction: not run (--cdl-only)" in sec


def test_project_passes(tmp_path):
    """Every cell of the rule table (no cell named), both netlists, both corners."""
    from drevslice.rules import cell_names, cell
    copy = copy_project(tmp_path / "proj")
    p, rep = _gate(copy)
    assert p.returncode == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    logic_cells = [c for c in cell_names() if cell(c)["outputs"]]
    assert {"feyn_1", "fred_1"} <= set(logic_cells)
    for c in logic_cells:
        sec = _section(rep, c)
        assert "Verilog model (Icarus) against the rule table's logic at every code: PASS" in sec
        n = 2 ** len(logic.pairs(c))
        assert f"over all {n} dual-rail input codes" in sec
        for corner in CORNERS:
            assert f"\n  {corner}: PASS" in sec and f"\n  CDL {corner}: PASS" in sec, sec
