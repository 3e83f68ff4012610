# The fixed fault list: each damage class the specification names, with the patch
# (tests/cases/faults/<name>.patch) that plants it in each logic cell, and the gate
# whose tests apply it to a scratch copy and must fail.  tests/unit/test_fault_list.py
# checks that every logic cell of platform/config.yaml has a patch in every class, that
# each patch exists and starts with the deliberate-test-bug line, and that the named
# gate's test folder names the patch (or builds its name from the cell).
#
# A class with `cells: all` applies to every cell of the rule table (tap included):
# each cell has a patch, or a reason under `not_applicable` (a cell without the
# feature).  `inside` names, per cell, the class's just-inside twin, which the same
# gate's tests apply and which must pass; it is checked as the patches are.
#
# issue 7's cells: inputs_swapped is a control against the target on toff_1 (A against
# C) and A against A_N on drrest_1.  drrest_1 has no series inner node: its
# inner_node_cut is the cut strap between an output's n drain and p drain (X's strap
# stops one li1 space short of its p column).  W past the tolerance on drrest_1's
# nfet (W 0.65): 0.6566 fails, 0.6565 passes (netgen: |a-b| / mean(a, b) above 1 %).
# drrest_1's rail_removed_under_pin takes VPWR's drawn met1 and its
# rail_narrowed_under_pin cuts VGND's, so that both run in one copy.
classes:
  spacing_cut:            {gate: gate2_drc,     feyn_1: li1_space_0p165,          fred_1: fred_1_li1_space_0p165,
                           toff_1: toff_1_li1_space_0p165, drrest_1: drrest_1_li1_space_0p165,
                           inside: {fred_1: fred_1_li1_space_0p17_inside, toff_1: toff_1_li1_space_0p17_inside,
                                    drrest_1: drrest_1_li1_space_0p17_inside}}
  contact_removed:        {gate: gate3_lvs,     feyn_1: contact_removed,          fred_1: fred_1_contact_removed,
                           toff_1: toff_1_contact_removed, drrest_1: drrest_1_contact_removed}
  inputs_swapped_lvs:     {gate: gate3_lvs,     feyn_1: inputs_swapped,           fred_1: fred_1_inputs_swapped,
                           toff_1: toff_1_inputs_swapped, drrest_1: drrest_1_inputs_swapped}
  inputs_swapped_func:    {gate: gate4_func,    feyn_1: func_inputs_a_b_swapped,  fred_1: fred_1_func_inputs_c_a_swapped,
                           toff_1: toff_1_func_inputs_a_c_swapped, drrest_1: drrest_1_func_inputs_a_a_n_swapped}
  inner_node_cut:         {gate: gate3_lvs,     feyn_1: inner_node_cut,           fred_1: fred_1_inner_node_cut,
                           toff_1: toff_1_inner_node_cut, drrest_1: drrest_1_inner_node_cut}
  lef_pin_off_shape:      {gate: gate5_lef,     feyn_1: lef_pin_off_shape,        fred_1: fred_1_lef_pin_off_shape,
                           toff_1: toff_1_lef_pin_off_shape, drrest_1: drrest_1_lef_pin_off_shape}
  liberty_delay_halved:   {gate: gate6_liberty, feyn_1: liberty_delay_halved_feyn_1, fred_1: liberty_delay_halved_fred_1,
                           toff_1: liberty_delay_halved_toff_1, drrest_1: liberty_delay_halved_drrest_1}
  w_past_lvs_tolerance:   {gate: gate3_lvs,     feyn_1: nfet_w_cdl_1p273,         fred_1: fred_1_nfet_w_cdl_1p273,
                           toff_1: toff_1_nfet_w_cdl_1p273, drrest_1: drrest_1_nfet_w_cdl_0p6566,
                           inside: {feyn_1: nfet_w_cdl_1p2725_inside, fred_1: fred_1_nfet_w_cdl_1p2725_inside,
                                    toff_1: toff_1_nfet_w_cdl_1p2725_inside, drrest_1: drrest_1_nfet_w_cdl_0p6565_inside}}
  l_past_lvs_tolerance:   {gate: gate3_lvs,     feyn_1: nfet_l_0p155,             fred_1: fred_1_nfet_l_0p155,
                           toff_1: toff_1_nfet_l_0p155, drrest_1: drrest_1_nfet_l_0p155,
                           inside: {feyn_1: nfet_l_cdl_0p1514_inside, fred_1: fred_1_nfet_l_cdl_0p1514_inside,
                                    toff_1: toff_1_nfet_l_cdl_0p1514_inside, drrest_1: drrest_1_nfet_l_cdl_0p1514_inside}}
  ports_swapped_subckt:   {gate: gate3_lvs,     feyn_1: cdl_ports_swapped,        fred_1: fred_1_cdl_ports_swapped,
                           toff_1: toff_1_cdl_ports_swapped, drrest_1: drrest_1_cdl_ports_swapped}
  # issue 6 (sign-off blind spots): the four mutations that gate 2 passed before it ran the
  # kit's full deck, its pin-over-drawing check and tech/drc/licon15.drc
  licon_oversized:          {gate: gate2_drc, cells: all, feyn_1: licon_oversized_0p285, fred_1: fred_1_licon_oversized_0p285, tap_1: tap_1_licon_oversized_0p285,
                             toff_1: toff_1_licon_oversized_0p285, drrest_1: drrest_1_licon_oversized_0p285}
  licon_oversized_one_step: {gate: gate2_drc, cells: all, feyn_1: licon_oversized_0p175, fred_1: fred_1_licon_oversized_0p175, tap_1: tap_1_licon_oversized_0p175,
                             toff_1: toff_1_licon_oversized_0p175, drrest_1: drrest_1_licon_oversized_0p175,
                             inside: {feyn_1: licon_duplicate_inside, fred_1: fred_1_licon_duplicate_inside, tap_1: tap_1_licon_duplicate_inside,
                                      toff_1: toff_1_licon_duplicate_inside, drrest_1: drrest_1_licon_duplicate_inside}}
  npc_removed:              {gate: gate2_drc, cells: all, feyn_1: npc_removed, fred_1: fred_1_npc_removed,
                             toff_1: toff_1_npc_removed, drrest_1: drrest_1_npc_removed,
                             not_applicable: {tap_1: "tap_1 has no poly contact (it holds no poly at all)"}}
  npc_short:                {gate: gate2_drc, cells: all, feyn_1: npc_encl_0p095, fred_1: fred_1_npc_encl_0p095,
                             toff_1: toff_1_npc_encl_0p095, drrest_1: drrest_1_npc_encl_0p095,
                             inside: {feyn_1: npc_encl_0p100_inside, fred_1: fred_1_npc_encl_0p100_inside,
                                      toff_1: toff_1_npc_encl_0p100_inside, drrest_1: drrest_1_npc_encl_0p100_inside},
                             not_applicable: {tap_1: "tap_1 has no poly contact (it holds no poly at all)"}}
  rail_removed_under_pin:   {gate: gate2_drc, cells: all, feyn_1: rail_removed_pin_left, fred_1: fred_1_rail_removed_pin_left, tap_1: tap_1_rail_removed_pin_left,
                             toff_1: toff_1_rail_removed_pin_left, drrest_1: drrest_1_rail_removed_pin_left}
  rail_narrowed_under_pin:  {gate: gate2_drc, cells: all, feyn_1: rail_pin_out_0p005, fred_1: fred_1_rail_pin_out_0p005, tap_1: tap_1_rail_pin_out_0p005,
                             toff_1: toff_1_rail_pin_out_0p005, drrest_1: drrest_1_rail_pin_out_0p005,
                             inside: {feyn_1: rail_narrowed_with_pin_inside, fred_1: fred_1_rail_narrowed_with_pin_inside, tap_1: tap_1_rail_narrowed_with_pin_inside,
                                      toff_1: toff_1_rail_narrowed_with_pin_inside, drrest_1: drrest_1_rail_narrowed_with_pin_inside}}
