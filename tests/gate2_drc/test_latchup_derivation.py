"""The tap pitch of the rule table, derived again from the kit's Magic tech file.

The kit's Magic deck checks LU.2 (N-diff to P-tap) and LU.3 (P-diff to N-tap) by
growing each tap contact (psc / nsc) in steps (templayers ptap_reach and
ntap_reach of `cifoutput` style drc) and flagging diffusion outside the grown
area.  This test reads those steps from $PDK_ROOT/<kit>/libs.tech/magic/<kit>.tech,
sums them, and checks tech/rules.yaml's latchup section against the sums:
deck_reach, max_pitch = 2 * (deck_reach + licon_size / 2), the tap pitch in whole
sites (largest <= max_pitch - one site), tapcell_distance = tap_pitch / 2.

Then Magic's full DRC is run on rows of tap_1 | 9 x feyn_1 | g empty sites | tap_1
(the gap filled with n-well only): g = 0 is the table's pitch (64 sites), g = 1
(65 sites, 29.90 um) still lies inside max_pitch, g = 2 (66 sites, 30.36 um) lies
outside and must show LU.2 and LU.3.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import gdstk
import pytest

from drevslice import magic
from drevslice.pdk import kit_file, layers
from drevslice.rules import R, T, cell, rules

GRID = 1e-6


class TechError(RuntimeError):
    pass


def tech_path() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "magic", f"{k}.tech")


def _drc_style(text: str) -> tuple[list[str], float]:
    """Lines of cifoutput `style drc` and its unit in micrometres."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "cifoutput")
    except StopIteration as e:
        raise TechError("no cifoutput section") from e
    body = []
    in_style = False
    for ln in lines[start + 1:]:
        s = ln.split("#")[0].strip()
        if s == "end":
            break
        if s.startswith("style "):
            if in_style:
                break
            in_style = s.split()[1] == "drc"
            continue
        if in_style:
            body.append(s)
    if not body:
        raise TechError("no cifoutput style drc")
    sf = [b for b in body if b.startswith("scalefactor")]
    if len(sf) != 1:
        raise TechError("style drc: no single scalefactor line")
    tok = sf[0].split()
    if len(tok) < 2 or not tok[1].isdigit():
        raise TechError(f"style drc: unreadable scalefactor line {sf[0]!r}")
    # 'scalefactor 10 nanometers': distances in nm; without 'nanometers': centimicrons
    unit = 1e-3 if "nanometers" in tok[2:] else 1e-2
    return body, unit


def grow_steps(text: str, templayer: str) -> list[float]:
    """The grow distances (um) of one templayer of style drc, in order."""
    body, unit = _drc_style(text)
    try:
        i = next(k for k, b in enumerate(body) if b.split()[:2] == ["templayer", templayer])
    except StopIteration as e:
        raise TechError(f"no templayer {templayer}") from e
    steps = []
    for b in body[i + 1:]:
        if not b:
            continue
        word = b.split()[0]
        if word in ("templayer", "layer"):
            break
        if word == "grow":
            tok = b.split()
            if len(tok) != 2 or not tok[1].isdigit():
                raise TechError(f"templayer {templayer}: unreadable line {b!r}")
            steps.append(int(tok[1]) * unit)
        elif word not in ("and", "and-not", "or", "shrink", "bloat-or", "bloat-all"):
            raise TechError(f"templayer {templayer}: unexpected line {b!r}")
    if not steps:
        raise TechError(f"templayer {templayer} has no grow step")
    return steps


def sources(text: str, templayer: str) -> list[str]:
    body, _ = _drc_style(text)
    for b in body:
        t = b.split()
        if t[:2] == ["templayer", templayer]:
            return t[2].split(",") if len(t) > 2 else []
    raise TechError(f"no templayer {templayer}")


def lu_distance(text: str, rule: str) -> float:
    m = re.findall(rf"must be < ([0-9.]+)um \({re.escape(rule)}\)", text)
    if len(set(m)) != 1:
        raise TechError(f"no single distance for {rule} in the DRC section")
    return float(m[0])


def reach(steps_p: list[float], steps_n: list[float]) -> float:
    """The reach that binds the tap pitch: the shorter of the two grows."""
    return min(sum(steps_p), sum(steps_n))


# ------------------------------------------------------------------ against the kit
@pytest.fixture(scope="module")
def tech() -> str:
    return tech_path().read_text()


def test_grow_steps_of_the_deck(tech):
    p, n = grow_steps(tech, "ptap_reach"), grow_steps(tech, "ntap_reach")
    lu = rules()["latchup"]
    assert math.isclose(sum(p), lu["deck_reach"], abs_tol=GRID)
    assert math.isclose(sum(n), lu["deck_reach"], abs_tol=GRID)
    assert math.isclose(reach(p, n), lu["deck_reach"], abs_tol=GRID)
    # the steps the table's comment names: 0.84 um (p-tap) and 1.27 um (n-tap)
    assert set(p[:-1]) == {0.84} and set(n[:-1]) == {1.27}


def test_grows_start_at_the_tap_contacts(tech):
    assert "psc" in sources(tech, "ptap_reach")
    assert "nsc" in sources(tech, "ntap_reach")


def test_rule_distance(tech):
    lu = rules()["latchup"]
    assert lu_distance(tech, "LU.2") == lu["rule_distance"]
    assert lu_distance(tech, "LU.3") == lu["rule_distance"]


