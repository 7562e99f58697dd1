* extract_cell sky130_fd_sc_hd__edfxtp_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
X0 a_381_369# D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0672 pd=0.85 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 VGND a_1591_413# a_791_264# VNB sky130_fd_pr__nfet_01v8 ad=0.10025 pd=0.985 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 VPWR DE a_423_343# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0928 pd=0.93 as=0.1664 ps=1.8 w=0.64 l=0.15
X3 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X4 a_1591_413# a_193_47# a_1514_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.0678 ps=0.755 w=0.36 l=0.15
X5 a_986_413# a_193_47# a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06405 pd=0.725 as=0.15985 ps=1.265 w=0.42 l=0.15
X6 Q a_1591_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.56 as=0.154 ps=1.335 w=1 l=0.15
X7 VGND DE a_423_343# VNB sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1092 ps=1.36 w=0.42 l=0.15
X8 a_1500_413# a_1150_159# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06405 pd=0.725 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 a_1101_47# a_193_47# a_986_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0759 pd=0.8 as=0.0522 ps=0.65 w=0.36 l=0.15
X10 a_1514_47# a_1150_159# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0678 pd=0.755 as=0.1092 ps=1.36 w=0.42 l=0.15
X11 a_1675_413# a_193_47# a_1591_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0882 pd=0.84 as=0.0567 ps=0.69 w=0.42 l=0.15
X12 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X13 a_1591_413# a_27_47# a_1500_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.06405 ps=0.725 w=0.42 l=0.15
X14 a_729_47# a_423_343# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0756 pd=0.78 as=0.0609 ps=0.71 w=0.42 l=0.15
X15 a_729_369# DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1152 pd=1 as=0.0928 ps=0.93 w=0.64 l=0.15
X16 a_1077_413# a_27_47# a_986_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07665 pd=0.785 as=0.06405 ps=0.725 w=0.42 l=0.15
X17 VPWR a_791_264# a_1675_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0882 ps=0.84 w=0.42 l=0.15
X18 Q a_1591_413# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.182 pd=1.86 as=0.10025 ps=0.985 w=0.65 l=0.15
X19 a_299_47# a_791_264# a_729_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1446 pd=1.18 as=0.0756 ps=0.78 w=0.42 l=0.15
X20 VPWR a_1591_413# a_791_264# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.154 pd=1.335 as=0.1728 ps=1.82 w=0.64 l=0.15
X21 VGND a_791_264# a_1717_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
X22 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X23 VPWR a_1150_159# a_1077_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.17887 pd=1.26 as=0.07665 ps=0.785 w=0.42 l=0.15
X24 a_1717_47# a_27_47# a_1591_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0684 ps=0.74 w=0.36 l=0.15
X25 a_1150_159# a_986_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.195 pd=2.02 as=0.17887 ps=1.26 w=0.75 l=0.15
X26 a_986_413# a_27_47# a_299_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0522 pd=0.65 as=0.1446 ps=1.18 w=0.36 l=0.15
X27 a_299_47# a_791_264# a_729_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15985 pd=1.265 as=0.1152 ps=1 w=0.64 l=0.15
X28 a_381_47# D a_299_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1092 ps=1.36 w=0.42 l=0.15
X29 VGND a_1150_159# a_1101_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.0759 ps=0.8 w=0.42 l=0.15
X30 VPWR a_423_343# a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0672 ps=0.85 w=0.64 l=0.15
X31 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X32 VGND DE a_381_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X33 a_1150_159# a_986_413# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1664 pd=1.8 as=0.12095 ps=1.085 w=0.64 l=0.15
C0 a_27_47# a_299_47# 0.0939f
C1 a_27_47# a_381_369# 0.00282f
C2 a_27_47# a_423_343# 0.03638f
C3 a_27_47# a_729_369# 0.00481f
C4 a_27_47# a_791_264# 0.09784f
C5 a_27_47# a_986_413# 0.22239f
C6 a_193_47# a_27_47# 1.3301f
C7 a_193_47# a_299_47# 0.35872f
C8 a_193_47# a_381_47# 0
C9 a_193_47# a_423_343# 0.05435f
C10 a_193_47# a_729_47# 0
C11 a_193_47# a_791_264# 0.38634f
C12 a_193_47# a_986_413# 0.06843f
C13 a_299_47# a_381_47# 0.00472f
C14 a_299_47# a_381_369# 0.00376f
C15 a_299_47# a_423_343# 0.05656f
C16 a_299_47# a_729_47# 0.0081f
C17 a_299_47# a_729_369# 0.00622f
C18 a_299_47# a_791_264# 0.21269f
C19 a_299_47# a_986_413# 0.03618f
C20 a_381_47# a_423_343# 0
C21 a_381_369# a_423_343# 0
C22 a_423_343# a_729_47# 0
C23 a_423_343# a_791_264# 0.08685f
C24 a_729_47# a_791_264# 0.00262f
C25 a_729_369# a_791_264# 0.00301f
C26 a_791_264# a_986_413# 0.03344f
C27 a_1077_413# a_27_47# 0.00214f
C28 a_1077_413# a_299_47# 0
C29 a_1077_413# a_986_413# 0.00801f
C30 a_1101_47# a_27_47# 0
C31 a_1101_47# a_299_47# 0
C32 a_1101_47# a_791_264# 0.00153f
C33 a_1101_47# a_986_413# 0.00737f
C34 a_1101_47# a_1150_159# 0
C35 a_1150_159# a_27_47# 0.16176f
C36 a_1150_159# a_193_47# 0.15127f
C37 a_1150_159# a_299_47# 0
C38 a_1150_159# a_791_264# 0.08171f
C39 a_1150_159# a_986_413# 0.27052f
C40 a_1150_159# a_1500_413# 0
C41 a_1150_159# a_1514_47# 0
C42 a_1150_159# a_1591_413# 0.00507f
C43 a_1150_159# a_1675_413# 0
C44 a_1500_413# a_27_47# 0.00239f
C45 a_1500_413# a_1591_413# 0.00208f
C46 a_1514_47# a_27_47# 0
C47 a_1514_47# a_299_47# 0
C48 a_1514_47# a_791_264# 0.00234f
C49 a_1514_47# a_1591_413# 0.00247f
C50 a_1591_413# a_27_47# 0.03358f
C51 a_1591_413# a_193_47# 0.19604f
C52 a_1591_413# a_299_47# 0
C53 a_1591_413# a_791_264# 0.32465f
C54 a_1591_413# a_1675_413# 0.00872f
C55 a_1591_413# a_1717_47# 0.00647f
C56 a_1675_413# a_193_47# 0
C57 a_1675_413# a_791_264# 0
C58 a_1717_47# a_299_47# 0
C59 a_1717_47# a_791_264# 0.0012f
C60 CLK a_27_47# 0.21789f
C61 CLK a_193_47# 0.00366f
C62 CLK a_299_47# 0
C63 CLK a_791_264# 0
C64 CLK VGND 0.0193f
C65 CLK VNB 0.16197f
C66 CLK VPB 0.06964f
C67 CLK VPWR 0.01926f
C68 D a_27_47# 0.03815f
C69 D a_193_47# 0.02534f
C70 D a_299_47# 0.12798f
C71 D a_381_47# 0
C72 D a_381_369# 0
C73 D a_423_343# 0.05026f
C74 D a_791_264# 0
C75 D DE 0.09935f
C76 D VGND 0.01449f
C77 D VNB 0.0883f
C78 D VPB 0.06918f
C79 D VPWR 0.01674f
C80 DE a_27_47# 0.00862f
C81 DE a_193_47# 0.02144f
C82 DE a_299_47# 0.02529f
C83 DE a_381_47# 0
C84 DE a_381_369# 0
C85 DE a_423_343# 0.22716f
C86 DE a_791_264# 0.03783f
C87 DE VGND 0.05912f
C88 DE VNB 0.21651f
C89 DE VPB 0.11445f
C90 DE VPWR 0.05105f
C91 Q a_27_47# 0
C92 Q a_193_47# 0
C93 Q a_299_47# 0
C94 Q a_791_264# 0.02205f
C95 Q a_1591_413# 0.03612f
C96 Q VGND 0.09226f
C97 Q VNB 0.08406f
C98 Q VPB 0.01389f
C99 Q VPWR 0.12268f
C100 VGND a_27_47# 0.13175f
C101 VGND a_193_47# 0.06655f
C102 VGND a_299_47# 0.49246f
C103 VGND a_381_47# 0.00476f
C104 VGND a_381_369# 0
C105 VGND a_423_343# 0.12321f
C106 VGND a_729_47# 0.0089f
C107 VGND a_729_369# 0
C108 VGND a_791_264# 0.4889f
C109 VGND a_986_413# 0.11371f
C110 VGND a_1101_47# 0.00618f
C111 VGND a_1150_159# 0.19809f
C112 VGND a_1500_413# 0
C113 VGND a_1514_47# 0.00994f
C114 VGND a_1591_413# 0.18254f
C115 VGND a_1717_47# 0.00505f
C116 VGND VNB 1.20505f
C117 VGND VPB 0.01985f
C118 VGND VPWR 0.06244f
C119 VNB a_27_47# 0.34373f
C120 VNB a_193_47# 0.2154f
C121 VNB a_299_47# 0.05017f
C122 VNB a_423_343# 0.10074f
C123 VNB a_791_264# 0.21548f
C124 VNB a_986_413# 0.0989f
C125 VNB a_1150_159# 0.21724f
C126 VNB a_1591_413# 0.24592f
C127 VNB VPB 2.19949f
C128 VNB VPWR 0.94024f
C129 VPB a_27_47# 0.26822f
C130 VPB a_193_47# 0.2063f
C131 VPB a_299_47# 0.03417f
C132 VPB a_423_343# 0.10893f
C133 VPB a_791_264# 0.19984f
C134 VPB a_986_413# 0.08816f
C135 VPB a_1150_159# 0.17648f
C136 VPB a_1591_413# 0.14753f
C137 VPB VPWR 0.29878f
C138 VPWR a_27_47# 0.61839f
C139 VPWR a_193_47# 0.10118f
C140 VPWR a_299_47# 0.15041f
C141 VPWR a_381_47# 0
C142 VPWR a_381_369# 0.00902f
C143 VPWR a_423_343# 0.1773f
C144 VPWR a_729_47# 0
C145 VPWR a_729_369# 0.01529f
C146 VPWR a_791_264# 0.25909f
C147 VPWR a_986_413# 0.1844f
C148 VPWR a_1077_413# 0.0036f
C149 VPWR a_1150_159# 0.16587f
C150 VPWR a_1500_413# 0.0094f
C151 VPWR a_1514_47# 0
C152 VPWR a_1591_413# 0.16992f
C153 VPWR a_1675_413# 0.00532f
.ends
