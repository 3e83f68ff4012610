# drevslice

drevslice is a standard-cell library for the SkyWater SKY130 process (the open kit
`sky130A`) of reversible gates in dual-rail complementary pass-transistor logic
(R-CPL), after Thomsen, "Design of Reversible Logic Circuits using Standard Cells".
Every layout is drawn by our own gdsfactory generators from one rule table; every
view (CDL, LEF, Liberty, Verilog, datasheet) is written from source by one command,
and every cell is signed off by gates that fail on a miss.

The library now holds five cells:

- `feyn_1`: the Feynman (controlled-NOT) gate. Inputs A, A_N (control, passed straight
  through: P is the net A itself), B, B_N; outputs Q = A xor B and Q_N its complement.
  Four transmission gates, eight transistors, no connection to VPWR or VGND. 7 sites.
- `fred_1`: the Fredkin (controlled-swap) gate. Inputs C, C_N (control, passed straight
  through as the nets themselves), A, A_N, B, B_N; outputs P = (C ? B : A), Q = (C ? A : B)
  and their complements P_N, Q_N. Eight transmission gates, sixteen transistors, in two
  disjoint rings (true rails and complement rails), no connection to VPWR or VGND. 11 sites.
- `toff_1`: the Toffoli (controlled-controlled-NOT) gate. Inputs A, A_N, B, B_N (controls,
  passed straight through as the nets themselves), C, C_N (target); outputs R = C xor
  (A and B) and R_N its complement. Eight transmission gates, sixteen transistors, in one
  ring C - R - C_N - R_N - C: the arms that conduct when not (A and B) are two gates in
  parallel, the arms that conduct when A and B two in series with an inner node (I1, I2).
  No connection to VPWR or VGND. 11 sites (0.9706 of the kit's nand2_1 + xor2_1 + xnor2_1).
- `drrest_1`: the dual-rail level restorer that stands after a chain of pass cells:
  inputs A, A_N, outputs X = not A_N and X_N = not A (in a valid code X, X_N = A, A_N),
  two static inverters driven from VPWR and VGND; the inputs drive gates only. The
  library's first powered cell. 4 sites.
- `tap_1`: the well and substrate tap (pins VPWR, VGND), 1 site; logic cells hold no
  taps, and tap cells stand at most 64 sites apart (its datasheet gives the derivation).

No module under `drevslice/` names a cell: every gate, the characteriser and the view
writers take a cell from its rule-table row, its schematic and its role in
`platform/config.yaml`, and its timing arcs from its `logic` row (`drevslice/logic.py`,
one enumeration for the Liberty groups, the Verilog specify paths and the independent
bench); `tests/unit/test_no_cell_names.py` fails if a module names one.

Everything else of the specification is on the unmet list, [UNMET.md](UNMET.md).

## Two commands on a fresh machine

The machine is of the `chip` kind: Magic, netgen, KLayout, ngspice, Yosys, OpenROAD,
OpenSTA and Icarus Verilog on PATH, the kit under `$PDK_ROOT/sky130A` and
OpenROAD-flow-scripts under `$FLOW_HOME`; Python 3.11 as `python3`; `make` and `git`
(`apt-get install make git patch` if missing). Then, in the clone:

```
make signoff    # build the library from source and run every sign-off gate
make test       # run the test suite (what CI runs)
```

Both create `.venv` from `requirements.txt` first (`make venv`). `make signoff` builds
every cell's GDS, rebuilds every cell and its views in a scratch copy and compares the
views with the committed ones (gate 1), runs gates 2 to 9 and prints the unmet list.
Each gate writes its short report to the run folder, `runs/reports/<gate>.txt`, and
prints its path: a sign-off leaves the tree as it found it. `make reports` copies the
last run's reports over the committed ones in `reports/` (only when asked; rerun
`make datasheet` after it, since the datasheets quote the committed reports).
`make views` rewrites the committed views (CDL, LEF, Liberty, Verilog, datasheet) from
source. `bash .ci/run` is
what CI runs: it installs the Debian packages it uses, fails with the tool's name if
one of the EDA tools is not on PATH, creates `.venv`, prints the unmet list and then
runs `make test`. It is written to pass on a fresh clone with an empty HOME and no
standard input (`env HOME=$(mktemp -d) bash .ci/run`).

`make test` runs one pytest session in sign-off order: `tests/unit`, then the central
cells' gates (`tests/gate1_*` ... `tests/gate9_*`, gate 7 left out), then the routed
block (`tests/gate7_*`), then any other folder under `tests/` that holds tests. Tests
of a cell that is not central (platform/config.yaml `central`) run last and fail in
their set-up when an earlier test failed (`tests/conftest.py`); none exists yet. A
session in which pytest collects no test fails.

## The gates

