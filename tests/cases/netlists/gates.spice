* small gates for unknown inputs and stored charge

.subckt case_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* an inverter into a pass device, so Y floats while EN is low
.subckt case_pass A EN VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Y EN n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* an output that also reaches a gate
.subckt case_both A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 n1 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 n1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
