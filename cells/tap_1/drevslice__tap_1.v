// drevslice__tap_1: well and substrate tap.
// Written by `python -m drevslice.views.verilog` from tech/rules.yaml (pins, logic)
// Do not edit: regenerate.
`timescale 1ns / 1ps
`celldefine
module drevslice__tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
