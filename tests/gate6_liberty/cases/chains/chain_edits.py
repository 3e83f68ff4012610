"""Planted Liberty faults of the pass-chain check (drevslice.signoff.libcheck.chains),
for tests/gate6_liberty/test_chains.py: edit scripts, each a deliberate test bug,
chosen from a run's entries and the Liberty's own numbers, applied to a copy of a
Liberty, never to the product.

    .venv/bin/python tests/gate6_liberty/cases/chains/chain_edits.py OUT_DIR [CORNER=LIB ...]

runs the check on the committed Liberty of every corner (or the files given; its SPICE
results are reused by their digest) and writes the edit scripts of every planted case
into OUT_DIR (the tests write them into scratch folders at run time: they depend on the
Liberty's numbers and on the measured figures, and are written again for every run).

An edit script is a text file whose first line starts with '# deliberate test bug',
then one operation per line:

  scale <cell> <pin> <related_pin> <when or -> <table> <factor>
      every value of that timing group's table (cell_rise, cell_fall, ...) times factor
  add <cell> <pin> <related_pin> <when or -> <table> <i> <j> <delta>
      delta added to the value at index_1 position i, index_2 position j of that table
  index <cell> <index_1|index_2> <position> <value>
      that point (0 first, -1 last) of the index of every timing table of the cell

<cell> is the full cell name of the Liberty; <when> the group's `when` (its terms in any
order; '-' for a group without one).

The cases:
  kind_scale: every timing group of one arc kind (its cell, both rails of its output pair,
      both rails of its input pair, its when) with cell_rise and cell_fall times 1.3: the
      kind whose judged entries the scale pushes furthest past ratio_max (predicted from
      the delays of the path's arcs);
  single_entry: per corner, edge (of the end's output) and side (below 1: optimistic;
      above ratio_max: too pessimistic), one value of one table read by an arc of one
      judged entry's path changed so that the entry's ratio lands MARGIN past the
      limit, or MARGIN inside it, while no other judged entry changes its verdict: the
      change of a path's delay is the change of the value times its weight in the
      bilinear interpolation at the arc's slew and load (as OpenSTA reads a table), so
      a value that no other judged path reads moves one entry alone (the entry, table
      and value with the most room to the others' limits);
  index: the input-transition index (index_1) or the load index (index_2) of the cell
      whose judged slews (OpenSTA at its input pins, SPICE at the chains' inputs) or
      loads reach furthest past the index's second-last point: its last point lowered
      to halfway between that point and the largest slew (load).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[4]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from drevslice.char import liberty  # noqa: E402
from drevslice.rules import cell, full_name  # noqa: E402

MARK = "# deliberate test bug"
MARGIN = 0.005            # single_entry: the ratio lands this fraction past / inside its limit
GUARD = 0.002             # single_entry: every other judged entry keeps this much room to a limit
KIND_FACTOR = 1.3
TIME_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class EditError(RuntimeError):
    pass


# ------------------------------------------------------------------ edit scripts
def write(path: Path, title: str, ops: list[list]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"{MARK}: {title}"] + [" ".join(str(x) for x in op) for op in ops]) + "\n")
    return path


def read(path: Path) -> list[list[str]]:
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(MARK):
        raise EditError(f"{path}: the first line must start with '{MARK}'")
    return [ln.split() for ln in lines[1:] if ln.strip()]


def _terms(when: str | None) -> frozenset:
    if when is None or when in ("", "-"):
        return frozenset()
    return frozenset(t.strip() for t in when.split("&"))


def timing_group(lib: liberty.Group, cellname: str, pin: str, related: str, when: str) -> liberty.Group:
    """The one timing group of full cell `cellname`, output `pin`, related pin, when."""
    g = lib.one("cell", cellname).one("pin", pin)
    hits = [tg for tg in g.sub("timing") if tg.attr("related_pin", None) == related
            and _terms(tg.attr("when", None)) == _terms(when)]
    if len(hits) != 1:
        raise EditError(f"{cellname} pin {pin}: {len(hits)} timing groups from {related} when '{when}', expected one")
    return hits[0]


def _block(lines: list[str], start: int) -> tuple[int, int]:
    """(first, last) line index of a table group whose header is line `start` (1-based)."""
    k = start - 1
    for j in range(k, len(lines)):
        if "}" in lines[j]:
            return k, j
    raise EditError(f"table at line {start} has no closing brace")


def _scale_values(lines: list[str], first: int, last: int, factor: float) -> None:
    inside = False
    for j in range(first, last + 1):
        if re.match(r"^\s*values\s*\(", lines[j]):
            inside = True
        if inside:
            lines[j] = re.sub(r'"([^"]*)"', lambda m: '"' + ", ".join(
                f"{float(x) * factor:.7f}" for x in m.group(1).split(",") if x.strip()) + '"', lines[j])
            if ");" in lines[j]:
                inside = False


def _add_value(lines: list[str], first: int, last: int, i: int, j: int, delta: float) -> None:
    rows, k = [], first
    for jj in range(first, last + 1):
        if re.match(r"^\s*values\s*\(", lines[jj]):
            k = jj
            break
    else:
        raise EditError(f"table at line {first + 1} has no values")
    for jj in range(k, last + 1):
        for m in re.finditer(r'"([^"]*)"', lines[jj]):
            rows.append((jj, m))
        if ");" in lines[jj]:
            break
    if i >= len(rows):
        raise EditError(f"table at line {first + 1}: no row {i}")
    jj, m = rows[i]
    vals = [float(x) for x in m.group(1).split(",") if x.strip()]
    vals[j] += delta
    lines[jj] = lines[jj][:m.start(1)] + ", ".join(f"{x:.7f}" for x in vals) + lines[jj][m.end(1):]


def _set_index(lines: list[str], first: int, last: int, which: str, pos: int, value: float) -> bool:
    for j in range(first, last + 1):
        m = re.match(rf'^(\s*{which}\s*\(\s*")([^"]*)("\s*\)\s*;.*)$', lines[j])
        if m:
            pts = [float(x) for x in m.group(2).split(",")]
            pts[pos] = value
            if any(b <= a for a, b in zip(pts, pts[1:])):
                raise EditError(f"{which} {pts}: the points no longer increase")
            lines[j] = m.group(1) + ", ".join(f"{x:.7f}" for x in pts) + m.group(3)
            return True
    return False


def apply(edit: Path, lib_in: Path, lib_out: Path) -> None:
    """Apply an edit script to a copy of a Liberty (lib_in is only read)."""
    ops = read(edit)
    text = Path(lib_in).read_text()
    lib = liberty.parse(text)
    lines = text.split("\n")
    for op in ops:
        if op[0] == "scale" and len(op) == 7:
            _, c, pin, rel, when, kind, factor = op
            tab = timing_group(lib, c, pin, rel, when).one(kind)
            first, last = _block(lines, tab.line)
            _scale_values(lines, first, last, float(factor))
        elif op[0] == "add" and len(op) == 9:
            _, c, pin, rel, when, kind, i, j, delta = op
            tab = timing_group(lib, c, pin, rel, when).one(kind)
            first, last = _block(lines, tab.line)
            _add_value(lines, first, last, int(i), int(j), float(delta))
        elif op[0] == "index" and len(op) == 5:
            _, c, which, pos, value = op
            n = 0
            for p in lib.one("cell", c).sub("pin"):
                for tg in p.sub("timing"):
                    for kind in TIME_KINDS:
                        for tab in tg.sub(kind):
                            first, last = _block(lines, tab.line)
                            if not _set_index(lines, first, last, which, int(pos), float(value)):
                                raise EditError(f"{c}: table at line {tab.line} has no {which} of its own")
                            n += 1
            if not n:
                raise EditError(f"{c}: no timing table")
        else:
            raise EditError(f"{edit}: cannot read the operation '{' '.join(op)}'")
    out = "\n".join(lines)
    liberty.parse(out)                       # what is written must read back
    Path(lib_out).write_text(out)


# ------------------------------------------------------------------ choosing the cases
def judged(entries: list[dict], corner: str) -> list[dict]:
    return [e for e in entries if e["corner"] == corner and e["judged"]]


def table_of(a: dict) -> tuple:
    """(cell, output pin, related pin, when, table) of the table an arc reads."""
    return (a["cell"], a["output"], a["pin"], a["when"], "cell_rise" if a["edge"] == "rise" else "cell_fall")


def contribution(e: dict, t: tuple) -> float:
    return sum(a["delay"] for a in e["arcs"] if table_of(a) == t)


def outcome(ratio: float, rmax: float, listed: float | None) -> str:
    """The verdict class of a ratio: ok (a listed miss within its listing too), optimistic
    or too pessimistic."""
    if ratio < 1:
        return "optimistic"
    if ratio > rmax and not (listed and ratio <= listed * 1.01):
        return "too pessimistic"
    return "ok"


def verdict_class(e: dict) -> str:
    return "ok" if e["ok"] else ("optimistic" if e["verdict"] == "optimistic" else "too pessimistic")


def room(ratio: float, rmax: float) -> float:
    return min(abs(ratio - 1), abs(ratio - rmax))


def weights(idx1: list[float], idx2: list[float], x: float, y: float) -> dict[tuple[int, int], float]:
    """The weight of each table point in the bilinear interpolation (linear
    extrapolation outside the index) at input transition x and load y."""
    def seg(idx, v):
        k = 0
        while k < len(idx) - 2 and v > idx[k + 1]:
            k += 1
        return k, (v - idx[k]) / (idx[k + 1] - idx[k])
    i, tx = seg(idx1, x)
    j, ty = seg(idx2, y)
    return {(i, j): (1 - tx) * (1 - ty), (i, j + 1): (1 - tx) * ty, (i + 1, j): tx * (1 - ty),
            (i + 1, j + 1): tx * ty}


def point_weight(e: dict, t: tuple, point: tuple[int, int], tab: dict) -> float:
    """How much entry e's path delay moves per unit added at `point` of table t."""
    return sum(weights(tab["index_1"], tab["index_2"], a["slew"], a["load"]).get(point, 0.0)
               for a in e["arcs"] if table_of(a) == t)


