* ==============================================================================
* dapper_keeper_1.cdl  Cross-coupled pfet keeper of a pass pair
* ==============================================================================

.SUBCKT dapper_keeper_1 A A_N VGND VNB VPB VPWR
* keeper pair, kept weak against the pass network
XP1 A   A_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 A_N A   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
