// ==============================================================================
// dapper_maj3_1.v  written by dapper.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_maj3_1 (
    A,
    A_N,
    B,
    B_N,
    C,
    C_N,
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
    input  C;
    input  C_N;
    output X;
    output X_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = ((A & B) | (C & (A | B)));
    assign X_N = ~((A & B) | (C & (A | B)));

    specify
        if (B == 1'b0 && C == 1'b1) (A +=> X) = (0.2121, 0.3508);
        if (B == 1'b1 && C == 1'b0) (A +=> X) = (0.2082, 0.2928);
        if (B == 1'b0 && C == 1'b1) (A_N -=> X) = (0.2121, 0.3508);
        if (B == 1'b1 && C == 1'b0) (A_N -=> X) = (0.2082, 0.2928);
        if (A == 1'b0 && C == 1'b1) (B +=> X) = (0.2073, 0.3295);
        if (A == 1'b1 && C == 1'b0) (B +=> X) = (0.2019, 0.3159);
        if (A == 1'b0 && C == 1'b1) (B_N -=> X) = (0.2073, 0.3295);
        if (A == 1'b1 && C == 1'b0) (B_N -=> X) = (0.2019, 0.3159);
        if (A == 1'b0 && B == 1'b1) (C +=> X) = (0.2029, 0.2923);
        if (A == 1'b1 && B == 1'b0) (C +=> X) = (0.2142, 0.3144);
        if (A == 1'b0 && B == 1'b1) (C_N -=> X) = (0.2029, 0.2923);
        if (A == 1'b1 && B == 1'b0) (C_N -=> X) = (0.2142, 0.3144);
        if (B == 1'b0 && C == 1'b1) (A -=> X_N) = (0.2068, 0.2906);
        if (B == 1'b1 && C == 1'b0) (A -=> X_N) = (0.2103, 0.3457);
        if (B == 1'b0 && C == 1'b1) (A_N +=> X_N) = (0.2068, 0.2906);
        if (B == 1'b1 && C == 1'b0) (A_N +=> X_N) = (0.2103, 0.3457);
        if (A == 1'b0 && C == 1'b1) (B -=> X_N) = (0.2009, 0.3171);
        if (A == 1'b1 && C == 1'b0) (B -=> X_N) = (0.2049, 0.3256);
        if (A == 1'b0 && C == 1'b1) (B_N +=> X_N) = (0.2009, 0.3171);
        if (A == 1'b1 && C == 1'b0) (B_N +=> X_N) = (0.2049, 0.3256);
        if (A == 1'b0 && B == 1'b1) (C -=> X_N) = (0.2131, 0.3133);
        if (A == 1'b1 && B == 1'b0) (C -=> X_N) = (0.2010, 0.2895);
        if (A == 1'b0 && B == 1'b1) (C_N +=> X_N) = (0.2131, 0.3133);
        if (A == 1'b1 && B == 1'b0) (C_N +=> X_N) = (0.2010, 0.2895);
    endspecify
endmodule
`endcelldefine
