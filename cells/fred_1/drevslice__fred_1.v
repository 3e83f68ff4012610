// drevslice__fred_1: Fredkin (controlled swap), dual rail, R-CPL.
// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)
// and lib/drevslice__tt_025C_1v80.lib (specify delays).
// Specify delays: the Liberty's cell_rise / cell_fall at index_1 = 0.06 ns (input transition), index_2 = 0.008 pF
// (output load), the table point nearest the specification's SDC input transition
// (0.1 ns) and output load (0.005 pF); corner tt_025C_1v80, driven by ideal ramps (see the Liberty header).
// Do not edit: regenerate.
`timescale 1ns / 1ps
`celldefine
module drevslice__fred_1 (C, C_N, A, A_N, B, B_N, P, P_N, Q, Q_N
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input C, C_N, A, A_N, B, B_N;
    output P, P_N, Q, Q_N;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    // both rails of each input pair complementary, else the pass gates fight: X
    wire valid = (C ^ C_N) & (A ^ A_N) & (B ^ B_N);
    assign P = valid ? ((C&B)|(~C&A)) : 1'bx;
    assign P_N = valid ? (~((C&B)|(~C&A))) : 1'bx;
    assign Q = valid ? ((C&A)|(~C&B)) : 1'bx;
    assign Q_N = valid ? (~((C&A)|(~C&B))) : 1'bx;
    specify
        if (A == 1'b0 && B == 1'b1) (C => P) = (0.0700807, 0.0376302);
        if (A == 1'b1 && B == 1'b0) (C => P) = (0.0701608, 0.0377644);
        if (A == 1'b0 && B == 1'b1) (C_N => P) = (0.0700807, 0.0376302);
        if (A == 1'b1 && B == 1'b0) (C_N => P) = (0.0701608, 0.0377644);
        if (C == 1'b0 && B == 1'b0) (A => P) = (0.0435657, 0.0378605);
        if (C == 1'b0 && B == 1'b1) (A => P) = (0.0435658, 0.0378598);
        if (C == 1'b1 && A == 1'b0) (B => P) = (0.0437248, 0.0379138);
        if (C == 1'b1 && A == 1'b1) (B => P) = (0.0437248, 0.0379131);
        if (A == 1'b0 && B == 1'b1) (C => P_N) = (0.0701608, 0.0377644);
        if (A == 1'b1 && B == 1'b0) (C => P_N) = (0.0700807, 0.0376302);
        if (A == 1'b0 && B == 1'b1) (C_N => P_N) = (0.0701608, 0.0377644);
        if (A == 1'b1 && B == 1'b0) (C_N => P_N) = (0.0700807, 0.0376302);
        if (C == 1'b0 && B == 1'b0) (A_N => P_N) = (0.0435658, 0.0378598);
        if (C == 1'b0 && B == 1'b1) (A_N => P_N) = (0.0435657, 0.0378605);
        if (C == 1'b1 && A == 1'b0) (B_N => P_N) = (0.0437248, 0.0379131);
        if (C == 1'b1 && A == 1'b1) (B_N => P_N) = (0.0437248, 0.0379138);
        if (A == 1'b0 && B == 1'b1) (C => Q) = (0.0701563, 0.0377678);
        if (A == 1'b1 && B == 1'b0) (C => Q) = (0.0700625, 0.0376132);
        if (A == 1'b0 && B == 1'b1) (C_N => Q) = (0.0701563, 0.0377678);
        if (A == 1'b1 && B == 1'b0) (C_N => Q) = (0.0700625, 0.0376132);
        if (C == 1'b1 && B == 1'b0) (A => Q) = (0.0435564, 0.0378539);
        if (C == 1'b1 && B == 1'b1) (A => Q) = (0.0435564, 0.0378532);
        if (C == 1'b0 && A == 1'b0) (B => Q) = (0.0437154, 0.0379072);
        if (C == 1'b0 && A == 1'b1) (B => Q) = (0.0437155, 0.0379065);
        if (A == 1'b0 && B == 1'b1) (C => Q_N) = (0.0700625, 0.0376132);
        if (A == 1'b1 && B == 1'b0) (C => Q_N) = (0.0701563, 0.0377678);
        if (A == 1'b0 && B == 1'b1) (C_N => Q_N) = (0.0700625, 0.0376132);
        if (A == 1'b1 && B == 1'b0) (C_N => Q_N) = (0.0701563, 0.0377678);
        if (C == 1'b1 && B == 1'b0) (A_N => Q_N) = (0.0435564, 0.0378532);
        if (C == 1'b1 && B == 1'b1) (A_N => Q_N) = (0.0435564, 0.0378539);
        if (C == 1'b0 && A == 1'b0) (B_N => Q_N) = (0.0437155, 0.0379065);
        if (C == 1'b0 && A == 1'b1) (B_N => Q_N) = (0.0437154, 0.0379072);
    endspecify
endmodule
`endcelldefine
