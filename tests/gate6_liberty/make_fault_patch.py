"""Write tests/cases/faults/liberty_delay_halved_<cell>.patch, one per logic cell
(platform/config.yaml roles.logic), from the committed Liberty.

    .venv/bin/python tests/gate6_liberty/make_fault_patch.py

Each patch halves one delay of the committed lib/drevslice__tt_025C_1v80.lib: the
cell's first timing arc (drevslice.logic.arcs order) whose related pin is a pass input
and whose sense is positive_unate (for a cell without pass inputs, the first
positive_unate arc, or where every arc is negative_unate its first arc), its cell_rise at index_1 position 0, index_2 position 3 (a point
the independent bench re-simulates).  A `when` that is empty (a cell of one pair) is
written "(always)" in the patch's first line.  It is made with `git diff`
in a scratch copy, never by editing the product; run this again whenever the Liberty
is regenerated with other numbers (a patch then no longer applies, and its test says
so).  A logic cell the committed Liberty does not hold gets no patch, and the script
exits 1 naming it.

It also writes the planted cases of the regeneration compare's limit (one unit of the
last printed digit, 1e-07 ns for a delay) and of the blind spots of the earlier
tolerances, each on one entry of PLANT_CELL's tt Liberty (tests/gate6_liberty
test_gate6_gate.py applies them):

  liberty_regen_2units_up_<cell>, liberty_regen_2units_down_<cell>: the halved
      patch's value raised / lowered by 2 units of its last digit (just past the
      limit: must fail, on that entry, by the regeneration compare);
  liberty_regen_1unit_up_<cell>, liberty_regen_1unit_down_<cell>: the same value
      by 1 unit (just inside: must pass);
  liberty_delay_doubled_below_2ps_<cell>: the smallest delay at a point the bench
      re-simulates doubled (the bench allows 2 ps there; the earlier regeneration
      tolerance allowed 0.5 ps);
  liberty_delay_3ps_<cell>: the largest delay at a point neither the bench nor the
      Verilog view reads (above 0.3 ns, so the earlier 1 % tolerance allowed more
      than 3 ps there) raised by 3 ps.

and the internal-power cases of every powered logic cell (a device on a power pin in
its schematic: its Liberty holds internal_power groups), on its first
arc of that choice's internal_power group in the tt Liberty:

  liberty_power_halved_<cell>: its rise_power at index_1 position 0, index_2
      position 3 (a bench point) halved;
  liberty_power_rise_fall_swapped_<cell>: the group's rise_power and fall_power
      tables exchanged (every value of both).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from drevslice import logic  # noqa: E402
from drevslice.rules import cell, full_name, platform  # noqa: E402

LIB = Path("lib/drevslice__tt_025C_1v80.lib")
FAULTS = ROOT / "tests" / "cases" / "faults"
KIND, I, J = "cell_rise", 0, 3
PLANT_CELL = "feyn_1"                  # the cell the regeneration-limit cases are planted in
BENCH_POINTS = ((0, 3), (3, 0))        # the points gate 6's independent bench re-simulates


def out_path(cellname: str) -> Path:
    return FAULTS / f"liberty_delay_halved_{cellname}.patch"


ALWAYS = "(always)"                    # an empty `when` in a patch's first line


def chosen_arc(cellname: str) -> logic.Arc:
    passing = set(cell(cellname).get("pass_inputs", []))
    for a in logic.arcs(cellname):
        if a.pin in passing and a.sense == logic.POS:
            return a
    if not passing:
        arcs = logic.arcs(cellname)
        for a in arcs:
            if a.sense == logic.POS:
                return a
        if arcs:                       # every arc negative_unate (an inverting restorer): its first
            return arcs[0]
    raise SystemExit(f"{cellname}: no positive_unate arc from a pass input")


def when_text(a: logic.Arc) -> str:
    return a.when_text or ALWAYS


def first_line(cellname: str, a: logic.Arc) -> str:
    return (f"# deliberate test bug: one delay of the committed tt Liberty halved ({full_name(cellname)} "
            f"{a.pin}->{a.output} {KIND} when {when_text(a)}, index_1 position {I}, index_2 position {J}); "
            "gate 6 must catch it\n")


def table_lines(lines: list[str], cellname: str, output: str, pin: str, when: str, kind: str,
                group: str = "timing") -> int:
    """The index of the `values (` line of one table (cell, output, `group` of pin and
    when, table kind) in the Liberty's lines."""
    state = 0
    related = cond = None
    for k, ln in enumerate(lines):
        s = ln.strip()
        if state == 0 and s == f'cell ("{full_name(cellname)}") {{':
            state = 1
        elif state == 1 and s == f'pin ("{output}") {{':
            state = 2
        elif state in (2, 3) and s == f"{group} () {{":
            related = cond = None
            state = 3
        elif state == 3:
            if s.startswith("related_pin"):
                related = s.split('"')[1]
            if s.startswith("when"):
                cond = s.split('"')[1]
            if s.startswith(f"{kind} (") and related == pin and (cond or "") == when:
                state = 4
        elif state == 4 and s.startswith("values ("):
            return k
    raise LookupError(f"{LIB}: {full_name(cellname)} {pin}->{output} {group} {kind} when {when} not found")


