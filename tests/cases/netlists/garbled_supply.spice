* no VPB port, so the n-well has no pin

.subckt case_no_well A VGND VNB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
