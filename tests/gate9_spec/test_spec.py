"""Gate 9: the SDC, derates, Liberty limits and corner-RC pairs in use equal the
specification's values (tech/specification.yaml), and each check fails on a value
one step off either way, on a missing or garbled input, and on one corner wrong
while the other is right."""
from __future__ import annotations

import copy
import subprocess
import sys
from pathlib import Path

import pytest

from drevslice.pdk import kit_dir
from drevslice.tools import run
from drevslice.rules import ROOT, cell, cell_names, full_name, platform, rules, spec

from gate9_check import (SpecError, derate_problems, liberty_cells_and_pins, liberty_limits,
                         liberty_mismatches, parse_liberty, parse_sdc, powered_index_mismatches,
                         rc_mismatches, sdc_mismatches, unit)

SDC = ROOT / "platform" / "drevslice.sdc"
STEP = 0.001          # one step of a written limit or constraint: 1 ps, 1 fF
CORNERS = list(spec()["corners"])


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
    """OpenSTA on a one-feyn_1 netlist: reads the Liberty and the SDC, reports the
    clock and the delay of the feyn_1 arc on the worst max and min paths, with the
    SDC's derates and again after unset_timing_derate.  SpecError on any error,
    warning or missing report line."""
    c = "feyn_1"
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
    feyn_1 against the virtual clock; the delay ratio with and without the SDC's
    derates is the specification's late (max paths) and early (min paths) derate."""
    lib = lib_path(CORNERS[0])
    assert lib.is_file(), f"{lib}: Liberty missing (written by drevslice.char)"
    assert sta_mismatches(sta_run(tmp_path, lib, SDC), spec()) == []


def _sta_lib(tmp_path: Path) -> Path:
    """The synthetic Liberty made readable for OpenSTA (a test input written here)."""
    t = synthetic_liberty(CORNERS[0]).replace(
        "  time_unit", "  delay_model : table_lookup ;\n  voltage_unit : \"1V\" ;\n  time_unit")
    t = t.replace('cell_rise (scalar) { values ("0.01") ; }',
                  'cell_rise (scalar) { values ("0.01") ; }\n'
                  '        cell_fall (scalar) { values ("0.012") ; }\n'
                  '        rise_transition (scalar) { values ("0.02") ; }\n'
                  '        fall_transition (scalar) { values ("0.02") ; }')
    f = tmp_path / "sta_test.lib"
    f.write_text(t)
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
@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_limits_equal_the_specification(corner):
    p = lib_path(corner)
    assert p.is_file(), f"{p}: Liberty of corner {corner} missing"
    lim = liberty_limits(parse_liberty(p), p)
    assert liberty_mismatches(lim, spec(), corner) == []
    logic = {full_name(c): (cell(c)["inputs"], cell(c)["outputs"]) for c in cell_names()
             if cell(c)["role"] == "logic"}
    assert liberty_cells_and_pins(lim, logic) == []


def synthetic_liberty(corner: str, s: dict | None = None, **over) -> str:
    """A small Liberty library written here from the specification (a test input)."""
    s = s or spec()
    cn = s["corners"][corner]
    mt = over.get("mt", {})
    mc = over.get("mc", {})
    c = "feyn_1"
    pins = []
    for p in cell(c)["inputs"]:
        v = mt.get(p, s["liberty_limits"]["max_transition"])
        line = "" if v is None else f"      max_transition : {v} ;\n"
        pins.append(f"    pin ({p}) {{\n      direction : input ;\n      capacitance : 0.002 ;\n{line}    }}\n")
    for p in cell(c)["outputs"]:
        v = mt.get(p, s["liberty_limits"]["max_transition"])
        w = mc.get(p, s["liberty_limits"]["max_capacitance"])
        lt = "" if v is None else f"      max_transition : {v} ;\n"
        lc = "" if w is None else f"      max_capacitance : {w} ;\n"
        pins.append(f"    pin ({p}) {{\n      direction : output ;\n      function : \"(A^B)\" ;\n{lt}{lc}"
                    "      timing () {\n        related_pin : \"B\" ;\n"
                    "        cell_rise (scalar) { values (\"0.01\") ; }\n      }\n    }\n")
    return (f"/* test input */\nlibrary (drevslice__{corner}) {{\n"
            f"  time_unit : \"{over.get('tu', '1ns')}\" ;\n"
            f"  capacitive_load_unit ({over.get('cu', '1, pf')}) ;\n"
            f"  nom_voltage : {over.get('vdd', cn['vdd'])} ;\n"
            f"  nom_temperature : {over.get('temp', cn['temp'])} ;\n"
            f"  cell ({full_name(c)}) {{\n    area : 3.3 ;\n" + "".join(pins) + "  }\n}\n")


