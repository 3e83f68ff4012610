"""The kit's KLayout DRC decks and drevslice's own deck, each run on one layout.

`drc(gds, top, rundir)`: sky130A_mr.drc with front end, back end and off-grid
checks on.  KLayout exits 0 whether or not there are violations, and the deck
checks nothing unless feol/beol are set, so the result is read from the report
database (.lyrdb) alone, strictly:

- the report of an earlier run is deleted first; the new one must exist, be a
  report-database whose top cell is the one asked for, and list the categories of the front-end,
  back-end and off-grid groups (proof that the groups ran);
- every violation item must name a category the report declares;
- anything else (missing file, unreadable XML, missing section) is a ToolError.

`drc_full(gds, top, rundir)`: the kit's full deck sky130A.lydrc.  It hard-codes
`FEOL = false` and `threads(4)`; a copy with FEOL (and BEOL, OFFGRID) on and
threads(1) is written into the run folder at each run (no kit file is copied into
the repository).  It reads the layout's top cell, so a layout with other top cells
beside the one asked for is given as a copy of that cell's tree (run folder).  Read
as above, with its own categories required from each group.

`drc_pins(gds, top, rundir)`: the kit's pin_label_purposes_overlapping_drawing.rb.drc
(a pin or label shape with no drawn shape of its layer under it).  A clean report
declares no category, so the proof that it ran is its standard output: the table of
the layer pairs it checked (every pin layer of the rule table with its drawing
layer must be among the checked ones), the summary line "N total error(s) among M
error type(s), K checks, cell: <top>", and its exit code (0 clean, M + 1 with M rule
types in error, 1 an internal error).  Output, exit code and report items must agree.

`drc_licon15(gds, top, rundir)`: drevslice's deck tech/drc/licon15.drc, licon.15
(npc around every poly contact, a contact without npc included), with the layers
from the kit's layer file and the value from the rule table passed on the command
line; its category is declared in every report and its echo line must repeat what
it was given.

Each returns [(rule, count)] for every rule with violations; an empty list is a
clean result.  Anything that cannot be read as that is a one-line ToolError.
"""
from __future__ import annotations

import os
import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .pdk import kit_file, layers
from .rules import ROOT, R, rules
from .tools import ToolError, run

# One category from each rule group the gate asks for; a report without them did
# not run that group (the deck is silent when feol/beol/offgrid are off).
REQUIRED_CATEGORIES = {
    "feol": ("poly.1a", "difftap.1", "licon.1", "nsdm.1"),
    "beol": ("li.3", "ct.1", "m1.2", "via.1a", "m2.2"),
    "offgrid": ("li_OFFGRID", "m1_OFFGRID", "poly_OFFGRID"),
}
# The same proof for the kit's full deck (sky130A.lydrc): categories of its
# front-end section (off in the kit's file), back-end and off-grid sections.
FULL_REQUIRED_CATEGORIES = {
    "FEOL": ("poly.1a", "difftap.1", "npc.1", "licon.1", "licon.5", "licon.15", "nsdm.1"),
    "BEOL": ("li.3", "li.5", "ct.1", "m1.2", "m2.2"),
    "OFFGRID": ("li_OFFGRID", "m1_OFFGRID", "poly_OFFGRID", "licon_OFFGRID"),
}
# Threads per run (the kit's decks use 4 or all cores by default; CI may have 2 cores).
THREADS = os.environ.get("DREVSLICE_KLAYOUT_THREADS", "1")
PIN_DECK = "pin_label_purposes_overlapping_drawing.rb.drc"
LICON15 = "licon.15"


def deck() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "klayout", "drc", f"{k}_mr.drc")


def full_deck() -> Path:
    k = rules()["kit"]
    return kit_file("libs.tech", "klayout", "drc", f"{k}.lydrc")


def pin_deck() -> Path:
    return kit_file("libs.tech", "klayout", "drc", PIN_DECK)


def licon15_deck() -> Path:
    p = ROOT / "tech" / "drc" / "licon15.drc"
    if not p.is_file():
        raise ToolError(f"{p}: drevslice's licon.15 deck is missing")
    return p