def single_entry(entries: list[dict], corner: str, edge: str, side: str, rmax: float,
                 lib: liberty.Group) -> dict | None:
    """The planted case of one judged entry of `edge` at `corner` pushed past ('past') or
    kept inside ('inside') its lower (side 'low') or upper ('high') limit by a change of
    one value of one table its path reads: {'entry', 'table', 'point', 'delta': {past,
    inside}, 'target': {past, inside}}; None when no entry can be moved alone."""
    base = judged(entries, corner)
    limit = 1.0 if side == "low" else rmax
    sign = -1 if side == "low" else 1
    target = {"past": limit * (1 + sign * MARGIN), "inside": limit * (1 - sign * MARGIN)}
    tables: dict = {}
    best, best_key = None, None
    for e in base:
        if e["edge"] != edge or e["verdict"] != "ok":
            continue
        for t in dict.fromkeys(table_of(a) for a in e["arcs"]):
            if t not in tables:
                c, out, pin, when, kind = t
                tables[t] = liberty.table(timing_group(lib, full_name(c), out, pin, when).one(kind))
            tab = tables[t]
            for point in {p for a in e["arcs"] if table_of(a) == t
                          for p, w in weights(tab["index_1"], tab["index_2"], a["slew"], a["load"]).items() if w}:
                w = point_weight(e, t, point, tab)
                if w < 0.05:
                    continue
                delta = {k: (r * e["spice_ns"] - e["sta_ns"]) / w for k, r in target.items()}
                worst = float("inf")
                for f in base:
                    if f is e:
                        continue
                    wf = point_weight(f, t, point, tab)
                    if not wf:
                        continue
                    for d in delta.values():
                        r = (f["sta_ns"] + d * wf) / f["spice_ns"]
                        if outcome(r, rmax, f["listed_ratio"]) != verdict_class(f):
                            worst = -1.0
                        else:
                            worst = min(worst, room(r, rmax))
                if worst <= GUARD:
                    continue
                value = tab["values"][point[0]][point[1]]
                positive = all(value + d > 0 for d in delta.values())
                rank = (positive, min(worst, 1.0), w)
                if best_key is None or rank > best_key:
                    best, best_key = {"entry": e, "table": t, "point": point, "delta": delta, "target": target}, rank
    return best


