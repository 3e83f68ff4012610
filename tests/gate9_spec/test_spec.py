"""Gate 9: the SDC, derates, Liberty limits and corner-RC pairs in use agree with the
specification (tech/specification.yaml), the specification's own limits hold
(max_pass_depth, chain_check, input_max_transition), and the flows use its pass depth
and input max_transition; each check fails on a value one step past either side, on
a missing or garbled input, and on one corner, cell or pin wrong while the rest are
right."""
from __future__ import annotations

import copy
import re
import subprocess
import sys
from pathlib import Path

import pytest

from drevslice.char.characterise import input_limit, powered
from drevslice.passdepth import limit
from drevslice.pdk import kit_dir
from drevslice.tools import run
from drevslice.rules import ROOT, cell, cell_names, full_name, platform, rules, spec

from gate9_check import (KINDS, SpecError, derate_problems, flow_mismatches, liberty_cells_and_pins,
                         liberty_limits, liberty_mismatches, parse_liberty, parse_sdc,
                         powered_index_mismatches, rc_mismatches, sdc_mismatches, spec_limit_problems, unit)

SDC = ROOT / "platform" / "drevslice.sdc"
STEP = 0.001          # one step of a written limit or constraint: 1 ps, 1 fF
CORNERS = list(spec()["corners"])
LOGIC = [c for c in cell_names() if cell(c)["role"] == "logic"]


def kind_of(c: str) -> str:
    """'powered' for a cell with a device on a power pin (the characteriser's test), else 'pass'."""
    return "powered" if powered(c) else "pass"


# the rule table's first logic cell of each kind: the cells of the synthetic Liberty
KIND_CELLS = {k: [c for c in LOGIC if kind_of(c) == k][0] for k in KINDS
              if any(kind_of(c) == k for c in LOGIC)}


def sp() -> dict:
    return copy.deepcopy(spec())


def lib_path(corner: str, root: Path = ROOT) -> Path:
    return root / platform()["views"]["liberty"].format(corner=corner)


# ================================================================== SDC
def test_committed_sdc_is_the_one_written_from_the_specification():
    p = subprocess.run([sys.executable, "-m", "drevslice.views.sdc", "--check"], cwd=ROOT,
                       capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert p.returncode == 0, p.stdout + p.stderr


def test_sdc_values_equal_the_specification():
    assert sdc_mismatches(parse_sdc(SDC), spec()) == []


def _sdc_variant(tmp_path: Path, old: str, new: str | None) -> Path:
    text = SDC.read_text()
    lines = text.splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.startswith(old)]
    assert len(hits) == 1, f"{old!r} not once in {SDC}"
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    f = tmp_path / "v.sdc"
    f.write_text("\n".join(lines) + "\n")
    return f


def _fmt(v: float) -> str:
    return repr(round(v, 9))


def _sdc_value_cases():
    s, d = spec()["sdc"], spec()["derates"]
    c = s["clock"]["name"]
    return [
        ("create_clock", lambda v: f"create_clock -name {c} -period {_fmt(v)}", s["clock"]["period"]),
        ("set_input_delay", lambda v: f"set_input_delay {_fmt(v)} -clock {c} [all_inputs]", s["input_delay"]),
        ("set_output_delay", lambda v: f"set_output_delay {_fmt(v)} -clock {c} [all_outputs]", s["output_delay"]),
        ("set_input_transition", lambda v: f"set_input_transition {_fmt(v)} [all_inputs]", s["input_transition"]),
        ("set_load", lambda v: f"set_load {_fmt(v)} [all_outputs]", s["output_load"]),
        ("set_timing_derate -early", lambda v: f"set_timing_derate -early {_fmt(v)}", d["early"]),
        ("set_timing_derate -late", lambda v: f"set_timing_derate -late {_fmt(v)}", d["late"]),
    ]


@pytest.mark.parametrize("case", range(7))
def test_sdc_value_one_step_off_each_way_fails_and_just_inside_passes(tmp_path, case):
    start, line, want = _sdc_value_cases()[case]
    for v, ok in ((want + STEP, False), (want - STEP, False),
                  (want * (1 + 5e-7), True), (want * (1 - 5e-7), True), (want, True)):
        f = _sdc_variant(tmp_path, start, line(v))
        got = sdc_mismatches(parse_sdc(f), spec())
        assert (got == []) == ok, (start, v, got)


@pytest.mark.parametrize("start", ["create_clock", "set_input_delay", "set_output_delay",
                                   "set_input_transition", "set_load", "set_timing_derate -early",
                                   "set_timing_derate -late"])
def test_sdc_command_missing_fails(tmp_path, start):
    f = _sdc_variant(tmp_path, start, None)
    with pytest.raises(SpecError, match="no "):
        parse_sdc(f)


@pytest.mark.parametrize("garbled", [
    "create_clock -name vclk -period ten",
    "set_input_delay 1 -clock vclk [all_inputs",
    "set_load 0.005 [all_outputs] extra",
    "set_timing_derate -early",
    "set_timing_derate -erly 0.95",
    "set_max_fanout 4 [current_design]",
    "}",
])
def test_garbled_sdc_line_fails_naming_the_line(tmp_path, garbled):
    f = tmp_path / "g.sdc"
    lines = SDC.read_text().splitlines()
    lines.insert(5, garbled)
    f.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpecError) as e:
        parse_sdc(f)
    assert f"{f}:6:" in str(e.value)


