// drevslice__toff_1: Toffoli (controlled-controlled-NOT), dual rail, R-CPL.
// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)
// and lib/drevslice__tt_025C_1v80.lib (specify delays).
// Specify delays: the Liberty's cell_rise / cell_fall at index_1 = 0.06 ns (input transition), index_2 = 0.008 pF
// (output load), the table point nearest the specification's SDC input transition
// (0.1 ns) and output load (0.005 pF); corner tt_025C_1v80, driven by ideal ramps (see the Liberty header).
// Do not edit: regenerate.
`timescale 1ns / 1ps
`celldefine
module drevslice__toff_1 (A, A_N, B, B_N, C, C_N, R, R_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A, A_N, B, B_N, C, C_N;
    output R, R_N;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // both rails of each input pair complementary, else the pass gates fight: X
    wire valid = (A ^ A_N) & (B ^ B_N) & (C ^ C_N);
    assign R = valid ? (C ^ (A & B)) : 1'bx;
    assign R_N = valid ? (~(C ^ (A & B))) : 1'bx;
    specify
        if (B == 1'b1 && C == 1'b0) (A => R) = (0.1454037, 0.0412954);
        if (B == 1'b1 && C == 1'b1) (A => R) = (0.0772766, 0.0520328);
        if (B == 1'b1 && C == 1'b0) (A_N => R) = (0.1454037, 0.0412954);
        if (B == 1'b1 && C == 1'b1) (A_N => R) = (0.0772766, 0.0520328);
        if (A == 1'b1 && C == 1'b0) (B => R) = (0.1522866, 0.0436772);
        if (A == 1'b1 && C == 1'b1) (B => R) = (0.0882081, 0.0572907);
        if (A == 1'b1 && C == 1'b0) (B_N => R) = (0.1522866, 0.0436772);
        if (A == 1'b1 && C == 1'b1) (B_N => R) = (0.0882081, 0.0572907);
        if (A == 1'b0 && B == 1'b0) (C => R) = (0.0313877, 0.0290776);
        if (A == 1'b0 && B == 1'b1) (C => R) = (0.0496079, 0.0412862);
        if (A == 1'b1 && B == 1'b0) (C => R) = (0.0570785, 0.0433152);
        if (A == 1'b1 && B == 1'b1) (C_N => R) = (0.1184727, 0.0625453);
        if (B == 1'b1 && C == 1'b0) (A => R_N) = (0.0771495, 0.0517339);
        if (B == 1'b1 && C == 1'b1) (A => R_N) = (0.1461891, 0.0415080);
        if (B == 1'b1 && C == 1'b0) (A_N => R_N) = (0.0771495, 0.0517339);
        if (B == 1'b1 && C == 1'b1) (A_N => R_N) = (0.1461891, 0.0415080);
        if (A == 1'b1 && C == 1'b0) (B => R_N) = (0.0887640, 0.0581455);
        if (A == 1'b1 && C == 1'b1) (B => R_N) = (0.1526941, 0.0433544);
        if (A == 1'b1 && C == 1'b0) (B_N => R_N) = (0.0887640, 0.0581455);
        if (A == 1'b1 && C == 1'b1) (B_N => R_N) = (0.1526941, 0.0433544);
        if (A == 1'b1 && B == 1'b1) (C => R_N) = (0.1170237, 0.0618214);
        if (A == 1'b0 && B == 1'b0) (C_N => R_N) = (0.0325431, 0.0294657);
        if (A == 1'b0 && B == 1'b1) (C_N => R_N) = (0.0511395, 0.0418987);
        if (A == 1'b1 && B == 1'b0) (C_N => R_N) = (0.0586024, 0.0439181);
    endspecify
endmodule
`endcelldefine
