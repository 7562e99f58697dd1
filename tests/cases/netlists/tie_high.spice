* Y is held high whatever A, and A drives only a node inside the cell

.subckt case_tie A VGND VNB VPB VPWR Y
X0 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