def single_entry_ops(case: dict, which: str) -> list[list]:
    c, out, pin, when, kind = case["table"]
    i, j = case["point"]
    return [["add", full_name(c), out, pin, when or "-", kind, i, j, f"{case['delta'][which]:.9f}"]]


def kind_scale(entries: list[dict], corner: str, rmax: float, factor: float = KIND_FACTOR) -> dict | None:
    """The arc kind whose judged entries at `corner` a scale of `factor` on its delay
    tables pushes furthest past ratio_max: {'kind', 'cell', 'predicted': {entry key:
    ratio}}; None when the scale pushes no kind past it."""
    best, best_r = None, rmax
    for kind in dict.fromkeys(e["kind"] for e in judged(entries, corner)):
        pred = {}
        for e in judged(entries, corner):
            if e["kind"] != kind:
                continue
            c = sum(a["delay"] for a in e["arcs"] if a["inst"].startswith("s"))
            pred[(e["kind"], e["depth"], e["output"], e["edge"])] = (e["sta_ns"] + (factor - 1) * c) / e["spice_ns"]
        top = max(pred.values())
        if top > best_r:
            e0 = next(e for e in entries if e["kind"] == kind)
            best, best_r = {"kind": kind, "cell": e0["cell"], "pin": e0["pin"], "output": e0["pair_output"],
                            "when": e0["when"], "predicted": pred}, top
    return best


