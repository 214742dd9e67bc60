// ==============================================================================
// dapper_tap_1.v  written by dapper.views.verilog from dapper_tap_1.cdl; do not edit
// ==============================================================================

`timescale 1ns / 1ps
`celldefine
module dapper_tap_1 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`endif

endmodule
`endcelldefine
