# Standard output (<case>.stdout), report (<case>.lyrdb) and exit code of the kit's
# pin_label_purposes_overlapping_drawing.rb.drc, recorded from gate 2's runs of it
# (KLayout 0.30.8, kit sky130A, 2026-12-18): feyn_1 and tap_1 as built, and tap_1
# with tests/cases/faults/tap_1_rail_removed_pin_left.patch.
feyn_1_clean: {top: drevslice__feyn_1, code: 0}
tap_1_clean: {top: drevslice__tap_1, code: 0}
tap_1_rail_removed_pin_left: {top: drevslice__tap_1, code: 2}