def edit_value(text: str, cellname: str, output: str, pin: str, when: str, kind: str, i: int, j: int,
               fn, group: str = "timing") -> tuple[str, str, str]:
    """The Liberty text with one printed value (cell, output, `group` of pin and when,
    table kind, row i, column j) replaced by fn(old token); (text, old, new)."""
    lines = text.split("\n")
    row = table_lines(lines, cellname, output, pin, when, kind, group) + i
    m = re.match(r'^(\s*(?:values \()?")([^"]*)(".*)$', lines[row])
    vals = m.group(2).split(", ")
    old = vals[j]
    vals[j] = fn(old)
    lines[row] = m.group(1) + ", ".join(vals) + m.group(3)
    return "\n".join(lines), old, vals[j]


def swap_tables(text: str, cellname: str, output: str, pin: str, when: str, kind_a: str, kind_b: str,
                group: str = "internal_power") -> str:
    """The Liberty text with the values of two tables of one group exchanged."""
    lines = text.split("\n")
    a = table_lines(lines, cellname, output, pin, when, kind_a, group)
    b = table_lines(lines, cellname, output, pin, when, kind_b, group)

    def rows(k):
        out = [k]
        while not lines[out[-1]].rstrip().endswith(");"):
            out.append(out[-1] + 1)
        return out
    ra, rb = rows(a), rows(b)
    if len(ra) != len(rb):
        raise LookupError(f"{LIB}: {kind_a} and {kind_b} of {full_name(cellname)} {pin}->{output} differ in shape")
    va = [re.match(r'^\s*(?:values \()?"([^"]*)"', lines[k]).group(1) for k in ra]
    vb = [re.match(r'^\s*(?:values \()?"([^"]*)"', lines[k]).group(1) for k in rb]
    for ks, old, new in ((ra, va, vb), (rb, vb, va)):
        for k, o, n in zip(ks, old, new):
            lines[k] = lines[k].replace(f'"{o}"', f'"{n}"', 1)
    return "\n".join(lines)


def halve(text: str, cellname: str, a: logic.Arc) -> tuple[str, float, float]:
    text, old, new = edit_value(text, cellname, a.output, a.pin, a.when_text, KIND, I, J,
                                lambda tok: f"{float(tok) / 2:.7f}")
    return text, float(old), float(old) / 2


def diff_of(edit) -> str:
    """`git diff` of the committed tt Liberty after edit(text) -> text, in a scratch repository."""
    with tempfile.TemporaryDirectory() as d:
        d = Path(d)
        (d / LIB).parent.mkdir(parents=True)
        shutil.copy2(ROOT / LIB, d / LIB)
        git = ["git", "-c", "user.email=t@t", "-c", "user.name=t"]
        subprocess.run(git + ["init", "-q"], cwd=d, check=True)
        subprocess.run(git + ["add", "."], cwd=d, check=True)
        subprocess.run(git + ["commit", "-qm", "base"], cwd=d, check=True)
        (d / LIB).write_text(edit((d / LIB).read_text()))
        return subprocess.run(git + ["diff"], cwd=d, check=True, capture_output=True, text=True).stdout


