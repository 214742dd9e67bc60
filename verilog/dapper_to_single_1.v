// ==============================================================================
// dapper_to_single_1.v  written by dapper.views.verilog from dapper_tt_025C_1v80.lib; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_to_single_1 (
    A,
    A_N,
    X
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
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

    assign X = ~A_N;

    specify
        (A_N -=> X) = (0.1268, 0.0712);
    endspecify
endmodule
`endcelldefine
