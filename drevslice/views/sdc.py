"""The block and STA constraints, platform/drevslice.sdc, written from the
specification's `sdc` and `derates` values (tech/specification.yaml).

    python -m drevslice.views.sdc            write platform/drevslice.sdc
    python -m drevslice.views.sdc --check    exit 1 if the committed file differs
    python -m drevslice.views.sdc --stdout   print it

Units are the Liberty's (time_unit 1ns, capacitive_load_unit 1pf): OpenSTA takes
SDC values in the units of the first library it read.  The clock is virtual (no
source pin): the block is combinational, and the clock only times the paths from
the inputs to the outputs.
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..rules import ROOT, spec

SDC = ROOT / "platform" / "drevslice.sdc"


def _num(v) -> str:
    """A number as the specification wrote it (no float noise such as 0.30000000000000004)."""
    f = float(v)
    s = repr(f)
    if s.endswith(".0"):
        s = s[:-2]
    return s


def render(sp: dict | None = None) -> str:
    sp = sp or spec()
    s, d = sp["sdc"], sp["derates"]
    clk = s["clock"]
    lines = [
        "# drevslice block constraints (OpenROAD and OpenSTA).",
        "# Written by `python -m drevslice.views.sdc` from tech/specification.yaml (sdc, derates);",
        "# tests/gate9_spec compares this file with the specification; rewrite it with the command above.",
        "# Units: ns and pF (the Liberty's time_unit and capacitive_load_unit).",
        f"create_clock -name {clk['name']} -period {_num(clk['period'])}",
        f"set_input_delay {_num(s['input_delay'])} -clock {clk['name']} [all_inputs]",
        f"set_output_delay {_num(s['output_delay'])} -clock {clk['name']} [all_outputs]",
        f"set_input_transition {_num(s['input_transition'])} [all_inputs]",
        f"set_load {_num(s['output_load'])} [all_outputs]",
        f"set_timing_derate -early {_num(d['early'])}",
        f"set_timing_derate -late {_num(d['late'])}",
    ]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    text = render()
    if "--stdout" in argv:
        sys.stdout.write(text)
        return 0
    if "--check" in argv:
        if not SDC.is_file():
            print(f"{SDC} is missing", file=sys.stderr)
            return 1
        if SDC.read_text() != text:
            print(f"{SDC} differs from the one written from the specification", file=sys.stderr)
            return 1
        print(f"{SDC} equals the one written from the specification")
        return 0
    SDC.write_text(text)
    print(SDC)
    return 0


if __name__ == "__main__":
    from drevslice.cli import run_main

    sys.exit(run_main(main, sys.argv[1:], "drevslice.views.sdc"))