def step(units: int):
    """A token raised by `units` units of its last printed digit."""
    def fn(tok: str) -> str:
        places = len(tok.split(".")[1])
        v = Decimal(tok) + units * Decimal(1).scaleb(-places)
        return f"{v:.{places}f}"
    return fn


def delay_points(cellname: str):
    """(arc, kind, i, j, delay) of every point of the cell's committed tt delay tables,
    in arc order, then kind (cell_rise, cell_fall), then point order."""
    from drevslice.char import liberty
    from drevslice.signoff.libcheck import timing_groups, canon
    lib = liberty.read(ROOT / LIB)
    groups = timing_groups(lib, cellname)
    order = logic.pairs(cellname)
    for a in logic.arcs(cellname):
        tg = groups[(a.output, a.pin, canon(a.when_text, order))]
        for kind in ("cell_rise", "cell_fall"):
            vals = liberty.table(tg.one(kind))["values"]
            for i in range(len(vals)):
                for j in range(len(vals[i])):
                    yield a, kind, i, j, vals[i][j]


def smallest_bench_delay(cellname: str) -> tuple[logic.Arc, str, int, int, float]:
    """The smallest delay of the cell's committed tt tables at a point the bench
    re-simulates (the first in arc order, kind and point order on a tie)."""
    best = None
    for p in delay_points(cellname):
        if (p[2], p[3]) in BENCH_POINTS and (best is None or p[4] < best[4]):
            best = p
    return best


def largest_delay_off_bench(cellname: str) -> tuple[logic.Arc, str, int, int, float]:
    """The largest delay of the cell's committed tt tables at a point neither the bench
    nor the Verilog view reads (the first in arc order, kind and point order on a tie)."""
    from drevslice.views.verilog import stated_point
    _, vi, vj = stated_point()
    best = None
    for p in delay_points(cellname):
        if (p[2], p[3]) in BENCH_POINTS or (p[2], p[3]) == (vi, vj):
            continue
        if best is None or p[4] > best[4]:
            best = p
    return best


def plants(cellname: str) -> list[tuple[str, str, object]]:
    """(patch name, first line, edit) of the regeneration-limit cases of one cell."""
    a = chosen_arc(cellname)
    where = (f"{full_name(cellname)} {a.pin}->{a.output} {KIND} when {a.when_text}, index_1 position {I}, "
             f"index_2 position {J}")
    out = []
    for units, tag, verdict in ((2, "2units_up", "just past the regeneration compare's limit of one unit: "
                                 "gate 6 must catch it, by the regeneration compare on that entry"),
                                (-2, "2units_down", "just past the regeneration compare's limit of one unit: "
                                 "gate 6 must catch it, by the regeneration compare on that entry"),
                                (1, "1unit_up", "just inside the regeneration compare's limit of one unit: "
                                 "gate 6 must pass"),
                                (-1, "1unit_down", "just inside the regeneration compare's limit of one unit: "
                                 "gate 6 must pass")):
        first = (f"# deliberate test bug: one delay of the committed tt Liberty "
                 f"{'raised' if units > 0 else 'lowered'} by {abs(units)} unit{'s' if abs(units) > 1 else ''} of its "
                 f"last printed digit, {abs(units)}e-07 ns ({where}), {verdict}\n")
        out.append((f"liberty_regen_{tag}_{cellname}", first,
                    lambda text, u=units: edit_value(text, cellname, a.output, a.pin, a.when_text, KIND, I, J,
                                                     step(u))[0]))
    s, kind, i, j, v = smallest_bench_delay(cellname)
    if not v < 0.002:
        raise SystemExit(f"{cellname}: the smallest delay at a bench point is {v} ns, not below 2 ps")
    first = (f"# deliberate test bug: the smallest delay of the committed tt Liberty at a point the bench "
             f"re-simulates doubled ({full_name(cellname)} {s.pin}->{s.output} {kind} when {s.when_text}, "
             f"index_1 position {i}, index_2 position {j}: {v:.7f} -> {2 * v:.7f} ns), a change under the "
             f"bench's 2 ps and the earlier regeneration tolerance's 0.5 ps; gate 6 must catch it, by the "
             f"regeneration compare on that entry\n")
    out.append((f"liberty_delay_doubled_below_2ps_{cellname}", first,
                lambda text: edit_value(text, cellname, s.output, s.pin, s.when_text, kind, i, j,
                                        lambda tok: f"{2 * Decimal(tok):.7f}")[0]))
    b, kb, ib, jb, vb = largest_delay_off_bench(cellname)
    if not vb * 0.01 > 0.003:
        raise SystemExit(f"{cellname}: the largest delay off the bench's points is {vb} ns; 1 % of it is not above 3 ps")
    first = (f"# deliberate test bug: one delay of the committed tt Liberty raised by 3 ps "
             f"({full_name(cellname)} {b.pin}->{b.output} {kb} when {b.when_text}, index_1 position {ib}, "
             f"index_2 position {jb}, {vb:.7f} -> {vb + 0.003:.7f} ns: under the earlier 1 % regeneration "
             f"tolerance, at a point the bench does not simulate); gate 6 must catch it, by the regeneration "
             f"compare on that entry\n")
    out.append((f"liberty_delay_3ps_{cellname}", first,
                lambda text: edit_value(text, cellname, b.output, b.pin, b.when_text, kb, ib, jb,
                                        lambda tok: f"{Decimal(tok) + Decimal('0.003'):.7f}")[0]))
    return out


