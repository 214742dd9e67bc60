// ==============================================================================
// dapper_to_dual_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_to_dual_1 (
    A,
    X,
    X_N
`ifdef USE_POWER_PINS
    ,VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    input  A;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = A;
    assign X_N = ~A;

    specify
        (A +=> X) = (0.1640, 0.1867);
        (A -=> X_N) = (0.1105, 0.0814);
    endspecify
endmodule
`endcelldefine
