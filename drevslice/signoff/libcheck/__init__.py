"""Gate 6: the Liberty files, for every cell from its rule-table row, its platform role
and drevslice.logic.

    python -m drevslice.signoff.libcheck [cell ...]

Cells are those named, or every cell of the rule table.  A cell of role `logic`
(platform/config.yaml roles.logic) gets checks 2 to 5 and 8, the `tap` cell (roles.tap)
check 6; a cell of any other role fails (gate 6 has no check for it).  Check 9 runs
on the library when the logic cells named hold every cell its chains need.

The checks, one module each (each module's docstring gives its check in full):

1. regen: regeneration - the characteriser rerun, every measured figure of the
   committed Liberty within its printed resolution of the rerun's, everything else
   equal.
2. arcs: timing groups = drevslice.logic.arcs (and a powered cell's internal_power
   groups), pins and functions = the rule-table row; 6. arcs: the tap entry.
3. sta: OpenSTA's cell delays against the Liberty interpolated at the SDC's point.
4. verilog: the Verilog specify paths against the Liberty at the stated point.
5. bench: the independent bench (tests/gate6_liberty/independent/bench.py).
7. entries: every entry judged on its own comparisons, and which of them would catch
   each planted fault.
8. limits: every pin's limits (input max_transition by the kind of cell, output
   max_capacitance where the worst transition reaches max_transition) and every
   transition table entry against them.
9. chains: pass chains of every pass arc kind at the specification's depths, SPICE on
   the extracted cells against OpenSTA on the committed Liberty over one structural
   netlist, judged up to max_pass_depth (never faster than SPICE, at most
   chain_check.ratio_max slower, or a listed miss of tech/chain_pessimism.yaml).

common holds what the checks share; gate runs them in this order (check) and writes
the report (main).  The public names of these modules are imported here as well
(setting one on this package does not change it in the module that uses it).

Problems are named with their cell; the report ends with a verdict per cell.  Exit
non-zero on any miss, on a missing file, tool or section, or on an unreadable result.
Report: runs/reports/libcheck.txt (section 7 there gives each cell's count of entries and
every entry that fails; every entry's line is in runs/libcheck/entries.txt).
"""
from __future__ import annotations

from .common import (LIBRARY, POWER_KINDS, TABLE_KINDS, TIME_KINDS, CheckError, Entry, canon, is_powered,
                     largest, leakage_name, pin_groups, pin_name, power_groups, power_label, power_name,
                     sdf_terms, smallest, table_name, terms, timing_groups, timing_label, timing_name, tol,
                     within)
from .regen import (MEASURED, RUN_ATTRS, compare_groups, figure_diff, grid, label, netlist_of, places,
                    printed_digits, printed_limit, regen_compare, regen_entries, regen_power_faults,
                    regen_static_faults, regen_timing_faults, regenerate, table_diffs, value_diff,
                    without_cells)
from .arcs import arc_keys, arcs_check, tap_check
from .sta import (SDC, interp, sdc_values, sta_check, sta_delay, sta_delays, sta_every_path, sta_netlist,
                  sta_pairs)
from .verilog import verilog_check, verilog_paths, verilog_records
from .bench import (BENCH, BENCH_POINTS, BENCH_SPOTS, SUPPLY_LEVEL, bench_cell, bench_entries, bench_points,
                    bench_power, code_label, compare_power, compare_static, compare_timing, faults_for,
                    power_faults, power_misses, run_bench, static_misses, timing_misses)
from .entries import (ENTRIES, REQUIRED_CAUGHT, SHORT, entry_line, entry_lines, entry_type, required_faults,
                      uncaught)
from .limits import check_cell as limits_check
from .gate import CHECK_ERRORS, REPORT, check, committed, main, roles_of, shown
