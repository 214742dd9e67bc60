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
        if (B == 1'b0) (A +=> X) = (0.1231, 0.0899);
        if (B == 1'b1) (A_N +=> X) = (0.1229, 0.0898);
        if (A == 1'b0) (B +=> X) = (0.1401, 0.0888);
        if (A == 1'b1) (B -=> X) = (0.1396, 0.0876);
        if (A == 1'b0) (B_N -=> X) = (0.1401, 0.0888);
        if (A == 1'b1) (B_N +=> X) = (0.1396, 0.0876);
        if (B == 1'b1) (A +=> X_N) = (0.1240, 0.0858);
        if (B == 1'b0) (A_N +=> X_N) = (0.1241, 0.0858);
        if (A == 1'b0) (B -=> X_N) = (0.1393, 0.0844);
        if (A == 1'b1) (B +=> X_N) = (0.1386, 0.0842);
        if (A == 1'b0) (B_N +=> X_N) = (0.1393, 0.0844);
        if (A == 1'b1) (B_N -=> X_N) = (0.1386, 0.0842);
    endspecify
endmodule
`endcelldefine
