* extract_cell sky130_fd_sc_hd__dfrtp_1: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
* default extract style (coupling capacitance, no resistance), ext2spice lvs and cthresh 0, ports in the kit order

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_805_47# a_761_289# a_639_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1401 ps=1.1 w=0.42 l=0.15
X1 a_1217_47# a_27_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0669 pd=0.75 as=0.0711 ps=0.755 w=0.36 l=0.15
X2 a_1283_21# a_1108_47# a_1462_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.06405 ps=0.725 w=0.42 l=0.15
X3 a_651_413# a_27_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1155 pd=0.97 as=0.07245 ps=0.765 w=0.42 l=0.15
X4 a_1108_47# a_193_47# a_761_289# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0711 pd=0.755 as=0.0999 ps=0.985 w=0.36 l=0.15
X5 VGND RESET_B a_805_47# VNB sky130_fd_pr__nfet_01v8 ad=0.1346 pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15
X6 Q a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.3012 ps=2.66 w=1 l=0.15
X7 VPWR CLK a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X8 a_448_47# D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0651 pd=0.73 as=0.1092 ps=1.36 w=0.42 l=0.15
X9 a_761_289# a_543_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0999 pd=0.985 as=0.1346 ps=1.15 w=0.64 l=0.15
X10 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X11 a_1108_47# a_27_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.12915 ps=1.185 w=0.42 l=0.15
X12 a_1462_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06405 pd=0.725 as=0.12495 ps=1.015 w=0.42 l=0.15
X13 a_543_47# a_27_47# a_448_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0594 pd=0.69 as=0.066 ps=0.745 w=0.36 l=0.15
X14 a_543_47# a_193_47# a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0651 ps=0.73 w=0.42 l=0.15
X15 a_448_47# D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.2205 ps=1.89 w=0.42 l=0.15
X16 VPWR a_1283_21# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0819 pd=0.81 as=0.0567 ps=0.69 w=0.42 l=0.15
X17 VPWR a_1108_47# a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.0567 ps=0.69 w=0.42 l=0.15
X18 a_1270_413# a_193_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0588 ps=0.7 w=0.42 l=0.15
X19 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X20 a_1283_21# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0819 ps=0.81 w=0.42 l=0.15
X21 VPWR a_761_289# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07035 pd=0.755 as=0.1155 ps=0.97 w=0.42 l=0.15
X22 Q a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.2087 ps=2.02 w=0.65 l=0.15
X23 a_639_47# a_193_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.1401 pd=1.1 as=0.0594 ps=0.69 w=0.36 l=0.15
X24 VGND a_1283_21# a_1217_47# VNB sky130_fd_pr__nfet_01v8 ad=0.12495 pd=1.015 as=0.0669 ps=0.75 w=0.42 l=0.15
X25 a_651_413# RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.07035 ps=0.755 w=0.42 l=0.15
X26 VGND CLK a_27_47# VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X27 a_761_289# a_543_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.12915 pd=1.185 as=0.2184 ps=2.2 w=0.84 l=0.15
C0 a_27_47# a_448_47# 0.09332f
C1 a_27_47# a_543_47# 0.11856f
C2 a_27_47# a_639_47# 0.00188f
C3 a_27_47# a_651_413# 0
C4 a_27_47# a_761_289# 0.07135f
C5 a_193_47# a_27_47# 0.91594f
C6 a_193_47# a_448_47# 0.06541f
C7 a_193_47# a_543_47# 0.22983f
C8 a_193_47# a_639_47# 0
C9 a_193_47# a_651_413# 0.03462f
C10 a_193_47# a_761_289# 0.1869f
C11 a_448_47# a_543_47# 0.04983f
C12 a_448_47# a_639_47# 0
C13 a_543_47# a_639_47# 0.01379f
C14 a_543_47# a_651_413# 0.0574f
C15 a_543_47# a_761_289# 0.21097f
C16 a_543_47# a_805_47# 0.00171f
C17 a_639_47# a_761_289# 0
C18 a_651_413# a_761_289# 0.09962f
C19 a_761_289# a_805_47# 0
C20 a_1108_47# a_27_47# 0.10236f
C21 a_1108_47# a_193_47# 0.12563f
C22 a_1108_47# a_543_47# 0
C23 a_1108_47# a_761_289# 0.05116f
C24 a_1108_47# a_1217_47# 0.00742f
C25 a_1108_47# a_1270_413# 0.00645f
C26 a_1108_47# a_1283_21# 0.23581f
C27 a_1217_47# a_27_47# 0
C28 a_1217_47# a_193_47# 0
C29 a_1217_47# a_761_289# 0
C30 a_1270_413# a_193_47# 0
C31 a_1270_413# a_761_289# 0
C32 a_1283_21# a_27_47# 0.04357f
C33 a_1283_21# a_193_47# 0.04242f
C34 a_1283_21# a_1462_47# 0.00806f
C35 CLK a_27_47# 0.23695f
C36 CLK a_193_47# 0.00175f
C37 CLK RESET_B 0
C38 CLK VGND 0.01721f
C39 CLK VNB 0.16209f
C40 CLK VPB 0.06934f
C41 CLK VPWR 0.01741f
C42 D a_27_47# 0.13285f
C43 D a_193_47# 0.21857f
C44 D a_448_47# 0.15567f
C45 D a_543_47# 0
C46 D RESET_B 0
C47 D VGND 0.05254f
C48 D VNB 0.12618f
C49 D VPB 0.13812f
C50 D VPWR 0.08254f
C51 Q a_27_47# 0
C52 Q a_193_47# 0
C53 Q a_1108_47# 0
C54 Q a_1283_21# 0.0637f
C55 Q RESET_B 0
C56 Q VGND 0.0632f
C57 Q VNB 0.08715f
C58 Q VPB 0.01211f
C59 Q VPWR 0.10049f
C60 RESET_B a_27_47# 0.29684f
C61 RESET_B a_193_47# 0.02826f
C62 RESET_B a_448_47# 0
C63 RESET_B a_543_47# 0.15392f
C64 RESET_B a_639_47# 0.00176f
C65 RESET_B a_651_413# 0.01386f
C66 RESET_B a_761_289# 0.1691f
C67 RESET_B a_805_47# 0.00396f
C68 RESET_B a_1108_47# 0.2366f
C69 RESET_B a_1217_47# 0
C70 RESET_B a_1270_413# 0
C71 RESET_B a_1283_21# 0.28043f
C72 RESET_B a_1462_47# 0.00309f
C73 RESET_B VGND 0.29286f
C74 RESET_B VNB 0.19184f
C75 RESET_B VPB 0.13848f
C76 RESET_B VPWR 0.06921f
C77 VGND a_27_47# 0.25703f
C78 VGND a_193_47# 0.06693f
C79 VGND a_448_47# 0.06774f
C80 VGND a_543_47# 0.12512f
C81 VGND a_639_47# 0.00955f
C82 VGND a_761_289# 0.07836f
C83 VGND a_805_47# 0.00579f
C84 VGND a_1108_47# 0.14883f
C85 VGND a_1217_47# 0.00107f
C86 VGND a_1283_21# 0.24043f
C87 VGND a_1462_47# 0.00255f
C88 VGND VNB 1.00827f
C89 VGND VPB 0.01091f
C90 VGND VPWR 0.05026f
C91 VNB a_27_47# 0.39259f
C92 VNB a_193_47# 0.195f
C93 VNB a_448_47# 0.01181f
C94 VNB a_543_47# 0.1228f
C95 VNB a_761_289# 0.085f
C96 VNB a_1108_47# 0.1029f
C97 VNB a_1283_21# 0.22823f
C98 VNB VPB 1.84511f
C99 VNB VPWR 0.79538f
C100 VPB a_27_47# 0.26343f
C101 VPB a_193_47# 0.17917f
C102 VPB a_448_47# 0.01542f
C103 VPB a_543_47# 0.09607f
C104 VPB a_651_413# 0.01824f
C105 VPB a_761_289# 0.10189f
C106 VPB a_1108_47# 0.11469f
C107 VPB a_1283_21# 0.13949f
C108 VPB VPWR 0.24872f
C109 VPWR a_27_47# 0.15513f
C110 VPWR a_193_47# 0.39958f
C111 VPWR a_448_47# 0.0692f
C112 VPWR a_543_47# 0.10176f
C113 VPWR a_651_413# 0.13194f
C114 VPWR a_761_289# 0.10984f
C115 VPWR a_1108_47# 0.17582f
C116 VPWR a_1270_413# 0
C117 VPWR a_1283_21# 0.21233f
.ends