def test_sdc_missing_file_and_doubled_command_fail(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        parse_sdc(tmp_path / "none.sdc")
    f = tmp_path / "d.sdc"
    f.write_text(SDC.read_text() + "set_load 0.005 [all_outputs]\n")
    with pytest.raises(SpecError, match="twice"):
        parse_sdc(f)


def test_sdc_clock_name_wrong_fails(tmp_path):
    c = spec()["sdc"]["clock"]
    f = _sdc_variant(tmp_path, "create_clock", f"create_clock -name other -period {c['period']}")
    assert any("clock name" in m for m in sdc_mismatches(parse_sdc(f), spec()))
    f = _sdc_variant(tmp_path, "set_output_delay",
                     f"set_output_delay {spec()['sdc']['output_delay']} -clock other [all_outputs]")
    assert any("output_delay clock" in m for m in sdc_mismatches(parse_sdc(f), spec()))


def sta_run(tmp_path: Path, lib: Path, sdc: Path) -> dict:
    """OpenSTA on a netlist of one pass cell (KIND_CELLS['pass']): reads the Liberty
    and the SDC, reports the clock and the delay of that cell's arc on the worst max
    and min paths, with the SDC's derates and again after unset_timing_derate.
    SpecError on any error, warning or missing report line."""
    c = KIND_CELLS["pass"]
    ins, outs = cell(c)["inputs"], cell(c)["outputs"]
    v = tmp_path / "top.v"
    v.write_text(
        "module top (" + ", ".join(ins + outs) + ");\n"
        + "".join(f"  input {p};\n" for p in ins) + "".join(f"  output {p};\n" for p in outs)
        + f"  {full_name(c)} u0 (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\nendmodule\n")
    tcl = tmp_path / "run.tcl"
    tcl.write_text(f"""read_liberty {lib}
read_verilog {v}
link_design top
read_sdc {sdc}
puts "CLOCK [get_name [get_clocks *]] [get_property [get_clocks *] period]"
puts "== derated max"
report_checks -path_delay max -format full -digits 6
puts "== derated min"
report_checks -path_delay min -format full -digits 6
unset_timing_derate
puts "== plain max"
report_checks -path_delay max -format full -digits 6
puts "== plain min"
report_checks -path_delay min -format full -digits 6
puts "== DONE"
""")
    # drevslice.tools.run: a missing sta, a crash or a run past the hang guard
    # (DREVSLICE_HANG_GUARD) is a ToolError naming sta; its log is sta.log
    p = run(["sta", "-no_init", "-exit", str(tcl)], tmp_path, "sta.log", check=False)
    out = p.stdout + p.stderr
    if p.returncode != 0 or "Error" in out or "Warning" in out or "== DONE" not in out:
        raise SpecError(f"OpenSTA failed on {sdc} (exit {p.returncode}):\n{out}")
    res = {}
    for line in out.splitlines():
        if line.startswith("CLOCK "):
            _, name, period = line.split()
            res["clock"] = (name, float(period))
    for part in ("derated max", "derated min", "plain max", "plain min"):
        sec = out.split(f"== {part}")[1].split("== ")[0]
        arcs = [ln.split() for ln in sec.splitlines() if f"({full_name(c)})" in ln and "u0/" in ln]
        if len(arcs) != 1:
            raise SpecError(f"OpenSTA report '{part}': expected one arc through u0, found {len(arcs)}:\n{sec}")
        res[part] = float(arcs[0][0])
    if "clock" not in res:
        raise SpecError(f"OpenSTA printed no clock:\n{out}")
    return res


def sta_mismatches(res: dict, s: dict) -> list[str]:
    out = []
    clk = s["sdc"]["clock"]
    if res["clock"][0] != clk["name"] or abs(res["clock"][1] - clk["period"]) > 1e-6:
        out.append(f"clock in use {res['clock']}, specification {clk['name']} {clk['period']}")
    for kind, k in (("max", "late"), ("min", "early")):
        plain, der = res[f"plain {kind}"], res[f"derated {kind}"]
        if plain <= 0:
            out.append(f"{kind} arc delay {plain} not positive: the derate cannot be seen")
            continue
        ratio = der / plain
        if abs(ratio - s["derates"][k]) > 1e-3:
            out.append(f"{k} derate in use {ratio:.5f} ({der} / {plain}), specification {s['derates'][k]}")
    return out


def test_sdc_and_derates_in_use_by_opensta(tmp_path):
    """OpenSTA reads the committed SDC with the tt Liberty and times a path through
    the pass cell of sta_run against the virtual clock; the delay ratio with and
    without the SDC's derates is the specification's late (max paths) and early (min paths) derate."""
    lib = lib_path(CORNERS[0])
    assert lib.is_file(), f"{lib}: Liberty missing (written by drevslice.char)"
    assert sta_mismatches(sta_run(tmp_path, lib, SDC), spec()) == []


def _sta_lib(tmp_path: Path) -> Path:
    """The synthetic Liberty (a test input written here) as a file for OpenSTA."""
    f = tmp_path / "sta_test.lib"
    f.write_text(synthetic_liberty(CORNERS[0]))
    return f


def test_opensta_check_control_and_wrong_derate(tmp_path):
    """On a small Liberty written here: the committed SDC passes; an SDC whose late
    derate is one step off fails (the ratio shows it), and so does an early one."""
    lib = _sta_lib(tmp_path)
    assert sta_mismatches(sta_run(tmp_path, lib, SDC), spec()) == []
    d = spec()["derates"]
    for start, new, words in (("set_timing_derate -late", f"set_timing_derate -late {d['late'] + 0.01}", "late"),
                              ("set_timing_derate -early", f"set_timing_derate -early {d['early'] - 0.01}", "early"),
                              ("create_clock", "create_clock -name vclk -period 9", "clock")):
        sub = tmp_path / start.split()[-1].strip("-")
        sub.mkdir(exist_ok=True)
        f = _sdc_variant(sub, start, new)
        got = sta_mismatches(sta_run(sub, lib, f), spec())
        assert len(got) == 1 and words in got[0], got


def test_opensta_check_fails_on_a_garbled_sdc_or_missing_liberty(tmp_path):
    lib = _sta_lib(tmp_path)
    f = _sdc_variant(tmp_path, "set_timing_derate -early", "set_timing_derate -erly 0.95")
    with pytest.raises(SpecError):
        sta_run(tmp_path, lib, f)
    with pytest.raises(SpecError):
        sta_run(tmp_path, tmp_path / "none.lib", SDC)


# ================================================================== derates
def test_specification_derates_are_sane():
    assert derate_problems(spec()) == []


@pytest.mark.parametrize("edit,words", [
    (lambda s: s["derates"].pop("early"), "early missing"),
    (lambda s: s["derates"].pop("late"), "late missing"),
    (lambda s: s.pop("derates"), "no derates"),
    (lambda s: s["derates"].update(early=1.0 + STEP), "early derate"),
    (lambda s: s["derates"].update(late=1.0 - STEP), "late derate"),
    (lambda s: s["derates"].update(early=1.0, late=1.0), None),
])
def test_derate_check(edit, words):
    s = sp()
    edit(s)
    got = derate_problems(s)
    if words is None:
        assert got == []
    else:
        assert any(words in g for g in got), got


def test_derate_missing_from_the_sdc_fails(tmp_path):
    f = _sdc_variant(tmp_path, "set_timing_derate -late", None)
    with pytest.raises(SpecError, match="derate_late"):
        parse_sdc(f)


# ================================================================== Liberty limits
def _lib_cells() -> dict[str, tuple[str, list[str], list[str]]]:
    """The Liberty's logic cells from the rule table: full name -> (kind, inputs, outputs)."""
    return {full_name(c): (kind_of(c), cell(c)["inputs"], cell(c)["outputs"]) for c in LOGIC}


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_limits_equal_the_specification(corner):
    p = lib_path(corner)
    assert p.is_file(), f"{p}: Liberty of corner {corner} missing"
    assert liberty_mismatches(liberty_limits(parse_liberty(p), p), spec(), corner) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_cells_and_pins_are_the_rule_tables(corner):
    p = lib_path(corner)
    lim = liberty_limits(parse_liberty(p), p)
    want = {k: (ins, outs) for k, (_, ins, outs) in _lib_cells().items()}
    assert liberty_cells_and_pins(lim, want) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_cell_kinds_are_the_flows(corner):
    """A cell of the Liberty has internal_power groups exactly when the characteriser
    takes it for a powered cell (drevslice.char.characterise.powered)."""
    p = lib_path(corner)
    lim = liberty_limits(parse_liberty(p), p)
    got = {c: ("powered" if v["powered"] else "pass") for c, v in lim["cells"].items() if c in _lib_cells()}
    assert got == {k: v[0] for k, v in _lib_cells().items()}


def _table(kind: str, template: str, index_1: list[float], index_2: list[float], value: float) -> str:
    row = '"' + ", ".join(_fmt(value) for _ in index_2) + '"'
    return (f"        {kind} ({template}) {{\n"
            f"          index_1 (\"{', '.join(_fmt(x) for x in index_1)}\") ;\n"
            f"          index_2 (\"{', '.join(_fmt(x) for x in index_2)}\") ;\n"
            f"          values ({', '.join(row for _ in index_1)}) ;\n        }}\n")


def synthetic_liberty(corner: str, s: dict | None = None, **over) -> str:
    """A small Liberty library written here from the specification and the rule table
    (a test input): one logic cell of each kind (KIND_CELLS), every output with one
    timing group of indexed tables from its cell's first pass input (else its first
    input), the powered cell's outputs with an internal_power group too.  Its limits are
    the specification's: input max_transition by kind, output max_transition, output
    max_capacitance the smaller of max_capacitance and the last load point.

    over: mt, mc {(cell, pin): value or None (left out)} for a pin's max_transition and
    max_capacitance; dmt, dmc the library's default_max_transition and
    default_max_capacitance (None: left out); index {kind: index_1 of that kind's cell};
    load: index_2 of every table; tu, cu, vdd, temp: units and nominal conditions."""
    s = s or spec()
    ll, ch = s["liberty_limits"], s["characterisation"]
    cn = s["corners"][corner]
    mt, mc = over.get("mt", {}), over.get("mc", {})
    index = {"pass": ch["input_transition"], "powered": ch["powered_input_transition"],
             **over.get("index", {})}
    load = over.get("load", ch["output_load"])
    out_cap = min(ll["max_capacitance"], load[-1])

    def line(key, v):
        return "" if v is None else f"      {key} : {_fmt(v)} ;\n"

    cells = []
    for kind, c in KIND_CELLS.items():
        row = cell(c)
        rel = (row.get("pass_inputs") or row["inputs"])[0]
        tpl = f"delay_{kind}"
        pins = []
        for p in row["inputs"]:
            v = mt.get((c, p), ll["input_max_transition"][kind])
            pins.append(f"    pin ({p}) {{\n      direction : input ;\n      capacitance : 0.002 ;\n"
                        f"{line('max_transition', v)}    }}\n")
        for p in row["outputs"]:
            v = mt.get((c, p), ll["max_transition"])
            w = mc.get((c, p), out_cap)
            fn = f"      function : \"{row['logic'][p]}\" ;\n" if p in row.get("logic", {}) else ""
            power = ""
            if kind == "powered":
                power = (f"      internal_power () {{\n        related_pin : \"{rel}\" ;\n"
                         + _table("rise_power", f"power_{kind}", index[kind], load, 0.001)
                         + _table("fall_power", f"power_{kind}", index[kind], load, 0.001) + "      }\n")
            pins.append(f"    pin ({p}) {{\n      direction : output ;\n{fn}{line('max_transition', v)}"
                        f"{line('max_capacitance', w)}{power}"
                        f"      timing () {{\n        related_pin : \"{rel}\" ;\n"
                        + _table("cell_rise", tpl, index[kind], load, 0.01)
                        + _table("cell_fall", tpl, index[kind], load, 0.012)
                        + _table("rise_transition", tpl, index[kind], load, 0.02)
                        + _table("fall_transition", tpl, index[kind], load, 0.02) + "      }\n    }\n")
        cells.append(f"  cell ({full_name(c)}) {{\n    area : 3.3 ;\n" + "".join(pins) + "  }\n")
    templates = "".join(
        f"  {group} ({name}_{kind}) {{\n    variable_1 : {v1} ;\n    variable_2 : total_output_net_capacitance ;\n"
        f"    index_1 (\"{', '.join(_fmt(x) for x in index[kind])}\") ;\n"
        f"    index_2 (\"{', '.join(_fmt(x) for x in load)}\") ;\n  }}\n"
        for kind in KIND_CELLS
        for group, name, v1 in (("lu_table_template", "delay", "input_net_transition"),
                                ("power_lut_template", "power", "input_transition_time")))
    dmt = over.get("dmt", ll["max_transition"])
    dmc = over.get("dmc", ll["max_capacitance"])
    return (f"/* test input */\nlibrary (drevslice__{corner}) {{\n"
            "  delay_model : table_lookup ;\n"
            f"  time_unit : \"{over.get('tu', '1ns')}\" ;\n"
            "  voltage_unit : \"1V\" ;\n"
            f"  capacitive_load_unit ({over.get('cu', '1, pf')}) ;\n"
            f"  nom_voltage : {over.get('vdd', cn['vdd'])} ;\n"
            f"  nom_temperature : {over.get('temp', cn['temp'])} ;\n"
            + ("" if dmt is None else f"  default_max_transition : {_fmt(dmt)} ;\n")
            + ("" if dmc is None else f"  default_max_capacitance : {_fmt(dmc)} ;\n")
            + templates + "".join(cells) + "}\n")


def _write(tmp_path, corner, **over) -> Path:
    f = tmp_path / f"{corner}.lib"
    f.write_text(synthetic_liberty(corner, **over))
    return f


def _lim(tmp_path, corner, **over):
    f = _write(tmp_path, corner, **over)
    return liberty_limits(parse_liberty(f), f)


def _pins(direction: str) -> list[tuple[str, str]]:
    """(kind, pin) of every input or output pin of the synthetic Liberty's cells."""
    return [(k, p) for k, c in KIND_CELLS.items() for p in cell(c)[direction]]


def _only(got: list[str], kind: str, pin: str) -> bool:
    """Every mismatch names the one pin (and there is one)."""
    return bool(got) and all(m.startswith(f"{full_name(KIND_CELLS[kind])}/{pin} ") for m in got)


def test_synthetic_liberty_holds_a_cell_of_each_kind():
    assert set(KIND_CELLS) == {"pass", "powered"}, KIND_CELLS


@pytest.mark.parametrize("corner", CORNERS)
def test_synthetic_liberty_control_passes(tmp_path, corner):
    f = _write(tmp_path, corner)
    lib = parse_liberty(f)
    lim = liberty_limits(lib, f)
    assert liberty_mismatches(lim, spec(), corner) == []
    assert powered_index_mismatches(lib, spec(), f) == []
    assert {c: v["powered"] for c, v in lim["cells"].items()} == {
        full_name(c): k == "powered" for k, c in KIND_CELLS.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind,pin", _pins("inputs"), ids=[f"{k}-{p}" for k, p in _pins("inputs")])
def test_input_max_transition_one_step_off_on_one_pin_fails(tmp_path, corner, kind, pin):
    """An input pin's max_transition is input_max_transition of its cell's kind: one
    step off either way fails on that pin alone, within printing noise passes."""
    want = spec()["liberty_limits"]["input_max_transition"][kind]
    c = KIND_CELLS[kind]
    for v, ok in ((want + STEP, False), (want - STEP, False), (want * (1 + 5e-7), True),
                  (want * (1 - 5e-7), True)):
        got = liberty_mismatches(_lim(tmp_path, corner, mt={(c, pin): v}), spec(), corner)
        assert (got == []) == ok, (kind, pin, v, got)
        if not ok:
            assert _only(got, kind, pin) and any(f"input_max_transition.{kind}" in m for m in got), got


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind,pin", _pins("inputs"), ids=[f"{k}-{p}" for k, p in _pins("inputs")])
def test_input_max_transition_of_the_other_kind_fails(tmp_path, corner, kind, pin):
    """A pin stating the other kind's input_max_transition fails on that pin alone."""
    other = [k for k in KINDS if k != kind][0]
    v = spec()["liberty_limits"]["input_max_transition"][other]
    got = liberty_mismatches(_lim(tmp_path, corner, mt={(KIND_CELLS[kind], pin): v}), spec(), corner)
    assert _only(got, kind, pin), got


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", KINDS)
def test_input_max_transition_not_on_the_index_fails(tmp_path, corner, kind):
    """The cell's index without the stated point fails on every input of that cell
    alone; so does a specification value between two index points that the Liberty
    states, and the specification check flags that value too."""
    s = spec()
    want = s["liberty_limits"]["input_max_transition"][kind]
    idx = list(s["characterisation"]["input_transition" if kind == "pass" else "powered_input_transition"])
    c = KIND_CELLS[kind]
    full = full_name(c)
    ins = cell(c)["inputs"]
    got = liberty_mismatches(_lim(tmp_path, corner, index={kind: [x for x in idx if x != want]}), s, corner)
    assert got and all("not a point of index_1" in m for m in got), got
    assert sorted({m.split(" ")[0] for m in got}) == sorted(f"{full}/{p}" for p in ins), got
    # a value between two points: the specification's and the Liberty's, off the index
    i = idx.index(want)
    between = (idx[i - 1] + idx[i]) / 2
    s2 = sp()
    s2["liberty_limits"]["input_max_transition"][kind] = between
    f = tmp_path / "between.lib"
    f.write_text(synthetic_liberty(corner, s2))
    got = liberty_mismatches(liberty_limits(parse_liberty(f), f), s2, corner)
    assert got and all("not a point of index_1" in m for m in got), got
    assert sorted({m.split(" ")[0] for m in got}) == sorted(f"{full}/{p}" for p in ins), got
    got = spec_limit_problems(s2)
    assert len(got) == 1 and f"input_max_transition.{kind}" in got[0] and "not a point" in got[0], got


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind,pin", _pins("outputs"), ids=[f"{k}-{p}" for k, p in _pins("outputs")])
def test_output_max_transition_one_step_off_on_one_pin_fails(tmp_path, corner, kind, pin):
    want = spec()["liberty_limits"]["max_transition"]
    c = KIND_CELLS[kind]
    for v, ok in ((want + STEP, False), (want - STEP, False), (want * (1 + 5e-7), True),
                  (want * (1 - 5e-7), True), (None, False)):
        got = liberty_mismatches(_lim(tmp_path, corner, mt={(c, pin): v}), spec(), corner)
        assert (got == []) == ok, (kind, pin, v, got)
        if not ok:
            assert len(got) == 1 and _only(got, kind, pin) and "max_transition" in got[0], got


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind,pin", _pins("outputs"), ids=[f"{k}-{p}" for k, p in _pins("outputs")])
def test_output_max_capacitance_inside_its_bounds(tmp_path, corner, kind, pin):
    """An output's max_capacitance: one step above the specification's max_capacitance
    (the load index reaching past it) fails, at it or one step below passes; one step
    above the last load point (below the specification's value) fails, at it or one step
    below passes; missing, 0 or below fails.  Each failure names that pin alone."""
    s = spec()
    cap = s["liberty_limits"]["max_capacitance"]
    load = list(s["characterisation"]["output_load"])
    c = KIND_CELLS[kind]
    wide = load[:-1] + [2 * cap]          # the load index reaching past max_capacitance
    assert load[-1] + STEP < cap, "the load index must end below max_capacitance for this test"
    cases = [(wide, cap + STEP, "specification's max_capacitance"), (wide, cap, None), (wide, cap - STEP, None),
             (load, load[-1] + STEP, "last load index point"), (load, load[-1], None),
             (load, load[-1] - STEP, None), (load, None, "no max_capacitance"), (load, 0.0, "not above 0"),
             (load, -STEP, "not above 0")]
    for ld, v, words in cases:
        got = liberty_mismatches(_lim(tmp_path, corner, load=ld, mc={(c, pin): v}), s, corner)
        if words is None:
            assert got == [], (kind, pin, v, got)
        else:
            assert len(got) == 1 and _only(got, kind, pin) and words in got[0], (v, got)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key,spec_key", [("dmt", "max_transition"), ("dmc", "max_capacitance")])
def test_library_default_limit_missing_or_one_step_off_fails(tmp_path, corner, key, spec_key):
    want = spec()["liberty_limits"][spec_key]
    name = {"dmt": "default_max_transition", "dmc": "default_max_capacitance"}[key]
    for v, ok in ((None, False), (want + STEP, False), (want - STEP, False), (want * (1 + 5e-7), True)):
        got = liberty_mismatches(_lim(tmp_path, corner, **{key: v}), spec(), corner)
        assert (got == []) == ok, (key, v, got)
        if not ok:
            assert len(got) == 1 and got[0].startswith(f"library: ") and name in got[0], got


@pytest.mark.parametrize("over,words", [
    ({"tu": "1ps"}, "time_unit"),
    ({"cu": "1, ff"}, "capacitive_load_unit"),
    ({"cu": "1000, ff"}, "capacitive_load_unit"),
])
def test_liberty_unit_wrong_fails(tmp_path, over, words):
    c = CORNERS[0]
    got = liberty_mismatches(_lim(tmp_path, c, **over), spec(), c)
    assert len(got) == 1 and words in got[0], got


def test_input_pin_without_max_transition_fails(tmp_path):
    c = CORNERS[0]
    for kind, pin in _pins("inputs"):
        got = liberty_mismatches(_lim(tmp_path, c, mt={(KIND_CELLS[kind], pin): None}), spec(), c)
        assert len(got) == 1 and _only(got, kind, pin) and "no max_transition" in got[0], got


def test_cell_without_indexed_tables_fails(tmp_path):
    """Inputs of a cell whose timing tables hold no index_1 (here: scalar tables)
    cannot be judged against the index and fail; outputs fail for want of index_2."""
    c = CORNERS[0]
    text = synthetic_liberty(c)
    text = "\n".join(ln for ln in text.splitlines() if not ln.strip().startswith(("index_1", "index_2")))
    f = tmp_path / "scalar.lib"
    f.write_text(text)
    got = liberty_mismatches(liberty_limits(parse_liberty(f), f), spec(), c)
    ins = [p for _, p in _pins("inputs")]
    assert sum("no timing table with an index_1" in m for m in got) == len(ins), got
    assert sum("no timing table with an index_2" in m for m in got) == len(_pins("outputs")), got


def test_table_index_from_its_template(tmp_path):
    """A table without its own index reads its template's: the control still passes, and
    a template without the stated point fails on the inputs of that kind's cell."""
    c = CORNERS[0]

    def without_table_indexes(text: str) -> str:      # the tables' own, not the templates'
        return "\n".join(ln for ln in text.splitlines() if not ln.startswith("          index_")) + "\n"

    f = tmp_path / "tpl.lib"
    f.write_text(without_table_indexes(synthetic_liberty(c)))
    assert liberty_mismatches(liberty_limits(parse_liberty(f), f), spec(), c) == []
    want = spec()["liberty_limits"]["input_max_transition"]["pass"]
    idx = [x for x in spec()["characterisation"]["input_transition"] if x != want]
    f.write_text(without_table_indexes(synthetic_liberty(c, index={"pass": idx})))
    got = liberty_mismatches(liberty_limits(parse_liberty(f), f), spec(), c)
    full = full_name(KIND_CELLS["pass"])
    assert sorted(m.split(" ")[0] for m in got) == sorted(f"{full}/{p}" for p in cell(KIND_CELLS["pass"])["inputs"])
    assert all("not a point of index_1" in m for m in got), got


@pytest.mark.parametrize("bad", CORNERS)
def test_one_corner_liberty_wrong_while_the_other_is_right(tmp_path, bad):
    """Each corner's Liberty is compared with its own corner: the wrong one fails alone."""
    other = [c for c in CORNERS if c != bad][0]
    vdd_other = spec()["corners"][other]["vdd"]
    temp_other = spec()["corners"][other]["temp"]
    res = {c: liberty_mismatches(_lim(tmp_path, c), spec(), c) for c in CORNERS}
    res[bad] = liberty_mismatches(_lim(tmp_path, bad, vdd=vdd_other), spec(), bad)
    assert res[other] == [] and any("nom_voltage" in m for m in res[bad])
    res[bad] = liberty_mismatches(_lim(tmp_path, bad, temp=temp_other), spec(), bad)
    assert res[other] == [] and any("nom_temperature" in m for m in res[bad])


def _first(pattern: str, new: str):
    return lambda t: re.sub(pattern, new, t, count=1)


@pytest.mark.parametrize("garble,words", [
    (_first(r"max_transition : [0-9.]+ ;", "max_transition 1.5 ;"), "expected ':' or '('"),
    (_first(r"max_capacitance : [0-9.]+ ;", "max_capacitance : ;"), "has no value"),
    (_first(r"direction : input ;", "direction : inptu ;"), "direction"),
    (_first(r"max_transition : ([0-9.]+) ;", r"max_transition : \g<1>x ;"), "not a number"),
    (_first(r"default_max_capacitance : ([0-9.]+) ;", r"default_max_capacitance : \g<1>x ;"), "not a number"),
    (lambda t: t[:-3], "not closed"),
    (lambda t: t.replace("nom_voltage", "nom_voltagee"), "no nom_voltage"),
    (lambda t: t + "library (second) { }\n", "one library"),
    (lambda t: "", "one library"),
])
def test_garbled_liberty_fails(tmp_path, garble, words):
    f = tmp_path / "g.lib"
    t = synthetic_liberty(CORNERS[0])
    g = garble(t)
    assert g != t
    f.write_text(g)
    with pytest.raises(SpecError) as e:
        liberty_limits(parse_liberty(f), f)
    assert words in str(e.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        parse_liberty(tmp_path / "none.lib")


def test_liberty_pins_must_be_the_row_pins(tmp_path):
    lim = _lim(tmp_path, CORNERS[0])
    want = {full_name(c): (cell(c)["inputs"], cell(c)["outputs"]) for c in KIND_CELLS.values()}
    assert liberty_cells_and_pins(lim, want) == []
    for full, (ins, _) in want.items():
        fewer = {k: v for k, v in lim["pins"].items() if k != (full, ins[-1])}
        got = liberty_cells_and_pins({**lim, "pins": fewer}, want)
        assert len(got) == 1 and got[0].startswith(f"{full}:"), got


# ================================================================== the specification's limits
def test_specification_limits_are_sane():
    assert spec_limit_problems(spec()) == []


def _depth_cases():
    d = spec()["max_pass_depth"]
    depths = spec()["chain_check"]["depths"]
    nxt = next(x for x in range(d + 1, d + 100) if x not in depths)
    return [
        (lambda s: s.update(max_pass_depth=1), None),
        (lambda s: s.update(max_pass_depth=0), "max_pass_depth"),
        (lambda s: s.update(max_pass_depth=-1), "max_pass_depth"),
        (lambda s: s.update(max_pass_depth=d + 0.5), "max_pass_depth"),
        (lambda s: s.update(max_pass_depth=True), "max_pass_depth"),
        (lambda s: s.update(max_pass_depth=str(d)), "max_pass_depth"),
        (lambda s: s.pop("max_pass_depth"), "max_pass_depth"),
        (lambda s: s.update(max_pass_depth=nxt), "does not hold max_pass_depth"),
        (lambda s: s["chain_check"].update(depths=[x for x in depths if x != d]), "does not hold max_pass_depth"),
        (lambda s: s["chain_check"].update(depths=[d]), None),
        (lambda s: s["chain_check"].update(depths=[]), "chain_check.depths"),
        (lambda s: s.pop("chain_check"), "no chain_check"),
        (lambda s: s["chain_check"].update(ratio_max=1.0), None),
        (lambda s: s["chain_check"].update(ratio_max=1.0 - STEP), "ratio_max"),
        (lambda s: s["chain_check"].pop("ratio_max"), "ratio_max"),
    ]


@pytest.mark.parametrize("case", range(len(_depth_cases())))
def test_pass_depth_and_chain_check_rules(case):
    edit, words = _depth_cases()[case]
    s = sp()
    edit(s)
    got = spec_limit_problems(s)
    if words is None:
        assert got == [], got
    else:
        assert len(got) == 1 and words in got[0], got


@pytest.mark.parametrize("edit,words", [
    (lambda s: s["liberty_limits"].update(max_transition=s["liberty_limits"]["input_max_transition"]["pass"]),
     None),
    (lambda s: s["liberty_limits"].update(
        max_transition=s["liberty_limits"]["input_max_transition"]["pass"] - STEP), "above max_transition"),
    (lambda s: s["liberty_limits"]["input_max_transition"].pop("powered"), "input_max_transition.powered"),
    (lambda s: s["liberty_limits"]["input_max_transition"].pop("pass"), "input_max_transition.pass"),
    (lambda s: s["liberty_limits"]["input_max_transition"].update(powered=0), "input_max_transition.powered"),
    (lambda s: s["liberty_limits"].pop("input_max_transition"), "input_max_transition is missing"),
])
def test_input_max_transition_rules(edit, words):
    s = sp()
    edit(s)
    got = spec_limit_problems(s)
    if words is None:
        assert got == [], got
    else:
        assert len(got) == 1 and words in got[0], got


# ================================================================== limits the flows use
def _flows() -> tuple[int, dict[str, tuple[str, float]]]:
    return limit(), {c: (kind_of(c), input_limit(c)) for c in LOGIC}


def test_flows_use_the_specifications_limits():
    depth, lims = _flows()
    assert set(lims) == set(LOGIC) and {k for k, _ in lims.values()} == set(KINDS), lims
    assert flow_mismatches(spec(), depth, lims) == []


@pytest.mark.parametrize("c", LOGIC)
def test_one_cells_input_limit_one_step_off_fails_alone(c):
    depth, lims = _flows()
    kind, v = lims[c]
    for x, ok in ((v + STEP, False), (v - STEP, False), (v * (1 + 5e-7), True)):
        got = flow_mismatches(spec(), depth, {**lims, c: (kind, x)})
        assert (got == []) == ok, (c, x, got)
        if not ok:
            assert len(got) == 1 and got[0].startswith(f"{c}:"), got
    other = [k for k in KINDS if k != kind][0]
    got = flow_mismatches(spec(), depth, {**lims, c: (other, v)})
    assert len(got) == 1 and got[0].startswith(f"{c}:"), got


@pytest.mark.parametrize("delta", [1, -1])
def test_pass_depth_in_use_one_off_fails(delta):
    depth, lims = _flows()
    got = flow_mismatches(spec(), depth + delta, lims)
    assert len(got) == 1 and "max_pass_depth" in got[0], got
    assert flow_mismatches(spec(), depth, {}) == ["no logic cell's input max_transition in use"]


def test_flows_follow_a_changed_specification(monkeypatch):
    """The flows read the specification when they run: with another max_pass_depth and
    other input_max_transition points (on their indexes) they use those, which the
    unchanged specification then refuses."""
    import drevslice.char.characterise as characterise
    import drevslice.passdepth as passdepth
    s = sp()
    ch = s["characterisation"]
    s["max_pass_depth"] = s["max_pass_depth"] + 1
    imt = s["liberty_limits"]["input_max_transition"]
    for kind, key in (("pass", "input_transition"), ("powered", "powered_input_transition")):
        idx = ch[key]
        imt[kind] = idx[idx.index(imt[kind]) - 1]      # the point below: on the index, not the value
    assert all(imt[k] != spec()["liberty_limits"]["input_max_transition"][k] for k in KINDS)
    monkeypatch.setattr(passdepth, "spec", lambda: s)
    monkeypatch.setattr(characterise, "spec", lambda: s)
    depth, lims = _flows()
    assert flow_mismatches(s, depth, lims) == []
    got = flow_mismatches(spec(), depth, lims)
    assert len(got) == 1 + len(LOGIC), got


# ================================================================== powered cells' index
@pytest.mark.parametrize("corner", CORNERS)
def test_powered_cells_tables_use_the_specifications_powered_index(corner):
    p = lib_path(corner)
    lib = parse_liberty(p)
    assert powered_index_mismatches(lib, spec(), p) == []
    powered = [c.args[0] for c in lib.sub("cell") if any(x.sub("internal_power") for x in c.sub("pin"))]
    assert powered, f"{p}: no cell with internal_power groups"


def _powered_text(index: str, n: int = 5) -> str:
    want = ", ".join(f"{x:.7f}" for x in spec()["characterisation"]["powered_input_transition"])
    tab = (lambda i: f'        rise_power (t) {{ index_1 ("{i}"); index_2 ("0.1"); values ("1"); }}\n')
    return ("library (x) {\n  cell (c) {\n    pin (X) {\n      direction : output ;\n"
            "      internal_power () {\n" + tab(index) + tab(want) + "      }\n"
            "      timing () {\n" + tab(want).replace("rise_power", "cell_rise") + "      }\n    }\n  }\n}\n")


@pytest.mark.parametrize("delta,ok", [(STEP, False), (-STEP, False), (5e-7, True), (-5e-7, True)])
def test_powered_index_one_step_off_in_one_table_fails(tmp_path, delta, ok):
    idx = list(spec()["characterisation"]["powered_input_transition"])
    idx[-1] = idx[-1] * (1 + delta) if abs(delta) < 1e-3 else idx[-1] + delta
    f = tmp_path / "p.lib"
    f.write_text(_powered_text(", ".join(f"{x:.9f}" for x in idx)))
    got = powered_index_mismatches(parse_liberty(f), spec(), f)
    assert (got == []) is ok, got
    if not ok:
        assert len(got) == 1 and "c/X internal_power rise_power index_1" in got[0], got


@pytest.mark.parametrize("last,ok", [(1.5, True), (1.499, False)])
def test_powered_index_must_reach_max_transition(tmp_path, last, ok):
    """The specification's powered index ending at max_transition (1.5 ns) passes, one
    step below fails."""
    s = sp()
    assert s["liberty_limits"]["max_transition"] == 1.5
    s["characterisation"]["powered_input_transition"] = [0.02, 0.06, 0.2, 0.6, last]
    f = tmp_path / "none.lib"
    f.write_text("library (x) {\n}\n")
    got = powered_index_mismatches(parse_liberty(f), s, f)
    assert (got == []) is ok, got
    s["characterisation"].pop("powered_input_transition")
    assert powered_index_mismatches(parse_liberty(f), s, f) == [
        "specification: characterisation.powered_input_transition is missing or empty"]


@pytest.mark.parametrize("text,ok", [("1ns", (1.0, "ns")), ("1.000pf", (1.0, "pf")), ("ns", None),
                                     ("1 n s", None)])
def test_unit_reader(text, ok):
    if ok is None:
        with pytest.raises(SpecError):
            unit(text, "t")
    else:
        assert unit(text, "t") == ok


# ================================================================== corners and RC
def test_corner_rc_pairs_equal_the_expected_and_name_kit_files():
    assert rc_mismatches(spec(), kit_dir(rules()["kit"])) == []
    pairs = {c["process"]: c["rc"] for c in spec()["corners"].values()}
    assert pairs == {"tt": "nom", "ss": "max"}


@pytest.mark.parametrize("bad,to", [("tt_025C_1v80", "max"), ("tt_025C_1v80", "min"),
                                    ("ss_100C_1v60", "nom"), ("ss_100C_1v60", "min")])
def test_one_corner_rc_wrong_while_the_other_is_right(bad, to):
    s = sp()
    s["corners"][bad]["rc"] = to
    got = rc_mismatches(s, kit_dir(rules()["kit"]))
    assert len(got) == 1 and got[0].startswith(f"{bad}:"), got


def test_rc_set_naming_a_missing_file_fails():
    s = sp()
    s["rc_sets"]["nom"] = s["rc_sets"]["nom"].replace(".calibre", ".nonexistent")
    got = rc_mismatches(s, kit_dir(rules()["kit"]))
    assert len(got) == 1 and "does not exist" in got[0] and got[0].startswith("tt_025C_1v80")


@pytest.mark.parametrize("edit,words", [
    (lambda s: s["corners"]["ss_100C_1v60"].pop("rc"), "no rc set"),
    (lambda s: s["corners"]["tt_025C_1v80"].update(rc="typ"), "not one of rc_sets"),
    (lambda s: s.pop("corners"), "no corners"),
    (lambda s: s["corners"]["tt_025C_1v80"].update(process="ff"), "no expected RC"),
])
def test_rc_input_missing_or_garbled_fails(edit, words):
    s = sp()
    edit(s)
    got = rc_mismatches(s, kit_dir(rules()["kit"]))
    assert any(words in g for g in got), got
