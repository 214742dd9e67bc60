* ==============================================================================
* dapper_to_single_1.cdl  Dual to single rail output buffer
* ==============================================================================

.SUBCKT dapper_to_single_1 A A_N X VGND VNB VPB VPWR
* output inverter from the complement rail
XP1 X    A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 X    A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gate loads that match the true rail to the complement rail
XP2 VPWR A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
XN2 VGND A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
.ENDS
