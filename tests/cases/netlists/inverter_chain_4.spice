* four inverters from A to Y

.subckt case_chain4 A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X6 Y n3 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 Y n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
