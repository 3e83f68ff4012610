"""tech/rules.yaml: every cell row is complete, the pins agree with the schematic,
and the tap pitch equals its derivation from the latch-up reach (pure arithmetic;
tests/gate2_drc checks deck_reach against the kit's Magic deck)."""
from __future__ import annotations

import math

import pytest

from drevslice import rules as R

ROLES = ("logic", "tap", "fill", "tie")
MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt")


def row_problems(name: str, row: dict, table: dict) -> list[str]:
    """What is missing or wrong in one cell row (empty list: the row is complete)."""
    out = []
    role = row.get("role")
    if role not in ROLES:
        out.append(f"{name}: role {role!r} not one of {ROLES}")
    s = row.get("sites")
    if not isinstance(s, int) or isinstance(s, bool) or s < 1:
        out.append(f"{name}: sites must be a whole number >= 1, found {s!r}")
    for key in ("inputs", "outputs"):
        v = row.get(key)
        if not isinstance(v, list) or not all(isinstance(p, str) and p for p in v):
            out.append(f"{name}: {key} must be a list of pin names, found {v!r}")
    pw = row.get("power_pins", table.get("power_pins"))
    if not isinstance(pw, list) or not pw or not set(pw) <= {"VGND", "VNB", "VPB", "VPWR"}:
        out.append(f"{name}: power pins {pw!r} are not the kit's names")
    pins = list(row.get("inputs") or []) + list(pw or []) + list(row.get("outputs") or [])
    if len(set(pins)) != len(pins):
        out.append(f"{name}: a pin is named twice in {pins}")
    if role == "logic":
        if not row.get("inputs") or not row.get("outputs"):
            out.append(f"{name}: a logic cell needs inputs and outputs")
        dev = row.get("devices")
        if not isinstance(dev, dict) or not dev:
            out.append(f"{name}: a logic cell needs devices")
        else:
            for k, d in dev.items():
                if not isinstance(d, dict) or d.get("model") not in MODELS:
                    out.append(f"{name}: device {k} has no known model ({d!r})")
                    continue
                for q in ("w", "l"):
                    if not isinstance(d.get(q), (int, float)) or d[q] <= 0:
                        out.append(f"{name}: device {k} {q} = {d.get(q)!r}")
                if d["model"] == "nfet_01v8" and d.get("w", 0) < table["rules"]["min_nfet_w"]:
                    out.append(f"{name}: nfet W {d['w']} below min_nfet_w {table['rules']['min_nfet_w']}")
                if d.get("l") != table["rules"]["min_gate_l"]:
                    out.append(f"{name}: device {k} L {d.get('l')} is not the template's "
                               f"{table['rules']['min_gate_l']}")
        for k in ("logic", "dual_rail", "pass_inputs", "gate_inputs"):
            if k not in row:
                out.append(f"{name}: a logic cell needs '{k}'")
        logic = row.get("logic") or {}
        if set(logic) != set(row.get("outputs") or []):
            out.append(f"{name}: logic names {sorted(logic)} but outputs are {row.get('outputs')}")
        ins = set(row.get("inputs") or [])
        if set(row.get("pass_inputs") or []) | set(row.get("gate_inputs") or []) != ins:
            out.append(f"{name}: pass_inputs + gate_inputs must be the inputs {sorted(ins)}")
        for a, b in (row.get("dual_rail") or {}).items():
            allp = ins | set(row.get("outputs") or [])
            if a not in allp or b not in allp:
                out.append(f"{name}: dual_rail pair {a}/{b} names a pin the row lacks")
    return out


def test_every_cell_row_is_complete():
    t = R.rules()
    assert t["cells"], "the rule table has no cells"
    problems = [p for n, row in t["cells"].items() for p in row_problems(n, row, t)]
    assert not problems, "\n".join(problems)


def test_central_cells_and_roles_have_rows():
    pf = R.platform()
    for c in pf["central"]:
        R.cell(c)
    R.cell(pf["roles"]["tap"])
    for c in pf["roles"]["logic"]:
        assert R.cell(c)["role"] == "logic"


