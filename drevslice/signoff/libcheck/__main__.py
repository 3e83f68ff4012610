"""python -m drevslice.signoff.libcheck [cell ...] [--gds CELL=FILE ...]: gate 6 (gate.main)."""
import sys

from ...cli import run_main
from .gate import main

sys.exit(run_main(main, sys.argv[1:], "drevslice.signoff.libcheck"))
