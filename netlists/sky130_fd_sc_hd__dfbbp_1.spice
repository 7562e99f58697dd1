* extract_cell sky130_fd_sc_hd__dfbbp_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__dfbbp_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N
X0 a_788_47# a_942_21# a_648_21# VNB sky130_fd_pr__nfet_01v8 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X1 VPWR RESET_B a_942_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1539 pd=1.335 as=0.1664 ps=1.8 w=0.64 l=0.15
X2 VGND a_1429_21# a_1364_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.066 ps=0.745 w=0.42 l=0.15
X3 VPWR a_942_21# a_1663_329# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.0882 ps=1.05 w=0.84 l=0.15
X4 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X5 a_381_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.06615 pd=0.735 as=0.1092 ps=1.36 w=0.42 l=0.15
X6 VPWR a_1429_21# a_1341_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0924 ps=0.86 w=0.42 l=0.15
X7 a_1545_47# a_942_21# a_1429_21# VNB sky130_fd_pr__nfet_01v8 ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X8 a_474_413# a_27_47# a_381_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0684 pd=0.74 as=0.066 ps=0.745 w=0.36 l=0.15
X9 VPWR a_1429_21# a_2136_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.149 pd=1.325 as=0.1664 ps=1.8 w=0.64 l=0.15
X10 a_1429_21# SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12285 pd=1.17 as=0.0819 ps=0.81 w=0.42 l=0.15
X11 a_582_47# a_193_47# a_474_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.06705 pd=0.75 as=0.0684 ps=0.74 w=0.36 l=0.15
X12 a_648_21# a_474_413# a_788_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0864 pd=0.91 as=0.101 ps=0.99 w=0.64 l=0.15
X13 a_1341_413# a_193_47# a_1255_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0924 pd=0.86 as=0.0567 ps=0.69 w=0.42 l=0.15
X14 a_1663_329# a_1255_47# a_1429_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0882 pd=1.05 as=0.12285 ps=1.17 w=0.84 l=0.15
X15 a_1160_47# a_648_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0935 pd=0.965 as=0.1664 ps=1.8 w=0.64 l=0.15
X16 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X17 a_1255_47# a_27_47# a_1113_329# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1743 ps=1.41 w=0.42 l=0.15
X18 Q a_2136_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.149 ps=1.325 w=1 l=0.15
X19 a_648_21# SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.147 pd=1.23 as=0.0798 ps=0.8 w=0.42 l=0.15
X20 a_788_47# SET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.101 pd=0.99 as=0.084 ps=0.82 w=0.42 l=0.15
X21 Q_N a_1429_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.1539 ps=1.335 w=1 l=0.15
X22 VGND RESET_B a_942_21# VNB sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
X23 Q a_2136_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.097 ps=0.975 w=0.65 l=0.15
X24 VPWR a_942_21# a_892_329# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2247 pd=1.375 as=0.1134 ps=1.11 w=0.84 l=0.15
X25 a_558_413# a_27_47# a_474_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0945 pd=0.87 as=0.0567 ps=0.69 w=0.42 l=0.15
X26 VGND a_648_21# a_582_47# VNB sky130_fd_pr__nfet_01v8 ad=0.084 pd=0.82 as=0.06705 ps=0.75 w=0.42 l=0.15
X27 a_892_329# a_474_413# a_648_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.11 as=0.147 ps=1.23 w=0.84 l=0.15
X28 VGND a_1429_21# a_2136_47# VNB sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
X29 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X30 a_474_413# a_193_47# a_381_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.06615 ps=0.735 w=0.42 l=0.15
X31 a_1364_47# a_27_47# a_1255_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0711 ps=0.755 w=0.36 l=0.15
X32 a_1255_47# a_193_47# a_1160_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0711 pd=0.755 as=0.0935 ps=0.965 w=0.36 l=0.15
X33 Q_N a_1429_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.097 ps=0.975 w=0.65 l=0.15
X34 a_1545_47# SET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1199 pd=1.08 as=0.0588 ps=0.7 w=0.42 l=0.15
X35 VPWR a_648_21# a_558_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0798 pd=0.8 as=0.0945 ps=0.87 w=0.42 l=0.15
X36 a_381_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.1092 ps=1.36 w=0.42 l=0.15
X37 a_1113_329# a_648_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1743 pd=1.41 as=0.2247 ps=1.375 w=0.84 l=0.15
X38 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X39 a_1429_21# a_1255_47# a_1545_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0864 pd=0.91 as=0.1199 ps=1.08 w=0.64 l=0.15
C0 a_27_47# a_381_47# 0.07237f
C1 a_27_47# a_474_413# 0.15098f
C2 a_27_47# a_558_413# 0.0018f
C3 a_27_47# a_648_21# 0.11789f
C4 a_27_47# a_788_47# 0
C5 a_27_47# a_892_329# 0.00282f
C6 a_27_47# a_942_21# 0.12578f
C7 a_193_47# a_27_47# 0.80567f
C8 a_193_47# a_381_47# 0.16478f
C9 a_193_47# a_474_413# 0.15622f
C10 a_193_47# a_558_413# 0
C11 a_193_47# a_582_47# 0.0019f
C12 a_193_47# a_648_21# 0.15337f
C13 a_193_47# a_788_47# 0.00174f
C14 a_193_47# a_892_329# 0
C15 a_193_47# a_942_21# 0.14036f
C16 a_193_47# a_2136_47# 0
C17 a_381_47# a_474_413# 0.03785f
C18 a_381_47# a_558_413# 0.00103f
C19 a_381_47# a_582_47# 0
C20 a_381_47# a_648_21# 0
C21 a_381_47# a_942_21# 0
C22 a_474_413# a_558_413# 0.00972f
C23 a_474_413# a_582_47# 0.00812f
C24 a_474_413# a_648_21# 0.20698f
C25 a_474_413# a_788_47# 0.02644f
C26 a_474_413# a_942_21# 0.06328f
C27 a_558_413# a_648_21# 0
C28 a_648_21# a_788_47# 0.07156f
C29 a_648_21# a_892_329# 0.01175f
C30 a_648_21# a_942_21# 0.1993f
C31 a_788_47# a_942_21# 0.01085f
C32 a_892_329# a_942_21# 0
C33 a_1113_329# a_27_47# 0.01025f
C34 a_1113_329# a_193_47# 0
C35 a_1113_329# a_648_21# 0
C36 a_1113_329# a_942_21# 0.00652f
C37 a_1113_329# a_1255_47# 0.00412f
C38 a_1160_47# a_27_47# 0
C39 a_1160_47# a_193_47# 0.00126f
C40 a_1160_47# a_648_21# 0
C41 a_1160_47# a_788_47# 0.00118f
C42 a_1160_47# a_942_21# 0
C43 a_1160_47# a_1255_47# 0.00276f
C44 a_1255_47# a_27_47# 0.03378f
C45 a_1255_47# a_193_47# 0.13743f
C46 a_1255_47# a_648_21# 0.00187f
C47 a_1255_47# a_788_47# 0.00364f
C48 a_1255_47# a_942_21# 0.12464f
C49 a_1255_47# a_1341_413# 0.00976f
C50 a_1255_47# a_1364_47# 0.00707f
C51 a_1255_47# a_1429_21# 0.1982f
C52 a_1255_47# a_1545_47# 0.02856f
C53 a_1341_413# a_193_47# 0
C54 a_1341_413# a_942_21# 0.00133f
C55 a_1341_413# a_1429_21# 0
C56 a_1364_47# a_788_47# 0
C57 a_1364_47# a_942_21# 0
C58 a_1364_47# a_1429_21# 0
C59 a_1364_47# a_1545_47# 0
C60 a_1429_21# a_27_47# 0.04923f
C61 a_1429_21# a_193_47# 0.02667f
C62 a_1429_21# a_474_413# 0
C63 a_1429_21# a_942_21# 0.27362f
C64 a_1429_21# a_1545_47# 0.04029f
C65 a_1429_21# a_1663_329# 0.01045f
C66 a_1429_21# a_2136_47# 0.09685f
C67 a_1545_47# a_942_21# 0.05589f
C68 a_1663_329# a_27_47# 0
C69 a_1663_329# a_942_21# 0.00185f
C70 a_2136_47# a_27_47# 0
C71 a_2136_47# a_942_21# 0
C72 CLK a_27_47# 0.23248f
C73 CLK a_193_47# 0.00252f
C74 CLK a_942_21# 0
C75 CLK VGND 0.01724f
C76 CLK VNB 0.1625f
C77 CLK VPB 0.06976f
C78 CLK VPWR 0.01747f
C79 D a_27_47# 0.12316f
C80 D a_193_47# 0.08529f
C81 D a_381_47# 0.14992f
C82 D a_474_413# 0
C83 D a_942_21# 0
C84 D VGND 0.01354f
C85 D VNB 0.09214f
C86 D VPB 0.08199f
C87 D VPWR 0.01538f
C88 Q a_27_47# 0
C89 Q a_193_47# 0
C90 Q a_942_21# 0
C91 Q a_1429_21# 0.00361f
C92 Q a_2136_47# 0.07591f
C93 Q RESET_B 0
C94 Q SET_B 0
C95 Q VGND 0.06534f
C96 Q VNB 0.09176f
C97 Q VPB 0.01361f
C98 Q VPWR 0.09953f
C99 Q_N a_27_47# 0
C100 Q_N a_193_47# 0
C101 Q_N a_942_21# 0.00594f
C102 Q_N a_1255_47# 0
C103 Q_N a_1429_21# 0.12751f
C104 Q_N a_1663_329# 0
C105 Q_N a_2136_47# 0.17768f
C106 Q_N RESET_B 0.00242f
C107 Q_N SET_B 0
C108 Q_N VGND 0.08687f
C109 Q_N VNB 0.00825f
C110 Q_N VPB 0.01466f
C111 Q_N VPWR 0.06324f
C112 RESET_B a_27_47# 0
C113 RESET_B a_193_47# 0
C114 RESET_B a_381_47# 0
C115 RESET_B a_474_413# 0
C116 RESET_B a_648_21# 0
C117 RESET_B a_942_21# 0.08534f
C118 RESET_B a_1255_47# 0
C119 RESET_B a_1429_21# 0.08741f
C120 RESET_B a_1545_47# 0
C121 RESET_B a_2136_47# 0
C122 RESET_B SET_B 0.00226f
C123 RESET_B VGND 0.02792f
C124 RESET_B VNB 0.09188f
C125 RESET_B VPB 0.043f
C126 RESET_B VPWR 0.00936f
C127 SET_B a_27_47# 0.0123f
C128 SET_B a_193_47# 0.3143f
C129 SET_B a_474_413# 0.13854f
C130 SET_B a_648_21# 0.17654f
C131 SET_B a_788_47# 0.03445f
C132 SET_B a_942_21# 0.0913f
C133 SET_B a_1160_47# 0.00383f
C134 SET_B a_1255_47# 0.15975f
C135 SET_B a_1364_47# 0
C136 SET_B a_1429_21# 0.14235f
C137 SET_B a_1545_47# 0.0095f
C138 SET_B a_2136_47# 0
C139 SET_B VGND 0.30018f
C140 SET_B VNB 0.19392f
C141 SET_B VPB 0.14416f
C142 SET_B VPWR 0.02777f
C143 VGND a_27_47# 0.13654f
C144 VGND a_193_47# 0.22877f
C145 VGND a_381_47# 0.07832f
C146 VGND a_474_413# 0.1464f
C147 VGND a_582_47# 0.00183f
C148 VGND a_648_21# 0.05623f
C149 VGND a_788_47# 0.1683f
C150 VGND a_942_21# 0.1434f
C151 VGND a_1113_329# 0
C152 VGND a_1160_47# 0.00977f
C153 VGND a_1255_47# 0.13205f
C154 VGND a_1364_47# 0.00263f
C155 VGND a_1429_21# 0.08333f
C156 VGND a_1545_47# 0.1498f
C157 VGND a_2136_47# 0.11374f
C158 VGND VNB 1.28899f
C159 VGND VPB 0.01529f
C160 VGND VPWR 0.0797f
C161 VNB a_27_47# 0.33723f
C162 VNB a_193_47# 0.24623f
C163 VNB a_381_47# 0.01703f
C164 VNB a_474_413# 0.0832f
C165 VNB a_648_21# 0.16602f
C166 VNB a_788_47# 0.00716f
C167 VNB a_942_21# 0.18256f
C168 VNB a_1255_47# 0.08171f
C169 VNB a_1429_21# 0.28445f
C170 VNB a_1545_47# 0.00643f
C171 VNB a_2136_47# 0.09979f
C172 VNB VPB 2.37668f
C173 VNB VPWR 1.01027f
C174 VPB a_27_47# 0.27417f
C175 VPB a_193_47# 0.1662f
C176 VPB a_381_47# 0.0213f
C177 VPB a_474_413# 0.06507f
C178 VPB a_648_21# 0.1463f
C179 VPB a_942_21# 0.14994f
C180 VPB a_1255_47# 0.06032f
C181 VPB a_1429_21# 0.24485f
C182 VPB a_1545_47# 0
C183 VPB a_2136_47# 0.04678f
C184 VPB VPWR 0.29205f
C185 VPWR a_27_47# 0.51899f
C186 VPWR a_193_47# 0.10571f
C187 VPWR a_381_47# 0.08953f
C188 VPWR a_474_413# 0.11306f
C189 VPWR a_558_413# 0.00453f
C190 VPWR a_648_21# 0.1623f
C191 VPWR a_892_329# 0.00984f
C192 VPWR a_942_21# 0.2046f
C193 VPWR a_1113_329# 0.01948f
C194 VPWR a_1160_47# 0
C195 VPWR a_1255_47# 0.11995f
C196 VPWR a_1341_413# 0.00456f
C197 VPWR a_1429_21# 0.31996f
C198 VPWR a_1545_47# 0
C199 VPWR a_1663_329# 0.00614f
C200 VPWR a_2136_47# 0.13881f
.ends
