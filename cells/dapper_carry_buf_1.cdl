* ==============================================================================
* dapper_carry_buf_1.cdl  Carry chain keeper and re-driving inverters
* ==============================================================================

.SUBCKT dapper_carry_buf_1 CI CI_N CO CO_N VGND VNB VPB VPWR
* keeper pair, kept weak against the pass network
XP1 CI   CI_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 CI_N CI   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XP3 CO   CI_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 CO   CI_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 CO_N CI   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN4 CO_N CI   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
