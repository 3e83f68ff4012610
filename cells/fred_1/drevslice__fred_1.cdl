* drevslice__fred_1: Fredkin (controlled swap), dual rail, R-CPL
* written by drevslice.views.cdl from cells/fred_1/schematic.yaml and tech/rules.yaml;
* do not edit: regenerate with python -m drevslice.views.cdl
*.PININFO C:I C_N:I A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B P:O P_N:O Q:O Q_N:O
.subckt drevslice__fred_1 C C_N A A_N B B_N VGND VNB VPB VPWR P P_N Q Q_N
XN0 P C_N A VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN1 P C B VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 Q C_N B VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN3 Q C A VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN4 P_N C_N A_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN5 P_N C B_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN6 Q_N C_N B_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN7 Q_N C A_N VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP0 A C P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 B C_N P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 B C Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 A C_N Q VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 A_N C P_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP5 B_N C_N P_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 B_N C Q_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP7 A_N C_N Q_N VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
