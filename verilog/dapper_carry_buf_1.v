// ==============================================================================
// dapper_carry_buf_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_carry_buf_1 (
    CI,
    CI_N,
    CO,
    CO_N
`ifdef USE_POWER_PINS
    ,VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    input  CI;
    input  CI_N;
    output CO;
    output CO_N;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign CO = ~CI_N;
    assign CO_N = ~CI;

    specify
        (CI_N -=> CO) = (0.0859, 0.0748);
        (CI -=> CO_N) = (0.0873, 0.0762);
    endspecify
endmodule
`endcelldefine