# ------------------------------------------------------------------ report databases
def read_lyrdb(path: Path, top: str | None = None) -> tuple[set[str], list[tuple[str, int]]]:
    """The categories a KLayout report database declares, and its items counted per
    category in report order (multiplicities added).  ToolError on anything else."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"KLayout report {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"KLayout report {path} is not readable XML: {e}") from e
    if root.tag != "report-database":
        raise ToolError(f"{path}: not a KLayout report database (root <{root.tag}>)")
    if top is not None:
        tc = root.find("top-cell")
        if tc is None or (tc.text or "").strip() != top:
            raise ToolError(f"{path}: top cell is {None if tc is None else tc.text!r}, expected {top!r}")
    cats = root.find("categories")
    if cats is None:
        raise ToolError(f"{path}: no <categories> section")
    declared = set()
    for c in cats.iter("category"):
        n = c.find("name")
        if n is None or not (n.text or "").strip():
            raise ToolError(f"{path}: a category without a name")
        declared.add(n.text.strip())
    items = root.find("items")
    if items is None:
        raise ToolError(f"{path}: no <items> section")
    counts: Counter[str] = Counter()
    order: list[str] = []
    for it in items:
        if it.tag != "item":
            raise ToolError(f"{path}: unexpected <{it.tag}> in <items>")
        cat = it.find("category")
        if cat is None or not (cat.text or "").strip():
            raise ToolError(f"{path}: an item without a category")
        name = cat.text.strip()
        if len(name) >= 2 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if name not in declared:
            raise ToolError(f"{path}: item of undeclared category {name!r}")
        mult = it.find("multiplicity")
        try:
            m = int(mult.text) if mult is not None else 1
        except (TypeError, ValueError) as e:
            raise ToolError(f"{path}: item of {name} has an unreadable multiplicity") from e
        if m < 1:
            raise ToolError(f"{path}: item of {name} has multiplicity {m}")
        if name not in counts:
            order.append(name)
        counts[name] += m
    return declared, [(n, counts[n]) for n in order]


def parse_lyrdb(path: Path, top: str | None = None,
                required: dict[str, tuple[str, ...]] | None = None) -> list[tuple[str, int]]:
    """Violations per category of a KLayout report database, in report order; the
    report must declare the categories of every rule group of `required` (default:
    those of sky130A_mr.drc's groups)."""
    declared, found = read_lyrdb(path, top)
    for group, names in (REQUIRED_CATEGORIES if required is None else required).items():
        missing = [n for n in names if n not in declared]
        if missing:
            raise ToolError(f"{path}: rule group '{group}' did not run (no categories {missing})")
    return found


def _fresh(gds: Path, rundir: Path, report: str) -> tuple[Path, Path, Path]:
    """Absolute layout, run folder and report path; the report of an earlier run removed."""
    gds = Path(gds).resolve()
    rundir = Path(rundir).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds} is missing")
    rundir.mkdir(parents=True, exist_ok=True)
    rep = rundir / report
    if rep.exists():
        rep.unlink()
    return gds, rundir, rep


# ------------------------------------------------------------------ sky130A_mr.drc
def drc(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    """Run the kit's deck on `top` of `gds` in `rundir`; [(rule, count)]."""
    gds, rundir, report = _fresh(gds, rundir, f"{top}.lyrdb")
    cmd = ["klayout", "-b", "-r", str(deck()),
           "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={THREADS}"]
    run(cmd, rundir, "klayout_drc.log")
    return parse_lyrdb(report, top)


# ------------------------------------------------------------------ sky130A.lydrc, front end on
_SWITCH = "^({name}\\s*=\\s*)(true|false)\\b"
_THREADS_RE = re.compile(r"^threads\(\s*\d+\s*\)[ \t]*$", re.M)


def full_deck_text(text: str, source: str = "the kit's full deck") -> str:
    """The kit's full deck with every rule group on (FEOL, BEOL, OFFGRID) and
    threads(THREADS).  Each switch and the threads line must stand exactly once, at
    the start of a line, or the kit's file is not the one this was written for."""
    for name in FULL_REQUIRED_CATEGORIES:
        pat = re.compile(_SWITCH.format(name=name), re.M)
        n = len(pat.findall(text))
        if n != 1:
            raise ToolError(f"{source}: expected one line '{name} = true|false', found {n}")
        text = pat.sub(r"\g<1>true", text)
    n = len(_THREADS_RE.findall(text))
    if n != 1:
        raise ToolError(f"{source}: expected one line 'threads(N)', found {n}")
    if not THREADS.isdigit() or int(THREADS) < 1:
        raise ToolError(f"DREVSLICE_KLAYOUT_THREADS={THREADS!r}: expected a whole number above 0")
    return _THREADS_RE.sub(f"threads({int(THREADS)})", text)


def write_full_deck(rundir: Path) -> Path:
    """The run's copy of the kit's full deck (rule groups on), in the run folder."""
    src = full_deck()
    out = Path(rundir) / f"{src.stem}_run.lydrc"
    out.write_text(full_deck_text(src.read_text(), str(src)))
    return out


def only_top(gds: Path, top: str, rundir: Path) -> Path:
    """`gds` itself when `top` is its only top cell; else a copy of `top` and the
    cells under it, written into the run folder (the full deck takes no cell name:
    it reads the layout's top cell, and refuses a layout with several)."""
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"{gds}: not a readable layout ({e})") from None
    c = ly.cell(top)
    if c is None:
        raise ToolError(f"{gds}: no cell {top!r}")
    tops = [x.name for x in ly.top_cells()]
    if tops == [top]:
        return gds
    out = kdb.Layout()
    out.dbu = ly.dbu
    out.create_cell(top).copy_tree(c)
    path = Path(rundir) / f"{top}_only.gds"
    out.write(str(path))
    return path


