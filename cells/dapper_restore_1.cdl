* ==============================================================================
* dapper_restore_1.cdl  Cross-coupled restorer and output inverters
* ==============================================================================

.SUBCKT dapper_restore_1 A A_N X X_N VGND VNB VPB VPWR
* restorer pair, kept weak
XP1 A   A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XP3 X   A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 X   A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 X_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4 X_N A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
