* drevslice__drrest_1: dual-rail level restorer: two static inverters, X from A_N and X_N from A
* written by drevslice.views.cdl from cells/drrest_1/schematic.yaml and tech/rules.yaml;
* do not edit: regenerate with python -m drevslice.views.cdl
*.PININFO A:I A_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
.subckt drevslice__drrest_1 A A_N VGND VNB VPB VPWR X X_N
XN0 X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X_N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
