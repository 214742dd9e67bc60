* ==============================================================================
* dapper_xor3_trial.cdl  Trial DCVS XOR3 with one output
* ==============================================================================

.SUBCKT dapper_xor3_trial A A_N B B_N C C_N X VGND VNB VPB VPWR
* C level, shared by both halves of the tree
XM1  CS   C   VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM2  CS_N C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* B level, BC low when B^C is 1 and BC_N when it is 0
XM3  BC   B   CS_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM4  BC   B_N CS   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM5  BC_N B   CS   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM6  BC_N B_N CS_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* A level, pulls Y_N low when A^B^C is 1 and Y when it is 0
XM7  Y_N  A_N BC   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM8  Y_N  A   BC_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM9  Y    A   BC   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM10 Y    A_N BC_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* cross-coupled loads, kept weak against the tree
XP1  Y_N  Y   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2  Y    Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverter
XP3  X    Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3  X    Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
