# Unmet list

Everything of the drevslice specification (issues 2, 5, 6, 7 and 12) that is not yet built
or met, each with its reason. feyn_1, fred_1 and tap_1 are built (issues 2 and 5),
toff_1 and drrest_1 (issue 7); what else the specification names and the repository does not hold or meet is listed here.
`python -m drevslice.unmet` prints this table (CI prints it before the tests);
`make release` (`python -m drevslice.unmet --release`) refuses while the table holds a
row.

Format (read by drevslice/unmet.py, which fails on anything else): prose above, then
exactly one table with the columns `item | kind | reason`, one row per item, nothing
after it. Kinds: cell, view, row, corner, fault, figure, comparison, block, macro,
model, gate, release. Remove a row only in the change that meets it.

| item | kind | reason |
|---|---|---|
| drrest_2 | cell | not built: no generator, schematic, rule-table row or views |
| inv_1 | cell | not built: no generator, schematic, rule-table row or views |
| inv_2 | cell | not built: no generator, schematic, rule-table row or views |
| buf_4 | cell | not built: no generator, schematic, rule-table row or views |
| conb_1 | cell | not built: no generator, schematic, rule-table row or views (platform/config.yaml roles.tie is empty) |
| fill_1 | cell | not built: no generator, rule-table row or views (platform/config.yaml roles.fill is empty) |
| fill_2 | cell | not built: no generator, rule-table row or views (platform/config.yaml roles.fill is empty) |
| sizing comparison | comparison | not run. Thomsen's report contradicts itself: section 3.1 says the p-transistors must be about three times wider than the n-transistors, section 3.2.1 says the nMOS are three times wider than the minimum-width pMOS. tech/rules.yaml sizes feyn_1 and fred_1 by section 3.2.1 (nfet W 1.26, pfet W 0.42, L 0.15), the sizing issues 2 and 5 name; no cell with the section-3.1 sizing (pMOS about three times the nMOS) has been drawn, characterised or compared |
| 4-slice ALU macro | macro | not built: no netlist, layout or views of the macro (Thomsen, section 5.2: slices rdn and rup of Feynman, Fredkin and Toffoli gates, equations (1) and (2)); the cells it needs, feyn_1, fred_1 and toff_1, are built (issues 2, 5 and 7), but no slice netlist, macro layout or macro view is written |
| ALU reference model | model | the reference model of the 4-slice ALU macro is not written (the macro does not exist) |
| rup wires 4 and 5 exchanged | fault | the planted patch exchanging wires 4 and 5 in rup's permutation (Thomsen, section 5.2: in equation (5) the upward ripple applies the permutation {1, 2, 3, 5, 4, 6} with rup) is not written: the 4-slice ALU macro, its netlist and its reference model do not exist, so there is no rup to patch and nothing to catch the patch |
| slice bijection check in both directions | gate | not built: no check runs each slice of the 4-slice ALU macro (rdn and rup, Thomsen, section 5.2, equations (1) and (2)) over every code of its six wires forward and backward to show it is a bijection; no slice netlist exists (the macro is not built) |
| routed block using every cell | block | gate 7 routes a block of every built cell (tech/specification.yaml block: feyn_1, fred_1, toff_1, drrest_1, with tap_1 by tapcell and in the gaps); the cells of the specification that are not built (drrest_2, inv_1, inv_2, buf_4, conb_1, fill_1, fill_2, rows above) are not in it |
| hd twin comparison | comparison | not run: the ALU macro through OpenROAD-flow-scripts on sky130hd beside the drevslice macro needs the macro first |
| 3-transistor XOR Feynman variant | release | next release: not designed |
| 8-bit stack | release | next release: not designed |
| remaining corners | corner | next release: only tt_025C_1v80 and ss_100C_1v60 are in tech/specification.yaml and characterised; no other corner (e.g. the kit's ff_n40C_1v95) has models, RC pairing or Liberty |
| corner-RC pairs in a flow | gate | no flow reads an RC set yet: gate 7's OpenSTA run times the block without wire parasitics, so gate 9 can check only the pairs in tech/specification.yaml (tt_025C_1v80 with nom, ss_100C_1v60 with max, each naming an existing kit file), not a pair in use |
| internal power in Liberty | view | written for drrest_1, the one powered cell (issue 7); not written at either corner for feyn_1, fred_1 or toff_1: none of them draws supply current (every device is a pass gate; no drain, gate or source on a supply pin, which the characteriser checks in the schematic and the extraction); their switching energy comes from the input drivers, and Liberty's internal_power cannot hold it without an arbitrary split between pins (stated in the Liberty headers and the datasheets) |
| antenna figures in LEF | view | the cell LEFs carry no ANTENNAGATEAREA / ANTENNADIFFAREA; the routed block has no antenna check |
| routed block with gaps between cells | block | no fill cell exists (fill_1, fill_2 above): gate 7 fills every empty site with tap_1 (OpenROAD filler_placement with the tap as master). A tap in every gap keeps the n-wells joined and on VPWR, but it also means Magic's latch-up rules (LU.2, LU.3) on the block no longer judge the tap distance of the rule table: only gate 7's own check on the tapcell-placed taps does (planted case block_tapcell_distance_pitch). With fill cells, the block would show the tap distance holding under Magic's latch-up rules |
| independent bench over the whole table | gate | gate 6's independent bench re-simulates every arc of every logic cell (feyn_1, fred_1, toff_1, drrest_1) at two table points, (0,3) and (3,0) of the pass cells' 4 x 4 tables and (0,3) and (6,0) of drrest_1's 7 x 4 tables (its internal power included), plus pin capacitance and leakage; the other points of each table are compared only with the characteriser's own rerun |
| planted Liberty faults the bench cannot tell apart | fault | values that are physically equal make these faults invisible to any bench: data swapped between the two when-condition groups of an arc (they differ by under 1 %), rise against fall pin capacitance (the charge in equals the charge out), largest against smallest capacitance over conditions (0.06 % apart), leakage states swapped; gate 6's report says so. For fred_1 the bench also cannot tell a pin capacitance swapped between the two rails of a pair (their figures lie within 5 %). A swapped timing sense is caught by gate 6's check of each group's sense and condition against the arc enumeration, not by the bench's values, for both cells; the mean leakage replaced by the largest is caught on fred_1 but not on feyn_1. Per entry (gate 6 judges each entry on its own comparisons): at 8 of feyn_1's 128 and 16 of fred_1's 384 delay entry points the delays lie under 2 ps, where the bench's 2 ps floor cannot tell them doubled or halved; min for max (the opposite table corner) and a pin capacitance's swapped edge are told only by the regeneration compare; the regeneration catches each of these in the committed file, but a fault of the characteriser itself at those points would pass. drrest_1 has one input pair, so its pin capacitance has one condition: min for max over conditions is caught by nothing at 8 of its 12 entry points; each of its outputs has one internal_power group since only physical arcs are written (X from A_N, X_N from A), so a related pin swapped between groups is a group that does not match the arcs, which gate 6's check 2 catches |
| layout W fault that only LVS catches | fault | one device's W just past the tolerance cannot be drawn DRC-clean in either logic cell: feyn_1's four nfets (and each of fred_1's rings) share one diffusion strip with gates 0.31 um apart, so any step in the strip's width under one gate lies within poly.7 (0.25 um) of a gate edge and Magic flags it too. The one-device case that LVS alone must catch is planted in the CDL instead (1.273 fails, 1.2725 passes, for both cells). In the layout, fred_1 has a DRC-clean case that LVS alone catches (fred_1_nfet_w_layout_1p275: one ring's whole n-strip, four nfets, at W 1.275); feyn_1's layout case (nfet_w_layout_1p275, one device) is caught by LVS and by Magic, and feyn_1 has no whole-strip layout case yet; toff_1 and drrest_1 have the one-device case on the CDL side only (1.273 fails and 1.2725 passes for toff_1, 0.6566 fails and 0.6565 passes for drrest_1); no layout W case is planted for either |
| layout L just inside the LVS tolerance | fault | the kit's 0.005 um grid is 3.3 % of L = 0.15 um, so no drawn L other than 0.15 lies inside netgen's 1 %; just inside is planted on the CDL side of both logic cells (0.1514 passes, 0.1516 fails); just outside is also planted in each cell's layout (0.155 fails LVS, DRC stays clean); toff_1 and drrest_1 likewise (the just-inside case on the CDL side, 0.155 in the layout fails) |
| tap_1 implant edge at the stated height | row | the specification puts the nsdm/psdm edge at one stated height for every cell (tech/rules.yaml template implant_edge_y, 2.62 um); the logic cells meet it, tap_1 does not: it holds the opposite implants (psdm over its p-tap below the edge, nsdm over its n-tap above it) and, as its generator's comment says, stops them one implant spacing (0.38 um) from the edge so that no implant corner of its meets a neighbour's (psdm up to 2.24 um, nsdm from 3.00 um in its GDS). No tap with its implant edges at 2.62 um is drawn or run through gate 2 |
| tap_1 in the fixed fault list | fault | tests/cases/faults/fault_list.yaml holds tap_1 only in the classes of issue 6 that every cell has (the oversized contact, the rail deleted under its pin, the rail narrowed under its pin, with their just-inside twins); besides those, tap_1 has one planted patch (tap_ntap_contact_removed: the n-tap's licon left out, caught by gate 3 in every row) and gate 5's test moves its VPWR pin in the LEF. No spacing cut and no ports swapped on its .subckt line (VGND against VPWR) is planted for it; the list's other classes need devices or signal pins, which tap_1 has none of |
| Python libraries a gate runs in its own process | gate | each gate names its tool when the tool is missing, crashes or does not finish (tests/gate*/test_gate*_tool_failures.py), and the klayout Python module runs in a guarded child process in gates 5 and 8; but gdstk (the DRC and LVS arrays, the block's instance count, gate 5's pin shapes), the klayout module where a gate reads a --gds layout, and gdsfactory (the rebuilds of gates 4 and 6) run inside the gate's own process: a crash there ends the gate with a signal and no report, and a hang there has no guard. Gate 8's main also imports klayout in its own process to read its version; a module that crashes on import would end that gate without a report. Neither is planted |
| drrest_1 current at rest judged | gate | issue 7 asks for no static current in either valid input code: gate 4 measures the current at rest per code and corner (drrest_1's datasheet: at most 284 pA at tt and 1.77 nA at ss, leakage) and the Liberty holds the leakage, but the specification gives no limit for it, so no gate passes or fails the figure |
| CI within 45 minutes on 2 cores | figure | issue 12 asks for `.ci/run` within 45 minutes on 2 cores with the chain check in it. Not shown: no clean-clone run of the final tree finished here. Measured, on this machine with other runs on its other cores: the test suite at 83eda9d took 5001 s on 2 cores (`taskset -c 0,1 pytest --durations=0`, 1345 passed; gate 6 2208 s, gate 2 1373 s, gate 7 469 s, gate 3 360 s); the issue's quiet-machine figure for that tree is 2324 s. Cut since, on cores 6-7 of the loaded machine: gate 2 1410 s to 940 s (its gate runs two at a time in the background), gate 3 245 s to 107 s (its checks two at a time), gate 7's tool-failure cases 197 s to 96 s. Added: the chain check's SPICE, about 5 minutes on 2 cores once per session (the gate's passing run reads the same results by their digest). Gate 6's passing run (the characteriser and the bench on every cell and corner) is unchanged and the largest share |
| pass-chain timing within chain_check.ratio_max on two entries | figure | gate 6's chain check (python -m drevslice.signoff.libcheck.chains, 2026-12-18, ngspice-45, OpenSTA 3.1.0) judges 112 entries per corner at depth 1 (max_pass_depth): none optimistic, OpenSTA / SPICE from 1.060 to 1.250 on all but two, toff_1 C->R when !A&!B, output falling, at ss_100C_1v60: 1.327 (X) and 1.339 (X_N), listed in tech/chain_pessimism.yaml. Reason: OpenSTA 3.1.0 merges the output slews of every timing group of C->R whatever its `when`, so with A and B held low it takes the series arm's slower edge into the end restorer; no Liberty edit that keeps the series arm's own tables removes it |
| pass chains deeper than one cell | figure | max_pass_depth is 1: at depth 2 two toff_1 in series gave a 1.09 ns edge (SPICE, ss) at the second one's pass input, past its 0.6 ns input max_transition, and OpenSTA on a depth-2 characterisation was up to 1.66 times SPICE on depth-1 chains. Chains of depth 2, 4 and 8 are simulated and reported by the chain check, not judged; OpenSTA is optimistic on them (down to 0.6 at depth 8) and gate 7 refuses them. A characterisation that holds deeper chains (the restorer characterised on pass-shaped edges, pass inputs driven through the stages before them) is not built |