def test_tap_pitch_derivation():
    lu = rules()["latchup"]
    site = T()["site"]["width"]
    max_pitch = 2 * (lu["deck_reach"] + R("licon_size") / 2)
    assert math.isclose(max_pitch, lu["max_pitch"], abs_tol=GRID)
    sites = math.floor((lu["max_pitch"] - site) / site + 1e-9)
    assert sites == lu["tap_pitch_sites"]
    assert math.isclose(sites * site, lu["tap_pitch"], abs_tol=GRID)
    assert math.isclose(lu["tap_pitch"] / 2, lu["tapcell_distance"], abs_tol=GRID)
    # one site more would no longer leave room for a shift by one site
    assert (sites + 1) * site > lu["max_pitch"] - site


# ------------------------------------------------------------------ the reader itself
_TECH = """\
cifoutput
style gdsii
 scalefactor 10 nanometers
 templayer ptap_reach psc
 grow 99999
style drc
 scalefactor 10  nanometers
 templayer ptap_reach psc,mvpsc
 and-not dnwell
 grow {p1}
 and-not nwell,dnwell
 grow {p2}
 and-not nwell,dnwell

 templayer ptap_missing *ndiff
 templayer ntap_reach nsc,mvnsc
 grow {n1}
 and nwell,pnp
 grow {n2}
 and nwell,pnp
style other
 templayer ntap_reach nsc
 grow 1
end
"""


def test_reader_sums_only_its_templayer_in_style_drc():
    t = _TECH.format(p1=840, p2=635, n1=1270, n2=945)
    assert grow_steps(t, "ptap_reach") == pytest.approx([0.84, 0.635])
    assert grow_steps(t, "ntap_reach") == pytest.approx([1.27, 0.945])


@pytest.mark.parametrize("order", ["p_shorter", "n_shorter"])
def test_reach_is_the_shorter_grow_in_either_order(order):
    a = _TECH.format(p1=840, p2=635, n1=1270, n2=1945)      # p: 1.475, n: 3.215
    b = _TECH.format(p1=840, p2=1635, n1=1270, n2=145)      # p: 2.475, n: 1.415
    t = a if order == "p_shorter" else b
    want = 1.475 if order == "p_shorter" else 1.415
    assert reach(grow_steps(t, "ptap_reach"), grow_steps(t, "ntap_reach")) == pytest.approx(want)


def test_centimicron_units():
    t = _TECH.format(p1=84, p2=63, n1=127, n2=94).replace("scalefactor 10  nanometers", "scalefactor 1")
    assert sum(grow_steps(t, "ptap_reach")) == pytest.approx(1.47)


@pytest.mark.parametrize("damage", ["grow 84x0", "grow", "frobnicate 3"])
def test_reader_refuses_garbled_lines(damage):
    t = _TECH.format(p1=840, p2=635, n1=1270, n2=945).replace("grow 635", damage)
    with pytest.raises(TechError):
        grow_steps(t, "ptap_reach")


def test_reader_refuses_missing_templayer():
    t = _TECH.format(p1=840, p2=635, n1=1270, n2=945).replace("templayer ntap_reach nsc,mvnsc", "")
    with pytest.raises(TechError):
        grow_steps(t, "ntap_reach")


def test_reader_refuses_missing_drc_style():
    with pytest.raises(TechError):
        grow_steps(_TECH.replace("style drc", "style notdrc"), "ptap_reach")


# ------------------------------------------------------------------ Magic at the limit
def _row(gap_sites: int, out: Path, gds: dict[str, Path]) -> Path:
    """tap_1 | n x feyn_1 | gap | tap_1 with the taps at the table's pitch plus gap sites;
    the gap holds n-well only (as the cells' n-well), so that LU rules alone can differ."""
    lu = rules()["latchup"]
    site = T()["site"]["width"]
    H, ov, ny = T()["site"]["height"], T()["overhang"], T()["nwell_edge_y"]
    wt, wf = cell("tap_1")["sites"], cell("feyn_1")["sites"]
    n = (lu["tap_pitch_sites"] - wt) // wf
    assert wt + n * wf == lu["tap_pitch_sites"], "the row cannot stand at the table's pitch"
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    m = {}
    for c in ("tap_1", "feyn_1"):
        (m[c],) = gdstk.read_gds(str(gds[c])).top_level()
        lib.add(m[c])
    top = lib.new_cell(f"drevslice_lu_gap{gap_sites}")
    x = 0.0
    top.add(gdstk.Reference(m["tap_1"], (x, 0)))
    x += wt * site
    for _ in range(n):
        top.add(gdstk.Reference(m["feyn_1"], (round(x, 4), 0)))
        x += wf * site
    if gap_sites:
        nw = layers()["nwell"]
        top.add(gdstk.rectangle((round(x, 4), ny), (round(x + gap_sites * site, 4), H + ov),
                                layer=nw[0], datatype=nw[1]))
        x += gap_sites * site
    top.add(gdstk.Reference(m["tap_1"], (round(x, 4), 0)))
    lib.write_gds(str(out))
    return out


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, Path]:
    """The cells built afresh from their generators."""
    from drevslice.build import build_cell

    d = tmp_path_factory.mktemp("lu_gds")
    return {c: build_cell(c, d) for c in ("tap_1", "feyn_1")}


@pytest.mark.parametrize("gap,expect", [(0, set()), (1, set()), (2, {"LU.2", "LU.3"})])
def test_magic_latchup_at_the_pitch_limit(built, tmp_path, gap, expect):
    site = T()["site"]["width"]
    pitch = (rules()["latchup"]["tap_pitch_sites"] + gap) * site
    assert (pitch <= rules()["latchup"]["max_pitch"]) == (not expect)
    g = _row(gap, tmp_path / f"lu{gap}.gds", built)
    found = magic.drc(g, f"drevslice_lu_gap{gap}", tmp_path)
    names = {re.search(r"\(([^()]+)\)\s*$", w).group(1) for w, _ in found}
    assert names == expect, found