def kind_scale_ops(lib: liberty.Group, case: dict, factor: float = KIND_FACTOR) -> list[list]:
    """A scale op for cell_rise and cell_fall of every timing group of the kind (both
    rails of its output pair, from both rails of its input pair, its when)."""
    dr = cell(case["cell"])["dual_rail"]
    c = full_name(case["cell"])
    when = "" if case["when"] == "(always)" else case["when"]
    ops = []
    for out in (case["output"], dr[case["output"]]):
        for tg in lib.one("cell", c).one("pin", out).sub("timing"):
            if tg.attr("related_pin", None) in (case["pin"], dr[case["pin"]]) \
                    and _terms(tg.attr("when", None)) == _terms(when):
                for kind in ("cell_rise", "cell_fall"):
                    ops.append(["scale", c, out, tg.attr("related_pin"), when or "-", kind, f"{factor:g}"])
    if not ops:
        raise EditError(f"{c}: no timing group of the kind {case['kind']}")
    return ops


def largest_judged(entries: list[dict], corner: str, results: dict | None, which: str) -> dict[str, float]:
    """Cell -> the largest judged slew at its inputs (which 'slew': OpenSTA at its input
    pins and, from `results` (the corner's SPICE results and its chains), SPICE at the
    chains' inputs) or load on a net it drives (which 'load')."""
    out: dict[str, float] = {}
    for e in judged(entries, corner):
        for p in e["points"]:
            if which == "slew" and p["dir"] == "in":
                out[p["cell"]] = max(out.get(p["cell"], 0.0), p["slew"])
            if which == "load" and p["dir"] == "out" and p["load"] is not None:
                out[p["cell"]] = max(out.get(p["cell"], 0.0), p["load"])
    if which == "slew" and results:
        from drevslice.signoff.libcheck import chains as CH
        top = CH.settings()["max_depth"]
        for ch in CH.chains():
            if ch.depth > top:
                continue
            cells = {i.short: i.cell for i in ch.insts}
            for key, v in results["chains"][ch.tag]["transition_ns"].items():
                c = cells.get(key.split("/")[0])
                if c:
                    out[c] = max(out.get(c, 0.0), v)
    return out


