* a poly resistor from the kit inside a cell, which the reader does not model

.subckt case_resistor A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XR0 VPWR Y sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
