* drevslice__toff_1: Toffoli (controlled-controlled-NOT), dual rail, R-CPL
* written by drevslice.views.cdl from cells/toff_1/schematic.yaml and tech/rules.yaml;
* do not edit: regenerate with python -m drevslice.views.cdl
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VGND:B VNB:B VPB:B VPWR:B R:O R_N:O
.subckt drevslice__toff_1 A A_N B B_N C C_N VGND VNB VPB VPWR R R_N
XN0 R A_N C VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN1 R B_N C VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 R A I1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN3 I1 B C_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN4 R_N A_N C_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN5 R_N B_N C_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN6 R_N A I2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN7 I2 B C VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP0 C A R VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 C B R VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 I1 A_N R VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 C_N B_N I1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 C_N A R_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 C_N B R_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 I2 A_N R_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 C B_N I2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