def _lim(tmp_path, corner, **over):
    f = tmp_path / f"{corner}.lib"
    f.write_text(synthetic_liberty(corner, **over))
    return liberty_limits(parse_liberty(f), f)


@pytest.mark.parametrize("corner", CORNERS)
def test_synthetic_liberty_control_passes(tmp_path, corner):
    assert liberty_mismatches(_lim(tmp_path, corner), spec(), corner) == []


@pytest.mark.parametrize("pin", ["A", "B_N", "Q", "Q_N"])
def test_max_transition_one_step_off_on_one_pin_fails(tmp_path, pin):
    want = spec()["liberty_limits"]["max_transition"]
    c = CORNERS[0]
    for v, ok in ((want + STEP, False), (want - STEP, False), (want * (1 + 5e-7), True),
                  (want * (1 - 5e-7), True)):
        got = liberty_mismatches(_lim(tmp_path, c, mt={pin: v}), spec(), c)
        assert (got == []) == ok, (pin, v, got)
        if not ok:
            assert len(got) == 1 and f"/{pin} " in got[0], got


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_max_capacitance_one_step_off_on_one_output_fails(tmp_path, pin):
    want = spec()["liberty_limits"]["max_capacitance"]
    c = CORNERS[0]
    for v, ok in ((want + STEP, False), (want - STEP, False), (want * (1 + 5e-7), True),
                  (want * (1 - 5e-7), True)):
        got = liberty_mismatches(_lim(tmp_path, c, mc={pin: v}), spec(), c)
        assert (got == []) == ok, (pin, v, got)
        if not ok:
            assert len(got) == 1 and f"/{pin} " in got[0], got


@pytest.mark.parametrize("over,words", [
    ({"mt": {"A": None}}, "no max_transition"),
    ({"mt": {"Q": None}}, "no max_transition"),
    ({"mc": {"Q_N": None}}, "no max_capacitance"),
    ({"tu": "1ps"}, "time_unit"),
    ({"cu": "1, ff"}, "capacitive_load_unit"),
    ({"cu": "1000, ff"}, "capacitive_load_unit"),
])
def test_liberty_limit_or_unit_missing_or_wrong_fails(tmp_path, over, words):
    c = CORNERS[0]
    got = liberty_mismatches(_lim(tmp_path, c, **over), spec(), c)
    assert any(words in g for g in got), got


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


@pytest.mark.parametrize("garble,words", [
    (lambda t: t.replace("max_transition : 1.5 ;", "max_transition 1.5 ;", 1), "expected ':' or '('"),
    (lambda t: t.replace("max_capacitance : 0.05 ;", "max_capacitance : ;", 1), "has no value"),
    (lambda t: t.replace("direction : input ;", "direction : inptu ;", 1), "direction"),
    (lambda t: t.replace("max_transition : 1.5 ;", "max_transition : 1.5x ;", 1), "not a number"),
    (lambda t: t[:-3], "not closed"),
    (lambda t: t.replace("nom_voltage", "nom_voltagee"), "no nom_voltage"),
    (lambda t: t + "library (second) { }\n", "one library"),
    (lambda t: "", "one library"),
])
def test_garbled_liberty_fails(tmp_path, garble, words):
    f = tmp_path / "g.lib"
    f.write_text(garble(synthetic_liberty(CORNERS[0])))
    with pytest.raises(SpecError) as e:
        liberty_limits(parse_liberty(f), f)
    assert words in str(e.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SpecError, match="missing"):
        parse_liberty(tmp_path / "none.lib")


def test_liberty_pins_must_be_the_row_pins(tmp_path):
    lim = _lim(tmp_path, CORNERS[0])
    want = {full_name("feyn_1"): (cell("feyn_1")["inputs"], cell("feyn_1")["outputs"])}
    assert liberty_cells_and_pins(lim, want) == []
    fewer = {k: v for k, v in lim["pins"].items() if k[1] != "B_N"}
    assert liberty_cells_and_pins({**lim, "pins": fewer}, want)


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
