* two subcircuits, the second with its ports on continuation lines

.subckt sky130_fd_sc_hd__other_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D
+ RESET_B VGND VNB
+ VPB VPWR Q
X0 Q CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
