// ==============================================================================
// dapper_xor2_1.v  written by dapper.verilog from dapper_tt_025C_1v80.lib; do not edit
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

    assign X = (A ^ B);
    assign X_N = ~(A ^ B);

    specify
        if (B == 1'b0) (A +=> X) = (0.1366, 0.0963);
        if (B == 1'b1) (A_N +=> X) = (0.1365, 0.0961);
        if (A == 1'b0) (B +=> X) = (0.1549, 0.0953);
        if (A == 1'b1) (B -=> X) = (0.1543, 0.0941);
        if (A == 1'b0) (B_N -=> X) = (0.1549, 0.0953);
        if (A == 1'b1) (B_N +=> X) = (0.1543, 0.0941);
        if (B == 1'b1) (A +=> X_N) = (0.1379, 0.0924);
        if (B == 1'b0) (A_N +=> X_N) = (0.1380, 0.0925);
        if (A == 1'b0) (B -=> X_N) = (0.1547, 0.0911);
        if (A == 1'b1) (B +=> X_N) = (0.1538, 0.0910);
        if (A == 1'b0) (B_N +=> X_N) = (0.1547, 0.0911);
        if (A == 1'b1) (B_N -=> X_N) = (0.1538, 0.0910);
    endspecify
endmodule
`endcelldefine
