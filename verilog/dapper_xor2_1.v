// ==============================================================================
// dapper_xor2_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_xor2_1 (
    A,
    A_N,
    B,
    B_N,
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
    input  B;
    input  B_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = ((A & ~B) | (A_N & B));
    assign X_N = ((A_N & ~B) | (A & B));

    specify
        if (B == 1'b0) (A +=> X) = (0.1221, 0.0896);
        if (B == 1'b1) (A_N +=> X) = (0.1220, 0.0894);
        if (A == 1'b0) (B +=> X) = (0.1393, 0.0885);
        if (A == 1'b1) (B -=> X) = (0.1387, 0.0872);
        if (A == 1'b0) (B_N -=> X) = (0.1393, 0.0885);
        if (A == 1'b1) (B_N +=> X) = (0.1387, 0.0872);
        if (B == 1'b1) (A +=> X_N) = (0.1231, 0.0855);
        if (B == 1'b0) (A_N +=> X_N) = (0.1232, 0.0855);
        if (A == 1'b0) (B -=> X_N) = (0.1385, 0.0841);
        if (A == 1'b1) (B +=> X_N) = (0.1377, 0.0839);
        if (A == 1'b0) (B_N +=> X_N) = (0.1385, 0.0841);
        if (A == 1'b1) (B_N -=> X_N) = (0.1377, 0.0839);
    endspecify
endmodule
`endcelldefine