def drc_full(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    """The kit's full deck (sky130A.lydrc) with its front end on; [(rule, count)]."""
    gds, rundir, report = _fresh(gds, rundir, f"{top}_full.lyrdb")
    d = write_full_deck(rundir)
    gds = only_top(gds, top, rundir)
    cmd = ["klayout", "-b", "-r", str(d), "-rd", f"input={gds}", "-rd", f"report={report}"]
    run(cmd, rundir, "klayout_full.log", name=f"klayout ({full_deck().name})")
    return parse_lyrdb(report, top, FULL_REQUIRED_CATEGORIES)


# ------------------------------------------------------------------ pin shapes over drawing
_PIN_HEADER = re.compile(r"^--- #err\|description, table for cell: (\S+)$")
_PIN_SUMMARY = re.compile(r"^\s*(\d+) total error\(s\) among (\d+) error type\(s\), (\d+) checks, cell: (\S+)$")
_PIN_ERROR = re.compile(r"^\s*(\d+) (\d+/\d+: \S+, pin/label not-over drawing:\d+/\d+)$")
_PIN_PAIR = r"\d+/\d+/(?:dat|EMP)"
_PIN_TABLE = re.compile(rf"^(NO-Check|\s*) ----\s+\S+:({_PIN_PAIR})((?:\s+{_PIN_PAIR})+)\s*$")


def pin_pairs() -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """(drawing, pin) numbers of every pin layer of the rule table whose drawing layer
    the table also names (li1_pin with li1, met1_pin with met1, ...)."""
    L = layers()
    return [(L[k[:-4]], L[k]) for k in rules()["layers"] if k.endswith("_pin") and k[:-4] in rules()["layers"]]


def parse_pin_run(out: str, code: int, report: Path, top: str, where: str = "pin deck") -> list[tuple[str, int]]:
    """The pin deck's result from its standard output, exit code and report, which
    must agree: the same rules in error in the output and in the report's items,
    the summary's totals equal to the output's rule lines, the exit code M + 1 for
    M rules in error (0 when clean).  Every pin layer of the rule table must stand
    in the output's table as checked against its drawing layer."""
    lines = out.splitlines()
    heads = [k for k, ln in enumerate(lines) if _PIN_HEADER.match(ln)]
    sums = [k for k, ln in enumerate(lines) if _PIN_SUMMARY.match(ln)]
    if len(heads) != 1 or len(sums) != 1 or sums[0] < heads[0]:
        raise ToolError(f"{where}: output without one table and one summary line "
                        f"('... total error(s) among ... error type(s), ... checks, cell: ...')")
    cell = _PIN_HEADER.match(lines[heads[0]]).group(1)
    tot, types, nchecks, scell = _PIN_SUMMARY.match(lines[sums[0]]).groups()
    if cell != top or scell != top:
        raise ToolError(f"{where}: output is for cell {scell!r}, expected {top!r}")
    errors: dict[str, int] = {}
    checked: list[tuple[str, str]] = []          # (drawing pair, other pairs) of checked rows
    for ln in lines[heads[0] + 1:sums[0]]:
        m = _PIN_ERROR.match(ln)
        if m:
            if m.group(2) in errors:
                raise ToolError(f"{where}: rule {m.group(2)!r} listed twice")
            errors[m.group(2)] = int(m.group(1))
            continue
        m = _PIN_TABLE.match(ln)
        if m:
            if m.group(1).strip() == "":
                checked.append((m.group(2), m.group(3)))
            continue
        raise ToolError(f"{where}: unreadable line in its table: {ln!r}")
    if int(nchecks) < 1:
        raise ToolError(f"{where}: its summary counts no checks")
    for (dl, dd), (pl, pd) in pin_pairs():
        if not any(re.match(rf"{dl}/{dd}/", d) and re.search(rf"(^|\s){pl}/{pd}/", o) for d, o in checked):
            raise ToolError(f"{where}: pin layer {pl}/{pd} was not checked against drawing {dl}/{dd}")
    if int(types) != len(errors) or int(tot) != sum(errors.values()) or any(n < 1 for n in errors.values()):
        raise ToolError(f"{where}: summary ({tot} errors, {types} types) disagrees with its rule lines "
                        f"({sum(errors.values())} errors, {len(errors)} types)")
    want = 0 if not errors else min(len(errors) + 1, 127)
    if code == 1:
        raise ToolError(f"{where}: exit code 1 (an internal error of the deck)")
    if code != want:
        raise ToolError(f"{where}: exit code {code}, expected {want} for {len(errors)} rule(s) in error")
    declared, found = read_lyrdb(report, top)
    if declared != set(errors) or {r for r, _ in found} != set(errors):
        raise ToolError(f"{report}: categories {sorted(declared)} with items {sorted(r for r, _ in found)} "
                        f"disagree with the deck's output {sorted(errors)}")
    return found


def drc_pins(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    """The kit's check that pin and label shapes lie over drawn shapes; [(rule, count)]
    (counts: the report's items; the deck's own counts stand in its log)."""
    gds, rundir, report = _fresh(gds, rundir, f"{top}_pins.lyrdb")
    d = pin_deck()
    cmd = ["klayout", "-b", "-r", str(d), "-rd", f"threads={THREADS}", "-rd", f"input={gds}",
           "-rd", f"top_cell_name={top}", "-rd", f"report={report}"]
    p = run(cmd, rundir, "klayout_pins.log", check=False, name=f"klayout ({d.name})")
    return parse_pin_run(p.stdout or "", p.returncode, report, top, f"{d.name} on {top} (log {rundir / 'klayout_pins.log'})")


# ------------------------------------------------------------------ drevslice's licon.15 deck
_LICON15_ECHO = re.compile(r"^DREVSLICE licon\.15: (\d+) poly licon\(s\) checked; licon (\d+/\d+), poly (\d+/\d+), "
                           r"npc (\d+/\d+), npc_encl_licon (\S+) um, cell (\S+)$")


def licon15_args() -> dict[str, str]:
    """What the deck is given: layer numbers from the kit's layer file, the value
    from the rule table (rules.npc_encl_licon)."""
    L = layers()
    return {"licon": "%d/%d" % L["licon"], "poly": "%d/%d" % L["poly"], "npc": "%d/%d" % L["npc"],
            "npc_encl_licon": f"{R('npc_encl_licon'):g}"}


def parse_licon15_echo(out: str, args: dict[str, str], top: str, where: str = "licon15.drc") -> int:
    """The deck's echo line must repeat what it was given; returns how many poly
    licons it checked."""
    hits = [m for m in map(_LICON15_ECHO.match, out.splitlines()) if m]
    if len(hits) != 1:
        raise ToolError(f"{where}: expected one line 'DREVSLICE licon.15: N poly licon(s) checked; ...', "
                        f"found {len(hits)}")
    n, lic, pol, npc, v, cell = hits[0].groups()
    got = {"licon": lic, "poly": pol, "npc": npc, "npc_encl_licon": v}
    if got != args or cell != top:
        raise ToolError(f"{where}: the deck ran with {got} on {cell!r}, expected {args} on {top!r}")
    return int(n)


def licon15_run(gds: Path, top: str, rundir: Path) -> tuple[list[tuple[str, int]], int]:
    """licon.15 on `top`: [(rule, count)] and the number of poly licons checked."""
    gds, rundir, report = _fresh(gds, rundir, f"{top}_licon15.lyrdb")
    d = licon15_deck()
    args = licon15_args()
    cmd = ["klayout", "-b", "-r", str(d), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={report}", "-rd", f"threads={THREADS}",
           *[x for k, v in args.items() for x in ("-rd", f"{k}={v}")]]
    p = run(cmd, rundir, "licon15.log", name=f"klayout ({d.name})")
    n = parse_licon15_echo(p.stdout or "", args, top, f"{d.name} on {top} (log {rundir / 'licon15.log'})")
    return parse_lyrdb(report, top, {LICON15: (LICON15,)}), n


def drc_licon15(gds: Path, top: str, rundir: Path) -> list[tuple[str, int]]:
    """drevslice's licon.15 deck; [(rule, count)]."""
    return licon15_run(gds, top, rundir)[0]


def version(rundir: Path) -> str:
    """'KLayout 0.30.8' as the tool prints it."""
    p = run(["klayout", "-v"], Path(rundir), "klayout_version.log")
    return p.stdout.strip()
