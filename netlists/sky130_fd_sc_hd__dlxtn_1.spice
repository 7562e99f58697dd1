* extract_cell sky130_fd_sc_hd__dlxtn_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 VPWR D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_560_47# a_27_47# a_465_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.054 pd=0.66 as=0.066 ps=0.745 w=0.36 l=0.15
X2 a_465_47# a_299_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 VPWR GATE_N a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X4 VGND a_560_47# a_715_21# VNB sky130_fd_pr__nfet_01v8 ad=0.10075 pd=0.96 as=0.169 ps=1.82 w=0.65 l=0.15
X5 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X6 VPWR a_560_47# a_715_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.155 pd=1.31 as=0.26 ps=2.52 w=1 l=0.15
X7 a_650_47# a_193_47# a_560_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.054 ps=0.66 w=0.36 l=0.15
X8 Q a_715_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.155 ps=1.31 w=1 l=0.15
X9 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X10 VPWR a_715_21# a_644_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.07455 ps=0.775 w=0.42 l=0.15
X11 VGND D a_299_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X12 Q a_715_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10075 ps=0.96 w=0.65 l=0.15
X13 a_644_413# a_27_47# a_560_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07455 pd=0.775 as=0.0567 ps=0.69 w=0.42 l=0.15
X14 a_465_369# a_299_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09575 pd=0.965 as=0.0864 ps=0.91 w=0.64 l=0.15
X15 a_560_47# a_193_47# a_465_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.09575 ps=0.965 w=0.42 l=0.15
X16 VGND GATE_N a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X17 VGND a_715_21# a_650_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
C0 a_27_47# a_299_47# 0.10813f
C1 a_27_47# a_465_47# 0.00256f
C2 a_27_47# a_560_47# 0.18211f
C3 a_27_47# a_644_413# 0
C4 a_27_47# a_650_47# 0
C5 a_27_47# a_715_21# 0.03843f
C6 a_193_47# a_27_47# 0.55521f
C7 a_193_47# a_299_47# 0.2149f
C8 a_193_47# a_465_47# 0
C9 a_193_47# a_465_369# 0.00773f
C10 a_193_47# a_560_47# 0.02484f
C11 a_193_47# a_715_21# 0.05311f
C12 a_299_47# a_465_47# 0.00124f
C13 a_299_47# a_560_47# 0.00718f
C14 a_299_47# a_650_47# 0
C15 a_465_47# a_560_47# 0.00207f
C16 a_465_369# a_560_47# 0.00286f
C17 a_560_47# a_644_413# 0.00787f
C18 a_560_47# a_650_47# 0.00652f
C19 a_560_47# a_715_21# 0.30043f
C20 D a_27_47# 0.04776f
C21 D a_193_47# 0.0346f
C22 D a_299_47# 0.19801f
C23 D a_560_47# 0
C24 D VGND 0.01842f
C25 D VNB 0.10714f
C26 D VPB 0.07194f
C27 D VPWR 0.01677f
C28 GATE_N a_27_47# 0.19108f
C29 GATE_N a_193_47# 0.00174f
C30 GATE_N VGND 0.01908f
C31 GATE_N VNB 0.16232f
C32 GATE_N VPB 0.07017f
C33 GATE_N VPWR 0.01924f
C34 Q a_27_47# 0
C35 Q a_193_47# 0
C36 Q a_560_47# 0.00162f
C37 Q a_715_21# 0.0612f
C38 Q VGND 0.05423f
C39 Q VNB 0.08418f
C40 Q VPB 0.01265f
C41 Q VPWR 0.1112f
C42 VGND a_27_47# 0.19715f
C43 VGND a_193_47# 0.04646f
C44 VGND a_299_47# 0.09085f
C45 VGND a_465_47# 0.00831f
C46 VGND a_465_369# 0
C47 VGND a_560_47# 0.13936f
C48 VGND a_644_413# 0
C49 VGND a_650_47# 0.00396f
C50 VGND a_715_21# 0.15668f
C51 VGND VNB 0.65074f
C52 VGND VPB 0.01303f
C53 VGND VPWR 0.06294f
C54 VNB a_27_47# 0.25148f
C55 VNB a_193_47# 0.11439f
C56 VNB a_299_47# 0.09242f
C57 VNB a_560_47# 0.12199f
C58 VNB a_715_21# 0.18432f
C59 VNB VPB 1.13634f
C60 VNB VPWR 0.50455f
C61 VPB a_27_47# 0.15036f
C62 VPB a_193_47# 0.11761f
C63 VPB a_299_47# 0.06543f
C64 VPB a_560_47# 0.07018f
C65 VPB a_715_21# 0.15291f
C66 VPB VPWR 0.14338f
C67 VPWR a_27_47# 0.16237f
C68 VPWR a_193_47# 0.21055f
C69 VPWR a_299_47# 0.13036f
C70 VPWR a_465_47# 0
C71 VPWR a_465_369# 0.01233f
C72 VPWR a_560_47# 0.15534f
C73 VPWR a_644_413# 0.00239f
C74 VPWR a_650_47# 0
C75 VPWR a_715_21# 0.22312f
.ends
