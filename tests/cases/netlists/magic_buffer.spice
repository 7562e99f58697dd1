* buffer in Magic's extraction format: plain microns, area and perimeter
* terms, coupling capacitors and a continuation line

.subckt case_buffer A VGND VNB VPB VPWR X
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.2087 ps=2.02 w=0.65 l=0.15
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.3012 ps=2.66 w=1 l=0.15
C0 a_27_47# X 0.25f
C1 A VPWR 0
C2 VPWR VNB 0.79538f
.ends
