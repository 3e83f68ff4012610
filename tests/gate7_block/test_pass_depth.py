"""Gate 7's pass-depth check (drevslice.passdepth): a block or macro may hold at most
tech/specification.yaml max_pass_depth pass cells in series between primary inputs
or restorers.  Netlists written here from the rule table's rows: a chain of exactly
max_pass_depth pass cells passes, one more fails; a restorer between them starts a
new chain; gate inputs and nets passed straight through add nothing; a loop is an
error.  The block of the specification passes, and the planted patch
block_pass_depth_past_limit (the netlist rule feeding pass pairs from the pool) makes
the whole gate fail before any routing."""
from __future__ import annotations

import subprocess
import sys

import pytest

from harness import FAULTS, apply_patch, copy_project, env_for

from drevslice import passdepth
from drevslice.rules import cell, full_name, platform, spec
from drevslice.char.chain import pass_cells
from drevslice.signoff import block as B

LIMIT = spec()["max_pass_depth"]
RESTORER = platform()["restorer"]


def chain(kind: str, n: int, restore_after: int | None = None):
    """n instances of pass cell `kind`, each one's first output pair on the next one's
    first pass pair; a restorer after instance `restore_after` (1-based)."""
    row = cell(kind)
    dr = row["dual_rail"]
    pin = row["pass_inputs"][0]
    out = next(o for o in row["outputs"] if o in dr)
    others = [p for p in row["inputs"] if p not in (pin, dr[pin])]
    insts, net = [], ("i0", "i0_n")
    inputs = list(net) + [f"h_{p}" for p in others]
    rr = cell(RESTORER)
    ra = next(p for p in rr["inputs"] if p in rr["dual_rail"])
    rx = next(o for o in rr["outputs"] if o in rr["dual_rail"])
    for k in range(1, n + 1):
        nxt = (f"n{k}", f"n{k}_n")
        conns = {pin: net[0], dr[pin]: net[1], out: nxt[0], dr[out]: nxt[1],
                 **{p: f"h_{p}" for p in others}}
        insts.append((f"s{k}", full_name(kind), conns))
        net = nxt
        if restore_after == k:
            r = (f"r{k}", f"r{k}_n")
            insts.append((f"rest{k}", full_name(RESTORER),
                          {ra: net[0], rr["dual_rail"][ra]: net[1], rx: r[0], rr["dual_rail"][rx]: r[1]}))
            net = r
    return insts, inputs


@pytest.mark.parametrize("kind", pass_cells())
def test_a_chain_at_the_limit_passes_one_more_fails(kind):
    insts, ins = chain(kind, LIMIT)
    assert passdepth.deepest(insts, ins)[0] == LIMIT
    assert passdepth.problems(insts, ins) == []
    insts, ins = chain(kind, LIMIT + 1)
    assert passdepth.deepest(insts, ins)[0] == LIMIT + 1
    probs = passdepth.problems(insts, ins)
    # both rails of the last output pair, and nothing else
    assert len(probs) == 2 and all(f"pass depth {LIMIT + 1} " in x for x in probs), probs


@pytest.mark.parametrize("kind", pass_cells())
def test_a_restorer_starts_a_new_chain(kind):
    insts, ins = chain(kind, 2 * LIMIT, restore_after=LIMIT)
    assert passdepth.deepest(insts, ins)[0] == LIMIT
    assert passdepth.problems(insts, ins) == []
    insts, ins = chain(kind, 2 * LIMIT + 1, restore_after=LIMIT)
    assert passdepth.deepest(insts, ins)[0] == LIMIT + 1


def test_instance_order_does_not_matter_and_a_loop_is_an_error():
    kind = pass_cells()[0]
    insts, ins = chain(kind, LIMIT + 1)
    assert passdepth.deepest(list(reversed(insts)), ins)[0] == LIMIT + 1
    with pytest.raises(passdepth.DepthError, match="loop or an undriven net"):
        passdepth.deepest(insts, ins[2:])          # the chain's first pair is driven by nothing


def test_the_specification_block_is_within_the_limit():
    nl = B.block_netlist("b", dict(spec()["block"]["cells"]))
    d, path = passdepth.deepest(nl.instances, nl.inputs)
    assert 1 <= d <= LIMIT, (d, path)


def test_planted_deep_block_fails_the_gate_before_routing(tmp_path):
    c = copy_project(tmp_path / "proj")
    apply_patch(c, FAULTS / "block_pass_depth_past_limit.patch")
    p = subprocess.run([sys.executable, "-m", "drevslice.signoff.block"], cwd=c, env=env_for(c),
                       capture_output=True, text=True, timeout=600)
    rep = (c / "runs" / "reports" / "block.txt")
    text = rep.read_text() if rep.is_file() else p.stdout + p.stderr
    assert p.returncode == 1 and text.rstrip().endswith("RESULT: FAIL"), text
    assert f"more than max_pass_depth {LIMIT}" in text, text
    assert "Floorplan:" not in text and not (c / "runs" / "block" / "pnr" / "pnr.tcl").exists(), text