| gate | what | make target | tests |
|---|---|---|---|
| 1 | rebuild every cell from source; GDS template checks; committed CDL, LEF, Verilog equal the regenerated ones | `gds`, `views` | `tests/gate1_rebuild` |
| 2 | DRC: Magic `drc(full)`, the kit's KLayout decks `sky130A_mr.drc` and `sky130A.lydrc` (front end on, in a copy written into the run folder), the kit's pin-over-drawing check and drevslice's licon.15 deck (`tech/drc/licon15.drc`: npc around every poly contact, a missing npc included), on each cell alone and, per logic cell, abutment arrays with every cell on both sides (flipped rows, mirrored neighbours) and rows at the tap pitch; any error of any tool or deck fails it | `drc` | `tests/gate2_drc` |
| 3 | LVS: netgen, Magic extraction against the CDL, port order checked | `lvs` | `tests/gate3_lvs` |
| 4 | function after extraction, and of each CDL before layout (instantiated by position in the rule table's port order; `--cdl-only` runs that part alone): ngspice at both corners on every single-pair change of every dual-rail code, against the Verilog model in Icarus, with the stated swing | `func` | `tests/gate4_func` |
| 5 | LEF: committed equals regenerated, pins on their li1 shapes | `lefcheck` | `tests/gate5_lef` |
| 6 | Liberty (the package `drevslice/signoff/libcheck/`, one module per comparison): each entry judged on its own comparisons: regenerated figures (to the Liberty's printed resolution, `regen`), timing groups against the cell's physical arcs (`arcs`), OpenSTA (`sta`), Verilog delays (`verilog`), an independent bench (`bench`); every pin's limits and every table entry against them (`limits`); pass chains of every pass arc kind, depth 1, 2, 4 and 8, SPICE on extracted cells against OpenSTA on the committed Liberty, judged up to `max_pass_depth` (`chains`) | `libcheck` | `tests/gate6_liberty` |
| 7 | routed block, refused before routing when its netlist holds a pass path deeper than `max_pass_depth` (drevslice/passdepth.py) (tech/specification.yaml `block`: feyn_1, fred_1, toff_1 and drrest_1 in one netlist built from their rows, taps by tapcell, empty sites filled with the tap cell while no fill cell exists): OpenROAD on the own site, Magic DRC, the four KLayout decks of gate 2, netgen LVS, OpenSTA | `block` | `tests/gate7_block` |
| 8 | KLayout XOR against the kit's cells | `xor` | `tests/gate8_xor` |
| 9 | SDC, derates, Liberty limits and corner-RC pairs against the specification | `spec` | `tests/gate9_spec` |

Every gate module takes the same command line,
`python -m drevslice.signoff.<gate> [CELL ...] [--gds CELL=FILE ...]` (gate 7 takes
only `--gds`; its cells come from the specification): no CELL means every cell of the
rule table, and `--gds CELL=FILE` makes the gate judge FILE (which must hold the cell
`drevslice__CELL`) as that cell's layout. Without it a gate judges `build/gds/`, where
`python -m drevslice.build` writes a stamp of each layout's sources (its generator, the
rule table, `drevslice/geom.py`, `drevslice/pdk.py`) beside each GDS: a layout older
than any of them is refused in one line naming the source (gates 4 and 6 rebuild the
cell instead). An error in the rule table, the specification, the kit's layer file or
the command line stops any command in one line naming the file and the key or line and
what was expected, with exit 2 and no traceback (`drevslice/schema.py`,
`drevslice/cli.py`; `DREVSLICE_TRACEBACK=1` prints the traceback too).

Each gate's tests include deliberate bugs: patch files whose first line starts with
`# deliberate test bug`, applied by the tests to scratch copies of the project
(`tests/harness.py`), never to the product.

## Pass chains: how they time

A pass cell carries its input through transmission gates, so a chain of pass cells
is an RC ladder whose delay grows faster than the sum of its stages, and NLDM
characterises each cell alone.  The library bounds the chain and characterises for
the bound (tech/specification.yaml):

- `max_pass_depth` (1): at most that many pass cells in series between a primary input
  or a restorer's output and the next restorer; gate 7 (and any later macro) refuses a
  netlist with a longer pass path (`drevslice/passdepth.py`);
- each pass input's Liberty capacitance adds what such a chain puts behind its on
  channel (the restorer's input, and the cell itself `max_pass_depth - 1` times), so
  the driver sees the chain's load;
- only physical timing arcs are written (`drevslice.logic.physical`): an output is
  timed from the rail whose channel reaches it or whose gate drives its stage, never
  from the other rail of the pair;
- each input states its own max_transition by the kind of cell (a pass cell's 0.6 ns,
  the restorer's 5 ns, each a point of the cell's index) and each output a
  max_capacitance where its worst transition reaches 1.5 ns (`drevslice/char/limits.py`).

Gate 6's chain check (`drevslice/signoff/libcheck/chains.py`, `make chains`) times
chains of every pass arc kind of the rule table, depth 1, 2, 4 and 8, driven and ended
by the restorer (platform/config.yaml `restorer`), by SPICE on the extracted cells and
by OpenSTA on the committed Liberty over one structural netlist; up to
`max_pass_depth` OpenSTA must never be faster than SPICE and at most
`chain_check.ratio_max` (1.25) times slower, and no slew may leave a table's index.
Entries past 1.25 that the method cannot bring inside are listed with their figure in
`tech/chain_pessimism.yaml` and on the unmet list.  The Liberty header and every logic
cell's datasheet state the method and its limits in one paragraph.

## Layout of the repository

```
cells/<cell>/             one folder per cell, with its committed views:
  generator.py              gdsfactory source (build() returns the cell)
  schematic.yaml            transistor schematic (sizes name fields of the rule table)
  drevslice__<cell>.cdl     written from the schematic, not from the layout
  drevslice__<cell>.lef     written from the cell's GDS
  drevslice__<cell>.v       Verilog, with delays read from the Liberty
  datasheet.md              one page: function, pins, size, and for a logic cell swing and
                            delays, for the tap its taps and pitch; the runs behind each figure
lib/                      Liberty per corner (drevslice__<corner>.lib), drevslice.lef (SITE and macros)
tech/rules.yaml           THE rule table: template (12 tracks at 0.34 um, 4.08 um rows,
                          0.46 um site), kit layer names, rule values, the tap pitch
                          derived from the latch-up rule, and one row per cell (pins, sites, devices)
tech/specification.yaml   corners and their RC sets, characterisation tables, Liberty
                          limits (per input by kind of cell), max_pass_depth, the chain
                          check, swing, tolerances, SDC values, derates, the block
tech/chain_pessimism.yaml the chain check's entries past chain_check.ratio_max, each with
                          the ratio reached (listed misses, on the unmet list)
platform/config.yaml      where each view of each cell lives, and the cells' roles
platform/drevslice.sdc    block and STA constraints, written from the specification
                          (python -m drevslice.views.sdc)
drevslice/                the Python package: kit layers (pdk.py), rule table (rules.py),
                          drawing (geom.py), build.py, views/, char/ (characterisation),
                          signoff/ (the gates), unmet.py
tests/                    unit/, gate1_* ... gate9_*, harness.py, cases/ (inputs we
                          write, fault patches), fixtures/ (files from elsewhere)
reports/                  short reports of a sign-off run, committed (`make reports`
                          copies them from runs/reports/)
UNMET.md                  the unmet list
```

Layer numbers are never typed: they are read at run time from the kit's KLayout layer
file by the kit's layer names (`drevslice/pdk.py`). No kit file is copied into the
repository. GDS, Magic files, extraction output, waveforms and routed results are
written under `build/` and `runs/` and never committed.

## Python packages

`requirements.txt` pins the Python packages (installed into `.venv` by `make venv`):
gdsfactory 9.45.0, kfactory 2.6.1, klayout 0.30.12, gdstk 1.0.2, numpy 2.4.6,
networkx 3.6.1, pytest 9.2.0, PyYAML 6.0.5. Every package the specification names
(gdsfactory, gdstk, numpy, pytest, networkx) is served by PyPI here at the pinned
version (`pip index versions <name>` on 2026-12-17 listed each pinned version as the
newest); none had to be replaced. `constraints.txt` pins every other package that
`.venv` holds (a `pip freeze` of it), and `make venv` installs under those constraints.

## Adding a cell

A new cell's source is three things and nothing else:

1. a generator, `cells/<cell>/generator.py`, whose `build()` draws the cell from the
   rule table with the helpers of `drevslice/geom.py` (`template()`, `fet()`, `pin()`, ...);
2. a schematic, `cells/<cell>/schematic.yaml`: its devices with terminals d g s b, and
   model, W and L naming fields of the cell's rule-table row;
3. a row under `cells:` in `tech/rules.yaml`: role, function, sites, inputs, outputs,
   and for logic cells logic, dual_rail, pass_inputs, gate_inputs, devices and kit_twin
   (the kit's cells its datasheet compares with).

Then name it under its role in `platform/config.yaml`, run `make views` and commit the
written CDL, LEF, Liberty, Verilog and datasheet, run `make signoff` and `make test`,
and remove its row from `UNMET.md` in the same change. The gates' tests name the cells
they run on, and the fixed fault list (`tests/cases/faults/fault_list.yaml`) wants the
new logic cell's patch in every damage class (`tests/unit/test_fault_list.py` fails
until each is there): those patches are test inputs, written for the new layout.

## The unmet list

[UNMET.md](UNMET.md) lists every cell, view, corner, figure, comparison and fault of the
specification not yet built or met, each with its reason, as one table
(`item | kind | reason`). `make unmet` (`python -m drevslice.unmet`) prints it, and CI
prints it before the tests; a list that cannot be read fails. `make release`
(`python -m drevslice.unmet --release`) refuses while the table holds a row.
