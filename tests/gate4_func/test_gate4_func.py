"""Gate 4 (function after extraction): the judging function on planted values (each
swing limit just inside and just outside, at each end, per output and per corner,
worst values on unequal inputs in both orders), garbled and missing inputs, an
absent ngspice, and the whole gate on a copy with inputs A and B swapped in the
layout (fault patch)."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from harness import FAULTS, apply_patch, copy_project, env_for

from drevslice.char.measure import MeasureError, read_wrdata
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


def test_gray_codes():
    for n in (1, 2, 3):
        g = F.gray_codes(n)
        assert g[0] == g[-1] and len(set(g)) == 2 ** n
        assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in zip(g, g[1:]))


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
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "w.txt"
    p.write_text(" time v(out_q)\n 0 1.8\n 1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)
    p.write_text(" time v(out_q)\n 0 1.8\n 1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)
    p.write_text(" time v(out_q)\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)
    p.write_text(" time v(out_q)\n 0 1.8\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):        # a vector the gate asks for is not there
        F.sample(read_wrdata(p), {"Q_N": "v(out_qn)"}, 1)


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
    rep = (c / "reports" / "func.txt").read_text()
    assert f"tool '{tool}' is not on PATH" in rep and "RESULT: FAIL" in rep


def test_verilog_model_missing_fails(tmp_path):
    c = copy_project(tmp_path / "proj")
    (c / "cells" / "feyn_1" / "drevslice__feyn_1.v").unlink()
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    assert p.returncode != 0 and "is missing" in (c / "reports" / "func.txt").read_text()


# ------------------------------------------------------------------ whole gate
def test_inputs_a_b_swapped_in_layout_is_caught(tmp_path):
    c = copy_project(tmp_path / "proj")
    apply_patch(c, FAULTS / "func_inputs_a_b_swapped.patch")
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1"], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    rep = (c / "reports" / "func.txt").read_text()
    assert p.returncode != 0, rep
    assert "RESULT: FAIL" in rep
    # caught by the simulation, at both corners, not by a crash
    assert "ERROR" not in rep
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        assert f"  {corner}: FAIL" in rep
    assert "MISS" in rep


def test_project_passes(tmp_path):
    c = copy_project(tmp_path / "proj")
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.func", "feyn_1", "tap_1"], cwd=c,
                       env=env_for(c), capture_output=True, text=True)
    rep = (c / "reports" / "func.txt").read_text()
    assert p.returncode == 0, rep
    assert rep.rstrip().endswith("RESULT: PASS")
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        assert f"  {corner}: PASS" in rep
