// ==============================================================================
// dapper_carry_pass_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_carry_pass_1 (
    P,
    P_N,
    CI,
    CI_N,
    G,
    G_N,
    CO,
    CO_N
`ifdef USE_POWER_PINS
    ,VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    input  P;
    input  P_N;
    input  CI;
    input  CI_N;
    input  G;
    input  G_N;
    output CO;
    output CO_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign CO = ((P & CI) | (~P & G));
    assign CO_N = ((P & CI_N) | (~P & G_N));

    specify
        if (G == 1'b0 && P == 1'b1) (CI +=> CO) = (0.1184, 0.0859);
        if (G == 1'b1 && P == 1'b1) (CI +=> CO) = (0.1184, 0.0859);
        if (CI == 1'b0 && P == 1'b0) (G +=> CO) = (0.1191, 0.0861);
        if (CI == 1'b1 && P == 1'b0) (G +=> CO) = (0.1191, 0.0861);
        if (CI == 1'b0 && G == 1'b1) (P -=> CO) = (0.1353, 0.0848);
        if (CI == 1'b1 && G == 1'b0) (P +=> CO) = (0.1353, 0.0845);
        if (CI == 1'b0 && G == 1'b1) (P_N +=> CO) = (0.1353, 0.0848);
        if (CI == 1'b1 && G == 1'b0) (P_N -=> CO) = (0.1353, 0.0845);
        if (G == 1'b0 && P == 1'b1) (CI_N +=> CO_N) = (0.1184, 0.0853);
        if (G == 1'b1 && P == 1'b1) (CI_N +=> CO_N) = (0.1184, 0.0853);
        if (CI == 1'b0 && P == 1'b0) (G_N +=> CO_N) = (0.1191, 0.0859);
        if (CI == 1'b1 && P == 1'b0) (G_N +=> CO_N) = (0.1191, 0.0859);
        if (CI == 1'b0 && G == 1'b1) (P +=> CO_N) = (0.1353, 0.0843);
        if (CI == 1'b1 && G == 1'b0) (P -=> CO_N) = (0.1352, 0.0845);
        if (CI == 1'b0 && G == 1'b1) (P_N -=> CO_N) = (0.1353, 0.0843);
        if (CI == 1'b1 && G == 1'b0) (P_N +=> CO_N) = (0.1352, 0.0845);
    endspecify
endmodule
`endcelldefine
