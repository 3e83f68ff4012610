// drevslice__drrest_1: dual-rail level restorer: two static inverters, X from A_N and X_N from A.
// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)
// and lib/drevslice__tt_025C_1v80.lib (specify delays).
// Specify delays: the Liberty's cell_rise / cell_fall at index_1 = 0.06 ns (input transition), index_2 = 0.008 pF
// (output load), the table point nearest the specification's SDC input transition
// (0.1 ns) and output load (0.005 pF); corner tt_025C_1v80, driven by ideal ramps (see the Liberty header).
// Do not edit: regenerate.
`timescale 1ns / 1ps
`celldefine
module drevslice__drrest_1 (A, A_N, X, X_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A, A_N;
    output X, X_N;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // both rails of each input pair complementary, else no valid dual-rail code: X
    // (the outputs' levels there are in the cell's datasheet)
    wire valid = (A ^ A_N);
    assign X = valid ? (A) : 1'bx;
    assign X_N = valid ? (~A) : 1'bx;
    specify
        (A_N => X) = (0.0810731, 0.0574052);
        (A => X_N) = (0.0810730, 0.0574051);
    endspecify
endmodule
`endcelldefine