def power_plants(cellname: str) -> list[tuple[str, str, object]]:
    """(patch name, first line, edit) of the internal-power cases of one powered cell."""
    a = chosen_arc(cellname)
    where = f"{full_name(cellname)} {a.pin}->{a.output} internal_power when {when_text(a)}"
    return [
        (f"liberty_power_halved_{cellname}",
         f"# deliberate test bug: one internal power value of the committed tt Liberty halved ({where} "
         f"rise_power, index_1 position {I}, index_2 position {J}); gate 6 must catch it on that entry, by the "
         "regeneration compare and the bench\n",
         lambda text: edit_value(text, cellname, a.output, a.pin, a.when_text, "rise_power", I, J,
                                 lambda tok: f"{Decimal(tok) / 2:.7f}", "internal_power")[0]),
        (f"liberty_power_rise_fall_swapped_{cellname}",
         f"# deliberate test bug: rise_power and fall_power of one internal_power group of the committed tt "
         f"Liberty exchanged ({where}); gate 6 must catch it on those two entries\n",
         lambda text: swap_tables(text, cellname, a.output, a.pin, a.when_text, "rise_power", "fall_power")),
    ]


def powered_cells() -> list[str]:
    """The logic cells whose schematic has a device on a power pin."""
    from drevslice.char.characterise import powered
    return [c for c in platform()["roles"]["logic"] if powered(c)]


def write_patch(cellname: str) -> tuple[Path, float, float]:
    a = chosen_arc(cellname)
    got = {}

    def edit(text):
        text, got["old"], got["new"] = halve(text, cellname, a)
        return text
    diff = diff_of(edit)
    out = out_path(cellname)
    out.write_text(first_line(cellname, a) + diff)
    return out, got["old"], got["new"]


def main() -> int:
    missing = []
    for c in platform()["roles"]["logic"]:
        try:
            out, old, new = write_patch(c)
        except LookupError as e:
            missing.append(f"{c}: {e}")
            continue
        print(f"{out}: {old} -> {new}")
    for name, first, edit in plants(PLANT_CELL) + [x for c in powered_cells() for x in power_plants(c)]:
        out = FAULTS / f"{name}.patch"
        try:
            out.write_text(first + diff_of(edit))
        except LookupError as e:
            missing.append(f"{name}: {e}")
            continue
        print(out)
    for m in missing:
        print(f"no patch written for {m}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
