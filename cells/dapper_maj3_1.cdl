* ==============================================================================
* dapper_maj3_1.cdl  DCVS majority gate, dual rail
* ==============================================================================

.SUBCKT dapper_maj3_1 A A_N B B_N C C_N X X_N VGND VNB VPB VPWR
* true tree, pulls Y_N low when the majority is 1
XM1  Y_N A   AB   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM2  AB  B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM3  Y_N C   CS   VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM4  CS  A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM5  CS  B   VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* complement tree, pulls Y low when the majority is 0
XM6  Y   A_N AB_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM7  AB_N B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM8  Y   C_N CS_N VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM9  CS_N A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XM10 CS_N B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* cross-coupled loads, kept weak against the trees
XP1  Y_N Y   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2  Y   Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output inverters
XP3  X   Y_N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3  X   Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4  X_N Y   VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN4  X_N Y   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
