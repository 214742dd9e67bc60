// ==============================================================================
// dapper_maj3_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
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
        if (B == 1'b0 && C == 1'b1) (A +=> X) = (0.2122, 0.3511);
        if (B == 1'b1 && C == 1'b0) (A +=> X) = (0.2083, 0.2934);
        if (B == 1'b0 && C == 1'b1) (A_N -=> X) = (0.2122, 0.3511);
        if (B == 1'b1 && C == 1'b0) (A_N -=> X) = (0.2083, 0.2934);
        if (A == 1'b0 && C == 1'b1) (B +=> X) = (0.2074, 0.3298);
        if (A == 1'b1 && C == 1'b0) (B +=> X) = (0.2021, 0.3165);
        if (A == 1'b0 && C == 1'b1) (B_N -=> X) = (0.2074, 0.3298);
        if (A == 1'b1 && C == 1'b0) (B_N -=> X) = (0.2021, 0.3165);
        if (A == 1'b0 && B == 1'b1) (C +=> X) = (0.2030, 0.2929);
        if (A == 1'b1 && B == 1'b0) (C +=> X) = (0.2144, 0.3149);
        if (A == 1'b0 && B == 1'b1) (C_N -=> X) = (0.2030, 0.2929);
        if (A == 1'b1 && B == 1'b0) (C_N -=> X) = (0.2144, 0.3149);
        if (B == 1'b0 && C == 1'b1) (A -=> X_N) = (0.2068, 0.2909);
        if (B == 1'b1 && C == 1'b0) (A -=> X_N) = (0.2105, 0.3461);
        if (B == 1'b0 && C == 1'b1) (A_N +=> X_N) = (0.2068, 0.2909);
        if (B == 1'b1 && C == 1'b0) (A_N +=> X_N) = (0.2105, 0.3461);
        if (A == 1'b0 && C == 1'b1) (B -=> X_N) = (0.2009, 0.3173);
        if (A == 1'b1 && C == 1'b0) (B -=> X_N) = (0.2050, 0.3259);
        if (A == 1'b0 && C == 1'b1) (B_N +=> X_N) = (0.2009, 0.3173);
        if (A == 1'b1 && C == 1'b0) (B_N +=> X_N) = (0.2050, 0.3259);
        if (A == 1'b0 && B == 1'b1) (C -=> X_N) = (0.2132, 0.3137);
        if (A == 1'b1 && B == 1'b0) (C -=> X_N) = (0.2011, 0.2899);
        if (A == 1'b0 && B == 1'b1) (C_N +=> X_N) = (0.2132, 0.3137);
        if (A == 1'b1 && B == 1'b0) (C_N +=> X_N) = (0.2011, 0.2899);
    endspecify
endmodule
`endcelldefine
