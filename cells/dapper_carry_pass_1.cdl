* ==============================================================================
* dapper_carry_pass_1.cdl  Dual-rail carry select pass stage
* ==============================================================================

.SUBCKT dapper_carry_pass_1 P P_N CI CI_N G G_N CO CO_N VGND VNB VPB VPWR
XM1 CO   P   CI   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 CO   P_N G    VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 CO_N P   CI_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 CO_N P_N G_N  VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
