# The fixed fault list: each damage class the specification names, with the patch
# (tests/cases/faults/<name>.patch) that plants it in each logic cell, and the gate
# whose tests apply it to a scratch copy and must fail.  tests/unit/test_fault_list.py
# checks that every logic cell of platform/config.yaml has a patch in every class, that
# each patch exists and starts with the deliberate-test-bug line, and that the named
# gate's test folder names the patch (or builds its name from the cell).
classes:
  spacing_cut:            {gate: gate2_drc,     feyn_1: li1_space_0p165,          fred_1: fred_1_li1_space_0p165}
  contact_removed:        {gate: gate3_lvs,     feyn_1: contact_removed,          fred_1: fred_1_contact_removed}
  inputs_swapped_lvs:     {gate: gate3_lvs,     feyn_1: inputs_swapped,           fred_1: fred_1_inputs_swapped}
  inputs_swapped_func:    {gate: gate4_func,    feyn_1: func_inputs_a_b_swapped,  fred_1: fred_1_func_inputs_c_a_swapped}
  inner_node_cut:         {gate: gate3_lvs,     feyn_1: inner_node_cut,           fred_1: fred_1_inner_node_cut}
  lef_pin_off_shape:      {gate: gate5_lef,     feyn_1: lef_pin_off_shape,        fred_1: fred_1_lef_pin_off_shape}
  liberty_delay_halved:   {gate: gate6_liberty, feyn_1: liberty_delay_halved_feyn_1, fred_1: liberty_delay_halved_fred_1}
  w_past_lvs_tolerance:   {gate: gate3_lvs,     feyn_1: nfet_w_cdl_1p273,         fred_1: fred_1_nfet_w_cdl_1p273}
  l_past_lvs_tolerance:   {gate: gate3_lvs,     feyn_1: nfet_l_0p155,             fred_1: fred_1_nfet_l_0p155}
  ports_swapped_subckt:   {gate: gate3_lvs,     feyn_1: cdl_ports_swapped,        fred_1: fred_1_cdl_ports_swapped}
