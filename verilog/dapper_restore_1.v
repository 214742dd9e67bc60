// ==============================================================================
// dapper_restore_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_restore_1 (
    A,
    A_N,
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
    input  A_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = ~A_N;
    assign X_N = ~A;

    specify
        (A_N -=> X) = (0.1250, 0.0704);
        (A -=> X_N) = (0.1255, 0.0706);
    endspecify
endmodule
`endcelldefine
