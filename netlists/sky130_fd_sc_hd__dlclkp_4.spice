* extract_cell sky130_fd_sc_hd__dlclkp_4: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
X0 a_381_369# GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0968 pd=0.97 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_575_47# a_193_47# a_477_413# VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0513 ps=0.645 w=0.36 l=0.15
X2 a_1046_47# a_627_153# a_953_297# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 a_953_297# a_627_153# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3375 pd=1.675 as=0.175 ps=1.35 w=1 l=0.15
X4 VPWR a_953_297# GCLK VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X5 GCLK a_953_297# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.117 pd=1.01 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 VPWR a_627_153# a_585_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0441 ps=0.63 w=0.42 l=0.15
X7 GCLK a_953_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X8 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X9 VPWR CLK a_953_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.3375 ps=1.675 w=1 l=0.15
X10 GCLK a_953_297# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.18 pd=1.36 as=0.165 ps=1.33 w=1 l=0.15
X11 a_477_413# a_193_47# a_381_369# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0968 ps=0.97 w=0.42 l=0.15
X12 VPWR a_953_297# GCLK VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.18 ps=1.36 w=1 l=0.15
X13 a_585_413# a_27_47# a_477_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0441 pd=0.63 as=0.0819 ps=0.81 w=0.42 l=0.15
X14 VPWR a_477_413# a_627_153# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.175 pd=1.35 as=0.26 ps=2.52 w=1 l=0.15
X15 a_477_413# a_27_47# a_381_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0513 pd=0.645 as=0.0768 ps=0.805 w=0.36 l=0.15
X16 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X17 GCLK a_953_297# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X18 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X19 VGND a_477_413# a_627_153# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X20 VGND a_953_297# GCLK VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.117 ps=1.01 w=0.65 l=0.15
X21 VGND a_953_297# GCLK VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X22 a_381_47# GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0768 pd=0.805 as=0.1092 ps=1.36 w=0.42 l=0.15
X23 VGND CLK a_1046_47# VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X24 VGND a_627_153# a_575_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.066 ps=0.745 w=0.42 l=0.15
X25 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
C0 a_27_47# a_381_369# 0.00688f
C1 a_27_47# a_477_413# 0.17588f
C2 a_27_47# a_627_153# 0.04649f
C3 a_27_47# a_953_297# 0
C4 a_193_47# a_27_47# 0.43748f
C5 a_193_47# a_381_47# 0.00322f
C6 a_193_47# a_381_369# 0
C7 a_193_47# a_477_413# 0.03093f
C8 a_193_47# a_575_47# 0
C9 a_193_47# a_627_153# 0.05514f
C10 a_193_47# a_953_297# 0
C11 a_381_47# a_477_413# 0.00245f
C12 a_381_369# a_477_413# 0.00283f
C13 a_477_413# a_575_47# 0.00611f
C14 a_477_413# a_585_413# 0.00457f
C15 a_477_413# a_627_153# 0.2883f
C16 a_477_413# a_953_297# 0.00413f
C17 a_575_47# a_627_153# 0
C18 a_627_153# a_953_297# 0.10434f
C19 a_1046_47# a_953_297# 0.00945f
C20 CLK a_27_47# 0.34929f
C21 CLK a_193_47# 0.06511f
C22 CLK a_381_47# 0.00231f
C23 CLK a_381_369# 0.00191f
C24 CLK a_477_413# 0.05619f
C25 CLK a_575_47# 0.00118f
C26 CLK a_585_413# 0
C27 CLK a_627_153# 0.10261f
C28 CLK a_953_297# 0.25866f
C29 CLK a_1046_47# 0.00173f
C30 CLK GATE 0.01681f
C31 CLK GCLK 0.00165f
C32 CLK VGND 0.25279f
C33 CLK VNB 0.25699f
C34 CLK VPB 0.11418f
C35 CLK VPWR 0.17013f
C36 GATE a_27_47# 0.08156f
C37 GATE a_193_47# 0.11469f
C38 GATE a_381_47# 0
C39 GATE a_477_413# 0.00181f
C40 GATE VGND 0.0398f
C41 GATE VNB 0.09924f
C42 GATE VPB 0.05648f
C43 GATE VPWR 0.01414f
C44 GCLK a_27_47# 0
C45 GCLK a_193_47# 0
C46 GCLK a_627_153# 0
C47 GCLK a_953_297# 0.27715f
C48 GCLK a_1046_47# 0
C49 GCLK VGND 0.26692f
C50 GCLK VNB 0.02705f
C51 GCLK VPB 0.00909f
C52 GCLK VPWR 0.32503f
C53 VGND a_27_47# 0.11473f
C54 VGND a_193_47# 0.0754f
C55 VGND a_381_47# 0.00994f
C56 VGND a_477_413# 0.12285f
C57 VGND a_575_47# 0.00592f
C58 VGND a_627_153# 0.12182f
C59 VGND a_953_297# 0.21113f
C60 VGND a_1046_47# 0.00842f
C61 VGND VNB 0.90503f
C62 VGND VPB 0.00671f
C63 VGND VPWR 0.0655f
C64 VNB a_27_47# 0.24039f
C65 VNB a_193_47# 0.12183f
C66 VNB a_477_413# 0.12882f
C67 VNB a_627_153# 0.20774f
C68 VNB a_953_297# 0.27446f
C69 VNB VPB 1.57932f
C70 VNB VPWR 0.71678f
C71 VPB a_27_47# 0.15889f
C72 VPB a_193_47# 0.119f
C73 VPB a_477_413# 0.07188f
C74 VPB a_627_153# 0.16929f
C75 VPB a_953_297# 0.14426f
C76 VPB VPWR 0.20039f
C77 VPWR a_27_47# 0.26711f
C78 VPWR a_193_47# 0.10213f
C79 VPWR a_381_369# 0.0096f
C80 VPWR a_477_413# 0.13195f
C81 VPWR a_585_413# 0.00112f
C82 VPWR a_627_153# 0.17656f
C83 VPWR a_953_297# 0.24891f
C84 VPWR a_1046_47# 0
.ends