def index_case(lib: liberty.Group, largest: dict[str, float], which: str) -> dict | None:
    """The cell whose largest slew (which 'index_1') or load ('index_2') lies furthest
    past the second-last point of its index: {'cell', 'largest', 'index', 'value'}, the
    last point lowered to halfway between that point and the largest value; where no
    value lies past a second-last point, {'cell', 'largest', 'index', 'values'}: the
    whole index scaled down so that its last point is half the largest value."""
    best, best_f = None, 0.0
    scaled = []
    for c, m in largest.items():
        g = lib.one("cell", full_name(c))
        idx = None
        for p in g.sub("pin"):
            for tg in p.sub("timing"):
                for kind in TIME_KINDS:
                    for tab in tg.sub(kind):
                        idx = liberty.table(tab)[which]
                        break
        if not idx or len(idx) < 2:
            continue
        prev, last = idx[-2], idx[-1]
        f = (m - prev) / (last - prev)
        if 0 < f and f > best_f:
            best, best_f = {"cell": c, "largest": m, "index": idx, "value": (prev + m) / 2}, f
        scaled.append((m / last, c, m, idx))
    if best is None and scaled:
        # no value past a second-last point: every point of the index of the cell whose
        # largest value comes nearest its last point scaled down so that the last point
        # lands at half the largest value (the index stays increasing)
        _, c, m, idx = max(scaled)
        k = 0.5 * m / idx[-1]
        best = {"cell": c, "largest": m, "index": idx, "values": [x * k for x in idx]}
    return best


def index_ops(case: dict, which: str) -> list[list]:
    if "values" in case:
        return [["index", full_name(case["cell"]), which, str(k), f"{v:.7f}"]
                for k, v in enumerate(case["values"])]
    return [["index", full_name(case["cell"]), which, "-1", f"{case['value']:.7f}"]]


def main(argv: list[str]) -> int:
    from drevslice.rules import platform, spec
    from drevslice.signoff.libcheck import chains as CH
    if not argv:
        print(__doc__.split("\n\n")[1])
        return 2
    out = Path(argv[0])
    libs = {n: ROOT / platform()["views"]["liberty"].format(corner=n) for n in spec()["corners"]}
    for it in argv[1:]:
        n, _, f = it.partition("=")
        libs[n] = Path(f).resolve()
    ok, lines, entries = CH.check(libs)
    if not entries:
        print("\n".join(lines), file=sys.stderr)
        return 1
    rmax = float(spec()["chain_check"]["ratio_max"])
    for n, p in libs.items():
        lib = liberty.read(p)
        k = kind_scale(entries, n, rmax)
        if k:
            write(out / f"kind_scale_{n}.edit", f"{k['kind']}: cell_rise and cell_fall times {KIND_FACTOR}",
                  kind_scale_ops(lib, k))
        for edge in ("rise", "fall"):
            for side in ("low", "high"):
                case = single_entry(entries, n, edge, side, rmax, lib)
                if not case:
                    continue
                for which in ("past", "inside"):
                    e = case["entry"]
                    write(out / f"single_{n}_{edge}_{side}_{which}.edit",
                          f"{e['kind']} depth {e['depth']} {e['output']} {edge}: ratio to {case['target'][which]:.5f}",
                          single_entry_ops(case, which))
        res = CH.read_results(CH.run_dir(*CH.RUN_DIR) / n / CH.RESULTS)
        for which, kind in (("index_1", "slew"), ("index_2", "load")):
            case = index_case(lib, largest_judged(entries, n, res if kind == "slew" else None, kind), which)
            if case:
                write(out / f"{which}_{n}.edit", f"{full_name(case['cell'])} {which} last point to "
                      f"{case['value']:.4f}", index_ops(case, which))
    for f in sorted(out.glob("*.edit")):
        print(f)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
