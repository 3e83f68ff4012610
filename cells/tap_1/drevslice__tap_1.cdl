* drevslice__tap_1: well and substrate tap
* written by drevslice.views.cdl from cells/tap_1/schematic.yaml and tech/rules.yaml;
* do not edit: regenerate with python -m drevslice.views.cdl
*.PININFO VGND:B VPWR:B
.subckt drevslice__tap_1 VGND VPWR
.ends
