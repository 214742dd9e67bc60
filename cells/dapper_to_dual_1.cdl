* ==============================================================================
* dapper_to_dual_1.cdl  Single to dual rail converter
* ==============================================================================

.SUBCKT dapper_to_dual_1 A X X_N VGND VNB VPB VPWR
* complement rail, the only load on A
XP1 X_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 X_N A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* true rail
XP2 X   X_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 X   X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
