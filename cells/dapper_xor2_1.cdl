* ==============================================================================
* dapper_xor2_1.cdl  CPL XOR2 pass network, dual rail
* ==============================================================================

.SUBCKT dapper_xor2_1 A A_N B B_N X X_N VGND VNB VPB VPWR
XM1 X   B_N A   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 X   B   A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 X_N B_N A_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 X_N B   A   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
