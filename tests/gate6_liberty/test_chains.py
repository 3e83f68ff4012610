"""Gate 6, the pass-chain check (drevslice.signoff.libcheck.chains): chains of pass
cells timed by SPICE on the extracted netlists and by OpenSTA on a Liberty.

SPICE runs once per corner for the whole session (the `baseline` fixture: the check on
the committed Liberty, in the check's own run folder, where its results are kept with
their digest and read again by every later call); every other call of the check here
runs OpenSTA only, on a copy of the Liberty that a planted case (an edit script of
tests/gate6_liberty/cases/chains/chain_edits.py whose first line says '# deliberate test
bug') changed, and is compared with the baseline:

1. the ideal-ramp Liberty written before the chain check existed (committed copies in
   tests/gate6_liberty/cases/chains/) fails as optimistic at each corner;
2. one arc kind's delay tables (cell_rise and cell_fall of the groups it uses, both
   rails) times 1.3 fail that kind as too pessimistic, and no other kind's verdict moves;
3. per corner, edge and side, one judged entry pushed 0.5 % past its limit (below 1,
   above ratio_max) by a change of one value of one table its path reads fails alone,
   and the same entry 0.5 % inside passes;
4. SPICE results garbled in a copy of the run folder (a truncated JSON, a key missing,
   a chain's results removed, a NaN), and a stand-in ngspice that leaves no or a garbled
   waveform file, fail;
5. a slew past the input-transition index, and a load past the load index (the index's
   last point lowered in a copy), fail;
and the listed misses (tech/chain_pessimism.yaml's format, in scratch files) pass only
within 1 % of their listed ratio, a stale listing fails.  The parsers are tested on
fixed texts.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from harness import ROOT, fake_tool

from drevslice.char import liberty
from drevslice.rules import full_name, platform, spec
from drevslice.signoff.libcheck import chains as CH
from drevslice.tools import run_dir

CASES = ROOT / "tests" / "gate6_liberty" / "cases" / "chains"
sys.path.insert(0, str(CASES))
import chain_edits as ED  # noqa: E402

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
EDGES = ("rise", "fall")
RMAX = float(spec()["chain_check"]["ratio_max"])


def committed() -> dict[str, Path]:
    return {n: ROOT / platform()["views"]["liberty"].format(corner=n) for n in CORNERS}


class Run:
    def __init__(self, ok: bool, lines: list[str], entries: list[dict]):
        self.ok, self.lines, self.entries = ok, lines, entries

    @property
    def text(self) -> str:
        return "\n".join(self.lines)

    def errors(self) -> list[str]:
        return [ln for ln in self.lines if ln.startswith("ERROR") or ln.lstrip().startswith("ERROR")]

    def failures(self, corner: str) -> dict[tuple, str]:
        """(kind, depth, output, edge) -> verdict class of every judged entry that fails."""
        return {(e["kind"], e["depth"], e["output"], e["edge"]): ED.verdict_class(e)
                for e in self.entries if e["corner"] == corner and e["judged"] and not e["ok"]}

    def entry(self, corner: str, kind: str, depth: int, output: str, edge: str) -> dict:
        hits = [e for e in self.entries if (e["corner"], e["kind"], e["depth"], e["output"], e["edge"])
                == (corner, kind, depth, output, edge)]
        assert len(hits) == 1, (corner, kind, depth, output, edge)
        return hits[0]


class Baseline:
    """The check on the committed Liberty of every corner (`all`), and of each corner
    alone (`at[corner]`, as the planted runs are), in the run folder `rundir`."""

    def __init__(self, rundir: Path, all_: Run, at: dict[str, Run]):
        self.rundir, self.all, self.at = rundir, all_, at

    @property
    def entries(self) -> list[dict]:
        return self.all.entries


@pytest.fixture(scope="session")
def baseline() -> Baseline:
    """SPICE runs here, once per corner (or not at all when the run folder holds results
    of the same digest); the runs of each corner alone run OpenSTA only."""
    rundir = run_dir(*CH.RUN_DIR)
    r = Run(*CH.check(committed(), rundir))
    assert r.entries, "the check judged nothing:\n" + r.text
    at = {n: Run(*CH.check({n: committed()[n]}, rundir)) for n in CORNERS}
    return Baseline(rundir, r, at)


def key(e: dict) -> tuple:
    return (e["kind"], e["depth"], e["output"], e["edge"])


def planted(tmp: Path, rundir: Path, corner: str, edit: Path, listing: Path | None = None) -> Run:
    """The check at one corner on a copy of the committed Liberty changed by the edit
    script (OpenSTA only: the SPICE results are the baseline's)."""
    copy = tmp / f"planted_{corner}.lib"
    ED.apply(edit, committed()[corner], copy)
    return Run(*CH.check({corner: copy}, rundir, listing=listing))


def assert_no_spice_error(r: Run) -> None:
    assert not any("spice.json" in ln or "ngspice" in ln for ln in r.errors()), r.text


# ------------------------------------------------------------------ the product
def test_committed_liberty_passes(baseline):
    r = baseline.all
    assert r.ok, "\n".join(r.errors()[:40])
    for n in CORNERS:
        j = [e for e in r.entries if e["corner"] == n and e["judged"]]
        assert j and all(e["ok"] for e in j)


def test_every_kind_depth_output_and_edge_is_judged_or_reported(baseline):
    r = baseline.all
    st = CH.settings()
    kinds = [k.text for k in CH.kinds()]
    assert len(kinds) == 14
    for n in CORNERS:
        got = {key(e) for e in r.entries if e["corner"] == n}
        want = {(k, d, o, e) for k in kinds for d in st["depths"] for o in ("X", "X_N") for e in EDGES}
        assert got == want
        for e in r.entries:
            assert e["judged"] == (e["depth"] <= st["max_depth"])
            if not e["judged"]:
                assert e["verdict"] == CH.NOT_JUDGED and e["ok"]


def test_spice_results_are_kept_with_their_digest(baseline):
    rundir = baseline.rundir
    for n in CORNERS:
        data = CH.read_results(rundir / n / CH.RESULTS, CH.chains())
        assert len(data["digest"]) == 64
        for d in CH.settings()["depths"]:
            assert data["decks"][str(d)]["period_ns"] > 0


# ------------------------------------------------------------------ 1. the ideal-ramp Liberty
@pytest.mark.parametrize("corner", CORNERS)
def test_ideal_ramp_liberty_fails_optimistic(baseline, corner):
    rundir = baseline.rundir
    r = Run(*CH.check({corner: CASES / f"ideal_ramp_{corner}.lib"}, rundir))
    assert_no_spice_error(r)
    assert not r.ok
    opt = [e for e in r.entries if e["judged"] and e["verdict"] == "optimistic"]
    assert opt, r.text
    assert all(e["ratio"] < 1 for e in opt)
    assert any(": optimistic" in ln for ln in r.errors())


# ------------------------------------------------------------------ 2. one kind scaled by 1.3
@pytest.mark.parametrize("corner", CORNERS)
def test_one_kind_scaled_fails_too_pessimistic(baseline, tmp_path, corner):
    rundir, base = baseline.rundir, baseline.at[corner]
    case = ED.kind_scale(base.entries, corner, RMAX)
    assert case, f"no kind reaches past ratio_max {RMAX} with its delays times {ED.KIND_FACTOR}"
    ops = ED.kind_scale_ops(liberty.read(committed()[corner]), case)
    rails = {(op[2], op[3]) for op in ops}
    assert len(rails) >= 2, ops                     # both rails of the output pair
    edit = ED.write(tmp_path / "kind.edit", f"{case['kind']} delay tables times {ED.KIND_FACTOR}", ops)
    r = planted(tmp_path, rundir, corner, edit)
    assert_no_spice_error(r)
    assert not r.ok
    before, after = base.failures(corner), r.failures(corner)
    mine = {k: v for k, v in after.items() if k[0] == case["kind"]}
    assert "too pessimistic" in mine.values(), r.text
    for k, ratio in case["predicted"].items():
        assert abs(r.entry(corner, *k)["ratio"] - ratio) < 1e-4
        if ratio > RMAX * 1.001:
            assert after.get(k) == "too pessimistic"
    assert {k: v for k, v in after.items() if k[0] != case["kind"]} == \
        {k: v for k, v in before.items() if k[0] != case["kind"]}


# ------------------------------------------------------------------ 3. one entry at each limit
@pytest.mark.parametrize("side", ("low", "high"))
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_one_entry_just_past_a_limit_fails_alone(baseline, tmp_path, corner, edge, side):
    rundir, base = baseline.rundir, baseline.at[corner]
    case = ED.single_entry(base.entries, corner, edge, side, RMAX, liberty.read(committed()[corner]))
    assert case, f"{corner} {edge}: no judged entry can be moved past its {side} limit alone"
    e = case["entry"]
    before = base.failures(corner)
    for which in ("past", "inside"):
        edit = ED.write(tmp_path / f"{which}.edit",
                        f"{e['kind']} depth {e['depth']} {e['output']} {edge}: ratio to {case['target'][which]:.5f}",
                        ED.single_entry_ops(case, which))
        r = planted(tmp_path, rundir, corner, edit)
        assert_no_spice_error(r)
        got = r.entry(corner, e["kind"], e["depth"], e["output"], edge)
        assert abs(got["ratio"] / case["target"][which] - 1) < 2e-4, (got["ratio"], case["target"][which])
        want = dict(before)
        if which == "past":
            want[key(e)] = "optimistic" if side == "low" else "too pessimistic"
            assert not r.ok
        else:
            assert r.ok == base.ok, r.text
        assert r.failures(corner) == want


# ------------------------------------------------------------------ 4. SPICE results garbled
def _garble(path: Path, how: str) -> None:
    text = path.read_text()
    data = json.loads(text)
    tag = sorted(data["chains"])[0]
    if how == "truncated":
        path.write_text(text[: len(text) // 2])
        return
    if how == "digest_missing":
        del data["digest"]
    elif how == "chain_removed":
        del data["chains"][tag]
    elif how == "delay_missing":
        del data["chains"][tag]["delay_ns"][sorted(data["chains"][tag]["delay_ns"])[0]]
    elif how == "nan":
        k = sorted(data["chains"][tag]["delay_ns"])[0]
        data["chains"][tag]["delay_ns"][k] = float("nan")
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("how", ("truncated", "digest_missing", "chain_removed", "delay_missing", "nan"))
def test_garbled_spice_results_fail(baseline, tmp_path, how):
    rundir = baseline.rundir
    corner = CORNERS[0]
    copy = tmp_path / "runs"
    (copy / corner).mkdir(parents=True)
    shutil.copy2(rundir / corner / CH.RESULTS, copy / corner / CH.RESULTS)
    _garble(copy / corner / CH.RESULTS, how)
    r = Run(*CH.check({corner: committed()[corner]}, copy))
    assert not r.ok
    assert not r.entries
    err = r.errors()
    assert err and str(copy / corner / CH.RESULTS) in err[0], r.text


def test_the_digest_holds_the_netlists_in_any_element_order(tmp_path):
    a = "* x\n.subckt c A B VPWR\nX0 A B VPWR VPWR m w=1\nC0 A B 0.1f\nC1 VPWR A 0.2f\n.ends\n"
    b = "* x\n.subckt c A B VPWR\nX3 A B VPWR VPWR m w=1\nC0 A VPWR 0.2f\nC7 B A 0.1f\n.ends\n"
    assert CH.canonical(a) == CH.canonical(b)
    assert CH.canonical(a) != CH.canonical(a.replace("0.2f", "0.3f"))


@pytest.mark.parametrize("how", ("no_waveforms", "nan_waveforms", "short_waveforms"))
def test_a_spice_run_without_readable_waveforms_fails(tmp_path, monkeypatch, how):
    """A stand-in ngspice (a test input written here) that ends its control block but
    leaves no waveform file, or one with a NaN, or one without rows: an error."""
    write = {"no_waveforms": "",
             "nan_waveforms": "printf 'time v(x)\\n1e-9 nan\\n' > tran.txt\n",
             "short_waveforms": "printf 'time v(x)\\n' > tran.txt\n"}[how]
    path = fake_tool(tmp_path / "bin", "ngspice", f"# stand-in ngspice (test input)\n{write}echo {CH.DONE}\n")
    monkeypatch.setenv("PATH", path)
    corner = CORNERS[0]
    r = Run(*CH.check({corner: committed()[corner]}, tmp_path / "runs"))
    assert not r.ok and not r.entries
    err = r.errors()
    assert err and "tran.txt" in err[0], r.text
    assert not (tmp_path / "runs" / corner / CH.RESULTS).exists()


def test_a_missing_tool_fails(baseline, tmp_path, monkeypatch):
    from toolcases import path_without
    rundir = baseline.rundir
    monkeypatch.setenv("PATH", path_without(tmp_path / "bin", "sta"))
    corner = CORNERS[0]
    r = Run(*CH.check({corner: committed()[corner]}, rundir))
    assert not r.ok
    assert any("tool 'sta' is not on PATH" in ln for ln in r.errors()), r.text


# ------------------------------------------------------------------ 5. slews and loads past an index
@pytest.mark.parametrize("which", ("index_1", "index_2"))
@pytest.mark.parametrize("corner", CORNERS)
def test_a_slew_or_load_past_the_index_fails(baseline, tmp_path, corner, which):
    rundir, base = baseline.rundir, baseline.at[corner]
    res = CH.read_results(rundir / corner / CH.RESULTS, CH.chains())
    kind = "slew" if which == "index_1" else "load"
    largest = ED.largest_judged(base.entries, corner, res if kind == "slew" else None, kind)
    lib = liberty.read(committed()[corner])
    case = ED.index_case(lib, largest, which)
    assert case, f"{corner}: no {kind} lies past the second-last point of an index"
    edit = ED.write(tmp_path / f"{which}.edit", f"{full_name(case['cell'])} {which} last point lowered",
                    ED.index_ops(case, which))
    r = planted(tmp_path, rundir, corner, edit)
    assert_no_spice_error(r)
    assert not r.ok
    what = "input-transition" if which == "index_1" else "load"
    hits = [ln for ln in r.errors() if f"of {full_name(case['cell'])}'s {what} index" in ln]
    assert hits, r.text
    assert all("depth 4" not in ln and "depth 8" not in ln for ln in hits)


# ------------------------------------------------------------------ listed misses
def _listing(tmp: Path, items: list[dict]) -> Path:
    p = tmp / "chain_pessimism.yaml"
    p.write_text(yaml.safe_dump(items, sort_keys=False))
    return p


def test_listed_misses(baseline, tmp_path):
    corner = CORNERS[0]
    rundir, base = baseline.rundir, baseline.at[corner]
    case = ED.kind_scale(base.entries, corner, RMAX)
    assert case
    edit = ED.write(tmp_path / "kind.edit", f"{case['kind']} delay tables times {ED.KIND_FACTOR}",
                    ED.kind_scale_ops(liberty.read(committed()[corner]), case))
    plain = planted(tmp_path, rundir, corner, edit)
    new = {k: v for k, v in plain.failures(corner).items() if k not in base.failures(corner)}
    assert new and set(new.values()) == {"too pessimistic"}

    def item(k, ratio):
        return {"kind": k[0], "depth": k[1], "output": k[2], "edge": k[3], "corner": corner, "ratio": ratio}

    ratios = {k: plain.entry(corner, *k)["ratio"] for k in new}
    # listed at the ratio reached, or up to 1 % below it: they pass
    r = planted(tmp_path, rundir, corner, edit,
                _listing(tmp_path, [item(k, round(v / 1.009, 4)) for k, v in ratios.items()]))
    assert r.failures(corner) == base.failures(corner)
    assert r.ok == base.ok
    assert all(r.entry(corner, *k)["verdict"] == "listed" for k in new)
    # listed more than 1 % below the ratio reached: they fail
    k0 = sorted(new)[0]
    r = planted(tmp_path, rundir, corner, edit,
                _listing(tmp_path, [item(k, round(v / (1.011 if k == k0 else 1.0), 4)) for k, v in ratios.items()]))
    assert not r.ok
    assert r.failures(corner) == {**base.failures(corner), k0: "too pessimistic"}
    assert "past its listed" in r.entry(corner, *k0)["verdict"]
    # a listing of an entry within ratio_max, of one not judged, and below ratio_max: stale
    okk = next(key(e) for e in plain.entries if e["judged"] and e["verdict"] == "ok")
    deep = next(key(e) for e in plain.entries if not e["judged"])
    for extra, says in ((item(okk, 1.3), "stale listing: its ratio is"),
                        (item(deep, 1.3), "stale listing: no such entry is judged"),
                        (item(okk, 1.1), "is not past ratio_max")):
        r = planted(tmp_path, rundir, corner, edit,
                    _listing(tmp_path, [item(k, round(v, 4)) for k, v in ratios.items()] + [extra]))
        assert not r.ok
        assert any(says in ln for ln in r.errors()), r.text


@pytest.mark.parametrize("text, says", [
    ("- {kind: x}\n", "expected exactly the keys"),
    ("{a: 1}\n", "expected a list"),
    ("- {kind: 'feyn_1 B->Q when !A', depth: 1, output: X, edge: up, corner: c, ratio: 1.3}\n", "edge"),
    ("- {kind: 'feyn_1 B->Q when !A', depth: 0, output: X, edge: rise, corner: c, ratio: 1.3}\n", "depth"),
    ("- {kind: 'feyn_1 B->Q when !A', depth: 1, output: X, edge: rise, corner: c, ratio: .nan}\n", "ratio"),
    ("- {kind: k, depth: 1, output: X, edge: rise, corner: c, ratio: 1.3}\n"
     "- {kind: k, depth: 1, output: X, edge: rise, corner: c, ratio: 1.4}\n", "listed twice"),
    ("- [\n", "not readable YAML"),
])
def test_listing_reader_refuses(tmp_path, text, says):
    p = tmp_path / "l.yaml"
    p.write_text(text)
    with pytest.raises(CH.ChainCheckError, match=says):
        CH.read_listing(p)


def test_committed_listing_reads():
    assert isinstance(CH.read_listing(CH.LISTING), list)


# ------------------------------------------------------------------ the command line
def test_command_line_errors(tmp_path):
    env = {**os.environ, "PYTHONPATH": str(ROOT), "DREVSLICE_RUNS": str(tmp_path / "runs")}
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.libcheck.chains", "--lib", "nonsense"],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 2 and "expected CORNER=FILE" in p.stderr
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.libcheck.chains", "--lib",
                        f"{CORNERS[0]}={tmp_path / 'none.lib'}"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 1
    assert "is missing" in p.stdout and "RESULT: FAIL" in p.stdout
    assert (tmp_path / "runs" / "reports" / "chains.txt").is_file()


# ------------------------------------------------------------------ structure and parsers
def test_kinds_come_from_the_rule_table():
    from drevslice.char.chain import pass_cells
    from drevslice.rules import cell
    ks = CH.kinds()
    assert len(ks) == 14
    assert "feyn_1 B->Q when !A" in [k.text for k in ks] and "feyn_1 B->Q when A" in [k.text for k in ks]
    for k in ks:
        row = cell(k.cell)
        assert k.cell in pass_cells()
        assert k.pin in row["pass_inputs"] and k.pin in row["dual_rail"] and k.output in row["dual_rail"]


@pytest.mark.parametrize("depth", (1, 2, 4))
def test_a_chain_joins_output_pairs_to_input_pairs(depth):
    from drevslice.rules import cell
    rname, (ra, ran), (rx, rxn) = CH.restorer()
    for k, kind in enumerate(CH.kinds()):
        ch = CH.build_chain(kind, k, depth)
        dr = cell(kind.cell)["dual_rail"]
        stages = [i for i in ch.insts if i.role == "stage"]
        assert [i.role for i in ch.insts] == ["drv"] + ["stage"] * depth + ["end"]
        assert (ch.insts[0].conn[ra], ch.insts[0].conn[ran]) == ch.drive
        prev = (ch.insts[0].conn[rx], ch.insts[0].conn[rxn])
        for s in stages:
            assert (s.conn[kind.pin], s.conn[dr[kind.pin]]) == prev
            prev = (s.conn[kind.output], s.conn[dr[kind.output]])
        assert (ch.insts[-1].conn[ra], ch.insts[-1].conn[ran]) == prev
        # every other input held at the kind's when
        for s in stages:
            for pin, net in s.conn.items():
                if pin in cell(kind.cell)["inputs"] and pin not in (kind.pin, dr[kind.pin]):
                    assert net in ch.holds
        lo, hi = CH.levels(ch, 0), CH.levels(ch, 1)
        for n in ch.outs.values():
            assert lo[n] != hi[n]
        v = CH.verilog([ch], "m")
        assert v.count(full_name(kind.cell)) == depth and v.count(full_name(rname)) == 2


def test_the_period_grows_with_the_depth():
    ramp = 0.1e-9 / 0.6
    ps = [CH.period(d, ramp) for d in (1, 2, 4, 8)]
    assert ps == sorted(ps) and ps[0] > ramp
    assert [CH.tstep(d) for d in (1, 2)] == [5e-12, 1e-11]


REPORT = """Startpoint: k00d1_in_t (input port clocked by vclk)
Endpoint: k00d1_out_x (output port clocked by vclk)
Path Group: vclk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock vclk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.002717    0.100000    0.000000    0.000000 ^ k00d1_in_t (in)
               0.100000    0.000000    0.000000 ^ k00d1_drv/A (drevslice__drrest_1)
   0.014420    0.075840    0.090358    0.090358 v k00d1_drv/X_N (drevslice__drrest_1)
               0.075840    0.000000    0.090358 v k00d1_s0/B_N (drevslice__feyn_1)
   0.002717    0.054069    0.053639    0.143997 v k00d1_s0/Q_N (drevslice__feyn_1)
               0.054069    0.000000    0.143997 v k00d1_end/A_N (drevslice__drrest_1)
   0.005000    0.053885    0.052137    0.196134 ^ k00d1_end/X (drevslice__drrest_1)
               0.053885    0.000000    0.196134 ^ k00d1_out_x (out)
                                       0.196134   data arrival time

               0.000000 1000.000000 1000.000000   clock vclk (rise edge)
                                     999.803866   data required time
---------------------------------------------------------------------------------------
                                      -0.196134   data arrival time
"""


def test_parse_path_reads_a_report():
    p = CH.parse_path(REPORT, "test")
    assert p["start"] == "k00d1_in_t" and p["end"] == "k00d1_out_x"
    assert p["arrival"] == pytest.approx(0.196134)
    pts = p["points"]
    assert [x["pin"] for x in pts] == ["k00d1_in_t", "A", "X_N", "B_N", "Q_N", "A_N", "X", "k00d1_out_x"]
    assert pts[2]["cap"] == pytest.approx(0.01442) and pts[3]["cap"] is None
    assert pts[3]["slew"] == pytest.approx(0.07584) and pts[3]["inst"] == "k00d1_s0"
    assert pts[-2]["edge"] == "rise" and pts[2]["edge"] == "fall"


@pytest.mark.parametrize("bad, says", [
    ("No paths found.\n", "no path"),
    (REPORT.replace("0.196134   data arrival time\n\n", "0.196200   data arrival time\n\n", 1), "is not the time"),
    (REPORT.replace("0.053639    0.143997 v k00d1_s0/Q_N", "0.05x639    0.143997 v k00d1_s0/Q_N"), "cannot read"),
    (REPORT.replace("Cap        Slew", "Cap    Slw"), "column header"),
    (REPORT.replace("Endpoint:", "Endpt:"), "end points"),
    (REPORT.split("                                       0.196134   data arrival time")[0], "no data arrival"),
])
def test_parse_path_refuses(bad, says):
    with pytest.raises(CH.ChainCheckError, match=says):
        CH.parse_path(bad, "test")


LIB = """library (t) {
    lu_table_template ("d") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("drevslice__feyn_1") {
        pin ("Q") {
            timing () {
                related_pin : "B";
                when : "!A";
                cell_rise ("d") {
                    index_1 ("0.0200000, 0.6000000");
                    index_2 ("0.0010000, 0.0320000");
                    values ("1.0000000, 2.0000000", \\
                            "3.0000000, 4.0000000");
                }
                cell_fall ("d") {
                    index_1 ("0.0200000, 0.5000000");
                    index_2 ("0.0010000, 0.0400000");
                    values ("1.0000000, 2.0000000", \\
                            "3.0000000, 4.0000000");
                }
            }
        }
    }
}
"""


def test_index_limits_are_the_smallest_last_points():
    lib = liberty.parse(LIB)
    assert CH.index_limits(lib, "feyn_1", Path("t.lib")) == (0.5, 0.032)
    with pytest.raises(CH.ChainCheckError, match="no cell"):
        CH.index_limits(lib, "fred_1", Path("t.lib"))
    bad = liberty.parse(LIB.replace('variable_1 : "input_net_transition"',
                                    'variable_1 : "total_output_net_capacitance"'))
    with pytest.raises(CH.ChainCheckError, match="expected a template"):
        CH.index_limits(bad, "feyn_1", Path("t.lib"))


def test_edit_scripts_need_the_mark(tmp_path):
    p = tmp_path / "e.edit"
    p.write_text("scale x Q B - cell_rise 2\n")
    with pytest.raises(ED.EditError, match="deliberate test bug"):
        ED.read(p)


def test_edit_scripts_change_only_what_they_name(tmp_path):
    src, out = tmp_path / "a.lib", tmp_path / "b.lib"
    src.write_text(LIB)

    def tab(path, kind):
        g = liberty.parse(path.read_text()).one("cell", "drevslice__feyn_1").one("pin", "Q").one("timing")
        return liberty.table(g.one(kind))

    ED.apply(ED.write(tmp_path / "e.edit", "test", [["scale", "drevslice__feyn_1", "Q", "B", "!A", "cell_rise", 2]]),
             src, out)
    assert tab(out, "cell_rise")["values"] == [[2, 4], [6, 8]]
    assert tab(out, "cell_fall") == tab(src, "cell_fall")
    ED.apply(ED.write(tmp_path / "a.edit", "test", [["add", "drevslice__feyn_1", "Q", "B", "!A", "cell_rise", 1, 0,
                                                     0.5]]), src, out)
    assert tab(out, "cell_rise")["values"] == [[1, 2], [3.5, 4]]
    assert ED.weights([0, 1], [0, 2], 0.25, 1.0) == {(0, 0): 0.375, (0, 1): 0.375, (1, 0): 0.125, (1, 1): 0.125}
    ED.apply(ED.write(tmp_path / "i.edit", "test", [["index", "drevslice__feyn_1", "index_1", -1, 0.3]]), src, out)
    assert tab(out, "cell_rise")["index_1"] == [0.02, 0.3] and tab(out, "cell_fall")["index_1"] == [0.02, 0.3]
    with pytest.raises(ED.EditError, match="timing groups"):
        ED.apply(ED.write(tmp_path / "w.edit", "test", [["scale", "drevslice__feyn_1", "Q", "B", "A", "cell_rise", 2]]),
                 src, out)