@pytest.mark.parametrize("damage", [
    ("sites", None), ("sites", 0), ("sites", 2.5), ("inputs", None), ("outputs", "Q"),
    ("devices", None), ("devices", {}), ("role", "gate"),
])
def test_row_check_finds_damage(damage):
    """The row check against rows with one key removed or wrong (each must be found)."""
    t = R.rules()
    row = dict(t["cells"]["feyn_1"])
    k, v = damage
    if v is None:
        row.pop(k)
    else:
        row[k] = v
    assert row_problems("feyn_1", row, t)


def test_row_check_nfet_width_limit():
    """nfet W just at the template's minimum passes, one grid step below fails."""
    t = R.rules()
    row = dict(t["cells"]["feyn_1"])
    dev = {k: dict(v) for k, v in row["devices"].items()}
    row["devices"] = dev
    dev["nfet"]["w"] = t["rules"]["min_nfet_w"]
    assert row_problems("feyn_1", row, t) == []
    dev["nfet"]["w"] = round(t["rules"]["min_nfet_w"] - t["grid"], 6)
    assert any("min_nfet_w" in p for p in row_problems("feyn_1", row, t))


def test_feyn_1_pins_and_sizing():
    """The pins the issue states, and the sizing it chose (Thomsen, section 3.2.1):
    nMOS three times as wide as the pMOS, which is at its minimum."""
    c = R.cell("feyn_1")
    assert c["inputs"] == ["A", "A_N", "B", "B_N"]
    assert c["outputs"] == ["Q", "Q_N"]
    assert R.ports("feyn_1") == ["A", "A_N", "B", "B_N", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
    n, p = c["devices"]["nfet"], c["devices"]["pfet"]
    assert math.isclose(n["w"], 3 * p["w"], abs_tol=1e-9)
    assert R.ports("tap_1") == ["VGND", "VPWR"]


# ------------------------------------------------------------------ schematic ports
# cells/<cell>/schematic.yaml (the project's schematic format): `cell: <name>` and `devices:`, a
# list of {name, model, d, g, s, b, w, l}; the subcircuit's ports are the row's
# (drevslice.rules.ports), so the schematic's nets must agree with the row's pins.
TERMINALS = ("d", "g", "s", "b")


def schematic_path(cell: str):
    pf = R.platform()
    return R.ROOT / pf["views"]["schematic"].format(cell=cell, name=R.full_name(cell))


def schematic_nets(path) -> tuple[str, set[str]]:
    import yaml

    data = yaml.safe_load(path.read_text())
    assert isinstance(data, dict) and "cell" in data and "devices" in data, \
        f"{path}: needs 'cell' and 'devices'"
    assert isinstance(data["devices"], list), f"{path}: devices is not a list"
    nets = set()
    for d in data["devices"]:
        missing = [t for t in TERMINALS if not d.get(t)]
        assert not missing, f"{path}: device {d.get('name')} lacks terminal(s) {missing}"
        nets |= {str(d[t]) for t in TERMINALS}
    return data["cell"], nets


def pin_problems(cell: str, sch_cell: str, nets: set[str]) -> list[str]:
    """Row pins against schematic nets: every signal pin is a net of the schematic,
    every power or body net the schematic uses is one of the row's power pins."""
    row = R.cell(cell)
    out = []
    if sch_cell != cell:
        out.append(f"schematic names cell {sch_cell!r}, expected {cell!r}")
    for p in list(row["inputs"]) + list(row["outputs"]):
        if p not in nets:
            out.append(f"pin {p} of the row is not a net of the schematic")
    powers = {"VGND", "VNB", "VPB", "VPWR"}
    pw = set(row.get("power_pins", R.rules()["power_pins"]))
    for n in nets & powers:
        if n not in pw:
            out.append(f"schematic uses {n}, which is not a power pin of the row")
    return out


@pytest.mark.parametrize("cell", R.cell_names())
def test_schematic_nets_match_the_row_pins(cell):
    p = schematic_path(cell)
    assert p.is_file(), f"{p}: the schematic of {cell} is missing"
    sch_cell, nets = schematic_nets(p)
    assert pin_problems(cell, sch_cell, nets) == []


@pytest.mark.parametrize("cell", R.cell_names())
def test_committed_cdl_ports_are_the_row_ports(cell):
    pf = R.platform()
    p = R.ROOT / pf["views"]["cdl"].format(cell=cell, name=R.full_name(cell))
    assert p.is_file(), f"{p}: the CDL of {cell} is missing"
    heads = [ln.split() for ln in p.read_text().splitlines() if ln.lower().startswith(".subckt")]
    assert len(heads) == 1, f"{p}: expected one .subckt line"
    assert heads[0][1] == R.full_name(cell)
    assert heads[0][2:] == R.ports(cell)


def test_pin_check_finds_each_damage():
    """One pin missing from the schematic while the rest are there; a wrong cell name;
    a power net the row does not have (tap_1 has no VNB pin)."""
    _, nets = schematic_nets(schematic_path("feyn_1"))
    assert pin_problems("feyn_1", "feyn_1", nets) == []
    for p in R.cell("feyn_1")["inputs"] + R.cell("feyn_1")["outputs"]:
        probs = pin_problems("feyn_1", "feyn_1", nets - {p})
        assert len(probs) == 1 and p in probs[0]
    assert pin_problems("feyn_1", "tap_1", nets)
    assert pin_problems("tap_1", "tap_1", {"VNB", "VGND"})


# ------------------------------------------------------------------ tap pitch
def derive_tap_pitch(deck_reach: float, licon: float, site_w: float) -> dict:
    """The derivation written out in tech/rules.yaml (latchup)."""
    max_pitch = 2 * (deck_reach + licon / 2)
    sites = math.floor((max_pitch - site_w) / site_w + 1e-9)
    pitch = round(sites * site_w, 6)
    return {"rule_distance": round(deck_reach + licon / 2, 6), "max_pitch": round(max_pitch, 6),
            "tap_pitch_sites": sites, "tap_pitch": pitch, "tapcell_distance": round(pitch / 2, 6)}


def latchup_mismatches(lu: dict, derived: dict) -> list[str]:
    return [f"{k}: table {lu.get(k)!r}, derived {v!r}" for k, v in derived.items()
            if lu.get(k) is None or not math.isclose(float(lu[k]), float(v), abs_tol=1e-9)]


def table_derivation() -> tuple[dict, dict]:
    t = R.rules()
    d = derive_tap_pitch(t["latchup"]["deck_reach"], t["rules"]["licon_size"],
                         t["template"]["site"]["width"])
    return t["latchup"], d


def test_tap_pitch_equals_its_derivation():
    lu, d = table_derivation()
    assert latchup_mismatches(lu, d) == []
    assert d["tap_pitch_sites"] == 64 and math.isclose(d["tap_pitch"], 29.44)


def test_derived_pitch_is_inside_the_reach_and_one_more_site_is_not():
    """Half the pitch plus a shift of one site stays inside the reach; one site more does not."""
    t = R.rules()
    lu, d = table_derivation()
    site = t["template"]["site"]["width"]
    reach = lu["deck_reach"] + t["rules"]["licon_size"] / 2
    assert (d["tap_pitch"] + site) / 2 <= reach + 1e-9
    assert (d["tap_pitch"] + 2 * site) / 2 > reach


@pytest.mark.parametrize("key,delta", [("tap_pitch_sites", 1), ("tap_pitch_sites", -1),
                                       ("tap_pitch", 0.46), ("tap_pitch", -0.46),
                                       ("tapcell_distance", 0.005), ("tapcell_distance", -0.005),
                                       ("max_pitch", 0.005), ("max_pitch", -0.005)])
def test_latchup_check_catches_a_wrong_table_value(key, delta):
    lu, d = table_derivation()
    bad = dict(lu)
    bad[key] = lu[key] + delta
    assert latchup_mismatches(bad, d), f"{key} off by {delta} was not caught"


def test_latchup_check_catches_a_missing_value():
    lu, d = table_derivation()
    bad = dict(lu)
    bad.pop("tapcell_distance")
    assert latchup_mismatches(bad, d)


@pytest.mark.parametrize("reach,sites", [(14.915, 64), (14.865, 64), (14.86, 63),
                                         (15.09, 64), (15.095, 65)])
def test_derivation_on_other_reaches(reach, sites):
    """The floor at each side of its steps: 64 sites need a reach of at least 14.865 um
    (2 * (14.865 + 0.085) - 0.46 = 29.44 = 64 sites), 65 sites at least 15.095 um."""
    assert derive_tap_pitch(reach, 0.17, 0.46)["tap_pitch_sites"] == sites
