// drevslice__feyn_1: Feynman (controlled-NOT), dual rail, R-CPL.
// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)
// and lib/drevslice__tt_025C_1v80.lib (specify delays).
// Specify delays: the Liberty's cell_rise / cell_fall at index_1 = 0.06 ns (input transition), index_2 = 0.008 pF
// (output load), the table point nearest the specification's SDC input transition
// (0.1 ns) and output load (0.005 pF); corner tt_025C_1v80, driven by ideal ramps (see the Liberty header).
// Do not edit: regenerate.
`timescale 1ns / 1ps
`celldefine
module drevslice__feyn_1 (A, A_N, B, B_N, Q, Q_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A, A_N, B, B_N;
    output Q, Q_N;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // both rails of each input pair complementary, else the pass gates fight: X
    wire valid = (A ^ A_N) & (B ^ B_N);
    assign Q = valid ? (A ^ B) : 1'bx;
    assign Q_N = valid ? (~(A ^ B)) : 1'bx;
    specify
        if (B == 1'b0) (A => Q) = (0.0701447, 0.0376848);
        if (B == 1'b1) (A => Q) = (0.0701869, 0.0377564);
        if (B == 1'b0) (A_N => Q) = (0.0701447, 0.0376848);
        if (B == 1'b1) (A_N => Q) = (0.0701869, 0.0377564);
        if (A == 1'b0) (B => Q) = (0.0447568, 0.0382950);
        if (A == 1'b1) (B_N => Q) = (0.0449704, 0.0383654);
        if (B == 1'b0) (A => Q_N) = (0.0701819, 0.0377602);
        if (B == 1'b1) (A => Q_N) = (0.0701243, 0.0376657);
        if (B == 1'b0) (A_N => Q_N) = (0.0701819, 0.0377602);
        if (B == 1'b1) (A_N => Q_N) = (0.0701243, 0.0376657);
        if (A == 1'b1) (B => Q_N) = (0.0447465, 0.0382875);
        if (A == 1'b0) (B_N => Q_N) = (0.0449601, 0.0383584);
    endspecify
endmodule
`endcelldefine
