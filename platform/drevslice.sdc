# drevslice block constraints (OpenROAD and OpenSTA).
# Written by `python -m drevslice.views.sdc` from tech/specification.yaml (sdc, derates);
# tests/gate9_spec compares this file with the specification; rewrite it with the command above.
# Units: ns and pF (the Liberty's time_unit and capacitive_load_unit).
create_clock -name vclk -period 10
set_input_delay 1 -clock vclk [all_inputs]
set_output_delay 1 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
