* three inverters in a ring, which has no stable state

.subckt case_ring VGND VNB VPB VPWR Y
X0 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
