* drevslice__feyn_1: Feynman (controlled-NOT), dual rail, R-CPL
* written by drevslice.views.cdl from cells/feyn_1/schematic.yaml and tech/rules.yaml;
* do not edit: regenerate with python -m drevslice.views.cdl
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B Q:O Q_N:O
.subckt drevslice__feyn_1 A A_N B B_N VGND VNB VPB VPWR Q Q_N
XN0 Q A_N B VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN1 Q A B_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 Q_N A_N B_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN3 Q_N A B VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP0 B A Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 B_N A_N Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 B_N A Q_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 B A_N Q_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
